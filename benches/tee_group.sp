Mobius-Vane tee group (tee45, tee11, tee22), two-port S-parameters in all 8 states of bit2, bit1 and bit0
.include circuits/mobius_vane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIT DRIVERS
vb2 b2_drive 0 dc 0
vb1 b1_drive 0 dc 0
vb0 b0_drive 0 dc 0
xbuf2 bit2 b2_drive vdd vss sg13g2_buf_1
xbuf1 bit1 b1_drive vdd vss sg13g2_buf_1
xbuf0 bit0 b0_drive vdd vss sg13g2_buf_1

* PORTS
* an AC amplitude of 2 behind 50 ohm makes the incident wave 1 V
vport_in source_in 0 dc 0 ac 2
rport_in source_in rf_in 50
vport_out source_out 0 dc 0 ac 0
rport_out source_out rf_out 50

* TEE GROUP, IN THE ORDER OF THE TOP CELL
x45 rf_in n11 bit2 vdd vss tee45_stage
x11 n11 n22 bit0 vdd vss tee11_stage
x22 n22 rf_out bit1 vdd vss tee22_stage

.control
set wr_singlescale
set wr_vecnames
save rf_in rf_out vdd
op
set supply = "$&v(vdd)"
save rf_in rf_out

foreach b2 0 1
 foreach b1 0 1
  foreach b0 0 1
   alter vb2 dc = $b2*$supply
   alter vb1 dc = $b1*$supply
   alter vb0 dc = $b0*$supply

   * forward, then reverse
   ac lin 15 57g 64g
   set forward = $curplot
   alter vport_in ac = 0
   alter vport_out ac = 2
   ac lin 15 57g 64g
   let rev_in = v(rf_in)
   let rev_out = v(rf_out)
   let fwd_in = {$forward}.v(rf_in)
   let fwd_out = {$forward}.v(rf_out)
   set stem = state_$b2$b1$b0
   wrdata {$stem}.dat fwd_in fwd_out rev_in rev_out
   alter vport_in ac = 2
   alter vport_out ac = 0
   destroy all
  end
 end
end
.endc
.end
