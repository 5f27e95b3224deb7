Mobius-Vane VGA stage, two-port S-parameters 1 to 200 GHz, gain codes 28 to 63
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

* KLU gives the same figures as the default solver on this netlist, and
* the design notes give the time it saves.
.options klu

.control
set wr_singlescale
set wr_vecnames
* No save line: any save drops the S-parameter vectors of the sp analysis.
op
let supply = v(vdd)

* CORE CURRENT
* Read from the OSDI rppd's own ibody at the operating point. The model
* gives current from ptat_emitter into vss a negative sign.
let core_current_ua = -@n.xdut.xbias.xr_ptat.nr1[ibody]/1u
echo core_current_ua = $&core_current_ua
setplot const
let vdd_level = op1.supply

* CODES 28 TO 63
* Every code below 28 sets the lines as 28 does. The 1-unit cell is on for
* odd codes, and (code - 28) / 2, rounded down, of the 2-unit cells.
let code = 28
while code < 64
  let cells = floor((code - 28) / 2)
  let s0 = (code - 2 * floor(code / 2)) * vdd_level
  alter vs0 dc = $&s0
  let s17 = (cells ge 17) * vdd_level
  alter vs17 dc = $&s17
  let s16 = (cells ge 16) * vdd_level
  alter vs16 dc = $&s16
  let s15 = (cells ge 15) * vdd_level
  alter vs15 dc = $&s15
  let s14 = (cells ge 14) * vdd_level
  alter vs14 dc = $&s14
  let s13 = (cells ge 13) * vdd_level
  alter vs13 dc = $&s13
  let s12 = (cells ge 12) * vdd_level
  alter vs12 dc = $&s12
  let s11 = (cells ge 11) * vdd_level
  alter vs11 dc = $&s11
  let s10 = (cells ge 10) * vdd_level
  alter vs10 dc = $&s10
  let s9 = (cells ge 9) * vdd_level
  alter vs9 dc = $&s9
  let s8 = (cells ge 8) * vdd_level
  alter vs8 dc = $&s8
  let s7 = (cells ge 7) * vdd_level
  alter vs7 dc = $&s7
  let s6 = (cells ge 6) * vdd_level
  alter vs6 dc = $&s6
  let s5 = (cells ge 5) * vdd_level
  alter vs5 dc = $&s5
  let s4 = (cells ge 4) * vdd_level
  alter vs4 dc = $&s4
  let s3 = (cells ge 3) * vdd_level
  alter vs3 dc = $&s3
  let s2 = (cells ge 2) * vdd_level
  alter vs2 dc = $&s2
  let s1 = (cells ge 1) * vdd_level
  alter vs1 dc = $&s1

  sp lin 200 1g 200g
  set stem = vga_code_$&code
  wrdata {$stem}.dat S_1_1 S_2_1 S_1_2 S_2_2
  destroy $curplot
  setplot const
  let code = code + 1
end
.endc
.end
