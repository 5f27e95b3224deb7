* vga_amp: current-steering VGA core, input device and ten cascode steering cells
.subckt vga_amp in out bias cas cas_off
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sel9_n sel8_n sel7_n sel6_n sel5_n sel4_n sel3_n sel2_n sel1_n sel0_n
+ emit load vcc vss

* INPUT DEVICE
xc_in in base cap_cmim w=24u l=24u                                          ; 0.87 pF DC block
xr_feed bias base vss rppd w=2u l=7.55u                                     ; 1 kohm, the bias replica's 4 kohm scaled by the area ratio
xq_in shared base emit vss npn13G2 Nx=4                                     ; 6 mA, 1.5 mA an emitter, fT 330 GHz near its peak

* STEERING CELLS
* A unit is half an emitter, so a segment of 8 units is one Nx=4 device and
* the 6 mA spreads over 32 emitters a side, about 190 uA each, where a lone
* npn13G2 reaches an fT of 150 GHz against 350 GHz at 2.4 mA (tt, 1.2 V).
* One emitter a unit put 95 uA in each, 83 GHz, and lost 3 dB of gain. The
* 2-unit cell is already a single emitter, so the 1-unit cell is one too,
* with an emitter resistor that halves its share of the signal current.
* The base caps hold each base to ground at 60 GHz; smaller ones let the
* on and off cascodes load the output differently and turned the phase
* with the code.
* The on switches are sized by emitter count, so every on base drops the
* same few mV of base current and the cells keep their current ratio when
* beta falls at 85 C. The off switches carry only leakage.

* SEL9, 8 UNITS
xq_sel9_out load base_sel9_out shared vss npn13G2 Nx=4                      ; 8 units, 4 emitters
xq_sel9_dump vcc base_sel9_dump shared vss npn13G2 Nx=4
xs_sel9_out_on base_sel9_out sel9_n cas vcc sg13_hv_pmos w=8u l=0.4u       ; 2 um an on switch per emitter
xs_sel9_out_off base_sel9_out sel9 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel9_dump_on base_sel9_dump sel9 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel9_dump_off base_sel9_dump sel9_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel9_out base_sel9_out vss cap_cmim w=30u l=30u                          ; 1.35 pF
xc_sel9_dump base_sel9_dump vss cap_cmim w=30u l=30u

* SEL8, 8 UNITS
xq_sel8_out load base_sel8_out shared vss npn13G2 Nx=4
xq_sel8_dump vcc base_sel8_dump shared vss npn13G2 Nx=4
xs_sel8_out_on base_sel8_out sel8_n cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel8_out_off base_sel8_out sel8 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel8_dump_on base_sel8_dump sel8 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel8_dump_off base_sel8_dump sel8_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel8_out base_sel8_out vss cap_cmim w=30u l=30u
xc_sel8_dump base_sel8_dump vss cap_cmim w=30u l=30u

* SEL7, 8 UNITS
xq_sel7_out load base_sel7_out shared vss npn13G2 Nx=4
xq_sel7_dump vcc base_sel7_dump shared vss npn13G2 Nx=4
xs_sel7_out_on base_sel7_out sel7_n cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel7_out_off base_sel7_out sel7 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel7_dump_on base_sel7_dump sel7 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel7_dump_off base_sel7_dump sel7_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel7_out base_sel7_out vss cap_cmim w=30u l=30u
xc_sel7_dump base_sel7_dump vss cap_cmim w=30u l=30u

* SEL6, 8 UNITS
xq_sel6_out load base_sel6_out shared vss npn13G2 Nx=4
xq_sel6_dump vcc base_sel6_dump shared vss npn13G2 Nx=4
xs_sel6_out_on base_sel6_out sel6_n cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel6_out_off base_sel6_out sel6 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel6_dump_on base_sel6_dump sel6 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel6_dump_off base_sel6_dump sel6_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel6_out base_sel6_out vss cap_cmim w=30u l=30u
xc_sel6_dump base_sel6_dump vss cap_cmim w=30u l=30u

* SEL5, 8 UNITS
xq_sel5_out load base_sel5_out shared vss npn13G2 Nx=4
xq_sel5_dump vcc base_sel5_dump shared vss npn13G2 Nx=4
xs_sel5_out_on base_sel5_out sel5_n cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel5_out_off base_sel5_out sel5 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel5_dump_on base_sel5_dump sel5 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel5_dump_off base_sel5_dump sel5_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel5_out base_sel5_out vss cap_cmim w=30u l=30u
xc_sel5_dump base_sel5_dump vss cap_cmim w=30u l=30u

