Mobius-Vane chain, 32 states, two-port S-parameters 57 to 64 GHz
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
* each port source carries its own 50 ohm, and one sp analysis drives both
* ports from a single operating point
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out rf_out 0 dc 0 ac 0 portnum 2 z0 50

xdut rf_in rf_out bit4 bit3 bit2 bit1 bit0 vdd vss mobius_vane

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

     * node voltages of a 1 V incident wave at either port, as the reports read them
     sp lin 15 57g 64g
     let fwd_in = 1 + s_1_1
     let fwd_out = s_2_1
     let rev_in = s_1_2
     let rev_out = 1 + s_2_2
     set stem = state_$b4$b3$b2$b1$b0
     wrdata {$stem}.dat fwd_in fwd_out rev_in rev_out
     destroy all
    end
   end
  end
 end
end
.endc
.end
