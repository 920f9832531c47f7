# ----------------------------------------------------------------------------
# tx_logic.sdc    timing constraints of tx_logic
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set word_period      6.4
set ck312_period     3.2
set host_share       0.4
set serialiser_setup 0.30
set serialiser_hold  0.15

set host_inputs  [get_ports {word16[*] psel penable pwrite paddr[*] pwdata[*]}]
set host_outputs [get_ports {prdata[*] ser_rst en_clk en_drv en_pre dcc[*] dcc_half post[*] \
                             pre[*] swing[*] det_clk det_swap ready dcc_fail timeout}]
set async_inputs [get_ports {rst_n det_out}]

# ---- clocks ------------------------------------------------------------------
create_clock -name ck312    -period $ck312_period [get_ports ck312]
create_clock -name clk_word -period $word_period  [get_ports clk_word]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The two clocks are locked in frequency but of unknown phase, and data passes
# between them only through the gearbox's Gray-pointer FIFO and synchronisers.
set_clock_groups -name word_ck312 -asynchronous -group clk_word -group ck312

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drive and load ----------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---- host ports --------------------------------------------------------------
# The host's tree is balanced to the registers, so these budgets count from
# the mean clock arrival of clk_word once the tree is built.
set host_clock [at_mean_arrival clk_word]
set_input_delay  {*}$host_clock -max [expr {$host_share * $word_period}] $host_inputs
set_input_delay  {*}$host_clock -min 0.0                                 $host_inputs
set_output_delay {*}$host_clock -max [expr {$host_share * $word_period}] $host_outputs
set_output_delay {*}$host_clock -min 0.0                                 $host_outputs

# ---- serialiser word ---------------------------------------------------------
# ck312 starts at the serialiser, which loads word8 on the falling edge at its
# own pins, so these delays count from the ck312 port and not from the tree.
# Its capture flops needed 1.5 ps of setup at slow and 39 to 119 ps of hold
# over the corners on the serialiser's window testbench, so 0.30 and 0.15 ns
# leave margin for the wire and buffer between the pins.
set_output_delay -clock ck312 -clock_fall -max $serialiser_setup          [get_ports {word8[*]}]
set_output_delay -clock ck312 -clock_fall -min [expr {-$serialiser_hold}] [get_ports {word8[*]}]

# ---- asynchronous inputs -----------------------------------------------------
# rst_n and det_out enter two-flop synchronisers. They keep a bound of half a
# clk_word period and no hold check.
set_input_delay 0.0 -clock clk_word $async_inputs
set_max_delay [expr {$word_period / 2}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
