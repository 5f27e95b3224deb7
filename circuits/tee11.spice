* tee11: 11.25 degree switched low-pass T
.subckt tee11 in mid out tank bit vdd vss

* SWITCHES
xbypass in gate_bypass out vss sg13_lv_nmos w=56u l=0.13u ng=11   ; 12 ohm on, junctions set the links
xshunt tank gate_shunt vss vss sg13_lv_nmos w=16u l=0.13u ng=3    ; 44 ohm on, off capacitance sets the tank

* SHUNT CAP
xcap mid tank cap_cmim w=3.28u l=3.28u                            ; 17 fF, makes up the bypass lag

* GATE DRIVE
xr_bypass gate_bypass bit_n vss rppd w=0.5u l=10u                 ; 5 kohm, over 50 times the gate reactance
xr_shunt gate_shunt bit vss rppd w=0.5u l=10u
xinv_n bit_n bit vss vss sg13_lv_nmos w=1u l=0.13u
xinv_p bit_n bit vdd vdd sg13_lv_pmos w=2u l=0.13u

* WIRE LOAD ESTIMATE
cw_in in vss 2f
cw_mid mid vss 2f
cw_out out vss 2f
cw_tank tank vss 2f
.ends tee11
