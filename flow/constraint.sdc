current_design cdc_counter

# RING CLOCKS
# Fastest periods of the extracted core at fast_hot, from the clean-clone sign-off run of
# commit 600e54b. The reference ring at code 0 runs at 2713.96 ns (bench trim_period,
# period_ns_code0). The sensor ring at 1 pF runs at 0.517965 of the reference period at
# code 16 (bench linearity, ratio_1pf, which reads at code 16), and code 16 runs at
# 3206.35 ns (bench trim_period, period_ns_code16), so at 1660.8 ns.
# Both are rounded down to 2600 and 1600 ns because fast_hot is not the fastest point.
# The same run's trim bench at ff, 1.3 V and 0 C (trim, fast_hot_temp_0_vdd_1.3) shows
# the reference ring 3.1 % and the sensor ring 2.3 % faster than at 70 C.
set ref_period 2600.0
set sns_period 1600.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_sns -period $sns_period [get_ports clk_sns]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# The core's squaring buffers and the logic around the IP are taken as a buf_4, and
# every output as 10 fF of reader and wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CLOCK DOMAIN CROSSINGS
# The rings are asynchronous. Each crossing ends on the first stage of a two-flop
# synchroniser: gate and boundary into the reference domain, ref_ready into the sensor
# domain. set_clock_groups -asynchronous is not used because it would drop these bounds
# as well. Each data path is bounded by one period of the destination clock, without
# clock latency, and hold across the rings has no meaning.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks clk_sns] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency $sns_period -from [get_clocks clk_ref] -to [get_clocks clk_sns]
set_false_path -hold -from [get_clocks clk_sns] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_sns]

# ASYNCHRONOUS INPUTS
# start enters both domains through two-flop synchronisers. en and rst_n clear the two
# release flops asynchronously, and each domain releases its own clear. The paths are
# bounded by the faster ring's period and carry no hold check. The input delay only
# names a clock for the inputs, and the bound replaces the timing that it implies.
set async_inputs [get_ports {start en rst_n}]
set_input_delay 0 -clock clk_ref $async_inputs
set_max_delay -ignore_clock_latency $sns_period -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# code and overflow change on the reference edge that raises done, and the reader
# synchronises done on its own clock. Half a reference period bounds the port paths,
# and the output delay only names their clock.
set_output_delay 0 -clock clk_ref [all_outputs]
set_max_delay -ignore_clock_latency [expr {$ref_period / 2}] -from [get_clocks clk_ref] -to [all_outputs]
set_false_path -hold -to [all_outputs]
