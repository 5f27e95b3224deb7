.subckt tee11_stage in out bit vdd vss
xl_link_in in core_in inductor l=5.0p
xcore core_in mid core_out tank bit vdd vss tee11
xl_tank tank vss inductor l=1n ; opens against the off shunt switch
xl_link_out core_out out inductor l=500p
.ends tee11_stage
