* vga_bias: PTAT reference, input device replica and cascode base levels
.subckt vga_bias vcc vss bias cas cas_off

* PTAT CORE
* The mirror's diode sits on the degenerated side, so the loop gain at the
* operating point is 1 / (1 + gm R), under one, and the core needs no
* compensation. About 52 uA a side at 27 C.
xq_unit mirror_base mirror_base vss vss npn13G2 Nx=1                        ; unit side, also the base line of the sinks
xq_wide ptat_collector mirror_base ptat_emitter vss npn13G2 Nx=8            ; N = 8 gives VT ln 8, 54 mV at 27 C
xr_ptat ptat_emitter vss vss rppd w=2u l=8.1u                               ; 1.08 kohm for 50 uA
xp_diode ptat_collector ptat_collector vcc vcc sg13_hv_pmos w=20u l=1u      ; wide so q_wide keeps 0.6 V at vcc 1.8 V
xp_unit mirror_base ptat_collector vcc vcc sg13_hv_pmos w=20u l=1u
cw_gate ptat_collector vss 5f                                               ; gate line across the mirror row
cw_base mirror_base vss 5f

* START-UP
* With no core current the weak pull-down holds sense low and xp_kick
* pushes current into the unit side. Once the core runs, xp_sense lifts sense
* to near vcc and xp_kick is off.
xp_sense sense ptat_collector vcc vcc sg13_hv_pmos w=1u l=1u                ; a twentieth of a side, 2.5 uA
xn_weak sense vcc vss vss sg13_hv_nmos w=0.5u l=20u                         ; weak, sense ends within 0.19 V of vcc
xp_kick mirror_base sense vcc vcc sg13_hv_pmos w=0.5u l=2u                  ; tens of uA while sense is low
cw_sense sense vss 3f

* REPLICA OF THE INPUT DEVICE
* One emitter at the input device's density, because Vbe near 1.5 mA per
* emitter does not follow a lower density across the corners. The base feed
* is four of the amplifier's 1 kohm units in series, so its drop matches at a
* quarter of the current. The emitter resistor was sized for a 40 pH
* degeneration. The wrapper's is 20 pH, so the emitter drops are not matched
* and the input device runs about 6% above four times the replica's current.
xp_replica bias ptat_collector vcc vcc sg13_hv_pmos w=20u l=1u m=29         ; 29 sides, 1.45 mA at 27 C
xq_replica bias replica_base replica_emitter vss npn13G2 Nx=1               ; a quarter of the Nx=4 input device
xr_replica_base1 bias replica_base1 vss rppd w=2u l=7.55u                   ; the amplifier's base feed unit
xr_replica_base2 replica_base1 replica_base2 vss rppd w=2u l=7.55u
xr_replica_base3 replica_base2 replica_base3 vss rppd w=2u l=7.55u
xr_replica_base4 replica_base3 replica_base vss rppd w=2u l=7.55u
xr_replica_emitter replica_emitter vss vss rppd w=33u l=0.5u                ; 6.06 ohm, four times the 1.51 ohm of 40 pH, not the 0.75 ohm of 20 pH
xc_bias bias vss vss cap_rfcmim w=17u l=17u                                ; 0.43 pF, series resonance near 59 GHz holds the base feed at RF

* CASCODE BASES
* A string from vcc carries five core sides, so cas stays 0.15 V under vcc
* at every supply and the drop is PTAT like the core. The on-side base
* current of every cell comes from cas through 0.59 kohm, 18 mV at 30 uA.
* cas_off draws only off-side leakage. At vcc 1.8 V and 85 C a 0.3 V drop left
* the input device 0.65 V collector to emitter, near quasi-saturation, and its
* input impedance then moved with the corner.
xr_cas vcc cas vss rppd w=2u l=4.3u                                         ; 0.59 kohm, 0.15 V at 260 uA
xr_cas_off cas cas_off vss rppd w=2u l=8.56u                                ; another 0.3 V
xq_sink cas_off mirror_base vss vss npn13G2 Nx=5                            ; five unit sides, 260 uA
xc_cas cas vss vss cap_rfcmim w=17u l=17u                                  ; two plates a line, each near series resonance at 59 GHz
xc_cas_b cas vss vss cap_rfcmim w=17u l=17u
xc_cas_off cas_off vss vss cap_rfcmim w=17u l=17u
xc_cas_off_b cas_off vss vss cap_rfcmim w=17u l=17u

* OPERATING POINT START
* Levels at tt, the supply-bound ones relative to vcc, and the HBTs'
* temperature rise in kelvin. From the simulator's own start the direct
* solve fails and gmin stepping takes over.
.nodeset v(mirror_base)=0.79 v(ptat_collector)={vcc - 1.06} v(ptat_emitter)=0.056 v(sense)={vcc - 0.16}
.nodeset v(bias)=0.92 v(replica_base)=0.91 v(replica_emitter)=0.009
.nodeset v(cas)={vcc - 0.16} v(cas_off)={vcc - 0.46}
.nodeset v(xq_replica.t)=16 v(xq_sink.t)=1 v(xq_unit.t)=0.45 v(xq_wide.t)=0.08

.ends vga_bias
