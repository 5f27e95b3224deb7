* Mobius-Vane receive channel: VGA stage and top cell

* VGA STAGE
.subckt vga_stage in out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss
xbias vcc vss bias cas cas_off vga_bias
xshift steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel17_n sel16_n sel15_n sel14_n sel13_n sel12_n sel11_n sel10_n sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
+ vdd vcc vss vga_shift
xamp amp_in amp_out bias cas cas_off
+ sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel17_n sel16_n sel15_n sel14_n sel13_n sel12_n sel11_n sel10_n sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
+ emit shared tank load vcc vss vga_amp
xl_in in amp_in inductor l=188p                   ; series arm of the input L-match, DC block at series resonance
xc_match in vss cap_cmim w=3.6u l=3.6u            ; 20 fF shunt arm, lifts the device's 42 ohm to 50
xl_emit emit vss inductor l=20p                   ; degeneration, real part of the input
xl_shared shared tank inductor l=150p              ; resonates the shared line's off devices and collector
xl_load load vcc inductor l=66p                   ; resonates the cascode collectors
xl_out amp_out out inductor l=70p                 ; output match
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends vga_stage

* RECEIVE CHANNEL
.subckt mobius_vane_rx rf_in rf_out bit4 bit3 bit2 bit1 bit0
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss
xphase rf_in ps_out bit4 bit3 bit2 bit1 bit0 vdd vss mobius_vane
xvga ps_out rf_out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss vga_stage
.ends mobius_vane_rx
