* vga_amp: current-steering VGA core, input device, fixed group and 18 thermometer steering cells

* STEERING CELL
* One emitter a side. The on base is switched to cas and the off base to
* cas_off, 0.3 V lower, so the off side carries under 1e-4 of the current.
.subckt steering_cell load shared sel sel_n cas cas_off vcc vss
xq_out load base_out shared vss npn13G2 Nx=1
xq_dump vcc base_dump shared vss npn13G2 Nx=1
xs_out_on base_out sel_n cas vcc sg13_hv_pmos w=2u l=0.4u                 ; base current drop of a few mV, as every on base
xs_out_off base_out sel cas_off vcc sg13_hv_pmos w=1u l=0.4u              ; leakage only
xs_dump_on base_dump sel cas vcc sg13_hv_pmos w=2u l=0.4u
xs_dump_off base_dump sel_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_out base_out vss vss cap_rfcmim w=17u l=17u                             ; 0.43 pF, resonates near 59 GHz with its feed
xc_dump base_dump vss vss cap_rfcmim w=17u l=17u
.nodeset v(base_out)={vcc - 0.31} v(base_dump)={vcc - 0.31} v(xq_out.t)=1.3 v(xq_dump.t)=1.3
.ends steering_cell

* HALF CELL
* The 1-unit cell: one emitter a side, each behind a resistor that halves
* its share of the signal current against a 2-unit cell.
.subckt half_cell load shared sel sel_n cas cas_off vcc vss
xq_out load base_out emit_out vss npn13G2 Nx=1
xq_dump vcc base_dump emit_dump vss npn13G2 Nx=1
xr_out shared emit_out vss rppd w=2u l=0.5u                                ; halves the 60 GHz share
xr_dump shared emit_dump vss rppd w=2u l=0.5u
xs_out_on base_out sel_n cas vcc sg13_hv_pmos w=2u l=0.4u
xs_out_off base_out sel cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_dump_on base_dump sel cas vcc sg13_hv_pmos w=2u l=0.4u
xs_dump_off base_dump sel_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_out base_out vss vss cap_rfcmim w=17u l=17u
xc_dump base_dump vss vss cap_rfcmim w=17u l=17u
.nodeset v(base_out)={vcc - 0.31} v(base_dump)={vcc - 0.31} v(xq_out.t)=1 v(xq_dump.t)=1
.ends half_cell

* FIXED UNIT
* Two units always on out. Its base sees the same switch, off switch and cap
* as an on cell's, so its current and its 60 GHz transfer match the cells'.
.subckt fixed_unit load shared cas cas_off vcc vss
xq_out load base_out shared vss npn13G2 Nx=1
xs_out_on base_out vss cas vcc sg13_hv_pmos w=2u l=0.4u
xs_out_off base_out vcc cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_out base_out vss vss cap_rfcmim w=17u l=17u
.nodeset v(base_out)={vcc - 0.16} v(xq_out.t)=2.6
.ends fixed_unit

.subckt vga_amp in out bias cas cas_off
+ sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel17_n sel16_n sel15_n sel14_n sel13_n sel12_n sel11_n sel10_n sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
+ emit shared tank load vcc vss

* INPUT DEVICE
xc_in in base vss cap_rfcmim w=17u l=17u                                    ; 0.43 pF DC block, near series resonance at 60 GHz
xr_feed bias base vss rppd w=2u l=7.55u                                     ; 1 kohm, the bias replica's 4 kohm scaled by the area ratio
xq_in0 shared base emit vss npn13G2 Nx=1                                   ; 1.5 mA an emitter, fT near its peak
xq_in1 shared base emit vss npn13G2 Nx=1
xq_in2 shared base emit vss npn13G2 Nx=1
xq_in3 shared base emit vss npn13G2 Nx=1

