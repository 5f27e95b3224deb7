* Mobius-Vane stage wrappers and top cell

* PI180 STAGE, BIT4
.subckt pi180_stage in out bit vdd vss
xcore in core_out hp_a hp_b lp_a lp_b bit vdd vss pi180
xl_junction_in in vss inductor l=196.6p           ; tunes out the switch junctions
xl_junction_out core_out vss inductor l=300.4p
xl_hp_a hp_a vss inductor l=121.2p                ; high-pass shunt arms
xl_hp_b hp_b vss inductor l=121.2p
xl_lp lp_a lp_b inductor l=137.8p                 ; low-pass series arm
xl_link_out core_out out inductor l=12.6p         ; half of the link to tee45
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends pi180_stage

* TEE45 STAGE, BIT2
.subckt tee45_stage in out bit vdd vss
xl_link_in in core_in inductor l=16.8p            ; half of the link to pi180
xcore core_in mid core_out tank bit vdd vss tee45
xl_series_in core_in mid inductor l=44.7p         ; low-pass T arms
xl_series_out mid core_out inductor l=44.7p
xl_tank tank vss inductor l=351.2p                ; opens against the off shunt switch
xl_link_out core_out out inductor l=28.7p         ; half of the link to tee11
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends tee45_stage

* TEE11 STAGE, BIT0
.subckt tee11_stage in out bit vdd vss
xl_link_in in core_in inductor l=35.2p            ; half of the link to tee45
xcore core_in mid core_out tank bit vdd vss tee11
xl_series_in core_in mid inductor l=14.6p         ; low-pass T arms
xl_series_out mid core_out inductor l=14.6p
xl_tank tank vss inductor l=993.9p                ; opens against the off shunt switch
xl_link_out core_out out inductor l=31.5p         ; half of the link to tee22
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends tee11_stage

* TEE22 STAGE, BIT1
.subckt tee22_stage in out bit vdd vss
xl_link_in in core_in inductor l=33.1p            ; half of the link to tee11
xcore core_in mid core_out tank bit vdd vss tee22
xl_series_in core_in mid inductor l=25.0p         ; low-pass T arms
xl_series_out mid core_out inductor l=25.0p
xl_tank tank vss inductor l=664.1p                ; opens against the off shunt switch
xl_link_out core_out out inductor l=26.3p         ; half of the link to pi90
cw_in in vss 2.5f                                 ; half of an interface line load
cw_out out vss 2.5f
.ends tee22_stage

* PI90 STAGE, BIT3
.subckt pi90_stage in out bit vdd vss
xl_link_in in core_in inductor l=43.8p            ; half of the link to tee22
xcore core_in out hp_a hp_b lp_a lp_b bit vdd vss pi90
xl_junction_in core_in vss inductor l=110.9p      ; tunes out the switch junctions
xl_junction_out out vss inductor l=158.2p
xl_hp_a hp_a vss inductor l=1000.0p               ; held at 1 nH to keep self-resonance clear
xl_hp_b hp_b vss inductor l=1000.0p
xl_lp lp_a lp_b inductor l=63.9p                  ; low-pass series arm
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
