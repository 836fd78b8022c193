set cell cgm_bias
source [file join [file dirname [info script]] common.tcl]

# array units by base name
set plain_side mpr1
set degenerated_side mpr2
set output_side mpo
set mirror_sides {mnr1 mnr2}

# rules in um
# The margin keeps the resistor ends 0.5 um off the tap strip below them, where 0.48 is the rule.
set strip_margin 0.1
set strip_pin 0.5
set tab_depth 0.5
set lift 1.45
set lift_run 0.7

proc base_name {device} {
    regsub {^x} [dict get $device name] {} name
    regsub {_[0-9]+$} $name {} name
    return $name
}

proc nets_of {device} {
    switch -- [dict get $device type] {
        r { concat [dict get $device ends] [dict get $device b] }
        c { list [dict get $device top] [dict get $device bottom] }
        default { dict values [dict filter $device key d g s b] }
    }
}

# a unit with every terminal on the net of its body
proc dummy_of {device} {
    set body [dict get $device b]
    dict merge $device [dict create name dummy d $body g $body s $body]
}

proc check_units {units what} {
    if {[llength $units] == 0} { fail "no units of $what" }
    set first [lindex $units 0]
    foreach device $units {
        foreach key {type w l nf m} {
            if {![dict exists $first $key]} continue
            if {[dict get $device $key] != [dict get $first $key]} {
                fail "[dict get $device name]: $key [dict get $device $key] differs from the other units of $what"
            }
        }
    }
}

proc cell_box {name} {
    load $name -silent
    select top cell
    set scale [cif scale out]
    set box [lmap value [select bbox] {on_grid [expr {$value * $scale}]}]
    select clear
    return $box
}

# reference array

proc array_row {units {reverse 0}} {
    set dummy [dummy_of [lindex $units 0]]
    set body [dict get $dummy b]
    set order [centroid_order [concat [list $dummy] $units [list $dummy]] $body d]
    if {$reverse} { set order [lreverse $order] }
    set row [well_row [lmap device $order {device_item $device}] $body]
    dict set row array reference
    return $row
}

# Band rows hold as many units as the outer rows, and any shorter ones sit symmetric about the
# middle of the band, which may take one row more than the least.
proc band_counts {total per_row} {
    set rows [expr {($total + $per_row - 1) / $per_row}]
    while {($total % $rows) % 2 == 1 && $rows % 2 == 0} { incr rows }
    set counts [lrepeat $rows [expr {$total / $rows}]]
    set extra [expr {$total % $rows}]
    for {set i 0} {$i < $extra / 2} {incr i} {
        lset counts $i [expr {[lindex $counts $i] + 1}]
        lset counts end-$i [expr {[lindex $counts end-$i] + 1}]
    }
    if {$extra % 2} {
        set middle [expr {$rows / 2}]
        lset counts $middle [expr {[lindex $counts $middle] + 1}]
    }
    return $counts
}

# The plain side and the output share the outer rows, half of each below the band and half
# above, where the row runs in the reverse order; the band between holds the degenerated side
# in a well of its own, in as few rows as the width limit allows. Point symmetry puts all three
# centroids on the array's middle.
proc reference_rows {plain degenerated output limit} {
    global plain_side degenerated_side output_side
    check_units [concat $plain $degenerated $output] "the reference array"
    set body [dict get [lindex $plain 0] b]
    foreach device $output {
        if {[dict get $device b] ne $body} { fail "[dict get $device name]: body [dict get $device b] is not the plain side's $body" }
    }
    foreach units [list $plain $output] side [list $plain_side $output_side] {
        if {[llength $units] % 2} { fail "$side has [llength $units] units, which do not split over two rows" }
    }
    set half_plain [expr {[llength $plain] / 2}]
    set half_output [expr {[llength $output] / 2}]
    set lower [concat [lrange $plain 0 $half_plain-1] [lrange $output 0 $half_output-1]]
    set upper [concat [lrange $plain $half_plain end] [lrange $output $half_output end]]
    set rows [list [array_row $lower]]
    set per_row [llength $degenerated]
    while {$per_row > [llength $lower] && [dict get [array_row [lrange $degenerated 0 $per_row-1]] width] > $limit} {
        incr per_row -1
    }
    set at 0
    foreach count [band_counts [llength $degenerated] $per_row] {
        lappend rows [array_row [lrange $degenerated $at [expr {$at + $count - 1}]]]
        incr at $count
    }
    lappend rows [array_row $upper 1]
    return $rows
}

