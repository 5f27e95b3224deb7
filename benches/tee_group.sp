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
* each port source carries its own 50 ohm, and one sp analysis drives both
* ports from a single operating point
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out rf_out 0 dc 0 ac 0 portnum 2 z0 50

* TEE GROUP, IN THE ORDER OF THE TOP CELL
x45 rf_in n11 bit2 vdd vss tee45_stage
x11 n11 n22 bit0 vdd vss tee11_stage
x22 n22 rf_out bit1 vdd vss tee22_stage

* KLU gives the same figures as the default solver on this netlist, and
* the design notes give the time it saves.
.options klu

.control
set wr_singlescale
set wr_vecnames
save rf_in rf_out vdd
op
set supply = "$&v(vdd)"

* sp runs only with every vector saved
save all

foreach b2 0 1
 foreach b1 0 1
  foreach b0 0 1
   alter vb2 dc = $b2*$supply
   alter vb1 dc = $b1*$supply
   alter vb0 dc = $b0*$supply

   * node voltages of a 1 V incident wave at either port, as the reports read them
   sp lin 15 57g 64g
   let fwd_in = 1 + s_1_1
   let fwd_out = s_2_1
   let rev_in = s_1_2
   let rev_out = 1 + s_2_2
   set stem = state_$b2$b1$b0
   wrdata {$stem}.dat fwd_in fwd_out rev_in rev_out
   destroy all
  end
 end
end
.endc
.end
