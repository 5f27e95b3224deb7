current_design gain_table

set clk_period 20.0
set port_delay [expr {$clk_period / 4}]

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# The serial protocol keeps half a clk period from the last clk rise of a
# frame to the rise of cs_n, and we assume the same from the fall of cs_n to
# the first clk rise. cs_n is therefore a clock of two clk periods that rises
# and falls halfway between clk rises, which times the count and shift
# register into the words, and the release of framing, against clk.
create_clock -name cs_n -period [expr {2 * $clk_period}] \
  -waveform [list [expr {$clk_period / 2}] [expr {1.5 * $clk_period}]] [get_ports cs_n]

# DRIVERS AND LOADS
# Each steering line drives one level shifter of vga_shift. Its input sees
# the gates of a 0.5/0.13 um lv nmos, a 1/0.13 um lv pmos and a 4/0.45 um hv
# nmos. Their area at the kit's oxide thickness (2.24, 1.97 and 7.43 nm)
# gives 11.7 fF and the overlaps 3.7 fF, and the 15.4 fF is rounded up to
# 20 fF for the input inverter's Miller charge.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {steer[*]}]

# SERIAL PORT
# sdi comes from a host that launches on the falling edge of clk. rst_n gets
# the same budget, so its release is checked for recovery and removal on clk
# and, through the relation of the two clocks, on cs_n. Once the tree is
# built, both delays count from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max $port_delay [get_ports {sdi rst_n}]
set_input_delay {*}$outside -clock_fall -min $port_delay [get_ports {sdi rst_n}]

# STATE TO STEERING LINES
# state is not clocked in this block. The decode from the port through the
# word select to the steering lines must settle within 5 ns.
set_max_delay 5.0 -from [get_ports {state[*]}] -to [get_ports {steer[*]}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