# The mirror takes two rows, each with half the units of either side, and the upper row runs
# in the reverse order, so that both sides share one centroid in x and in y.
proc mirror_rows {units} {
    check_units $units "the nfet mirror"
    set dummy [dummy_of [lindex $units 0]]
    if {[dict get $dummy type] ne "n" || [dict get $dummy b] ne $::ground} { fail "the mirror units are not nfets on $::ground" }
    set sides [dict create]
    foreach device $units { dict lappend sides [dict get $device d] $device }
    set halves {{} {}}
    dict for {drain side} $sides {
        if {[llength $side] % 2} { fail "the mirror side on $drain has [llength $side] units, which do not split over two rows" }
        set half [expr {[llength $side] / 2}]
        lset halves 0 [concat [lindex $halves 0] [lrange $side 0 $half-1]]
        lset halves 1 [concat [lindex $halves 1] [lrange $side $half end]]
    }
    set rows {}
    foreach half $halves reverse {0 1} {
        set order [centroid_order [concat [list $dummy] $half [list $dummy]] [dict get $dummy b] d]
        if {$reverse} { set order [lreverse $order] }
        lappend rows [substrate_row [lmap device $order {device_item $device}] {}]
    }
    return $rows
}

# one cell of the kit's generator for each size of a passive
proc kit_cell {device kind parameters} {
    global cell
    set name [format "%s_%s_w%s_l%s" $cell $kind [string map {. p} [dict get $device w]] [string map {. p} [dict get $device l]]]
    if {[cellname list exists $name] eq 0} {
        load $name -silent
        set generator [dict get $device generator]
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
            [dict create w [dict get $device w] l [dict get $device l]] $parameters]
    }
    return $name
}

# resistor strips

proc strip_item {device bottom top} {
    global strip_margin strip_pin
    set name [kit_cell $device xhigh {m 1 nx 1 guard 0}]
    lassign [cell_box $name] x0 y0 x1 y1
    set height [expr {$y1 - $y0 + 2.0 * $strip_margin}]
    set pins [list \
        [dict create net $bottom x [expr {-$x0}] y [expr {$strip_margin + $strip_pin}] dir down along v] \
        [dict create net $top x [expr {-$x0}] y [expr {$height - $strip_margin - $strip_pin}] dir up along v]]
    return [dict create kind strip name $name width [expr {$x1 - $x0}] height $height pins $pins \
        origin [list [expr {-$x0}] [expr {$strip_margin - $y0}]]]
}

