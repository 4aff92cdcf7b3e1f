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

# CLK TO CLK2X
# The gearbox's clk2x flops load from the clk domain only at the clk2x edges shared with clk. Their enable,
# aligned, compares the clk2x phase with a clk flop that holds still once the clocks run, so data launched at
# one clk edge is taken at the next, a whole clk cycle later, and held past the launching edge itself.
set_multicycle_path 2 -setup -end -from [get_clocks clk] -to [get_clocks clk2x]
set_multicycle_path 1 -hold -end -from [get_clocks clk] -to [get_clocks clk2x]

# aligned itself loads at every clk2x edge, so its path from that clk flop keeps the half cycle.
set_multicycle_path 1 -setup -end -from [get_cells {words.phase_seen*}] -to [get_cells {words.aligned*}]
set_multicycle_path 0 -hold -end -from [get_cells {words.phase_seen*}] -to [get_cells {words.aligned*}]

# WORD CLOCK CROSSINGS
# wclk is the slices' burst clock and bears no phase to clk. A clock group or a false path would drop the
# bounds below in OpenSTA, so each crossing keeps a data-path bound and loses only its hold check.
# The write pointer reaches gray_first in Gray code, and is bounded to one wclk period so that its bits stay
# within one write of each other.
# A beat's words are read only after its pointer has passed gray_first and gray_seen, two clk edges after the
# edge that first saw it, so the word memory's paths into clk, host_rdata included, are given one clk period.
# From clk, the only path is the write-side reset. It is released while wclk idles, many cycles before the next
# read's first word, and bounded to one wclk period.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_cells {buffer.gray_first*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks wclk]

# RESET
# rst_n is asserted at any time and released through reset_sync in each clock, and the buffer's write-side
# reset flop is cleared by it at once. Its paths are bounded to one clk2x period and have no hold requirement.
set_max_delay 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# HOST SIDE
# The host logic runs on clk from the same source, its registers on a tree like ours, so its budgets count from
# our mean clock arrival. Its inputs arrive 2.0 ns after that (a flop's clock-to-output and the wire at the slow
# corner), and its flops need our outputs 1.0 ns ahead of the next edge. host_rdata and host_rvalid come
# through the read buffer's mux and the DBI decode in the cycle that offers a beat; every other output leaves a
# flop, the register read included.
set host [at_mean_arrival clk]
set host_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*] host_write host_read host_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] host_ready host_rdata[*] host_rvalid ready error alarm mem_read mem_write}]
set_input_delay {*}$host -max 2.0 $host_inputs
set_input_delay {*}$host -min 0.5 $host_inputs
set_output_delay {*}$host -max 1.0 $host_outputs
set_output_delay {*}$host -min 0.0 $host_outputs

# SLICE SIDE, CK250 WORDS
# Each slice's serialisers and enable retimers take w, g and the enables at the clk2x edge after the one that
# launched them, on a ck250 that reaches the slices about when clk2x reaches our registers. 1.0 ns covers their
# setup and the route to the slices, and their hold is taken as 0.1 ns.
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
# sel, cal and the trims change only while no burst is in flight (a refused write leaves them), and the next
# read starts many clk cycles later, so they are bounded to one clk period and have no hold requirement.
# slice_rstn clears the slices asynchronously and is released between reads, so it is treated alike.
set slice_static [get_ports {sel[*] trim_r[*] trim_f[*] cal slice_rstn}]
set_max_delay 8.0 -to $slice_static
set_false_path -hold -to $slice_static

# SLICE SIDE, READ RESULTS
# edges and lvl settle after a read and are taken through bit_sync only after the burst engine's settle count.
# The synchroniser's first stage is bounded to half a clk period, which leaves it the rest to resolve, and has
# no hold requirement.
set_max_delay 4.0 -from [get_ports {edges[*] lvl}]
set_false_path -hold -from [get_ports {edges[*] lvl}]
