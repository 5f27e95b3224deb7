* pi180: 180 degree stage, high-pass pi against low-pass pi
.subckt pi180 in out hp_a hp_b lp_a lp_b bit vdd vss

* HIGH-PASS PATH, ON AT BIT 0
xhp_in in gate_hp_in hp_a vss sg13_lv_nmos w=48.5u l=0.13u ng=10 rfmode=1   ; 14 ohm on, wider adds lossy junction at in
xhp_out hp_b gate_hp_out out vss sg13_lv_nmos w=48.5u l=0.13u ng=10 rfmode=1
xhp_cap hp_a hp_b cap_cmim w=5.78u l=5.78u                                  ; 51 fF, leading arm with the shunt inductors

* LOW-PASS PATH, ON AT BIT 1
xlp_in in gate_lp_in lp_a vss sg13_lv_nmos w=49.5u l=0.13u ng=10 rfmode=1   ; 14 ohm on, trimmed against junction loss
xlp_out lp_b gate_lp_out out vss sg13_lv_nmos w=49.5u l=0.13u ng=10 rfmode=1
xlp_cap_a lp_a vss cap_cmim w=4.78u l=4.78u                                 ; 35 fF, lagging arm less the switch junction
xlp_cap_b lp_b vss cap_cmim w=4.78u l=4.78u

* DC BLEEDS
xbleed_a lp_a vss vss rppd w=0.5u l=19u                                     ; 10 kohm, holds a deselected node at 0 V
xbleed_b lp_b vss vss rppd w=0.5u l=19u

* GATE DRIVE
* Each switch has its own gate resistor. A gate net shared by the two
* switches of one path bridges in to out through the off switches and
* cancels the other path at 60 GHz.
xr_hp_in gate_hp_in bit_n vss rppd w=0.5u l=10u                             ; 5.3 kohm, sized with its gate for settling
xr_hp_out gate_hp_out bit_n vss rppd w=0.5u l=10u
xr_lp_in gate_lp_in bit vss rppd w=0.5u l=10u                               ; 5.3 kohm
xr_lp_out gate_lp_out bit vss rppd w=0.5u l=10u
xinv_n bit_n bit vss vss sg13_lv_nmos w=5u l=0.13u                          ; a twentieth of the two high-pass gates it drives
xinv_p bit_n bit vdd vdd sg13_lv_pmos w=10u l=0.13u                         ; twice the nmos for even edges

.ends pi180
