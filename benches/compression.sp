Mobius-Vane input compression at 60 GHz in the state with the largest combined off switch swing
.include circuits/mobius_vane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIT DRIVERS
vb4 b4_drive 0 dc 0
vb3 b3_drive 0 dc 0
vb2 b2_drive 0 dc 0
vb1 b1_drive 0 dc 0
vb0 b0_drive 0 dc 0
xbuf4 bit4 b4_drive vdd vss sg13g2_buf_1
xbuf3 bit3 b3_drive vdd vss sg13g2_buf_1
xbuf2 bit2 b2_drive vdd vss sg13g2_buf_1
xbuf1 bit1 b1_drive vdd vss sg13g2_buf_1
xbuf0 bit0 b0_drive vdd vss sg13g2_buf_1

* PORTS
* an AC amplitude of 2 behind 50 ohm makes the incident wave 1 V
vport_in source_in 0 dc 0 ac 2 sin(0 0 60g)
rport_in source_in rf_in 50
rport_out rf_out 0 50

xdut rf_in rf_out bit4 bit3 bit2 bit1 bit0 vdd vss mobius_vane

* STATE CHOICE
* A sweep_state of 0 to 31 skips the search and sweeps that state. The
* recorded sweep runs a copy of this deck without the default below, so that
* the value from --at is the only one wherever signoff places it, because the
* last .param of a name wins.
.param sweep_state = -1
.csparam forced_state = {sweep_state}

* A power_sweep of 0 stops after the search, for make compression-rank.
.param power_sweep = 1
.csparam run_sweep = {power_sweep}

* KLU gives the same figures as the default solver on this netlist, and
* the design notes give the time it saves.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo frequency_hz 60e9 > sweep.txt
echo combined_swing_power 4 > ranking.txt
set forced = "$&forced_state"

save vdd
op
set supply = "$&v(vdd)"
save all

* OFF SWITCH TABLE
* The same position in every list is one switch: gate, drain and source nets,
* its bit, and the bit level that turns it on.
set gates = ( xdut.x180.xcore.gate_hp_in xdut.x180.xcore.gate_hp_out xdut.x180.xcore.gate_lp_in xdut.x180.xcore.gate_lp_out )
set drains = ( rf_in xdut.x180.hp_b rf_in xdut.x180.lp_b )
set sources = ( xdut.x180.hp_a xdut.x180.core_out xdut.x180.lp_a xdut.x180.core_out )
set bits = ( 4 4 4 4 )
set on_levels = ( 0 0 1 1 )

set gates = ( $gates xdut.x45.xcore.gate_bypass xdut.x45.xcore.gate_shunt )
set drains = ( $drains xdut.x45.core_in xdut.x45.tank )
set sources = ( $sources xdut.x45.core_out vss )
set bits = ( $bits 2 2 )
set on_levels = ( $on_levels 0 1 )

set gates = ( $gates xdut.x11.xcore.gate_bypass xdut.x11.xcore.gate_shunt )
set drains = ( $drains xdut.x11.core_in xdut.x11.tank )
set sources = ( $sources xdut.x11.core_out vss )
set bits = ( $bits 0 0 )
set on_levels = ( $on_levels 0 1 )

set gates = ( $gates xdut.x22.xcore.gate_bypass xdut.x22.xcore.gate_shunt )
set drains = ( $drains xdut.x22.core_in xdut.x22.tank )
set sources = ( $sources xdut.x22.core_out vss )
set bits = ( $bits 1 1 )
set on_levels = ( $on_levels 0 1 )

set gates = ( $gates xdut.x90.xcore.gate_hp_in xdut.x90.xcore.gate_hp_out xdut.x90.xcore.gate_lp_in xdut.x90.xcore.gate_lp_out )
set drains = ( $drains xdut.x90.core_in xdut.x90.hp_b xdut.x90.core_in xdut.x90.lp_b )
set sources = ( $sources xdut.x90.hp_a rf_out xdut.x90.lp_a rf_out )
set bits = ( $bits 3 3 3 3 )
set on_levels = ( $on_levels 0 0 1 1 )

