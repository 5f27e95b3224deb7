* tee22: 22.5 degree switched low-pass T
.subckt tee22 in mid out tank bit vdd vss

* SWITCHES
xbypass in gate_bypass out vss sg13_lv_nmos w=160u l=0.13u ng=32 rfmode=1   ; 4 ohm on, bypass loss against junction at the links
xshunt tank gate_shunt vss vss sg13_lv_nmos w=18u l=0.13u ng=3 rfmode=1     ; off capacitance opens the tank at 60 GHz

* SHUNT CAP
xcap mid tank cap_cmim w=4.11u l=4.11u                                      ; 26 fF, retuned for the switch parasitics

* GATE DRIVE
xr_bypass gate_bypass bit_n vss rppd w=0.5u l=3.5u                          ; 1.9 kohm, sized with its gate for settling
xr_shunt gate_shunt bit vss rppd w=0.5u l=10u                               ; 5.3 kohm, sized with its gate for settling
xinv_n bit_n bit vss vss sg13_lv_nmos w=8u l=0.13u                          ; a twentieth of the bypass width it drives
xinv_p bit_n bit vdd vdd sg13_lv_pmos w=16u l=0.13u                         ; twice the nmos for even edges
.ends tee22
