# Biar control logic constraints

# Clocks
create_clock -name ref -period 40.0 [get_ports ref]

# Time fb at the fastest the ring can run before lock rather than at 25 MHz. Its fastest band gives
# 1080 MHz at vctrl = 0.8 V at the fast corner with up to 1.2 of f per volt (ring layout guide), so
# about 1600 MHz with vctrl at the 1.2 V rail, which is 100 MHz on fb with N = 16.
set fb_period 10.0
create_clock -name fb -period $fb_period [get_ports fb]

# Drivers, loads and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets against the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref]
set ref_period [get_property [get_clocks ref] period]

# The analog top and the register bus change on the same ref edge as the logic, so half the period
# is left to their own logic and wiring on each side.
set synchronous_inputs [get_ports {comp_out reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$outside -max [expr {0.5 * $ref_period}] $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs
set_output_delay {*}$outside -max [expr {0.5 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asserted and released at any phase of either clock, and each domain's two-flop reset
# synchroniser takes the release. Its removal check is therefore left out, while the bound of one fb
# period keeps its wire short to both synchronisers.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count crosses from fb into the first flops of its synchroniser. OpenSTA lets clock groups
# override set_max_delay, so the clocks are not grouped, and the crossing keeps a bound of one fb
# period on its data path with its hold check removed instead.
set gray_capture [get_pins count_sync.meta*/D]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $gray_capture
set_false_path -hold -from [get_clocks fb] -to $gray_capture
