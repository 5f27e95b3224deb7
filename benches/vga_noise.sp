Mobius-Vane VGA stage, noise figure at 60 GHz, gain code 63
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* PORTS
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50

* CIRCUIT TEMPERATURE
* The source resistor is as hot as the circuit, so its own noise is taken
* at this temperature and the rest is referred to 290 K.
btemperature kelvin 0 v=temper+273.15
rtemperature kelvin 0 1meg

xdut rf_in rf_out
+ steer17 steer16 steer15 steer14 steer13 steer12 steer11 steer10 steer9 steer8 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ vdd vcc vss vga_stage

.control
op
let source_kelvin = v(kelvin)

* PTAT CORE CURRENT
* Read from the OSDI rppd's own ibody at the operating point. The model gives
* current from ptat_emitter into vss a negative sign.
let core_current_ua = -@n.xdut.xbias.xr_ptat.nr1[ibody]/1u
echo core_current_ua = $&core_current_ua

noise v(rf_out) vsource lin 1 60g 60g
setplot noise1
let source_noise = 4 * 1.380649e-23 * op1.source_kelvin * 50
let reference_noise = 4 * 1.380649e-23 * 290 * 50
let figure = 10 * log10(1 + (inoise_spectrum^2 - source_noise) / reference_noise)
echo "noise_figure_db = $&figure"
.endc
.end
