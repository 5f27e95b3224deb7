.subckt tee22_stage in out bit vdd vss
xl_tank tank vss inductor
.ends tee22_stage
