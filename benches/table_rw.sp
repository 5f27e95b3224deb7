Gain table written through its serial port and read back on the level shifters, synthesised netlist in d_cosim
.include table_rw_stimulus.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0
vcas cas 0 {vcc - 0.3}
vcas_off cas_off 0 {vcc - 0.6}
.csparam rail = {vcc}

* TABLE
* The netlist runs without cell delays, so the d_cosim output delay of 500 ps
* stands in for its read path.
acontrols [clk rst_n cs_n sdi state4 state3 state2 state1 state0]
+ [clk_d rst_n_d cs_n_d sdi_d state4_d state3_d state2_d state1_d state0_d] control_bridge
.model control_bridge adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p

atable [clk_d rst_n_d cs_n_d sdi_d state4_d state3_d state2_d state1_d state0_d]
+ [steer9_d steer8_d steer7_d steer6_d steer5_d steer4_d steer3_d steer2_d steer1_d steer0_d] null table_logic
.model table_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/table/gain_table_cosim.vvp"] delay=500p

asteer [steer9_d steer8_d steer7_d steer6_d steer5_d steer4_d steer3_d steer2_d steer1_d steer0_d]
+ [steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0] steer_bridge
.model steer_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LEVEL SHIFTERS
xshift steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n vdd vcc vss vga_shift

* SWITCH LOADS
* Every steering cell switches each of its two bases between cas and cas_off
* with thick-oxide pMOS, so sel and sel_n each drive two switch gates.
.subckt switch_load sel sel_n cas cas_off vcc vss
xout_on base_out sel_n cas vcc sg13_hv_pmos w=4u l=0.45u
xout_off base_out sel cas_off vcc sg13_hv_pmos w=4u l=0.45u
xdump_on base_dump sel cas vcc sg13_hv_pmos w=4u l=0.45u
xdump_off base_dump sel_n cas_off vcc sg13_hv_pmos w=4u l=0.45u
cbase_out base_out vss 20f
cbase_dump base_dump vss 20f
cwire sel vss 5f
cwire_n sel_n vss 5f
.ends switch_load

xload9 sel9 sel9_n cas cas_off vcc vss switch_load
xload8 sel8 sel8_n cas cas_off vcc vss switch_load
xload7 sel7 sel7_n cas cas_off vcc vss switch_load
xload6 sel6 sel6_n cas cas_off vcc vss switch_load
xload5 sel5 sel5_n cas cas_off vcc vss switch_load
xload4 sel4 sel4_n cas cas_off vcc vss switch_load
xload3 sel3 sel3_n cas cas_off vcc vss switch_load
xload2 sel2 sel2_n cas cas_off vcc vss switch_load
xload1 sel1 sel1_n cas cas_off vcc vss switch_load
xload0 sel0 sel0_n cas cas_off vcc vss switch_load

.control
save sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
save sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
* The step is capped at 2 ns, not at the 100 ps edges, which the PWL sources
* make breakpoints anyway. A 100 ps cap made the run four times longer.
tran 1n $&stop_time 0 2n

* READ BACK
* Every state holds for read_step and is sampled sample_delay after its
* change. A word counts as an error when its code differs from the one
* written or when any sel and sel_n pair is not complementary within 10% of
* a rail. The frames cut short and too long must have left their words.
* Each measure is preset to a sentinel, because a failed meas keeps its old
* value, and its printout is discarded, because the sign-off would read it as
* a figure.
let errors = 0
let state = 0
while state < 32
 let sample = read_start + state * read_step + sample_delay
 let expected = 7 * state + 5
 let expected = expected - 64 * floor(expected / 64)
 let code = 0
 let broken = 0
 foreach line 9 8 7 6 5 4 3 2 1 0
  let level = 1e30
  let level_n = 1e30
  meas tran level find v(sel{$line}) at=$&sample > /dev/null
  meas tran level_n find v(sel{$line}_n) at=$&sample > /dev/null
  let high = level gt 0.9 * rail
  let low = level lt 0.1 * rail
  let high_n = level_n gt 0.9 * rail
  let low_n = level_n lt 0.1 * rail
  if (high & low_n) | (low & high_n)
   if $line gt 2
    let weight = 8
   else
    let weight = 2^$line
   end
   let code = code + weight * high
  else
   let broken = 1
  end
 end
 if broken | (code ne expected)
  echo state $&state read as code $&code with broken pairs $&broken, written $&expected
  let errors = errors + 1
 end
 let state = state + 1
end
echo errors = $&errors
.endc
.end
