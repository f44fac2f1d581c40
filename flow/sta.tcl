# Static timing of a routed block at one corner, and its shortest clock period.
# Environment: STA_DESIGN, STA_LIB, STA_NETLIST, STA_SPEF, STA_REPORT, STA_CORNER

set design $::env(STA_DESIGN)
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design $design
read_spef $::env(STA_SPEF)

set data_inputs {}
foreach port [all_inputs] {
    if {[get_full_name $port] ne "CLK"} {
        lappend data_inputs $port
    }
}
set step 0.001

proc captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    return $text
}

# OpenSTA times a net that the SPEF leaves out, or a load that its net does not reach, as a bare
# wire, so every driver must be annotated to every load. The supply ports are the exception,
# since they connect to nothing in the netlist.
set annotation [captured {report_parasitic_annotation -report_unannotated}]
if {![regexp {Found [0-9]+ unannotated drivers\.\n(.*?)Found ([0-9]+) partially unannotated drivers\.(.*)$} \
        $annotation -> drivers partial loads]} {
    error "no parasitic annotation report:\n$annotation"
}
set unannotated {}
foreach driver $drivers {
    set port [get_ports -quiet $driver]
    if {$port eq "" || [get_property $port direction] ne "bidirect"} {
        lappend unannotated $driver
    }
}
if {[llength $unannotated] > 0} {
    error "$::env(STA_SPEF) has no parasitics for [join $unannotated {, }]"
}
if {$partial > 0} {
    error "$::env(STA_SPEF) reaches not every load of $partial drivers:\n[string trim $loads]"
}

proc constrain {period} {
    global data_inputs
    create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports CLK]
    set_propagated_clock [all_clocks]
    # inputs change while CLK is low, a CLK-to-Y delay after an upstream CLKB stage opens
    set_input_delay 0.1 -clock CLK -clock_fall $data_inputs
    set_input_transition 0.1 [all_inputs]
    # outputs are read by a CLK stage, which closes at CLK's fall
    set_output_delay -max 0 -clock CLK [all_outputs]
    set_output_delay -min 0 -clock CLK -clock_fall -add_delay [all_outputs]
    set_load 0.005 [all_outputs]
}

# ANT data pins: every input of a cell with a latch, but its clock
proc ant_data_pins {} {
    set pins {}
    foreach inst [get_cells *] {
        if {![string match ANT_* [get_property $inst ref_name]]} {
            continue
        }
        foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
            if {[get_property $pin lib_pin_name] ne "CLK"} {
                lappend pins $pin
            }
        }
    }
    return $pins
}

# Rising data may arrive while an ANT cell evaluates, and OpenSTA lets it borrow into the high
# phase. The block allows no borrowing, so every rising arrival must be before the opening edge.
proc borrowed {pin} {
    set report [captured {report_checks -path_delay max -rise_to $pin -digits 6}]
    if {![regexp {data arrival time} $report]} {
        error "no path to [get_full_name $pin]"
    }
    if {![regexp {(-?[0-9.]+)\s+[-0-9.]+\s+time (?:borrowed from|given to) endpoint} $report -> time]} {
        error "no borrowing line for [get_full_name $pin]:\n$report"
    }
    return $time
}

proc violations {report} {
    return [regexp -all {VIOLATED} $report]
}

proc judge {period} {
    constrain $period
    set setup [worst_slack -max]
    set hold [worst_slack -min]
    set worst_borrow 0.0
    set borrower ""
    global data_pins
    foreach pin $data_pins {
        set time [borrowed $pin]
        if {$time > $worst_borrow} {
            set worst_borrow $time
            set borrower [get_full_name $pin]
        }
    }
    set pulse [violations [captured {report_check_types -min_pulse_width -violators}]]
    set reasons {}
    if {$setup < 0} { lappend reasons "setup slack $setup ns" }
    if {$hold < 0} { lappend reasons "hold slack $hold ns" }
    if {$worst_borrow > 0} { lappend reasons "$borrower borrows $worst_borrow ns" }
    if {$pulse > 0} { lappend reasons "$pulse pulse width violations" }
    return [list $setup $hold $worst_borrow $pulse $reasons]
}

