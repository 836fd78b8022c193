set cell vdba
source [file join [file dirname [info script]] common.tcl]

# The nfet body sits in a p-well isolated by deep n-well, whose n-well ring is tied to the supply.
proc isolated_block {devices body} {
    global gap tap_width ring_margin hole_margin dnwell_inside dnwell_outside supply
    lassign [line_up [lmap device $devices {device_item $device}] $gap] placed width height
    set inset [expr {$dnwell_outside + $dnwell_inside + $hole_margin + $tap_width + $ring_margin}]
    set placed [offset $placed $inset $inset]
    set outer_w [expr {$width + 2.0 * $inset}]
    set outer_h [expr {$height + 2.0 * $inset}]
    set body_ring [list [expr {$inset - $ring_margin - $tap_width}] [expr {$inset - $ring_margin - $tap_width}] \
        [expr {$outer_w - $inset + $ring_margin + $tap_width}] [expr {$outer_h - $inset + $ring_margin + $tap_width}]]
    set band [expr {$dnwell_outside + $dnwell_inside}]
    set tap_inset [expr {($band - $tap_width) / 2.0}]
    set supply_ring [list $tap_inset $tap_inset [expr {$outer_w - $tap_inset}] [expr {$outer_h - $tap_inset}]]
    set pins [shifted_pins $placed]
    set half_tap [expr {$tap_width / 2.0}]
    lappend pins [dict create net $body x [expr {[lindex $body_ring 0] + $half_tap}] \
        y [expr {[lindex $body_ring 3] - $half_tap}] dir up along h]
    lappend pins [dict create net $supply x [expr {[lindex $supply_ring 2] - $half_tap}] \
        y [expr {[lindex $supply_ring 3] - $half_tap}] dir up along h]
    return [dict create kind isolated placed $placed width $outer_w height $outer_h pins $pins \
        body_ring $body_ring supply_ring $supply_ring]
}

proc place_isolated {item x y} {
    global dnwell_inside dnwell_outside
    foreach entry [dict get $item placed] {
        lassign $entry inner ix iy
        place_item $inner [expr {$x + $ix}] [expr {$y + $iy}]
    }
    set w [dict get $item width]
    set h [dict get $item height]
    set out $dnwell_outside
    set in [expr {$dnwell_outside + $dnwell_inside}]
    rect dnwell [expr {$x + $out}] [expr {$y + $out}] [expr {$x + $w - $out}] [expr {$y + $h - $out}]
    rect nwell $x $y [expr {$x + $w}] [expr {$y + $in}]
    rect nwell $x [expr {$y + $h - $in}] [expr {$x + $w}] [expr {$y + $h}]
    rect nwell $x $y [expr {$x + $in}] [expr {$y + $h}]
    rect nwell [expr {$x + $w - $in}] $y [expr {$x + $w}] [expr {$y + $h}]
    lassign [dict get $item supply_ring] a0 b0 a1 b1
    tap_ring [expr {$x + $a0}] [expr {$y + $b0}] [expr {$x + $a1}] [expr {$y + $b1}] nsd nsc
    lassign [dict get $item body_ring] a0 b0 a1 b1
    tap_ring [expr {$x + $a0}] [expr {$y + $b0}] [expr {$x + $a1}] [expr {$y + $b1}] psd psc
}

proc build_rows {devices} {
    global supply ground
    set plain_n {}
    set isolated [dict create]
    set plain_p {}
    set wells [dict create]
    foreach device $devices {
        set body [dict get $device b]
        switch -- [dict get $device type] {
            n { if {$body eq $ground} { lappend plain_n $device } else { dict lappend isolated $body $device } }
            p { if {$body eq $supply} { lappend plain_p $device } else { dict lappend wells $body $device } }
            default { fail "[dict get $device name]: no place for [dict get $device model]" }
        }
    }
    set rows {}
    set blocks [lmap body [dict keys $isolated] {isolated_block [dict get $isolated $body] $body}]
    if {[llength $plain_n] || [llength $blocks]} {
        lappend rows [substrate_row [lmap device $plain_n {device_item $device}] $blocks]
    }
    if {[llength $plain_p]} {
        lappend rows [well_row [lmap device $plain_p {device_item $device}] $supply]
    }
    foreach body [dict keys $wells] {
        set order [centroid_order [dict get $wells $body] $body]
        lappend rows [well_row [lmap device $order {device_item $device}] $body]
    }
    return $rows
}

proc main {} {
    lassign [read_cell] ports devices
    set rows [build_rows $devices]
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
