Mobius-Vane input compression at 60 GHz in the state with the largest off switch swing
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo frequency_hz 60e9 > sweep.txt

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
set swing_worst = -1
foreach b4 0 1
 foreach b3 0 1
  foreach b2 0 1
   foreach b1 0 1
    foreach b0 0 1
     alter vb4 dc = $b4*$supply
     alter vb3 dc = $b3*$supply
     alter vb2 dc = $b2*$supply
     alter vb1 dc = $b1*$supply
     alter vb0 dc = $b0*$supply
     ac lin 1 60g 60g

     set levels = ( $b0 $b1 $b2 $b3 $b4 )
     let swing = 0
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
       if gate_drain gt swing
        let swing = gate_drain
       end
       if gate_source gt swing
        let swing = gate_source
       end
      end
     end

     if swing gt $swing_worst
      let state = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
      let gain_db = db(v(rf_out))
      set swing_worst = "$&swing"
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

echo off_swing_state = $state_worst
echo off_swing_ratio = $swing_worst
echo state $state_worst >> sweep.txt
echo ac_gain_db $gain_worst >> sweep.txt
echo points 25 >> sweep.txt

* POWER SWEEP
* Each run is 48 periods and the report fits the last 24. The step is 1/160
* period because at 1/40 the gear integration left the gain of a deep notch
* state 2.4 dB away from its AC value.
alter vb4 dc = $levels_worst[1]*$supply
alter vb3 dc = $levels_worst[2]*$supply
alter vb2 dc = $levels_worst[3]*$supply
alter vb1 dc = $levels_worst[4]*$supply
alter vb0 dc = $levels_worst[5]*$supply
save source_in rf_out
let step = 1/60e9/160
let stop = 48/60e9
set step = "$&step"
set stop = "$&stop"
foreach power -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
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
 end
 destroy all
end
.endc
.end
