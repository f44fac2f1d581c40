# The constraints of flow/sta.tcl at one period, with the reports that tests/test_flow.py checks by hand
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_DESIGN)
read_spef $::env(STA_SPEF)

set period $::env(PROBE_PERIOD)
set data_inputs {}
foreach port [all_inputs] {
    if {[get_full_name $port] ne "CLK"} {
        lappend data_inputs $port
    }
}
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0.1 -clock CLK -clock_fall $data_inputs
set_input_transition 0.1 [all_inputs]
set_output_delay 0 -clock CLK [all_outputs]
set_load 0.005 [all_outputs]

report_dcalc -from clkb_inv/A -to clkb_inv/Y -digits 5
if {[info exists ::env(PROBE_PIN)]} {
    report_checks -path_delay max -rise_to $::env(PROBE_PIN) -format full_clock_expanded -digits 5
}
