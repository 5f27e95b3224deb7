Mobius-Vane VGA stage, gain at 60 GHz of gain codes 29 to 63
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0
.csparam supply = {vdd}

* SOLVER
* A 1 Gohm shunt on every node (rshunt) took a tt run from 36 to 21 CPU
* seconds and moved its gains by under 0.001 dB. With the VGA's nodesets KLU
* gave three mismatch samples the same figures as the default solver, with
* no NaN in the HBTs' self-heating, in a third of its time.
.options rshunt=1e9 klu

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
* 1 V open circuit behind 50 ohm into 50 ohm makes S21 = 2 v(rf_out).
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss vga_stage

.control
set wr_singlescale
set wr_vecnames
setplot const
let codes = 29 + vector(35)
let s21_real = 0 * codes
let s21_imag = 0 * codes

* CODES 29 TO 63
* The 1-unit cell is on for odd codes, with (code - 28) / 2, rounded down, of
* the 2-unit cells.
let code = 29
while code < 64
  let cells = floor((code - 28) / 2)
  let level = (code - 2 * floor(code / 2)) * supply
  alter vs0 dc = $&level
  let level = (cells ge 17) * supply
  alter vs17 dc = $&level
  let level = (cells ge 16) * supply
  alter vs16 dc = $&level
  let level = (cells ge 15) * supply
  alter vs15 dc = $&level
  let level = (cells ge 14) * supply
  alter vs14 dc = $&level
  let level = (cells ge 13) * supply
  alter vs13 dc = $&level
  let level = (cells ge 12) * supply
  alter vs12 dc = $&level
  let level = (cells ge 11) * supply
  alter vs11 dc = $&level
  let level = (cells ge 10) * supply
  alter vs10 dc = $&level
  let level = (cells ge 9) * supply
  alter vs9 dc = $&level
  let level = (cells ge 8) * supply
  alter vs8 dc = $&level
  let level = (cells ge 7) * supply
  alter vs7 dc = $&level
  let level = (cells ge 6) * supply
  alter vs6 dc = $&level
  let level = (cells ge 5) * supply
  alter vs5 dc = $&level
  let level = (cells ge 4) * supply
  alter vs4 dc = $&level
  let level = (cells ge 3) * supply
  alter vs3 dc = $&level
  let level = (cells ge 2) * supply
  alter vs2 dc = $&level
  let level = (cells ge 1) * supply
  alter vs1 dc = $&level

  ac lin 1 60g 60g
  if code = 29
    * Read from the OSDI rppd's own ibody at the operating point. The model
    * gives current from ptat_emitter into vss a negative sign.
    let core_current_ua = -@n.xdut.xbias.xr_ptat.nr1[ibody]/1u
    echo core_current_ua = $&core_current_ua
  end
  let s21 = 2 * v(rf_out)
  set result = $curplot
  setplot const
  let s21_real[code - 29] = real({$result}.s21)
  let s21_imag[code - 29] = imag({$result}.s21)
  destroy $result
  let code = code + 1
end

setscale codes
wrdata vga_steps.dat s21_real s21_imag
.endc
.end