# shortest period, by bisection to one step
set data_pins [ant_data_pins]
set low 0.1
set high 20.0
set high_reasons [lindex [judge $high] 4]
if {[llength $high_reasons] > 0} {
    error "$design fails at $high ns: $high_reasons"
}
if {[llength [lindex [judge $low] 4]] == 0} {
    error "$design passes at $low ns, below the search"
}
while {$high - $low > $step / 2.0} {
    set middle [expr {round(($low + $high) / 2.0 / $step) * $step}]
    if {$middle <= $low || $middle >= $high} {
        break
    }
    if {[llength [lindex [judge $middle] 4]] == 0} {
        set high $middle
    } else {
        set low $middle
    }
}
set period [format %.3f $high]
set shorter [format %.3f [expr {$high - $step}]]
lassign [judge $shorter] - - - - shorter_reasons
if {[llength $shorter_reasons] == 0} {
    error "$design passes at $shorter ns, one step under the period found"
}
lassign [judge $period] setup hold borrow pulse reasons
set electrical [captured {report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4}]
set electrical_violations [violations $electrical]

# which clock edge each check of an ANT data pin uses, one pin on each clock
proc clock_net {pin} {
    set inst [get_cells -of_objects $pin]
    foreach clock_pin [get_pins -of_objects $inst -filter "direction == input"] {
        if {[get_property $clock_pin lib_pin_name] eq "CLK"} {
            return [get_full_name [get_nets -of_objects $clock_pin]]
        }
    }
    error "[get_full_name $inst] has no CLK pin"
}

set row_format "%-16s %-6s %-8s %-6s %-18s %-18s %s"

proc edge_rows {} {
    global data_pins row_format
    set rows {}
    set seen {}
    foreach pin $data_pins {
        set clock [clock_net $pin]
        if {[lsearch $seen $clock] >= 0} {
            continue
        }
        lappend seen $clock
        foreach {delay check} {max setup min hold} {
            foreach {edge sense} {rise rising fall falling} {
                set report [captured {report_checks -path_delay $delay -${edge}_to $pin -digits 3}]
                set clocks [regexp -all -inline {([-0-9.]+)\s+clock (\S+) \((rise|fall) edge\)} $report]
                if {[llength $clocks] != 8} {
                    error "no $check path for $sense data at [get_full_name $pin]"
                }
                if {![regexp {(library setup time|library hold time|time borrowed from endpoint|time given to endpoint)} $report -> kind]} {
                    error "no check line for $sense data at [get_full_name $pin]"
                }
                lappend rows [format $row_format [get_full_name $pin] $clock \
                    "$sense" $check "[lindex $clocks 2] [lindex $clocks 3] [lindex $clocks 1]" "[lindex $clocks 6] [lindex $clocks 7] [lindex $clocks 5]" $kind]
            }
        }
    }
    if {[llength $seen] != 2} {
        error "ANT cells on [llength $seen] clock nets, not two"
    }
    return $rows
}

set edges [edge_rows]
set out [open $::env(STA_REPORT).part w]
puts $out "# Generated by flow/sta.tcl from $::env(STA_NETLIST), $::env(STA_SPEF) and $::env(STA_LIB); do not edit."
puts $out "corner $::env(STA_CORNER), period [format %.3f $period] ns (fails at $shorter ns: [join $shorter_reasons {, }])"
puts $out "worst setup slack [format %.3f $setup] ns, worst hold slack [format %.3f $hold] ns, no borrowing, $pulse pulse width violations, $electrical_violations slew or capacitance violations"
puts $out ""
puts $out [format $row_format pin clock data check launch capture "check line"]
foreach row $edges {
    puts $out $row
}
puts $out ""
puts $out [captured {report_checks -path_delay max -format end -group_path_count 5 -digits 3}]
puts $out [captured {report_checks -path_delay min -format end -group_path_count 5 -digits 3}]
puts $out $electrical
close $out
file rename -force $::env(STA_REPORT).part $::env(STA_REPORT)
puts "$design $::env(STA_CORNER): period $period ns, $electrical_violations slew or capacitance violations"
