# flow/sta.tcl's judge at one period, with the reports that tests/test_flow.py checks by hand
# We run sta.tcl itself up to its search, so the probe constrains and judges exactly as the search does.
set sta_script [file normalize [file join [file dirname [info script]] .. .. .. flow sta.tcl]]
set file [open $sta_script]
set script [read $file]
close $file
set search [string first "\n# shortest period" $script]
if {$search < 0} {
    error "no search to stop at in $sta_script"
}
eval [string range $script 0 $search]

# judge leaves the clock and delays of its period in place for the reports below
set period $::env(PROBE_PERIOD)
set data_pins [ant_data_pins]
puts "reasons: [join [lindex [judge $period] 4] {, }]"

report_dcalc -from clkb_inv/A -to clkb_inv/Y -digits 5
if {[info exists ::env(PROBE_PIN)]} {
    set delay max
    set edge rise
    if {[info exists ::env(PROBE_CHECK)]} {
        lassign $::env(PROBE_CHECK) delay edge
    }
    report_checks -path_delay $delay -${edge}_to $::env(PROBE_PIN) -format full_clock_expanded -digits 5
}
puts "pulse width violators:"
report_check_types -min_pulse_width -violators
