VGA bias start-up from a vcc ramp, with a stand-in for the amplifier's bias loads

* SUPPLIES
* vcc ramps in 1 us through 1 ohm. The bias block has its own probe so that
* its current stays apart from the stand-in's.
vsupply supply 0 pwl(0 0 1u {vcc})
rsupply supply vcc 1
vprobe vcc vcc_bias 0
vdd vdd 0 {vdd}
vss vss 0 0

xbias vcc_bias vss bias cas cas_off vga_bias

* UNLOADED COPY
* Gives the levels without the stand-in's base currents, so that their drop
* can be read.
xbias_idle vcc vss bias_idle cas_idle cas_off_idle vga_bias

* LEVEL SHIFTERS
* Held at code 63 from the control supply, which is up from the start.
xshift vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
+ vdd vcc vss vga_shift

* AMPLIFIER STAND-IN
* The input device with its 1 kohm base feed and a 40 pH degeneration, one
* Nx=4 cascode on cas for the on sides of every cell, and one on cas_off
* for the off sides. The load inductor goes to vcc.
xr_feed bias amp_base vss rppd w=2u l=7.55u
xq_input amp_collector amp_base amp_emitter vss npn13G2 Nx=4
xl_emitter amp_emitter emitter_probe inductor l=40p
vamp emitter_probe vss 0
xq_on amp_out cas_base amp_collector vss npn13G2 Nx=4
vcas_probe cas cas_base 0
xq_off vcc cas_off amp_collector vss npn13G2 Nx=4
xl_load vcc amp_out inductor l=100p

.control
save supply vcc bias cas cas_off amp_out amp_collector amp_emitter bias_idle cas_idle cas_off_idle xbias.ptat_emitter vprobe#branch vamp#branch vcas_probe#branch
tran 10n 30u 0 10n

* REFERENCE SETTLING
* The core's current is read as the drop on its emitter resistor. The last
* sample outside the 10% band gives the settling time.
let vcc_final = vecmax(v(supply))
let t90 = 1
meas tran t90 when v(vcc)=0.9*vcc_final rise=1 > /dev/null
let ptat = v(xbias.ptat_emitter)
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
let amp_current = 1
meas tran vcc_current avg i(vprobe) from=29u to=30u > /dev/null
meas tran amp_current avg i(vamp) from=29u to=30u > /dev/null
let last = length(time)-1
let vcc_current_ma = abs(vcc_current)/1m
let amp_current_ma = abs(amp_current)/1m
let ptat_mv = ptat_final/1m
let bias_v = v(bias)[last]
let cas_drop_v = v(vcc)[last] - v(cas)[last]
let cas_off_drop_v = v(cas)[last] - v(cas_off)[last]
let cas_load_ua = abs(i(vcas_probe)[last])/1u
let cas_shift_mv = (v(cas_idle)[last] - v(cas)[last])/1m
let cas_off_shift_mv = (v(cas_off_idle)[last] - v(cas_off)[last])/1m
let in_band_us = last_outside/1u
let input_vce_v = v(amp_collector)[last] - v(amp_emitter)[last]
let cascode_vce_v = v(amp_out)[last] - v(amp_collector)[last]

echo settle_us = $&settle
echo vcc_current_ma = $&vcc_current_ma
echo amp_current_ma = $&amp_current_ma
echo ptat_mv = $&ptat_mv
echo bias_v = $&bias_v
echo cas_drop_v = $&cas_drop_v
echo cas_off_drop_v = $&cas_off_drop_v
echo cas_load_ua = $&cas_load_ua
echo cas_shift_mv = $&cas_shift_mv
echo cas_off_shift_mv = $&cas_off_shift_mv
echo in_band_us = $&in_band_us
echo input_vce_v = $&input_vce_v
echo cascode_vce_v = $&cascode_vce_v
.endc
.end
