* tee11: 11.25 degree switched low-pass T
.subckt tee11 in mid out tank bit vdd vss

* SWITCHES
xbypass in gate_bypass out vss sg13_lv_nmos w=130u l=0.13u ng=26 rfmode=1   ; 5 ohm on, bypass loss against junction at the links
xshunt tank gate_shunt vss vss sg13_lv_nmos w=28u l=0.13u ng=4 rfmode=1     ; off capacitance opens the tank at 60 GHz

* SHUNT CAP
xcap mid tank cap_cmim w=3.67u l=3.67u                                      ; 21 fF, makes up the bypass lag

* GATE DRIVE
xr_bypass gate_bypass bit_n vss rppd w=0.5u l=4.5u                          ; 2.5 kohm, sized with its gate for settling
xr_shunt gate_shunt bit vss rppd w=0.5u l=10u                               ; 5.3 kohm, sized with its gate for settling
xinv_n bit_n bit vss vss sg13_lv_nmos w=6.5u l=0.13u                        ; a twentieth of the bypass width it drives
xinv_p bit_n bit vdd vdd sg13_lv_pmos w=13u l=0.13u                         ; twice the nmos for even edges
.ends tee11
