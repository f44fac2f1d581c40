# Place and route of a generated adder block in OpenROAD.
# Environment: BLOCK_VARS (the generator's claN.flow.tcl), BLOCK_NETLIST, BLOCK_OUT, USHER_LEF, PDK_ROOT

source $::env(BLOCK_VARS)
set out $::env(BLOCK_OUT)
set kit $::env(PDK_ROOT)/ihp-sg13g2
file mkdir $out

# libraries and netlist
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(USHER_LEF)/usher_site.lef
foreach lef [lsort [glob $::env(USHER_LEF)/*.lef]] {
    if {[file tail $lef] ne "usher_site.lef"} {
        read_lef $lef
    }
}
read_verilog $::env(BLOCK_NETLIST)
link_design $design

# floorplan
set utilization 0.55
set aspect 2.0
# Die and core edges lie on both grids: sites in x, 0.42 um Metal1 tracks in y.
set site_master ""
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite $site]
    if {$found ne "NULL"} {
        set site_master $found
    }
}
if {$site_master eq ""} {
    error "no LEF defines site $site"
}
set site_width [ord::dbu_to_microns [$site_master getWidth]]
set row_height [ord::dbu_to_microns [$site_master getHeight]]
set cell_area 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * $row_height}]
}
set rows [expr {max(2, int(round(sqrt($cell_area / $utilization / $aspect) / $row_height)))}]
set row_sites [expr {2 * int(ceil($cell_area / $utilization / $rows / $row_height / $site_width / 2.0))}]
set margin_x [expr {$site_width * 4}]
set margin_y $row_height
set core_x1 [expr {$margin_x + $row_sites * $site_width}]
set core_y1 [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$core_x1 + $margin_x}] [expr {$core_y1 + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x1 $core_y1]

# tracks of the row template
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# taps
# tapcell staggers its taps between rows, so -distance is half of the row pitch.
tapcell -distance $tap_distance -tapcell_master $tap_master -endcap_master $tap_master

# power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.36 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch $tap_distance -offset 1.2 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# pins and placement
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96
global_placement -density [expr {$utilization + 0.1}]
detailed_placement
check_placement -verbose

# even sites
# Every row cell is a whole number of site pairs, and the only filler is the two-site TAP, so a
# cell on an odd site would leave a one-site gap that nothing fills. Each such cell moves one site
# left into its gap, which is never less than one site.
set block [ord::get_db_block]
set site_dbu [ord::microns_to_dbu $site_width]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getWidth] % (2 * $site_dbu) != 0} {
        error "[$master getName] is not a whole number of site pairs"
    }
}
foreach row [$block getRows] {
    set row_x [lindex [$row getOrigin] 0]
    set row_y [lindex [$row getOrigin] 1]
    set cells {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        if {[$box yMin] == $row_y} {
            lappend cells [list [$box xMin] $inst]
        }
    }
    foreach entry [lsort -integer -index 0 $cells] {
        lassign $entry x inst
        set sites [expr {($x - $row_x) / $site_dbu}]
        if {$sites % 2 == 0} {
            continue
        }
        if {[$inst isFixed]} {
            error "fixed [$inst getName] lies on odd site $sites of [$row getName]"
        }
        lassign [$inst getLocation] location_x location_y
        $inst setLocation [expr {$location_x - $site_dbu}] $location_y
    }
}
check_placement -verbose

# gaps
filler_placement -prefix FILLER_ $tap_master
check_placement -verbose

# routing
# Metal5 would bring Via4 stacks on Via3 and Metal4 islands under M4.d.
set_routing_layers -signal Metal2-Metal4
global_route -verbose
# DRT stacks a Via2 on a pin's Via1 with no patch, leaving a 0.06 um2 Metal2 island against M2.d's
# 0.144. The kit's double-cut Via2_DC1B lands on 0.147 um2 of Metal2, so it is the default Via2.
drt::detailed_route_set_default_via Via2_DC1B
detailed_route -output_drc $out/$design.route_drc.rpt -verbose 1
set route_violations [detailed_route_num_drvs]
if {$route_violations != 0} {
    error "detailed_route leaves $route_violations violations ($out/$design.route_drc.rpt)"
}

# parasitics
define_process_corner -ext_model_index 0 nom
extract_parasitics -ext_model_file $kit/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
write_spef $out/$design.spef

# views
write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.routed.v

# summary
set die [$block getDieArea]
set core [$block getCoreArea]
set counts [dict create]
set logic_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {[$master getName] ne $tap_master} {
        set logic_area [expr {$logic_area + [ord::dbu_to_microns [$master getWidth]] * $row_height}]
    }
}
set summary [open $out/$design.summary.txt w]
puts $summary "# Generated by flow/block.tcl from $::env(BLOCK_NETLIST); do not edit."
puts $summary "die [ord::dbu_to_microns [$die dx]] x [ord::dbu_to_microns [$die dy]] um, core [ord::dbu_to_microns [$core dx]] x [ord::dbu_to_microns [$core dy]] um in $rows rows of $row_sites sites"
puts $summary "logic cell area [format %.2f $logic_area] um2, [format %.1f [expr {100.0 * $logic_area / ([ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]])}]] % of the core"
foreach master [lsort [dict keys $counts]] {
    puts $summary "[format %-12s $master] [dict get $counts $master]"
}
close $summary
