VGA level shifters, delay and static current at the corner's supplies
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* The shifters have their own sources so that the buffers' current stays out
* of the static figure.
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* STEERING LINES
* Every line toggles together from a standard-cell buffer, up at 10 ns and
* down at 60 ns.
vdrive drive 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
xbuf17 steer17 drive vdd vss sg13g2_buf_1
xbuf16 steer16 drive vdd vss sg13g2_buf_1
xbuf15 steer15 drive vdd vss sg13g2_buf_1
xbuf14 steer14 drive vdd vss sg13g2_buf_1
xbuf13 steer13 drive vdd vss sg13g2_buf_1
xbuf12 steer12 drive vdd vss sg13g2_buf_1
xbuf11 steer11 drive vdd vss sg13g2_buf_1
xbuf10 steer10 drive vdd vss sg13g2_buf_1
xbuf9 steer9 drive vdd vss sg13g2_buf_1
xbuf8 steer8 drive vdd vss sg13g2_buf_1
xbuf7 steer7 drive vdd vss sg13g2_buf_1
xbuf6 steer6 drive vdd vss sg13g2_buf_1
xbuf5 steer5 drive vdd vss sg13g2_buf_1
xbuf4 steer4 drive vdd vss sg13g2_buf_1
xbuf3 steer3 drive vdd vss sg13g2_buf_1
xbuf2 steer2 drive vdd vss sg13g2_buf_1
xbuf1 steer1 drive vdd vss sg13g2_buf_1
xbuf0 steer0 drive vdd vss sg13g2_buf_1

xdut steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel17_n sel16_n sel15_n sel14_n sel13_n sel12_n sel11_n sel10_n sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
+ vdd_dut vcc vss vga_shift

* SWITCH LOADS
* Each output drives the gates of two thick-oxide pMOS base switches, w 2 um
* and 1 um at l 0.4 um, and 5 fF of wire on its way to the amplifier.
.subckt switch_load line vcc
xg_on vcc line vcc vcc sg13_hv_pmos w=2u l=0.4u
xg_off vcc line vcc vcc sg13_hv_pmos w=1u l=0.4u
cw line 0 5f
.ends switch_load
xload17 sel17 vcc switch_load
xload17_n sel17_n vcc switch_load
xload16 sel16 vcc switch_load
xload16_n sel16_n vcc switch_load
xload15 sel15 vcc switch_load
xload15_n sel15_n vcc switch_load
xload14 sel14 vcc switch_load
xload14_n sel14_n vcc switch_load
xload13 sel13 vcc switch_load
xload13_n sel13_n vcc switch_load
xload12 sel12 vcc switch_load
xload12_n sel12_n vcc switch_load
xload11 sel11 vcc switch_load
xload11_n sel11_n vcc switch_load
xload10 sel10 vcc switch_load
xload10_n sel10_n vcc switch_load
xload9 sel9 vcc switch_load
xload9_n sel9_n vcc switch_load
xload8 sel8 vcc switch_load
xload8_n sel8_n vcc switch_load
xload7 sel7 vcc switch_load
xload7_n sel7_n vcc switch_load
xload6 sel6 vcc switch_load
xload6_n sel6_n vcc switch_load
xload5 sel5 vcc switch_load
xload5_n sel5_n vcc switch_load
xload4 sel4 vcc switch_load
xload4_n sel4_n vcc switch_load
xload3 sel3 vcc switch_load
xload3_n sel3_n vcc switch_load
xload2 sel2 vcc switch_load
xload2_n sel2_n vcc switch_load
xload1 sel1 vcc switch_load
xload1_n sel1_n vcc switch_load
xload0 sel0 vcc switch_load
xload0_n sel0_n vcc switch_load

.control
save vdd vcc vcc#branch vdd_dut#branch
save steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
save sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
save sel17_n sel16_n sel15_n sel14_n sel13_n sel12_n sel11_n sel10_n sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
tran 20p 110n
let half_vdd = vecmax(v(vdd))/2
let half_vcc = vecmax(v(vcc))/2

* DELAYS FROM STEER TO EACH OUTPUT
* The worst of the four edges of every line. Every result is preset because
* a failed meas keeps its old value.
let worst = 0
foreach line 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
 let delay_rise = 1
 let delay_fall = 1
 let delay_rise_n = 1
 let delay_fall_n = 1
 meas tran delay_rise trig v(steer{$line}) val=$&half_vdd rise=1 targ v(sel{$line}) val=$&half_vcc rise=1 > /dev/null
 meas tran delay_fall trig v(steer{$line}) val=$&half_vdd fall=1 targ v(sel{$line}) val=$&half_vcc fall=1 > /dev/null
 meas tran delay_rise_n trig v(steer{$line}) val=$&half_vdd fall=1 targ v(sel{$line}_n) val=$&half_vcc rise=1 > /dev/null
 meas tran delay_fall_n trig v(steer{$line}) val=$&half_vdd rise=1 targ v(sel{$line}_n) val=$&half_vcc fall=1 > /dev/null
 if delay_rise gt worst
  let worst = delay_rise
 end
 if delay_fall gt worst
  let worst = delay_fall
 end
 if delay_rise_n gt worst
  let worst = delay_rise_n
 end
 if delay_fall_n gt worst
  let worst = delay_fall_n
 end
end
let worst_ns = worst/1n

* STATIC CURRENT IN BOTH STATES
meas tran vcc_high avg i(vcc) from=45n to=55n > /dev/null
meas tran vcc_low avg i(vcc) from=95n to=105n > /dev/null
meas tran vdd_high avg i(vdd_dut) from=45n to=55n > /dev/null
meas tran vdd_low avg i(vdd_dut) from=95n to=105n > /dev/null
let static_vcc = abs(vcc_high)/1n
if abs(vcc_low)/1n gt static_vcc
 let static_vcc = abs(vcc_low)/1n
end
let static_vdd = abs(vdd_high)/1n
if abs(vdd_low)/1n gt static_vdd
 let static_vdd = abs(vdd_low)/1n
end

echo shift_delay_ns = $&worst_ns
echo static_vcc_na = $&static_vcc
echo static_vdd_na = $&static_vdd
.endc
.end
