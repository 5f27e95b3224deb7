Mobius-Vane VGA stage, gain at -16 and -15 dBm input against the small-signal gain, 60 GHz, gain code 63
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* STEERING DRIVERS, CODE 63
vsteer steer_drive 0 {vdd}
xbuf9 steer9 steer_drive vdd vss sg13g2_buf_1
xbuf8 steer8 steer_drive vdd vss sg13g2_buf_1
xbuf7 steer7 steer_drive vdd vss sg13g2_buf_1
xbuf6 steer6 steer_drive vdd vss sg13g2_buf_1
xbuf5 steer5 steer_drive vdd vss sg13g2_buf_1
xbuf4 steer4 steer_drive vdd vss sg13g2_buf_1
xbuf3 steer3 steer_drive vdd vss sg13g2_buf_1
xbuf2 steer2 steer_drive vdd vss sg13g2_buf_1
xbuf1 steer1 steer_drive vdd vss sg13g2_buf_1
xbuf0 steer0 steer_drive vdd vss sg13g2_buf_1

* SOURCE
* Open-circuit amplitudes of 0.1003 V and 0.1125 V behind 50 ohm give -16 and
* -15 dBm available. The first ramps in over 2 ns and holds until 21 ns; the
* second follows in 0.5 ns and holds until 42 ns. Each is read over its last
* nanosecond, 60 periods, four thermal time constants after its change.
venvelope envelope 0 pwl(0 0 2n 0.1003 21n 0.1003 21.5n 0.1125 42n 0.1125)
bsource carrier 0 v=v(envelope)*sin(2*3.14159265358979*60e9*time)
vsmall source carrier dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0 vdd vcc vss vga_stage

.control
ac lin 1 60g 60g
let small_signal = 4 * mag(v(rf_out))^2

save rf_out
tran 0.4p 42n 0 0.4p
meas tran rms_16 rms v(rf_out) from=20n to=21n
meas tran rms_15 rms v(rf_out) from=41n to=42n
let gain_16 = 8 * rms_16^2 / 0.1003^2
let gain_15 = 8 * rms_15^2 / 0.1125^2
let drop_16 = 10 * log10(ac1.small_signal / gain_16)
let drop_15 = 10 * log10(ac1.small_signal / gain_15)
let small_signal_db = 10 * log10(ac1.small_signal)
echo "small_signal_gain_db = $&small_signal_db"
echo "gain_drop_m16_db = $&drop_16"
echo "gain_drop_db = $&drop_15"
let above = drop_15 lt 1
echo "input_p1db_above_m15 = $&above"
.endc
.end
