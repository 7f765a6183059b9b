# autssp_logic constraints (ps, fF)

# clocks
create_clock -name REFD -period 4000 [get_ports REFD]
# DIV at its fastest, 7.75 GHz / 16
create_clock -name DIV -period 2064 [get_ports DIV]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# electrical
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 3 [all_outputs]
set_max_transition 150 [current_design]
set_max_fanout 32 [current_design]

# Ports on REFD. Their budgets count from the mean arrival of REFD at the registers, which
# the flow measures once the tree is built and the SDC is read again.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival REFD]

# The host writes the register port on REFD.
set register_port [get_ports {REG_ADDR* REG_WDATA* REG_WE}]
set_input_delay {*}$outside -max 1500 $register_port
set_input_delay {*}$outside -min 0 $register_port

# lockdet's comparator strobe closes about 0.7 ns after REFD rises, so VSOK never moves
# earlier than that.
set_input_delay {*}$outside -max 1500 [get_ports VSOK]
set_input_delay {*}$outside -min 700 [get_ports VSOK]

# vwin's latch is open while REFD is high and closes on its fall, so VLO and VHI move only
# in REFD's high phase and stand still for the read at the next rise.
set_input_delay {*}$outside -max 2100 [get_ports {VLO VHI}]
set_input_delay {*}$outside -min 0 [get_ports {VLO VHI}]

# The controls go to the analog blocks, which need them well before the next edge.
set_output_delay {*}$outside -max 1500 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# RST_N is asynchronous and only reaches the four flops of the two reset synchronisers,
# whose second stage resolves it: its arrival there is bounded, and its removal is not
# checked. The synchronisers' outputs release every other flop, in recovery and removal
# checks of their own clock domain. RST_N and FLLACT get an input delay only so that the
# bounds have a start; no check uses REFD's edge.
set_input_delay 0 -clock REFD [get_ports {RST_N FLLACT}]
set_max_delay 500 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# FLLACT is the dead-zone pump's latch and changes with PFD events at any phase before
# lock. It enters a two-flop synchroniser on REFD's falling edge: bound its path there.
set_max_delay 500 -from [get_ports FLLACT] -to [get_pins {fllmon.sample1*/D}]
set_false_path -hold -from [get_ports FLLACT]

# Crossings between REFD and DIV, which are unrelated until lock. Each single-bit crossing
# enters a two-flop synchroniser, and its data path is bounded to leave the first stage
# most of a DIV cycle to resolve. The path ends in a flop that samples at any phase, so
# its hold check is void.
set refd_to_div [get_pins {refwatch.toggle_sync[0]*/D refwatch.lock_sync[0]*/D
                           refwatch.clear_sync[0]*/D}]
set_max_delay 500 -ignore_clock_latency -from [get_clocks REFD] -to $refd_to_div
set_false_path -hold -from [get_clocks REFD] -to $refd_to_div

set div_to_refd [get_pins {refwatch.reflost_sync[0]*/D refwatch.expiry_sync[0]*/D}]
set_max_delay 500 -ignore_clock_latency -from [get_clocks DIV] -to $div_to_refd
set_false_path -hold -from [get_clocks DIV] -to $div_to_refd

# The Gray count is read on REFD's falling edge. Its paths are bounded to under one DIV
# period, so the bits that a sample takes are never more than one count apart.
set gray_read [get_pins {divcount.gray_sync1*/D}]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks DIV] -to $gray_read
set_false_path -hold -from [get_clocks DIV] -to $gray_read

# REFLOST (DIV) forces the LOCK and LOL pins while REFD is stopped, so the pins see it at
# any phase of REFD: bound it like a crossing. The bound counts in the pins' output delay
# of 1500, so 1000 are left inside the block.
set reflost_pins [get_ports {LOCK LOL}]
set_max_delay 2500 -ignore_clock_latency -from [get_clocks DIV] -to $reflost_pins
set_false_path -hold -from [get_clocks DIV] -to $reflost_pins
