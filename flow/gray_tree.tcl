# ==============================================================================
# gray_tree.tcl : one balanced buffer tree for every Gray bus bit
# ==============================================================================
# The resizer buffers each Gray bit for its fanout of 16 on its own, so the
# bits would reach a capture through different trees. Each bit is rebuilt to
# one shape instead, with its buffers at the same places as every other bit's,
# and kept from later repair.

set gray_root_cell  sg13g2_buf_8
set gray_group_cell sg13g2_buf_8
set gray_group_size 4

proc gray_tree_fail {message} {
    utl::error FLW 1 "gray_tree.tcl: $message"
}

proc is_buffer {instance} {
    set cell [lindex [get_lib_cells */[get_property $instance ref_name]] 0]
    return [$cell is_buffer]
}

# the non-buffer loads of a net, through any buffers, and those buffers
proc tree_leaves {net} {
    set leaves {}
    set buffers {}
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set instance [get_cells -of_objects $pin]
        if {[is_buffer $instance]} {
            lappend buffers [get_full_name $instance]
            set output [get_pins -of_objects $instance -filter "direction == output"]
            lassign [tree_leaves [get_nets -of_objects $output]] more_leaves more_buffers
            lappend leaves {*}$more_leaves
            lappend buffers {*}$more_buffers
        } else {
            lappend leaves $pin
        }
    }
    return [list $leaves $buffers]
}

proc location_of {instance} {
    set box [[sta::sta_to_db_inst $instance] getBBox]
    return [list [expr {([$box xMin] + [$box xMax]) / 2.0}] [expr {([$box yMin] + [$box yMax]) / 2.0}]]
}

proc centre_of {points} {
    set x 0.0
    set y 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
        set y [expr {$y + [lindex $point 1]}]
    }
    return [list [expr {$x / [llength $points]}] [expr {$y / [llength $points]}]]
}

proc microns {point} {
    set unit [[ord::get_db_block] getDbUnitsPerMicron]
    return [list [expr {[lindex $point 0] / $unit}] [expr {[lindex $point 1] / $unit}]]
}

# ------------------------------------------------------------------ captures
# capture index of every held register, and the place of each capture
set capture_places {}
foreach cell [get_cells *] {
    if {[regexp {^capture\[(\d+)\]\.held\[\d\]} [get_full_name $cell] -> index]} {
        dict lappend capture_places $index [location_of $cell]
    }
}
if {[dict size $capture_places] == 0} {
    gray_tree_fail "no capture registers found"
}
set captures {}
dict for {index points} $capture_places {
    lassign [centre_of $points] x y
    lappend captures [list $index $x $y]
}

# Groups of neighbouring captures: sorted by x into columns, each column by y.
set columns [expr {int(ceil(sqrt([llength $captures] / double($gray_group_size))))}]
set by_x [lsort -real -index 1 $captures]
set per_column [expr {int(ceil([llength $by_x] / double($columns)))}]
set groups {}
for {set start 0} {$start < [llength $by_x]} {incr start $per_column} {
    set column [lsort -real -index 2 [lrange $by_x $start [expr {$start + $per_column - 1}]]]
    for {set first 0} {$first < [llength $column]} {incr first $gray_group_size} {
        lappend groups [lrange $column $first [expr {$first + $gray_group_size - 1}]]
    }
}

set group_places {}
foreach group $groups {
    set points {}
    foreach capture $group {
        lappend points [lrange $capture 1 2]
    }
    lappend group_places [centre_of $points]
}
set root_place [centre_of $group_places]

# capture index that a leaf gate feeds, through any buffers after it
proc capture_of {leaf} {
    set output [get_pins -of_objects [get_cells -of_objects $leaf] -filter "direction == output"]
    lassign [tree_leaves [get_nets -of_objects $output]] ends buffers
    foreach end $ends {
        if {[regexp {^capture\[(\d+)\]\.held\[\d\]} [get_full_name [get_cells -of_objects $end]] -> index]} {
            return $index
        }
    }
    gray_tree_fail "[get_full_name $leaf] feeds no capture register"
}

# ------------------------------------------------------------------ trees
# Each register moves to the centre of the captures and drives a root buffer
# there, which drives one buffer per group of neighbouring captures.
set registers [get_cells {gray[*]*}]
if {[llength $registers] != 8} {
    gray_tree_fail "[llength $registers] Gray registers, expected 8"
}
set kept {}
foreach register $registers {
    if {![regexp {^gray\[(\d)\]} [get_full_name $register] -> bit]} continue
    set output [get_pins -of_objects $register -filter "direction == output"]
    set net [get_nets -of_objects $output]

    # remove_buffers takes one name at a time, and every buffer in the design
    # when it finds none, so each call is checked
    lassign [tree_leaves $net] leaves buffers
    foreach buffer $buffers {
        set before [llength [get_cells *]]
        remove_buffers $buffer
        if {[llength [get_cells *]] != $before - 1} {
            gray_tree_fail "removing $buffer changed the design by [expr {$before - [llength [get_cells *]]}] cells"
        }
    }
    set net [get_nets -of_objects $output]
    if {[llength $leaves] != [llength $captures]} {
        gray_tree_fail "gray\[$bit\] reaches [llength $leaves] loads, expected [llength $captures]"
    }

    set by_capture {}
    foreach leaf $leaves {
        dict lappend by_capture [capture_of $leaf] $leaf
    }

    set group_inputs {}
    set number 0
    foreach group $groups place $group_places {
        set pins {}
        foreach capture $group {
            lappend pins {*}[dict get $by_capture [lindex $capture 0]]
        }
        set name gray_tree_${bit}_$number
        set buffer [insert_buffer -buffer_cell $gray_group_cell -net $net -load_pins $pins \
                        -location [microns $place] -buffer_name $name -net_name $name]
        lappend kept $buffer
        lappend group_inputs [get_pins -of_objects $buffer -filter "direction == input"]
        incr number
    }

    set name gray_tree_${bit}_root
    lappend kept [insert_buffer -buffer_cell $gray_root_cell -net $net -load_pins $group_inputs \
                      -location [microns $root_place] -buffer_name $name -net_name $name]

    # beside its root, so that no bit starts on a long wire
    [sta::sta_to_db_inst $register] setLocation {*}[lmap value $root_place {expr {int($value)}}]
}

foreach buffer $kept {
    set_dont_touch $buffer
    foreach pin [get_pins -of_objects $buffer] {
        set_dont_touch [get_nets -of_objects $pin]
    }
}
puts "gray_tree.tcl: [llength $groups] groups of up to $gray_group_size captures, [llength $kept] buffers kept"
