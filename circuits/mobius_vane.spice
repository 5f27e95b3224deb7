* Mobius-Vane stage wrappers and top cell

* PI180 STAGE, BIT4
.subckt pi180_stage in out bit vdd vss
xcore in core_out hp_a hp_b lp_a lp_b bit vdd vss pi180
xl_junction_in in vss inductor l=176.3p           ; tunes out the switch junctions
xl_junction_out core_out vss inductor l=490.9p
xl_hp_a hp_a vss inductor l=105.3p                ; high-pass shunt arms
xl_hp_b hp_b vss inductor l=105.3p
xl_lp lp_a lp_b inductor l=139.7p                 ; low-pass series arm
xl_link_out core_out out inductor l=29.6p         ; half of the link to tee45
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends pi180_stage

* TEE45 STAGE, BIT2
.subckt tee45_stage in out bit vdd vss
xl_link_in in core_in inductor l=29.6p            ; half of the link to pi180
xcore core_in mid core_out tank bit vdd vss tee45
xl_series_in core_in mid inductor l=45.1p         ; low-pass T arms
xl_series_out mid core_out inductor l=45.1p
xl_tank tank vss inductor l=471.4p                ; opens against the off shunt switch
xl_link_out core_out out inductor l=7.6p         ; half of the link to tee11
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends tee45_stage

* TEE11 STAGE, BIT0
.subckt tee11_stage in out bit vdd vss
xl_link_in in core_in inductor l=7.6p            ; half of the link to tee45
xcore core_in mid core_out tank bit vdd vss tee11
xl_series_in core_in mid inductor l=5.4p         ; low-pass T arms
xl_series_out mid core_out inductor l=5.4p
xl_tank tank vss inductor l=500.0p                ; opens against the off shunt switch
xl_link_out core_out out inductor l=41.8p         ; half of the link to tee22
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends tee11_stage

* TEE22 STAGE, BIT1
.subckt tee22_stage in out bit vdd vss
xl_link_in in core_in inductor l=41.8p            ; half of the link to tee11
xcore core_in mid core_out tank bit vdd vss tee22
xl_series_in core_in mid inductor l=15.6p         ; low-pass T arms
xl_series_out mid core_out inductor l=15.6p
xl_tank tank vss inductor l=498.7p                ; opens against the off shunt switch
xl_link_out core_out out inductor l=23.0p         ; half of the link to pi90
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends tee22_stage

* PI90 STAGE, BIT3
.subckt pi90_stage in out bit vdd vss
xl_link_in in core_in inductor l=23.0p             ; half of the link to tee22
xcore core_in out hp_a hp_b lp_a lp_b bit vdd vss pi90
xl_junction_in core_in vss inductor l=500.0p      ; tunes out the switch junctions
xl_junction_out out vss inductor l=163.7p
xl_hp_a hp_a vss inductor l=500.0p                ; high-pass shunt arms
xl_hp_b hp_b vss inductor l=500.0p
xl_lp lp_a lp_b inductor l=86.0p                  ; low-pass series arm
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends pi90_stage

* TOP
.subckt mobius_vane rf_in rf_out bit4 bit3 bit2 bit1 bit0 vdd vss
x180 rf_in n45 bit4 vdd vss pi180_stage
x45 n45 n11 bit2 vdd vss tee45_stage
x11 n11 n22 bit0 vdd vss tee11_stage
x22 n22 n90 bit1 vdd vss tee22_stage
x90 n90 rf_out bit3 vdd vss pi90_stage
.ends mobius_vane