* FIXED GROUP, 28 UNITS AND ONE
xfixed0 load shared cas cas_off vcc vss fixed_unit
xfixed1 load shared cas cas_off vcc vss fixed_unit
xfixed2 load shared cas cas_off vcc vss fixed_unit
xfixed3 load shared cas cas_off vcc vss fixed_unit
xfixed4 load shared cas cas_off vcc vss fixed_unit
xfixed5 load shared cas cas_off vcc vss fixed_unit
xfixed6 load shared cas cas_off vcc vss fixed_unit
xfixed7 load shared cas cas_off vcc vss fixed_unit
xfixed8 load shared cas cas_off vcc vss fixed_unit
xfixed9 load shared cas cas_off vcc vss fixed_unit
xfixed10 load shared cas cas_off vcc vss fixed_unit
xfixed11 load shared cas cas_off vcc vss fixed_unit
xfixed12 load shared cas cas_off vcc vss fixed_unit
xfixed13 load shared cas cas_off vcc vss fixed_unit

* At 60 GHz the law came out about half a unit steeper than 20 log10(k / 63)
* at ss_hot and ff, so the steps near code 29 passed 0.3 dB. A 1-unit cell
* held on makes it about 20 log10((k + 1) / 64).
xfixed_half load shared vcc vss cas cas_off vcc vss half_cell

* STEERING CELLS
* Thermometer order: sel1 is the first 2-unit cell on, sel17 the last.
xcell17 load shared sel17 sel17_n cas cas_off vcc vss steering_cell
xcell16 load shared sel16 sel16_n cas cas_off vcc vss steering_cell
xcell15 load shared sel15 sel15_n cas cas_off vcc vss steering_cell
xcell14 load shared sel14 sel14_n cas cas_off vcc vss steering_cell
xcell13 load shared sel13 sel13_n cas cas_off vcc vss steering_cell
xcell12 load shared sel12 sel12_n cas cas_off vcc vss steering_cell
xcell11 load shared sel11 sel11_n cas cas_off vcc vss steering_cell
xcell10 load shared sel10 sel10_n cas cas_off vcc vss steering_cell
xcell9 load shared sel9 sel9_n cas cas_off vcc vss steering_cell
xcell8 load shared sel8 sel8_n cas cas_off vcc vss steering_cell
xcell7 load shared sel7 sel7_n cas cas_off vcc vss steering_cell
xcell6 load shared sel6 sel6_n cas cas_off vcc vss steering_cell
xcell5 load shared sel5 sel5_n cas cas_off vcc vss steering_cell
xcell4 load shared sel4 sel4_n cas cas_off vcc vss steering_cell
xcell3 load shared sel3 sel3_n cas cas_off vcc vss steering_cell
xcell2 load shared sel2 sel2_n cas cas_off vcc vss steering_cell
xcell1 load shared sel1 sel1_n cas cas_off vcc vss steering_cell
xcell0 load shared sel0 sel0_n cas cas_off vcc vss half_cell

* SHARED LINE RETURN
* The shared line's inductor closes to ground through this plate. With the
* off devices' capacitance resonated, the split between out and dump cascodes
* turns the phase less with the code at slow and hot.
xc_tank tank vss vss cap_rfcmim w=17u l=17u                                  ; near series resonance at 60 GHz

* OUTPUT
xc_out load out vss cap_rfcmim w=7u l=7u                                     ; 75 fF with its 14 pH feed, series arm of the output match
xr_damp load vcc vss rppd w=2u l=5u                                          ; 680 ohm, lowers the load Q so that the off cascodes move the phase less
xr_bleed out vss vss rppd w=2u l=7.55u                                      ; 1 kohm, mu 1.10 where the DC block is nearly lossless

* WIRE LOADS
* Estimates until the core is drawn: the shared and load lines run along
* the 52 emitters.
cw_base base vss 3f
cw_emit emit vss 2f
cw_shared shared vss 10f
cw_load load vss 10f
cw_out out vss 3f

* OPERATING POINT START
* Levels near the operating point at every vcc, and the HBTs' temperature
* rise in kelvin on their thermal nodes. From the simulator's own start the
* temperature limiter gets a NaN and the direct solve fails, and gmin
* stepping then costs several seconds for every code.
.nodeset v(base)=0.91 v(shared)={vcc - 0.97}
.nodeset v(xq_in0.t)=15 v(xq_in1.t)=15 v(xq_in2.t)=15 v(xq_in3.t)=15

.ends vga_amp
