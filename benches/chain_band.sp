Mobius-Vane chain, 32 states, forward S21 and S11 from 57 to 71 GHz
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
vport_in source_in 0 dc 0 ac 2
rport_in source_in rf_in 50
rport_out rf_out 0 50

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
save rf_in rf_out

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

     ac lin 29 57g 71g
     let fwd_in = v(rf_in)
     let fwd_out = v(rf_out)
     set stem = state_$b4$b3$b2$b1$b0
     wrdata {$stem}.dat fwd_in fwd_out
     destroy all
    end
   end
  end
 end
end
.endc
.end
