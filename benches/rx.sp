Mobius-Vane receive channel, 32 states with the table's gain codes, S-parameters 57 to 64 GHz
.include circuits/mobius_vane.spice
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* BIT DRIVERS
vb4 b4_drive 0 dc 0
vb3 b3_drive 0 dc 0
vb2 b2_drive 0 dc 0
vb1 b1_drive 0 dc 0
vb0 b0_drive 0 dc 0
xbuf4 bit4 b4_drive vdd vss sg13g2_buf_1
xbuf3 bit3 b3_drive vdd vss sg13g2_buf_1
xbuf2 bit2 b2_drive vdd vss sg13g2_buf_1
xbuf1 bit1 b1_drive vdd vss sg13g2_buf_1
xbuf0 bit0 b0_drive vdd vss sg13g2_buf_1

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
xsbuf17 steer17 s17_drive vdd vss sg13g2_buf_1
xsbuf16 steer16 s16_drive vdd vss sg13g2_buf_1
xsbuf15 steer15 s15_drive vdd vss sg13g2_buf_1
xsbuf14 steer14 s14_drive vdd vss sg13g2_buf_1
xsbuf13 steer13 s13_drive vdd vss sg13g2_buf_1
xsbuf12 steer12 s12_drive vdd vss sg13g2_buf_1
xsbuf11 steer11 s11_drive vdd vss sg13g2_buf_1
xsbuf10 steer10 s10_drive vdd vss sg13g2_buf_1
xsbuf9 steer9 s9_drive vdd vss sg13g2_buf_1
xsbuf8 steer8 s8_drive vdd vss sg13g2_buf_1
xsbuf7 steer7 s7_drive vdd vss sg13g2_buf_1
xsbuf6 steer6 s6_drive vdd vss sg13g2_buf_1
xsbuf5 steer5 s5_drive vdd vss sg13g2_buf_1
xsbuf4 steer4 s4_drive vdd vss sg13g2_buf_1
xsbuf3 steer3 s3_drive vdd vss sg13g2_buf_1
xsbuf2 steer2 s2_drive vdd vss sg13g2_buf_1
xsbuf1 steer1 s1_drive vdd vss sg13g2_buf_1
xsbuf0 steer0 s0_drive vdd vss sg13g2_buf_1

* PORTS
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_out rf_out 0 dc 0 ac 0 portnum 2 z0 50

xdut rf_in rf_out bit4 bit3 bit2 bit1 bit0
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss mobius_vane_rx

* KLU gives the same figures as the default solver on this netlist, and
* the design notes give the time it saves.
.options klu

.control
set wr_singlescale
set wr_vecnames
save vdd
op
set supply = "$&v(vdd)"

* PTAT CORE CURRENT
* Read from the OSDI rppd's own ibody at the operating point of state 00000
* with every steering line low. The model gives current from ptat_emitter
* into vss a negative sign.
let core_current_ua = -@n.xdut.xvga.xbias.xr_ptat.nr1[ibody]/1u
echo core_current_ua = $&core_current_ua

* sp runs only with every vector saved
save all

* STATES
.endc
.end
