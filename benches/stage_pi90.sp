Mobius-Vane pi90 stage, two-port S-parameters in both states
.include circuits/mobius_vane.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIT DRIVER
vbit bit_drive 0 dc 0
xbuf bit bit_drive vdd vss sg13g2_buf_1

* PORTS
* an AC amplitude of 2 behind 50 ohm makes the incident wave 1 V
vport_in source_in 0 dc 0 ac 2
rport_in source_in rf_in 50
vport_out source_out 0 dc 0 ac 0
rport_out source_out rf_out 50

xdut rf_in rf_out bit vdd vss pi90_stage

.control
set wr_singlescale
set wr_vecnames
save rf_in rf_out vdd
op
set supply = "$&v(vdd)"
save rf_in rf_out

foreach state 0 1
 alter vbit dc = $state*$supply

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
 set stem = state_$state
 wrdata {$stem}.dat fwd_in fwd_out rev_in rev_out
 alter vport_in ac = 2
 alter vport_out ac = 0
 destroy all
end
.endc
.end