proc place_strip {item x y} {
    lassign [dict get $item origin] ox oy
    box values 0 0 0 0
    getcell [dict get $item name] child 0 0 parent [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
}

# Strips follow their strings, each turned to meet the strip before it at the same end, so that
# every joint lies between neighbours. A string starts where the last one ended if it can.
proc strip_order {resistors others ports} {
    set count [dict create]
    foreach device $resistors {
        foreach net [dict get $device ends] { dict incr count $net }
    }
    set outside $ports
    foreach device $others { lappend outside {*}[nets_of $device] }
    set left [dict create]
    foreach device $resistors { dict set left [dict get $device name] $device }
    set strips {}
    set up 1
    set last ""
    while {[dict size $left]} {
        set start ""
        dict for {name device} $left {
            foreach net [dict get $device ends] {
                if {[dict get $count $net] == 2 && $net ni $outside} continue
                if {$start eq "" || $net eq $last} { set start [list $device $net] }
            }
        }
        if {$start eq ""} { fail "resistors [dict keys $left] close a loop" }
        lassign $start device entry
        while 1 {
            dict unset left [dict get $device name]
            set ends [dict get $device ends]
            set exit [lindex $ends [expr {[lindex $ends 0] eq $entry}]]
            lappend strips [expr {$up ? [list $device $entry $exit] : [list $device $exit $entry]}]
            set up [expr {!$up}]
            if {[dict get $count $exit] != 2 || $exit in $outside} break
            set next ""
            dict for {name other} $left {
                if {$exit in [dict get $other ends]} { set next $other }
            }
            if {$next eq ""} break
            set device $next
            set entry $exit
        }
        set last $exit
    }
    return $strips
}

proc resistor_items {resistors others ports} {
    check_units $resistors "the resistor array"
    set strips [strip_order $resistors $others $ports]
    set unit [lindex $resistors 0]
    set body [dict get $unit b]
    set dummy [strip_item $unit $body $body]
    set items [list $dummy]
    foreach strip $strips { lappend items [strip_item {*}$strip] }
    lappend items $dummy
    return $items
}

# capacitor

# The bottom plate is reached by a metal3 tab below it. The top plate is lifted on metal4 over
# the edge of the bottom plate to a via stack above it, 1.2 um clear of the plate as other
# metal3 must be.
proc cap_item {device} {
    global tab_depth lift lift_run
    set name [kit_cell $device mim {nx 1 ny 1}]
    lassign [cell_box $name] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set plate_top [expr {$tab_depth + $y1 - $y0}]
    set column [expr {[dict get $device w] / 2.0}]
    set landing [expr {$plate_top + $lift}]
    set pins [list \
        [dict create net [dict get $device bottom] x $column y [expr {$tab_depth / 2.0}] dir down along v metal 2] \
        [dict create net [dict get $device top] x [expr {$column + $lift_run}] y $landing dir up along v metal 2]]
    return [dict create kind cap name $name width $width height [expr {$landing + 0.2}] pins $pins \
        origin [list [expr {-$x0}] [expr {$tab_depth - $y0}]] column $column plate_top $plate_top \
        landing $landing m4 [list 0.0 $width]]
}

proc place_cap {item x y} {
    global tab_depth lift_run
    lassign [dict get $item origin] ox oy
    box values 0 0 0 0
    getcell [dict get $item name] child 0 0 parent [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
    set column [expr {$x + [dict get $item column]}]
    set landing [expr {$y + [dict get $item landing]}]
    set plate_top [expr {$y + [dict get $item plate_top]}]
    set run [expr {$column + $lift_run}]

    # bottom tab
    set tab [expr {$y + $tab_depth / 2.0}]
    rect m3 [expr {$column - 0.19}] [expr {$tab - 0.17}] [expr {$column + 0.19}] [expr {$y + $tab_depth + 0.1}]
    rect m2 [expr {$column - 0.14}] [expr {$tab - 0.2}] [expr {$column + 0.14}] [expr {$tab + 0.2}]
    via2_at $column $tab

    # top lift
    rect m4 [expr {$column - 0.2}] [expr {$plate_top - 1.0}] [expr {$column + 0.2}] $landing
    via3_at $column $landing
    rect m3 [expr {$column - 0.19}] [expr {$landing - 0.19}] $run [expr {$landing + 0.19}]
    rect m2 [expr {$run - 0.14}] [expr {$landing - 0.2}] [expr {$run + 0.14}] [expr {$landing + 0.2}]
    via2_at $run $landing
}

# plain rows

# A line of items wider than the limit is cut into rows of about equal width, each item going
# to the row that its middle falls in.
proc split_line {items limit} {
    global gap
    lassign [line_up $items $gap] placed width
    set count [expr {max(1, int(ceil($width / $limit)))}]
    set share [expr {($width + $gap) / $count}]
    set lines [lrepeat $count {}]
    foreach entry $placed {
        lassign $entry item x
        set at [expr {min($count - 1, int(($x + [dict get $item width] / 2.0) / $share))}]
        lset lines $at [concat [lindex $lines $at] [list $item]]
    }
    return $lines
}

# spacers draw nothing
proc place_space {item x y} {}

# The resistor array joins the row of the plain nfets and the capacitor, which the capacitor
# makes tall enough for it, so that it adds no row and channel of its own.
proc plain_rows {devices strips caps limit} {
    global ground
    set plain_n {}
    set wells [dict create]
    foreach device $devices {
        set body [dict get $device b]
        if {[dict get $device type] eq "n"} {
            if {$body ne $ground} { fail "[dict get $device name]: no isolated well for body $body" }
            lappend plain_n $device
        } else {
            dict lappend wells $body $device
        }
    }
    set lower {}
    if {[llength $strips] || [llength $plain_n] || [llength $caps]} {
        set items [lmap device $plain_n {device_item $device}]

        # The nfets keep two gaps from the strips, since a precision resistor stays 0.525 um
        # from N+ diffusion.
        if {[llength $strips] && [llength $items]} {
            set items [concat [list [dict create kind space width 0.0 height 0.0 pins {}]] $items]
        }
        set items [concat $strips $items]
        lappend lower [substrate_row $items [lmap device $caps {cap_item $device}]]
        set limit [expr {max($limit, [dict get [lindex $lower 0] width])}]
    }
    set upper {}
    dict for {body units} $wells {
        foreach items [split_line [lmap device $units {device_item $device}] $limit] {
            lappend upper [well_row $items $body]
        }
    }
    return [list $lower $upper]
}

proc main {} {
    global plain_side degenerated_side output_side mirror_sides

    lassign [read_cell] ports devices
    set reference [dict create $plain_side {} $degenerated_side {} $output_side {}]
    set mirror {}
    set resistors {}
    set caps {}
    set plain {}
    foreach device $devices {
        set base [base_name $device]
        switch -- [dict get $device type] {
            r { lappend resistors $device }
            c { lappend caps $device }
            default {
                if {[dict exists $reference $base]} {
                    dict lappend reference $base $device
                } elseif {$base in $mirror_sides} {
                    lappend mirror $device
                } else {
                    lappend plain $device
                }
            }
        }
    }

    # rows from the bottom, none wider than the mirror
    set middle [mirror_rows $mirror]
    set widest [tcl::mathfunc::max {*}[lmap row $middle {dict get $row width}]]
    lappend middle {*}[reference_rows {*}[dict values $reference] $widest]
    set strips [resistor_items $resistors [concat $plain $mirror $caps {*}[dict values $reference]] $ports]
    lassign [plain_rows $plain $strips $caps $widest] lower upper
    set rows [concat $lower $middle $upper]
    lassign [plan_cell $rows] rows row_x row_y total_w total_h wiring

    start_cell $rows
    foreach row $rows x $row_x y $row_y {
        place_row $row $x $y
    }
    tap_ring 0.0 0.0 $total_w $total_h psd psc

    # wiring
    finish $ports [draw_wiring $wiring] $total_w $total_h
}

run_main
