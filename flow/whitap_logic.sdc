# Whitap logic, clk_cfg at 100 MHz
source /opt/signoff/sdc.tcl

current_design whitap_logic

set period 10.0
set apb_budget [expr {0.3 * $period}]

create_clock -name clk_cfg -period $period [get_ports clk_cfg]
set_clock_uncertainty -setup 0.2 [get_clocks clk_cfg]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cfg]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set status_inputs [get_ports {lead lag slow spc_out ph0_alive}]
set apb_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set core_outputs [get_ports {band0 band1 preset acq arm pd bypass trim_e0 trim_e1 trim_l0 trim_l1
                              sel0 sel1 sel2 sel3 sel4 spc_rst spc_strobe spc_swap}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $status_inputs $apb_inputs]
set_load 0.01 [concat $apb_outputs $core_outputs]

# APB, and rst_n, which the host releases on clk_cfg like the bus, in the clk_cfg domain
set outside [at_mean_arrival clk_cfg]
set_input_delay {*}$outside -max $apb_budget $apb_inputs
set_input_delay {*}$outside -min 0.0 $apb_inputs
set_output_delay {*}$outside -max $apb_budget $apb_outputs
set_output_delay {*}$outside -min 0.0 $apb_outputs

# lead, lag, slow, spc_out and ph0_alive come from dll_core with no relation to clk_cfg and
# reach only the first stage of a two-flop synchroniser. The bound keeps that wire short so
# the metastable stage gets most of a cycle to settle; hold has no meaning on them.
set_max_delay 2.0 -ignore_clock_latency -from $status_inputs
set_false_path -hold -from $status_inputs

# The controls of dll_core each come straight from a flip-flop and are levels that the analog
# blocks use without a clock. The bound lets every multi-bit code settle within a third of a
# logic cycle, well before the sequencer acts on it; hold has no meaning on them.
set_max_delay 3.0 -to $core_outputs
set_false_path -hold -to $core_outputs
