* tee45: 45 degree switched low-pass T
.subckt tee45 in mid out tank bit vdd vss

* SWITCHES
xbypass in gate_bypass out vss sg13_lv_nmos w=51u l=0.13u ng=10 rfmode=1    ; 14 ohm on, bypass loss against junction at the links
xshunt tank gate_shunt vss vss sg13_lv_nmos w=22.5u l=0.13u ng=4 rfmode=1   ; 31 ohm on, small so the tank stays low-loss

* SHUNT CAP
xcap mid tank cap_cmim w=4.86u l=4.86u                                      ; 36 fF, retuned for the switch parasitics

* GATE DRIVE
xr_bypass gate_bypass bit_n vss rppd w=0.5u l=10u                           ; 5.3 kohm, sized with its gate for settling
xr_shunt gate_shunt bit vss rppd w=0.5u l=10u                               ; 5.3 kohm, sized with its gate for settling
xinv_n bit_n bit vss vss sg13_lv_nmos w=2.5u l=0.13u                        ; a twentieth of the bypass width it drives
xinv_p bit_n bit vdd vdd sg13_lv_pmos w=5u l=0.13u                          ; twice the nmos for even edges
.ends tee45
