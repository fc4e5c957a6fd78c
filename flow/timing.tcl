# ==============================================================================
# timing.tcl : routed slack and Gray bus arrivals at one corner
# ==============================================================================
# openroad -exit -no_init flow/timing.tcl, with TIMING_DATABASE, TIMING_PARASITICS,
# TIMING_LIBERTY and TIMING_CONSTRAINTS set. Times are printed in ns.

proc need {name} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts stderr "timing.tcl: $name does not name a file"
        exit 1
    }
    return $::env($name)
}

proc ns {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

# ------------------------------------------------------------------ design
read_liberty [need TIMING_LIBERTY]
read_db [need TIMING_DATABASE]
read_sdc [need TIMING_CONSTRAINTS]
set_propagated_clock [all_clocks]
read_spef [need TIMING_PARASITICS]

# The constraints carry the derate too. It is set again here because every
# reported figure is defined with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------ slack
puts "slack setup [ns [sta::worst_slack_cmd max]]"
puts "slack hold [ns [sta::worst_slack_cmd min]]"

if {[info exists ::env(TIMING_REPORT)]} {
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} > $::env(TIMING_REPORT)
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} >> $::env(TIMING_REPORT)
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(TIMING_REPORT)
}

# ------------------------------------------------------------------ arrivals
# The latest (side max) or earliest (side min) arrival of one transition at a
# pin from the named clock. With clock_pin set only the clock's own
# propagation counts, otherwise only data launched by it. Returns the path
# too, so that its start can be checked.
proc arrival {pin transition side clock clock_pin} {
    set vertex [lindex [$pin vertices] 0]
    set best ""
    set best_path ""
    set paths [$vertex path_iterator $transition $side]
    while {[$paths has_next]} {
        set path [$paths next]
        if {![regexp {^\S+ \S+ [v^](?:max|min) (\S+) [v^]( \(clock (?:prop|ideal)\))?} [$path tag] -> name marker]} continue
        if {$name ne $clock || ($marker ne "") != $clock_pin} continue
        set time [$path arrival]
        if {$best eq "" || ($side eq "max" ? $time > $best : $time < $best)} {
            set best $time
            set best_path $path
        }
    }
    $paths finish
    if {$best eq ""} {
        puts stderr "timing.tcl: no $transition arrival from $clock at [get_full_name $pin]"
        exit 1
    }
    return [list $best $best_path]
}

proc launched_by {path pattern} {
    foreach pin [$path pins] {
        if {[string match $pattern [get_full_name [$pin instance]]]} { return 1 }
    }
    return 0
}

# ------------------------------------------------------------------ Gray bus
set captured 0
set capture_clocks {}
foreach cell [all_registers -cells] {
    set name [get_full_name $cell]
    if {![regexp {^capture\[(\d+)\]\.held\[(\d)\]} $name -> index bit]} continue
    set data [sta::find_pin $name/D]
    set clock [sta::find_pin $name/CLK]
    if {$data eq "NULL" || $clock eq "NULL"} {
        puts stderr "timing.tcl: $name has no D or CLK pin"
        exit 1
    }
    set arrivals {}
    foreach transition {rise fall} {
        lassign [arrival $data $transition max clk 0] time path
        if {![launched_by $path "gray\\\[$bit\\\]*"]} {
            puts stderr "timing.tcl: the latest $transition at $name/D does not start at gray\[$bit\]"
            exit 1
        }
        lappend arrivals [ns $time]
    }
    lassign [arrival $clock rise max strobe$index 1] strobe path
    puts "arrival $index $bit [join $arrivals { }] [ns $strobe]"
    lappend capture_clocks $clock
    incr captured
}
puts "captures $captured"

# ------------------------------------------------------------------ armed
# earliest strobe edge that armed opens at a capture, after armed's own clock
set armed [get_cells {armed*}]
if {[llength $armed] != 1} {
    puts stderr "timing.tcl: [llength $armed] armed registers"
    exit 1
}
lassign [arrival [sta::find_pin [get_full_name $armed]/CLK] rise min clk 1] armed_clock path
foreach cell [all_registers -cells] {
    if {[regexp {^capture\[\d+\]\.hit} [get_full_name $cell]]} {
        lappend capture_clocks [sta::find_pin [get_full_name $cell]/CLK]
    }
}
if {[llength $capture_clocks] != $captured + 16} {
    puts stderr "timing.tcl: [expr {[llength $capture_clocks] - $captured}] hit registers, expected 16"
    exit 1
}
set earliest ""
foreach clock $capture_clocks {
    lassign [arrival $clock rise min clk 0] time path
    if {$earliest eq "" || $time < $earliest} { set earliest $time }
}
puts "armed [ns [expr {$earliest - $armed_clock}]]"
