Gain table written through its serial port and read back on the VGA stage's level shifters, synthesised netlist in d_cosim
.include table_rw_stimulus.spice
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SOLVER
* KLU, because the default solver spent half of the analysis at ss in its
* factorisation (306 of 603 s).
.options klu

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0
.csparam rail = {vcc}

* TABLE
* The serial clock and data come from a digital source, so that their edges
* set no breakpoints, and reset, cs_n and the state from PWL sources through
* bridges. The steering lines change only after one of the latter, so the
* step is short when they switch. After a long step a switching line stopped
* the run with a timestep too small. The netlist runs without cell delays,
* so the d_cosim output delay of 500 ps stands in for its read path.
aserial [clk_d sdi_d] serial_source
.model serial_source d_source input_file="$ROOT/benches/table_rw_serial.txt"

acontrols [rst_n cs_n state4 state3 state2 state1 state0]
+ [rst_n_d cs_n_d state4_d state3_d state2_d state1_d state0_d] control_bridge
.model control_bridge adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p

atable [clk_d rst_n_d cs_n_d sdi_d state4_d state3_d state2_d state1_d state0_d]
+ [steer17_d steer16_d steer15_d steer14_d steer13_d steer12_d steer11_d steer10_d steer9_d steer8_d steer7_d steer6_d steer5_d steer4_d steer3_d steer2_d steer1_d steer0_d]
+ null table_logic
.model table_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/table/gain_table_cosim.vvp"] delay=500p

asteer [steer17_d steer16_d steer15_d steer14_d steer13_d steer12_d steer11_d steer10_d steer9_d steer8_d steer7_d steer6_d steer5_d steer4_d steer3_d steer2_d steer1_d steer0_d]
+ [drive17 drive16 drive15 drive14 drive13 drive12 drive11 drive10 drive9 drive8 drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0] steer_bridge
.model steer_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* OUTPUT DRIVERS
* A kit buffer drives each steering line, as the table's own output cells will.
xdrive17 steer17 drive17 vdd vss sg13g2_buf_1
xdrive16 steer16 drive16 vdd vss sg13g2_buf_1
xdrive15 steer15 drive15 vdd vss sg13g2_buf_1
xdrive14 steer14 drive14 vdd vss sg13g2_buf_1
xdrive13 steer13 drive13 vdd vss sg13g2_buf_1
xdrive12 steer12 drive12 vdd vss sg13g2_buf_1
xdrive11 steer11 drive11 vdd vss sg13g2_buf_1
xdrive10 steer10 drive10 vdd vss sg13g2_buf_1
xdrive9 steer9 drive9 vdd vss sg13g2_buf_1
xdrive8 steer8 drive8 vdd vss sg13g2_buf_1
xdrive7 steer7 drive7 vdd vss sg13g2_buf_1
xdrive6 steer6 drive6 vdd vss sg13g2_buf_1
xdrive5 steer5 drive5 vdd vss sg13g2_buf_1
xdrive4 steer4 drive4 vdd vss sg13g2_buf_1
xdrive3 steer3 drive3 vdd vss sg13g2_buf_1
xdrive2 steer2 drive2 vdd vss sg13g2_buf_1
xdrive1 steer1 drive1 vdd vss sg13g2_buf_1
xdrive0 steer0 drive0 vdd vss sg13g2_buf_1

* VGA STAGE
* The level shifters read back are those of the whole stage, loaded by the
* amplifier's own switches and biased by its own bias block.
rport_in rf_in 0 50
rport_out rf_out 0 50
xdut rf_in rf_out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss vga_stage

.control
save xdut.sel17 xdut.sel16 xdut.sel15 xdut.sel14 xdut.sel13 xdut.sel12 xdut.sel11 xdut.sel10 xdut.sel9 xdut.sel8 xdut.sel7 xdut.sel6 xdut.sel5 xdut.sel4 xdut.sel3 xdut.sel2 xdut.sel1 xdut.sel0
save xdut.sel17_n xdut.sel16_n xdut.sel15_n xdut.sel14_n xdut.sel13_n xdut.sel12_n xdut.sel11_n xdut.sel10_n xdut.sel9_n xdut.sel8_n xdut.sel7_n xdut.sel6_n xdut.sel5_n xdut.sel4_n xdut.sel3_n xdut.sel2_n xdut.sel1_n xdut.sel0_n
* The step is capped at 10 ns, because between the PWL breakpoints only the
* logic moves.
tran 1n $&stop_time 0 10n

* READ BACK
* Every state holds for read_step and is sampled sample_delay after its
* change. State s is written 27 + (13 s + 17) mod 36, as the stimulus
* generator does, and its lines are decoded into units, 28 + 2 for each of
* sel1..sel17 high + 1 for sel0, so the state written 27 must read 28. A word
* counts as an error when its units or its lines differ from those of the
* code written, or when any sel and sel_n pair is not complementary within
* 10% of a rail. The frames cut short and too long must have left their
* words. Each measure is preset to a sentinel, because a failed meas keeps
* its old value, and its printout is discarded, because the sign-off would
* read it as a figure.
let errors = 0
let state = 0
while state < 32
 let sample = read_start + state * read_step + sample_delay
 let written = 27 + (13 * state + 17) - 36 * floor((13 * state + 17) / 36)
 let expected = 28
 if written gt 28
  let expected = written
 end
 let pairs = floor((expected - 28) / 2)
 let units = 28
 let broken = 0
 let misplaced = 0
 foreach line 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let level = 1e30
  let level_n = 1e30
  meas tran level find v(xdut.sel{$line}) at=$&sample > /dev/null
  meas tran level_n find v(xdut.sel{$line}_n) at=$&sample > /dev/null
  let high = level gt 0.9 * rail
  let low = level lt 0.1 * rail
  let high_n = level_n gt 0.9 * rail
  let low_n = level_n lt 0.1 * rail
  if (high & low_n) | (low & high_n)
   if $line eq 0
    let units = units + high
    let wanted = expected - 28 - 2 * pairs
   else
    let units = units + 2 * high
    let wanted = $line le pairs
   end
   if high ne wanted
    let misplaced = 1
   end
  else
   let broken = 1
  end
 end
 if broken | misplaced | (units ne expected)
  echo state $&state read as $&units units with broken pairs $&broken and misplaced lines $&misplaced, written code $&written for $&expected units
  let errors = errors + 1
 end
 let state = state + 1
end
echo errors = $&errors
.endc
.end
