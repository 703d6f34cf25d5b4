# ----------------------------------------------------------------------------
# flow.tcl    Place and route of a block of uxel5v cells
# ----------------------------------------------------------------------------
# Run from the project root by make block, or as
# `NETLIST=block/commutation.v TOP=commutation SDC=block/commutation.sdc
#  BLOCK=build/block openroad -exit -no_init block/flow.tcl`, with FLOW_HOME
# set and the library built into build/.

proc step {name} {
    puts "=== block: $name"
}

proc fail {name message} {
    puts stderr "block: $name failed: $message"
    exit 1
}

foreach name {NETLIST TOP SDC BLOCK FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail start "$name is not set"
    }
}

set build      build
set netlist    $::env(NETLIST)
set top        $::env(TOP)
set sdc        $::env(SDC)
set out        $::env(BLOCK)
set platform   $::env(FLOW_HOME)/platforms/sky130hd
set corner     tt_025C_5v00
set slow       ss_125C_4v50
set seed       42
set threads    2
set util       0.55
set min_sites  60
set min_rows   3

proc need {name path} {
    if {![file exists $path]} {
        fail $name "missing file $path"
    }
}

file mkdir $out
set_thread_count $threads

# ----------------------------------------------------------------------------
# 1 Read
# ----------------------------------------------------------------------------

step read
set technology $platform/lef/sky130_fd_sc_hd.tlef
need read $technology
need read $build/lef/uxelhv_site.lef
need read $build/lib/uxel5v__$corner.lib
need read $build/lib/uxel5v__$slow.lib
need read $netlist
need read $sdc

read_lef $technology
read_lef $build/lef/uxelhv_site.lef
set cell_lefs [lsort [glob -nocomplain $build/lef/uxel5v__*.lef]]
if {[llength $cell_lefs] == 0} {
    fail read "no cell LEF in $build/lef"
}
foreach lef $cell_lefs {
    read_lef $lef
}
define_corners $corner $slow
foreach name [list $corner $slow] {
    read_liberty -corner $name $build/lib/uxel5v__$name.lib
}
read_verilog $netlist
if {[catch {link_design $top} message]} {
    fail read "cannot link $top from $netlist: $message"
}
if {[catch {read_sdc $sdc} message]} {
    fail read "cannot read $sdc: $message"
}

# ----------------------------------------------------------------------------
# 2 Floorplan
# ----------------------------------------------------------------------------
# The core corner sits on the site grid (0.48 um) and on the met1 track grid
# (0.37 um, which divides the 4.07 um row), so the cells' pins fall on tracks.
# The core is made at least 60 sites wide and 3 rows high, so that a 56-site
# cell fits on an inner row between taps, which stand 58 sites apart there
# and 28 on the boundary rows. A smaller core stops the floorplan (IFP-0002).

