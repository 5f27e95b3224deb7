Mobius-Vane VGA stage, two-port S-parameters 1 to 200 GHz, gain codes 0 to 63
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* STEERING DRIVERS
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

* Every code's operating point ends in gmin stepping, so the direct
* iterations are skipped to save their time.
.options noopiter

xdut rf_in rf_out steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0 vdd vcc vss vga_stage

.control
set wr_singlescale
set wr_vecnames
* No save line: any save drops the S-parameter vectors of the sp analysis.
op
let supply = v(vdd)
setplot const
let vdd_level = op1.supply

* CODES 0 TO 63
* steer9..steer3 are the thermometer code of the three upper bits and
* steer2..steer0 the three lower bits.
let code = 0
while code < 64
  let upper = floor(code / 8)
  let lower = code - 8 * upper
  let s9 = (upper gt 6) * vdd_level
  let s8 = (upper gt 5) * vdd_level
  let s7 = (upper gt 4) * vdd_level
  let s6 = (upper gt 3) * vdd_level
  let s5 = (upper gt 2) * vdd_level
  let s4 = (upper gt 1) * vdd_level
  let s3 = (upper gt 0) * vdd_level
  let s2 = (lower gt 3) * vdd_level
  let s1 = (lower - 4 * floor(lower / 4) gt 1) * vdd_level
  let s0 = (lower - 2 * floor(lower / 2)) * vdd_level
  alter vs9 dc = $&s9
  alter vs8 dc = $&s8
  alter vs7 dc = $&s7
  alter vs6 dc = $&s6
  alter vs5 dc = $&s5
  alter vs4 dc = $&s4
  alter vs3 dc = $&s3
  alter vs2 dc = $&s2
  alter vs1 dc = $&s1
  alter vs0 dc = $&s0

  sp lin 200 1g 200g
  set stem = vga_code_$&code
  wrdata {$stem}.dat S_1_1 S_2_1 S_1_2 S_2_2
  destroy $curplot
  setplot const
  let code = code + 1
end
.endc
.end
