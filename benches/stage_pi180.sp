Mobius-Vane pi180 stage, two-port S-parameters in both states
.include circuits/mobius_vane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIT DRIVER
vbit bit_drive 0 dc 0
xbuf bit bit_drive vdd vss sg13g2_buf_1

* PORTS
* each port source carries its own 50 ohm, and one sp analysis drives both
* ports from a single operating point
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out rf_out 0 dc 0 ac 0 portnum 2 z0 50

xdut rf_in rf_out bit vdd vss pi180_stage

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

foreach state 0 1
 alter vbit dc = $state*$supply

 * node voltages of a 1 V incident wave at either port, as the reports read them
 sp lin 15 57g 64g
 let fwd_in = 1 + s_1_1
 let fwd_out = s_2_1
 let rev_in = s_1_2
 let rev_out = 1 + s_2_2
 set stem = state_$state
 wrdata {$stem}.dat fwd_in fwd_out rev_in rev_out
 destroy all
end
.endc
.end
