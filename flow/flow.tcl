#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl    Calibration logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "$root/build/flow"}]]

# ---------------------------------------------------------------------------
# Design and platform
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree too, so its clusters
# take at most 8 sinks.
set variables [list \
    DESIGN_NAME        cal_logic \
    PLATFORM           ihp-sg13g2 \
    VERILOG_FILES      "$root/rtl/cal_logic.sv $root/rtl/cal_sar.sv $root/rtl/cal_az.sv" \
    SDC_FILE           $root/flow/cal_logic.sdc \
    CORNERS            "slow fast" \
    SLOW_LIB_FILES     {$(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib} \
    FAST_LIB_FILES     {$(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib} \
    CORE_UTILIZATION   25 \
    SETUP_SLACK_MARGIN 0.2 \
    HOLD_SLACK_MARGIN  0.1 \
    CTS_CLUSTER_SIZE   8 \
    CTS_BUF_DISTANCE   100 \
    FILL_CELLS         "sg13g2_fill_1 sg13g2_fill_2" \
    MAKE_TRACKS        $work/tracks.tcl \
]

# The platform's routing tracks miss the cells' pin grid, which makes pin
# access slow, so Metal1 to Metal5 get tracks on the cell grid.
set tracks {
    make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
    make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
    make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
    make_tracks Metal4    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
    make_tracks Metal5    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
    make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
    make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
}

# The flow reads its variables from a makefile, so they are written to one
# in the work folder.
file mkdir $work
file delete -force {*}[glob -nocomplain -directory $work logs objects reports results]

set file [open $work/config.mk w]
puts $file "# Written by flow/flow.tcl"
foreach {name value} $variables {
    puts $file [format "export %-18s = %s" $name $value]
}
close $file

set file [open $work/tracks.tcl w]
puts $file "# Written by flow/flow.tcl"
puts $file [join [lmap line [split [string trim $tracks] \n] {string trim $line}] \n]
close $file

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
# The steps run in the work folder, so that no tool writes into FLOW_HOME.

cd $work
set env(NUM_CORES) 2
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/config.mk \
                WORK_HOME=$work finish >& $work/flow.log}]} {
    set file [open $work/flow.log]
    puts stderr [join [lrange [split [read $file] \n] end-20 end] \n]
    close $file
    puts stderr "flow: the flow failed, see $work/flow.log"
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set logs $work/logs/ihp-sg13g2/cal_logic/base

# A metric that the flow printed twice keeps its last value
proc metric {file name} {
    if {[catch {open $file} channel]} {
        puts stderr "flow: no report $file"
        exit 1
    }
    set text [read $channel]
    close $channel
    set values [regexp -all -inline "\"$name\": *(\[-0-9.eE+\]+)" $text]
    if {$values eq ""} {
        puts stderr "flow: no $name in $file"
        exit 1
    }
    return [lindex $values end]
}

set drc     [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]

puts "setup_slack_ns = [metric $logs/6_report.json finish__timing__setup__ws]"
puts "hold_slack_ns = [metric $logs/6_report.json finish__timing__hold__ws]"
puts "violations = [expr {$drc + $antenna}]"
puts "cell_count = [metric $logs/6_report.json finish__design__instance__count__stdcell]"
puts "area_um2 = [metric $logs/6_report.json finish__design__instance__area__stdcell]"
