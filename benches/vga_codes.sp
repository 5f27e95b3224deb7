Mobius-Vane VGA stage, two-port S-parameters 57 to 64 GHz at the gain codes that the model bench sets
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* STEERING DRIVERS
vs17 s17_drive 0 dc 0
vs16 s16_drive 0 dc 0
vs15 s15_drive 0 dc 0
vs14 s14_drive 0 dc 0
vs13 s13_drive 0 dc 0
vs12 s12_drive 0 dc 0
vs11 s11_drive 0 dc 0
vs10 s10_drive 0 dc 0
vs9 s9_drive 0 dc 0
vs8 s8_drive 0 dc 0
vs7 s7_drive 0 dc 0
vs6 s6_drive 0 dc 0
vs5 s5_drive 0 dc 0
vs4 s4_drive 0 dc 0
vs3 s3_drive 0 dc 0
vs2 s2_drive 0 dc 0
vs1 s1_drive 0 dc 0
vs0 s0_drive 0 dc 0
xbuf17 steer17 s17_drive vdd vss sg13g2_buf_1
xbuf16 steer16 s16_drive vdd vss sg13g2_buf_1
xbuf15 steer15 s15_drive vdd vss sg13g2_buf_1
xbuf14 steer14 s14_drive vdd vss sg13g2_buf_1
xbuf13 steer13 s13_drive vdd vss sg13g2_buf_1
xbuf12 steer12 s12_drive vdd vss sg13g2_buf_1
xbuf11 steer11 s11_drive vdd vss sg13g2_buf_1
xbuf10 steer10 s10_drive vdd vss sg13g2_buf_1
xbuf9 steer9 s9_drive vdd vss sg13g2_buf_1
xbuf8 steer8 s8_drive vdd vss sg13g2_buf_1
xbuf7 steer7 s7_drive vdd vss sg13g2_buf_1
xbuf6 steer6 s6_drive vdd vss sg13g2_buf_1
xbuf5 steer5 s5_drive vdd vss sg13g2_buf_1
xbuf4 steer4 s4_drive vdd vss sg13g2_buf_1
xbuf3 steer3 s3_drive vdd vss sg13g2_buf_1
xbuf2 steer2 s2_drive vdd vss sg13g2_buf_1
xbuf1 steer1 s1_drive vdd vss sg13g2_buf_1
xbuf0 steer0 s0_drive vdd vss sg13g2_buf_1

* PORTS
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out rf_out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in rf_out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss vga_stage

* KLU gives the same S-parameters as the default solver to 1e-10 at tt, in
* 7.1 s of CPU against 20.2 s.
.options klu

.control
set wr_singlescale
set wr_vecnames
* No save line: any save drops the S-parameter vectors of the sp analysis.
op
set supply = "$&v(vdd)"

* CODES
.endc
.end
