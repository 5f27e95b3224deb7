Mobius-Vane VGA stage, gain at -16 and -15 dBm input against the small-signal gain, 60 GHz, gain code 63
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* INTEGRATION
* Gear at 20 points a period read the gain 0.74 dB low, while trap stayed
* within 0.07 dB of an 80-point run. At reltol 1e-4 every fifth step was
* rejected, which cost 40% more CPU for a 0.002 dB change.
.options method=trap reltol=1e-3

* SUPPLIES
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* STEERING DRIVERS, CODE 63
vsteer steer_drive 0 {vdd}
xbuf17 steer17 steer_drive vdd vss sg13g2_buf_1
xbuf16 steer16 steer_drive vdd vss sg13g2_buf_1
xbuf15 steer15 steer_drive vdd vss sg13g2_buf_1
xbuf14 steer14 steer_drive vdd vss sg13g2_buf_1
xbuf13 steer13 steer_drive vdd vss sg13g2_buf_1
xbuf12 steer12 steer_drive vdd vss sg13g2_buf_1
xbuf11 steer11 steer_drive vdd vss sg13g2_buf_1
xbuf10 steer10 steer_drive vdd vss sg13g2_buf_1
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

* TIMELINE
* Each power is read over a window that starts at read_m16 or read_m15, and
* the window before it must give the same gain. The source ramps to -16 dBm
* in 1 ns and steps to -15 dBm in 0.5 ns after the first read.
.param frequency = 60e9
.param window = 0.5n
.param read_m16 = 20n
.param read_m15 = 23.5n
.param amplitude_m16 = {sqrt(0.4 * pow(10, -1.6))}           ; open-circuit peak for -16 dBm available from 50 ohm
.param amplitude_m15 = {sqrt(0.4 * pow(10, -1.5))}
.csparam frequency = {frequency}
.csparam window = {window}
.csparam read_m16 = {read_m16}
.csparam read_m15 = {read_m15}

* SOURCE AND LOAD
* vsmall carries the AC drive and is a short in the transient.
venvelope envelope 0 pwl(0 0 1n {amplitude_m16} {read_m16 + window} {amplitude_m16}
+ {read_m16 + window + 0.5n} {amplitude_m15} {read_m15 + window} {amplitude_m15})
bsource carrier 0 v=v(envelope) * sin(2 * 3.14159265358979 * {frequency} * time)
vsmall source_in carrier dc 0 ac 1
rsource source_in rf_in 50
rload rf_out 0 50

xdut rf_in rf_out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss vga_stage

.control
set wr_singlescale
set wr_vecnames

* SMALL SIGNAL
* 1 V open circuit behind 50 ohm makes the gain 4 |v(rf_out)|^2
ac lin 1 60g 60g
let ac_gain = db(2 * v(rf_out))
echo frequency_hz $&frequency > vga_compression.txt
echo ac_gain_db $&ac_gain >> vga_compression.txt

* PTAT CORE CURRENT
* Read from the OSDI rppd's own ibody at the operating point. The model gives
* current from ptat_emitter into vss a negative sign.
let core_current_ua = -@n.xdut.xbias.xr_ptat.nr1[ibody]/1u
echo core_current_ua = $&core_current_ua

* TWO POWERS
* The report fits each window against as long a stretch in front of it, so
* the saved part begins two windows ahead of the first read.
let step = 1 / frequency / 20
let stop = read_m15 + window
let start = read_m16 - 2 * window
set step = "$&step"
set stop = "$&stop"
set start = "$&start"
save source_in rf_out
tran $step $stop $start $step
wrdata vga_compression.dat v(source_in) v(rf_out)

let check = read_m16 - window
let end = read_m16 + window
echo window -16 $&check $&read_m16 $&end >> vga_compression.txt
let check = read_m15 - window
let end = read_m15 + window
echo window -15 $&check $&read_m15 $&end >> vga_compression.txt
.endc
.end