step floorplan
set block [ord::get_db_block]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / 1e6}]
}
set site_width  0.48
set row_height  4.07
set side        [expr {sqrt($cell_area / $util)}]
set rows        [expr {int(ceil($side / $row_height))}]
set sites       [expr {int(ceil($cell_area / $util / ($rows * $row_height) / $site_width))}]
if {$sites < $min_sites} {
    set sites $min_sites
    set rows  [expr {int(ceil($cell_area / $util / ($sites * $site_width) / $row_height))}]
}
set rows        [expr {max($rows, $min_rows)}]
set margin_x    [expr {11 * $site_width}]
set margin_y    [expr {2 * $row_height}]
set core_x      [expr {$margin_x + $sites * $site_width}]
set core_y      [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site uxelhv \
    -die_area  [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x $core_y]

make_tracks li1  -x_offset 0    -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0    -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3
make_tracks met4
make_tracks met5

# Inner rows get a tap every 2 x distance, so 14 um keeps every cell within
# the 15 um of LU.2 and LU.3.
tapcell -distance 14 -tapcell_master uxel5v__tap_1

# ----------------------------------------------------------------------------
# 3 Power grid
# ----------------------------------------------------------------------------

step power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 6.0
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# ----------------------------------------------------------------------------
# 4 Placement
# ----------------------------------------------------------------------------

step place
place_pins -hor_layers met3 -ver_layers met2
global_placement -density [expr {$util + 0.1}]
detailed_placement
filler_placement uxel5v__fill_1
if {[catch {check_placement -verbose} message]} {
    fail place $message
}

# ----------------------------------------------------------------------------
# 5 Routing
# ----------------------------------------------------------------------------

# No clock tree is built. The decoder's eleven flip-flops need none, so CLK
# is routed as a signal net and timed through its extracted wire.
step route
set_routing_layers -signal met1-met4
global_route
detailed_route -or_seed $seed -output_drc $out/route_drc.rpt -verbose 0
if {[file exists $out/route_drc.rpt] && [file size $out/route_drc.rpt] > 0} {
    fail route "routing violations in $out/route_drc.rpt"
}
if {![design_is_routed]} {
    fail route "unrouted nets remain"
}

# ----------------------------------------------------------------------------
# 6 Write
# ----------------------------------------------------------------------------
# The routed views are written ahead of extract_parasitics, which drops the
# detailed router's patches.

step write
write_db  $out/final.odb
write_def $out/final.def
write_verilog $out/final.v

# ----------------------------------------------------------------------------
# 7 Timing
# ----------------------------------------------------------------------------

step timing
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/final.spef
read_spef $out/final.spef
set_propagated_clock [all_clocks]

# Every instance pin that switches, for the grid-range check
# Slews and loads are those of the tt scene alone. The pin's slew_max
# property is the greatest over both scenes, which is the ss slew.
set scenes [list [sta::find_scene $corner]]
sta::set_cmd_scene [lindex $scenes 0]
set report [open $out/pins.rpt w]
puts $report "# Written by block/flow.tcl: slews of input pins and loads of output pins after routing"
puts $report "# parasitics from OpenRCX ([file tail $platform]/rcx_patterns.rules), slew in ns, load in fF"
puts $report "corner $corner"
set names {}
foreach inst [get_cells *] {
    lappend names [get_full_name $inst]
}
foreach inst [lsort $names] {
    set cell [get_property [get_cells $inst] ref_name]
    foreach pin [get_pins -quiet $inst/*] {
        set name [get_full_name $pin]
        # A pin without a net (an output left open as .Y_N(), or a supply pin)
        # is given by the query as NULL. An open output carries no load.
        set net [get_nets -quiet -of_objects $pin]
        set open [expr {$net eq "" || $net eq "NULL"}]
        switch [get_property $pin direction] {
            input {
                if {$open} {
                    fail timing "$name is not connected"
                }
                set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
                if {[llength $drivers] == 1} {
                    set driver [get_property [get_cells -of_objects $drivers] ref_name]
                } elseif {[llength $drivers] == 0 && [llength [get_ports -quiet -of_objects $net]] == 1} {
                    set driver port
                } else {
                    fail timing "$name has [llength $drivers] drivers"
                }
                set vertex [lindex [$pin vertices] 0]
                set slew [expr {max([$vertex slew_scenes_string rise $scenes max 0 6],
                                    [$vertex slew_scenes_string fall $scenes max 0 6])}]
                puts $report [format "slew %-16s %-16s %.5f %s" $name $cell $slew $driver]
            }
            output {
                set load 0.0
                if {!$open} {
                    set load [expr {[$net capacitance [sta::cmd_scene] max] * 1e15}]
                }
                puts $report [format "load %-16s %-16s %.4f" $name $cell $load]
            }
        }
    }
}
puts $report end
close $report

# Setup and hold at both corners
set clocks [all_clocks]
set timed [list $corner $slow]
set worst_slacks {}
set report [open $out/slack.rpt w]
puts $report "# Written by block/flow.tcl: worst setup and hold paths of $top under $sdc"
if {[llength $clocks] == 0} {
    if {[llength [all_registers]] > 0} {
        fail timing "$sdc defines no clock, but $top holds [llength [all_registers]] registers"
    }
    puts $report "no clock in $sdc and no register in $top, so no setup or hold check"
    set timed {}
}
close $report
foreach name $timed {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -scenes $name -path_delay $delay -group_path_count 1 -sort_by_slack]
        if {[llength $paths] == 0} {
            fail timing "no $check path at $name under $sdc"
        }
        set path [lindex $paths 0]
        lappend worst_slacks [list $check $name [get_property $path slack] \
            [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
        set report [open $out/slack.rpt a]
        puts $report "\n=== $check at $name"
        close $report
        report_checks -scenes $name -path_delay $delay -format full_clock -fields {slew cap} \
            -digits 3 >> $out/slack.rpt
    }
}

# Input to output, unconstrained
# The SDC's input delays are removed first, so the report's arrival is the
# path's own delay, which make path-check compares with ngspice.
set inputs [all_inputs -no_clocks]
unset_input_delay $inputs
foreach clock $clocks {
    unset_input_delay -clock $clock $inputs
    unset_input_delay -clock $clock -clock_fall $inputs
}
report_checks -unconstrained -scenes $corner -from $inputs -to [all_outputs] \
    -group_path_count 6 -fields {slew cap} -digits 3 > $out/timing.rpt

# Register paths, unconstrained
# The worst path from a register's clock pin to a register's data pin, or,
# where there is none, the worst path into or out of a register. The clock
# is propagated from its port, and full_clock keeps the port in the report.
# A path object lasts only until the next search, so its figures are read
# at once.
proc worst_path {corner from to} {
    if {[llength $from] == 0 || [llength $to] == 0} {
        return {}
    }
    set path [lindex [find_timing_paths -unconstrained -scenes $corner -from $from -to $to \
        -group_path_count 1] 0]
    if {$path eq ""} {
        return {}
    }
    return [list [get_property [lindex [get_property $path points] end] arrival] \
        [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
}

set clock_pins [all_registers -clock_pins]
set data_pins  [all_registers -data_pins]
set register_ends [list $clock_pins $data_pins]
set register [worst_path $corner $clock_pins $data_pins]
if {$register eq ""} {
    foreach ends [list [list $clock_pins [all_outputs]] [list $inputs $data_pins]] {
        set found [worst_path $corner {*}$ends]
        if {$found ne "" && ($register eq "" || [lindex $found 0] > [lindex $register 0])} {
            set register $found
            set register_ends $ends
        }
    }
}
if {$register eq ""} {
    set report [open $out/register.rpt w]
    puts $report "# Written by block/flow.tcl: $top has no path to or from a register"
    puts $report "No paths found."
    close $report
} else {
    report_checks -unconstrained -scenes $corner -from [lindex $register_ends 0] -to [lindex $register_ends 1] \
        -format full_clock -group_path_count 1 -fields {slew cap} -digits 3 > $out/register.rpt
}

# Summary: cells of each kind, area, worst input-to-output delay and slack
set counts [dict create]
set logic_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {[$master getName] ni {uxel5v__fill_1 uxel5v__tap_1}} {
        set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight] / 1e6}]
    }
}
set die [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / 1e6}]
set worst [worst_path $corner $inputs [all_outputs]]

set summary [open $out/summary.rpt w]
puts $summary "# Written by block/flow.tcl: the routed block $top at $corner, slack also at $slow"
puts $summary [format "die_um          %.2f x %.2f" [expr {[$die dx] / 1e3}] [expr {[$die dy] / 1e3}]]
puts $summary [format "core_um2        %.2f" $core_area]
puts $summary [format "rows            %d" [llength [$block getRows]]]
puts $summary [format "logic_um2       %.2f" $logic_area]
puts $summary [format "utilisation_pct %.1f" [expr {100 * $logic_area / $core_area}]]
if {$worst eq ""} {
    puts $summary "worst_delay_ns  none, no path from an input to an output"
} else {
    puts $summary [format "worst_delay_ns  %.3f %s to %s" {*}$worst]
}
if {$register eq ""} {
    puts $summary "register_ns     none, no path to or from a register"
} else {
    puts $summary [format "register_ns     %.3f %s to %s" {*}$register]
}
if {[llength $clocks] == 0} {
    puts $summary "slack           none, no clock in $sdc"
}
foreach found $worst_slacks {
    lassign $found check name slack start end
    puts $summary [format "%-15s %-13s %.3f %s to %s" ${check}_slack_ns $name $slack $start $end]
}
puts $summary "constraints     $sdc"
puts $summary "parasitics      OpenRCX, [file tail $platform]/rcx_patterns.rules"
dict for {master count} [lsort -stride 2 -index 0 $counts] {
    puts $summary [format "cells %-18s %d" $master $count]
}
close $summary

# ----------------------------------------------------------------------------
# 8 Slack
# ----------------------------------------------------------------------------

step slack
set negative {}
foreach found $worst_slacks {
    lassign $found check name slack start end
    if {$slack <= 0} {
        lappend negative [format "%s slack %.3f ns at %s (%s to %s)" $check $slack $name $start $end]
    }
}
if {[llength $negative] > 0} {
    fail slack "[join $negative {; }], report $out/slack.rpt"
}
