current_design aargate_ctrl

# The kit's sign-off helper gives port budgets that count from the mean clock arrival at our registers once the
# tree is built (at_mean_arrival), and from the clock edge before it.
source /opt/signoff/sdc.tcl

# CLOCKS
# clk and clk2x come from one source and their rising edges coincide, so the paths between them are timed.
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name clk2x -period 4.0 [get_ports clk2x]
create_clock -name wclk -period 4.0 [get_ports wclk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
# Every delay is derated by 5% early and late, so that repair works against it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
# Loads and drivers come ahead of the port budgets, which measure the tree's arrival with them in place.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# WORD CLOCK CROSSINGS
# wclk is the slices' burst clock and bears no phase to clk2x. Every path between them goes through the read
# FIFO: the Gray pointers, its words read in clk2x and the write-side reset. A clock group would drop the delay
# bound below in OpenSTA, so each direction is bounded to one clk2x period of data path instead, which keeps the
# pointer bits within one period of each other. Hold has no meaning across the crossing.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks {clk clk2x}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {clk clk2x}] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks {clk clk2x}]
set_false_path -hold -from [get_clocks {clk clk2x}] -to [get_clocks wclk]

# RESET
# rst_n is asserted at any time and released through reset_sync in each clock, and the FIFO's write side is
# released while wclk is idle. Its paths are bounded to one clk2x period and have no hold requirement.
set_max_delay 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# HOST SIDE
# The host logic runs on clk from the same source, its registers on a tree like ours, so its budgets count from
# our mean clock arrival. Its inputs arrive 2.0 ns after that (a flop's clock-to-output and the wire at the slow
# corner), and its flops need our outputs 1.0 ns ahead of the next edge. The register read, combinational from
# reg_addr to reg_rdata, gets the rest of the cycle.
set host [at_mean_arrival clk]
set host_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*] host_write host_read host_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] host_ready host_rdata[*] host_rvalid ready error alarm mem_read mem_write}]
set_input_delay {*}$host -max 2.0 $host_inputs
set_input_delay {*}$host -min 0.5 $host_inputs
set_output_delay {*}$host -max 1.0 $host_outputs
set_output_delay {*}$host -min 0.0 $host_outputs

# SLICE SIDE, CK250 WORDS
# Each slice's serialiser takes w, g and the enables at the clk2x edge after the one that launched them, on a
# ck250 that reaches the slices about when clk2x reaches our registers. 1.0 ns covers its setup and the route to
# the slices, and the serialiser's hold is taken as 0.1 ns.
set slice [at_mean_arrival clk2x]
set slice_words [get_ports {w[*] g[*] oe_dq oe_dqs}]
set_output_delay {*}$slice -max 1.0 $slice_words
set_output_delay {*}$slice -min -0.1 $slice_words

# SLICE SIDE, READ WORDS
# The demux sets a word about 1.45 ns ahead of wclk rising and holds it until the next word, 4 ns after the
# last. The constraint asks for 1.0 ns of setup and 2.0 ns of hold at the pins, so it counts from the wclk edge at
# the port and the tree's latency falls on our side.
set_input_delay -max 3.0 -clock wclk [get_ports {word[*]}]
set_input_delay -min 2.0 -clock wclk [get_ports {word[*]}]

# SLICE SIDE, STATIC CODES
# sel, trim_r, trim_f and cal change only while no burst is in flight, and the next read starts many clk cycles
# later, so they are bounded to one clk period and have no hold requirement. slice_rstn clears the slices
# asynchronously and is released between reads, so it is treated alike.
set slice_static [get_ports {sel[*] trim_r[*] trim_f[*] cal slice_rstn}]
set_max_delay 8.0 -to $slice_static
set_false_path -hold -to $slice_static

# SLICE SIDE, READ RESULTS
# edges and lvl settle after a read and are taken through bit_sync only after the burst engine's settle count.
# The synchroniser's first stage is bounded to one clk2x period and has no hold requirement.
set_max_delay 4.0 -from [get_ports {edges[*] lvl}]
set_false_path -hold -from [get_ports {edges[*] lvl}]