* SEL4, 8 UNITS
xq_sel4_out load base_sel4_out shared vss npn13G2 Nx=4
xq_sel4_dump vcc base_sel4_dump shared vss npn13G2 Nx=4
xs_sel4_out_on base_sel4_out sel4_n cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel4_out_off base_sel4_out sel4 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel4_dump_on base_sel4_dump sel4 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel4_dump_off base_sel4_dump sel4_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel4_out base_sel4_out vss cap_cmim w=30u l=30u
xc_sel4_dump base_sel4_dump vss cap_cmim w=30u l=30u

* SEL3, 8 UNITS
xq_sel3_out load base_sel3_out shared vss npn13G2 Nx=4
xq_sel3_dump vcc base_sel3_dump shared vss npn13G2 Nx=4
xs_sel3_out_on base_sel3_out sel3_n cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel3_out_off base_sel3_out sel3 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel3_dump_on base_sel3_dump sel3 cas vcc sg13_hv_pmos w=8u l=0.4u
xs_sel3_dump_off base_sel3_dump sel3_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel3_out base_sel3_out vss cap_cmim w=30u l=30u
xc_sel3_dump base_sel3_dump vss cap_cmim w=30u l=30u

* SEL2, 4 UNITS
xq_sel2_out load base_sel2_out shared vss npn13G2 Nx=2                      ; 4 units, 2 emitters
xq_sel2_dump vcc base_sel2_dump shared vss npn13G2 Nx=2
xs_sel2_out_on base_sel2_out sel2_n cas vcc sg13_hv_pmos w=4u l=0.4u       ; 2 emitters
xs_sel2_out_off base_sel2_out sel2 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel2_dump_on base_sel2_dump sel2 cas vcc sg13_hv_pmos w=4u l=0.4u
xs_sel2_dump_off base_sel2_dump sel2_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel2_out base_sel2_out vss cap_cmim w=20u l=20u                          ; 0.60 pF
xc_sel2_dump base_sel2_dump vss cap_cmim w=20u l=20u

* SEL1, 2 UNITS
xq_sel1_out load base_sel1_out shared vss npn13G2 Nx=1                      ; 2 units, 1 emitter
xq_sel1_dump vcc base_sel1_dump shared vss npn13G2 Nx=1
xs_sel1_out_on base_sel1_out sel1_n cas vcc sg13_hv_pmos w=2u l=0.4u
xs_sel1_out_off base_sel1_out sel1 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel1_dump_on base_sel1_dump sel1 cas vcc sg13_hv_pmos w=2u l=0.4u
xs_sel1_dump_off base_sel1_dump sel1_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel1_out base_sel1_out vss cap_cmim w=20u l=20u                          ; 0.60 pF
xc_sel1_dump base_sel1_dump vss cap_cmim w=20u l=20u

* SEL0, 1 UNIT
xq_sel0_out load base_sel0_out emit_sel0_out vss npn13G2 Nx=1               ; one emitter, as the 2-unit cell
xq_sel0_dump vcc base_sel0_dump emit_sel0_dump vss npn13G2 Nx=1
xr_sel0_out shared emit_sel0_out vss rppd w=2u l=0.5u                       ; halves the cell's 60 GHz share against the 2-unit cell
xr_sel0_dump shared emit_sel0_dump vss rppd w=2u l=0.5u
xs_sel0_out_on base_sel0_out sel0_n cas vcc sg13_hv_pmos w=2u l=0.4u       ; one emitter, as the 2-unit cell
xs_sel0_out_off base_sel0_out sel0 cas_off vcc sg13_hv_pmos w=1u l=0.4u
xs_sel0_dump_on base_sel0_dump sel0 cas vcc sg13_hv_pmos w=2u l=0.4u
xs_sel0_dump_off base_sel0_dump sel0_n cas_off vcc sg13_hv_pmos w=1u l=0.4u
xc_sel0_out base_sel0_out vss cap_cmim w=20u l=20u                          ; 0.60 pF
xc_sel0_dump base_sel0_dump vss cap_cmim w=20u l=20u

* OUTPUT
xc_out load out cap_cmim w=5u l=5u                                          ; 38 fF, series arm of the output match
xr_damp load vcc vss rppd w=2u l=6u                                         ; lowers the load Q so that the off cascodes move the gain less
xr_bleed out vss vss rppd w=2u l=7.55u                                      ; 1 kohm, mu 1.10 where the DC block is nearly lossless

* WIRE LOADS
* Estimates until the core is drawn: the shared and load lines run along
* the ten cells.
cw_base base vss 3f
cw_emit emit vss 2f
cw_shared shared vss 10f
cw_load load vss 10f
cw_out out vss 3f

.ends vga_amp
