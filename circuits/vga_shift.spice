* vga_shift: vdd to vcc level shifters for the 18 steering lines
.subckt level_shift steer sel sel_n vdd vcc vss

* INPUT INVERTER
xinv_n steer_n steer vss vss sg13_lv_nmos w=0.5u l=0.13u                    ; drives only two pull-down gates
xinv_p steer_n steer vdd vdd sg13_lv_pmos w=1u l=0.13u

* LATCH
* The pull-downs see only vdd on their gates, so they are wide and the
* latch loads long and narrow. Against vcc 2.2 V at slow and cold the latch
* still flips with vdd at 0.9 V, 180 mV under the supply's low end.
xpull_a latch_a steer vss vss sg13_hv_nmos w=4u l=0.45u                     ; overpowers the load at 1.08 V gate drive
xpull_b latch_b steer_n vss vss sg13_hv_nmos w=4u l=0.45u
xload_a latch_a latch_b vcc vcc sg13_hv_pmos w=0.5u l=0.6u                   ; weak enough to lose to 1.08 V pull-downs at 2.2 V
xload_b latch_b latch_a vcc vcc sg13_hv_pmos w=0.5u l=0.6u
cw_a latch_a vss 2f                                                         ; latch wiring estimate
cw_b latch_b vss 2f

* OUTPUT INVERTERS
* sel follows latch_b and sel_n follows latch_a, so each latch node sees
* one inverter and the two flip at the same speed.
xsel_n sel latch_a vss vss sg13_hv_nmos w=1u l=0.45u                        ; 20 fF of switch gates within a nanosecond
xsel_p sel latch_a vcc vcc sg13_hv_pmos w=2u l=0.4u                         ; twice the nmos for even edges
xsel_n_n sel_n latch_b vss vss sg13_hv_nmos w=1u l=0.45u
xsel_n_p sel_n latch_b vcc vcc sg13_hv_pmos w=2u l=0.4u

.ends level_shift

.subckt vga_shift steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel17_n sel16_n sel15_n sel14_n sel13_n sel12_n sel11_n sel10_n sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n vdd vcc vss

* LINES
x17 steer17 sel17 sel17_n vdd vcc vss level_shift
x16 steer16 sel16 sel16_n vdd vcc vss level_shift
x15 steer15 sel15 sel15_n vdd vcc vss level_shift
x14 steer14 sel14 sel14_n vdd vcc vss level_shift
x13 steer13 sel13 sel13_n vdd vcc vss level_shift
x12 steer12 sel12 sel12_n vdd vcc vss level_shift
x11 steer11 sel11 sel11_n vdd vcc vss level_shift
x10 steer10 sel10 sel10_n vdd vcc vss level_shift
x9 steer9 sel9 sel9_n vdd vcc vss level_shift
x8 steer8 sel8 sel8_n vdd vcc vss level_shift
x7 steer7 sel7 sel7_n vdd vcc vss level_shift
x6 steer6 sel6 sel6_n vdd vcc vss level_shift
x5 steer5 sel5 sel5_n vdd vcc vss level_shift
x4 steer4 sel4 sel4_n vdd vcc vss level_shift
x3 steer3 sel3 sel3_n vdd vcc vss level_shift
x2 steer2 sel2 sel2_n vdd vcc vss level_shift
x1 steer1 sel1 sel1_n vdd vcc vss level_shift
x0 steer0 sel0 sel0_n vdd vcc vss level_shift

.ends vga_shift
