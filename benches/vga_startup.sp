VGA stage start-up from a vcc ramp at gain code 63
.include circuits/mobius_vane_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* vcc ramps in 1 us through 1 ohm. The stage has its own probe, so its
* current stays apart from the unloaded bias copy's.
vsupply supply 0 pwl(0 0 1u {vcc})
rsupply supply vcc 1
vprobe vcc vcc_stage 0
vdd vdd 0 {vdd}
vss vss 0 0

* STEERING LINES
* Code 63 from the control supply, which is up from the start.
vsteer steer_drive 0 {vdd}
xbuf steer steer_drive vdd vss sg13g2_buf_1

* STAGE BETWEEN 50 OHM PORTS
rport_in rf_in 0 50
rport_out rf_out 0 50
xdut rf_in rf_out
+ steer steer steer steer steer steer steer steer steer steer steer steer steer steer steer steer steer steer
+ vdd vcc_stage vss vga_stage

* UNLOADED COPY
* Gives the cascode base levels without the cascodes' base current, so that
* its drop can be read.
xbias_idle vcc vss bias_idle cas_idle cas_off_idle vga_bias

.control
save supply vcc vcc_stage xdut.cas xdut.cas_off xdut.bias xdut.emit xdut.shared cas_idle cas_off_idle
+ xdut.xbias.ptat_emitter vprobe#branch l.xdut.xl_emit.l1#branch
tran 10n 30u 0 10n

* REFERENCE SETTLING
* The core's current is read as the drop on its emitter resistor. The last
* sample outside the 10% band gives the settling time.
let vcc_final = vecmax(v(supply))
let t90 = 1
meas tran t90 when v(vcc)=0.9*vcc_final rise=1 > /dev/null
let ptat = v(xdut.xbias.ptat_emitter)
let ptat_final = ptat[length(ptat)-1]
let outside = abs(ptat - ptat_final) gt 0.1*ptat_final
let last_outside = vecmax(time*outside)
let settle = (last_outside - t90)/1u
if settle lt 0
 let settle = 0
end

* A core that never started leaves a final drop of leakage alone, and the
* band around it means nothing, so the whole run is charged instead.
if ptat_final lt 10m
 let settle = 30
end

* FINAL LEVELS
let vcc_current = 1
meas tran vcc_current avg i(vprobe) from=29u to=30u > /dev/null
let last = length(time)-1
let vcc_current_ma = abs(vcc_current)/1m
let input_current_ma = abs(i(l.xdut.xl_emit.l1)[last])/1m
let ptat_mv = ptat_final/1m
let bias_v = v(xdut.bias)[last]
let cas_drop_v = v(vcc_stage)[last] - v(xdut.cas)[last]
let cas_off_drop_v = v(xdut.cas)[last] - v(xdut.cas_off)[last]
let cas_shift_mv = (v(cas_idle)[last] - v(xdut.cas)[last])/1m
let cas_off_shift_mv = (v(cas_off_idle)[last] - v(xdut.cas_off)[last])/1m
let in_band_us = last_outside/1u
let input_vce_v = v(xdut.shared)[last] - v(xdut.emit)[last]
let cascode_vce_v = v(vcc_stage)[last] - v(xdut.shared)[last]

echo settle_us = $&settle
echo vcc_current_ma = $&vcc_current_ma
echo input_current_ma = $&input_current_ma
echo ptat_mv = $&ptat_mv
echo bias_v = $&bias_v
echo cas_drop_v = $&cas_drop_v
echo cas_off_drop_v = $&cas_off_drop_v
echo cas_shift_mv = $&cas_shift_mv
echo cas_off_shift_mv = $&cas_off_shift_mv
echo in_band_us = $&in_band_us
echo input_vce_v = $&input_vce_v
echo cascode_vce_v = $&cascode_vce_v
.endc
.end