* SMALL SIGNAL SEARCH
* The states are ranked by the fourth root of the sum of the fourth powers of
* the off switch swings, not by the largest one. Near the 1 dB point each off
* switch that turns on costs gain roughly as the fourth power of its swing, and
* the losses of the switches add. In the states with bit2 set the output off
* switch of pi180 swings about 15% more, which the largest swing alone misses.
set swing_worst = -1
foreach b4 0 1
 foreach b3 0 1
  foreach b2 0 1
   foreach b1 0 1
    foreach b0 0 1
     if ($forced lt 0) | ((16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0) eq $forced)
      alter vb4 dc = $b4*$supply
      alter vb3 dc = $b3*$supply
      alter vb2 dc = $b2*$supply
      alter vb1 dc = $b1*$supply
      alter vb0 dc = $b0*$supply
      ac lin 1 60g 60g

      set levels = ( $b0 $b1 $b2 $b3 $b4 )
      let swing_sum = 0
      let largest = 0
      let index = 0
      repeat $#gates
       let index = index + 1
       set gate = $gates[$&index]
       set drain = $drains[$&index]
       set source = $sources[$&index]
       let position = $bits[$&index] + 1
       set level = $levels[$&position]
       if $level ne $on_levels[$&index]
        let gate_drain = mag(v($gate) - v($drain))
        let gate_source = mag(v($gate) - v($source))
        let swing = gate_drain
        if gate_source gt swing
         let swing = gate_source
        end
        let swing_sum = swing_sum + swing^4
        if swing gt largest
         let largest = swing
        end
       end
      end

      let combined = swing_sum^0.25
      let state = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
      let gain_db = db(v(rf_out))
      echo state $&state $&combined $&largest $&gain_db >> ranking.txt
      if combined gt $swing_worst
       set swing_worst = "$&combined"
       set largest_worst = "$&largest"
       set state_worst = "$&state"
       set gain_worst = "$&gain_db"
       set levels_worst = ( $b4 $b3 $b2 $b1 $b0 )
      end
      destroy all
     end
    end
   end
  end
 end
end

echo search_state = $state_worst
echo combined_swing = $swing_worst
echo largest_swing = $largest_worst
echo ac_gain_db = $gain_worst
echo state $state_worst >> sweep.txt
echo ac_gain_db $gain_worst >> sweep.txt
echo resolution_db 1 >> sweep.txt

if $&run_sweep eq 0
 quit 0
end

* POWER SWEEP
* Each run is 32 periods and the report fits the last 16. Runs of 96 periods
* in state 11000 at tt showed that window within 0.08 dB of the settled gain
* at 14 dBm, while a slow drift of the switch nodes cost 0.11 dB at 24
* periods. The step is 1/160 period because at 1/40 the gear integration left
* the gain of a deep notch state 2.4 dB away from its AC value.
alter vb4 dc = $levels_worst[1]*$supply
alter vb3 dc = $levels_worst[2]*$supply
alter vb2 dc = $levels_worst[3]*$supply
alter vb1 dc = $levels_worst[4]*$supply
alter vb0 dc = $levels_worst[5]*$supply
save source_in rf_out
let step = 1/60e9/160
let stop = 32/60e9
set step = "$&step"
set stop = "$&stop"

* The first pass steps 4 dB from -10 to 14 dBm and estimates the gain of each
* point. The second pass fills the 4 dB interval in which the gain first
* falls 1 dB below that of -10 dBm with 1 dB steps. The report measures every
* point again from its waveform and refuses a 1 dB point between points more
* than resolution_db apart. Loop state is kept in strings, because destroy all
* also removes vectors.
set powers = ( -10 -6 -2 2 6 10 14 )
set runs = 0
set pass = 0
set more = 1
set bracketed = 0
set reference = 0
set previous = 0
set low = 0
while $more
 set more = 0
 let count = $pass + 1
 set pass = "$&count"
 foreach power $powers
  let count = $runs + 1
  set runs = "$&count"
  let amplitude = 2*sqrt(2*50*1e-3*10^($power/10))
  alter @vport_in[sin] = [ 0 $&amplitude 60g ]
  tran $step $stop 0 $step

  * A run that stops early is left out of the list, which the report then
  * finds short.
  let reached = time[length(time) - 1] ge 0.999*$stop
  if reached
   set file = sweep_{$power}dbm.dat
   wrdata $file v(source_in) v(rf_out)
   echo point $power $file >> sweep.txt

   * GAIN ESTIMATE
   * fundamental of both waves over the last 16 periods of a uniform grid
   linearize v(source_in) v(rf_out)
   let omega = 2*pi*60e9
   let window = (time ge ($stop/2 - $step/2))*(time lt ($stop - $step/2))
   let share = mean(window)
   let source_cos = mean(window*v(source_in)*cos(omega*time))/share
   let source_sin = mean(window*v(source_in)*sin(omega*time))/share
   let output_cos = mean(window*v(rf_out)*cos(omega*time))/share
   let output_sin = mean(window*v(rf_out)*sin(omega*time))/share
   let gain = 20*log10(2*sqrt(output_cos^2 + output_sin^2)/sqrt(source_cos^2 + source_sin^2))
   if $runs = 1
    set reference = "$&gain"
   end
   if ($pass = 1) & ($bracketed = 0) & ($runs > 1) & (gain le $reference - 1)
    set bracketed = 1
    set low = $previous
   end
  end
  set previous = $power
  destroy all
 end

 if ($pass = 1) & ($bracketed = 1)
  set powers = ( )
  foreach offset 1 2 3
   let value = $low + $offset
   set powers = ( $powers $&value )
  end
  set more = 1
 end
end
echo points $runs >> sweep.txt
.endc
.end
