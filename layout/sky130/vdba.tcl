set cell vdba
set root [file normalize [file join [file dirname [info script]] .. ..]]
set netlist_path [file join $root build netlists sky130 $cell.spice]
set gds_path [file join $root build gds $cell.gds]
set lef_path [file join $root build lef $cell.lef]
if {[info exists env(NETLIST)]} { set netlist_path [file normalize $env(NETLIST)] }
if {[info exists env(GDS)]} { set gds_path [file normalize $env(GDS)] }
if {[info exists env(LEF)]} { set lef_path [file normalize $env(LEF)] }

set supply VDD
set ground VSS

# rules in um
set gap 0.5
set block_gap 1.0
set tap_width 0.29
set ring_margin 0.5
set nwell_over_tap 0.18
set hole_margin 0.6
set dnwell_inside 1.03
set dnwell_outside 0.4
set edge_margin 1.0
set channel_margin 0.5
set track_pitch 0.7
set track_half 0.17
set segment_gap 0.6
set segment_reach 0.25
set column_pitch 0.8
set column_half 0.17
set finger_max 6.0
set nwell_gap 1.3
set dnwell_gap 4.6

proc on_grid {value} { expr {round($value * 200.0) / 200.0} }
proc um {value} { format %.3fum [on_grid $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc fail {message} {
    puts stderr "$::cell layout: $message"
    exit 1
}

# netlist

proc read_devices {path cell} {
    if {[catch {open $path} file]} { fail "cannot read $path" }
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set devices {}
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} { set ports [lrange $words 2 end] }
            continue
        }
        if {$head eq ".ends"} { set inside 0; continue }
        if {!$inside || [string index $head 0] ne "x"} continue
        lassign $words name drain gate source body model
        set values {w 0 l 0 nf 1 m 1 mult 1}
        foreach word [lrange $words 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] [string trim $value {'"}]
            }
        }
        switch -- $model {
            sky130_fd_pr__nfet_01v8 { set type n }
            sky130_fd_pr__pfet_01v8 { set type p }
            default { fail "$name: no generator for $model" }
        }
        lappend devices [dict create name $name type $type model $model \
            d $drain g $gate s $source b $body \
            w [expr {double([dict get $values w])}] l [expr {double([dict get $values l])}] \
            nf [expr {int([dict get $values nf])}] m [expr {int([dict get $values m] * [dict get $values mult])}]]
    }
    if {[llength $devices] == 0} { fail "no devices of $cell in $path" }
    return [list $ports $devices]
}

# device geometry

# Shapes follow the kit generator's own arithmetic for bottom-only gate contacts, so that pins can be
# placed before any cell is drawn. It centres the bounding box of poly and diffusion on the cell origin.
proc fet_shape {device} {
    global finger_max
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set fingers [expr {$nf * [dict get $device m]}]
    set split 1
    if {$l >= 0.26} {
        set split [expr {int(ceil(($w / $nf) / $finger_max - 1e-9))}]
    }
    set fingers [expr {$fingers * $split}]
    # Finger widths are kept to 10 nm, since the generator draws each half on the 5 nm grid.
    set finger_w [expr {round($w / ($nf * $split) * 100.0) / 100.0}]
    if {$finger_w < 0.42} { fail "[dict get $device name]: finger width $finger_w under 0.42" }
    if {$fingers > 1 && $l < 0.26} { fail "[dict get $device name]: fingers of l $l would need alternating gate contacts" }
    set to_poly [expr {[dict get $device type] eq "p" ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set span [expr {($fingers - 1) * $pitch}]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [on_grid [expr {-$span / 2.0 - $l / 2.0 - 0.145 + $j * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [on_grid [expr {-$span / 2.0 + $k * $pitch}]]
    }
    set top [expr {$finger_w / 2.0 + 0.13}]
    set bottom [expr {-($finger_w / 2.0 + $to_poly + 0.165)}]
    # Magic rounds the half-grid centring offset away from zero.
    set shift [on_grid [expr {-($top + $bottom) / 2.0 + 1e-6}]]
    return [dict create fingers $fingers finger_w $finger_w l $l to_poly $to_poly \
        strips $strips gates $gates half [expr {$span / 2.0 + $l / 2.0 + 0.29}] \
        top $top bottom $bottom shift $shift pad [expr {max($l / 2.0 - 0.02, 0.145)}]]
}

proc fet_cell {device shape} {
    global cell
    set name [format "%s_%sfet_w%s_l%s_f%d" $cell [dict get $device type] \
        [string map {. p} [dict get $shape finger_w]] [string map {. p} [dict get $shape l]] \
        [dict get $shape fingers]]
    if {[cellname list exists $name] eq 0} {
        load $name -silent
        set model [dict get $device model]
        set parameters [dict merge [sky130::${model}_defaults] [dict create \
            w [dict get $shape finger_w] l [dict get $shape l] nf [dict get $shape fingers] m 1 \
            guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100 poverlap 0 doverlap 1]]
        sky130::${model}_draw $parameters
    }
    return $name
}

# items: devices and blocks, each with its lower left at 0 0

proc device_item {device} {
    set shape [fet_shape $device]
    set half [dict get $shape half]
    set bottom [dict get $shape bottom]
    set finger_w [dict get $shape finger_w]
    set pins {}
    set j 0
    foreach x [dict get $shape strips] {
        set net [dict get $device [expr {$j % 2 == 0 ? "d" : "s"}]]
        lappend pins [dict create net $net x [expr {$half + $x}] \
            y [expr {-$bottom + $finger_w / 2.0 - 0.16}] dir up along v]
        incr j
    }
    set gates [dict get $shape gates]
    set gate_x [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    set gate_y [expr {-$bottom - $finger_w / 2.0 - [dict get $shape to_poly]}]
    lappend pins [dict create net [dict get $device g] x [expr {$half + $gate_x}] y $gate_y dir down along h]
    # The bar is as tall as the via pad, so that no sliver is left between the two.
    set pad [dict get $shape pad]
    set bar [list [expr {$half + [lindex $gates 0] - $pad}] [expr {$gate_y - 0.13}] \
        [expr {$half + [lindex $gates end] + $pad}] [expr {$gate_y + 0.13}]]
    return [dict create kind device device $device shape $shape \
        width [expr {2.0 * $half}] height [expr {[dict get $shape top] - $bottom}] \
        pins $pins bar $bar origin [list $half [expr {-$bottom - [dict get $shape shift]}]]]
}

proc line_up {items spacing} {
    set x 0.0
    set height 0.0
    set placed {}
    foreach item $items {
        lappend placed [list $item $x 0.0]
        set x [expr {$x + [dict get $item width] + $spacing}]
        set height [expr {max($height, [dict get $item height])}]
    }
    return [list $placed [expr {$x - $spacing}] $height]
}

proc shifted_pins {placed} {
    set pins {}
    foreach entry $placed {
        lassign $entry item x y
        foreach pin [dict get $item pins] {
            dict set pin x [expr {[dict get $pin x] + $x}]
            dict set pin y [expr {[dict get $pin y] + $y}]
            lappend pins $pin
        }
    }
    return $pins
}

proc offset {placed dx dy} {
    lmap entry $placed {
        lassign $entry item x y
        list $item [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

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

# rows: a band of items with its frame, lower left at 0 0

proc substrate_row {devices blocks} {
    global gap block_gap tap_width
    lassign [line_up [lmap device $devices {device_item $device}] $gap] placed width height
    set base [expr {$tap_width + 0.4}]
    set placed [offset $placed 0.0 $base]
    set strip [list 0.0 0.0 $width $tap_width]
    set x [expr {$width + $block_gap}]
    foreach block $blocks {
        lappend placed [list $block $x $base]
        set x [expr {$x + [dict get $block width] + $block_gap}]
        set height [expr {max($height, [dict get $block height])}]
    }
    set width [expr {$x - $block_gap}]
    return [dict create frame substrate placed $placed width $width height [expr {$height + $base}] \
        pins [shifted_pins $placed] strip $strip nwell 0 dnwell [expr {[llength $blocks] > 0}]]
}

proc well_row {items body} {
    global gap tap_width ring_margin nwell_over_tap
    lassign [line_up $items $gap] placed width height
    set inset [expr {$nwell_over_tap + $tap_width + $ring_margin}]
    set placed [offset $placed $inset $inset]
    set band_w [expr {$width + 2.0 * $inset}]
    set band_h [expr {$height + 2.0 * $inset}]
    set ring [list $nwell_over_tap $nwell_over_tap [expr {$band_w - $nwell_over_tap}] [expr {$band_h - $nwell_over_tap}]]
    set pins [shifted_pins $placed]
    set half_tap [expr {$tap_width / 2.0}]
    lappend pins [dict create net $body x [expr {[lindex $ring 0] + $half_tap}] \
        y [expr {[lindex $ring 1] + $half_tap}] dir down along h]
    return [dict create frame well placed $placed width $band_w height $band_h pins $pins \
        ring $ring nwell 1 dnwell 0]
}

# Units run A B B A along the row, which puts both sides on one centroid for an even count
# per side and within a unit pitch for an odd one; dummies close the row at both ends.
proc centroid_order {devices body} {
    set dummies {}
    set sides [dict create]
    foreach device $devices {
        if {[dict get $device d] eq $body && [dict get $device g] eq $body && [dict get $device s] eq $body} {
            lappend dummies $device
        } else {
            dict lappend sides [dict get $device g] $device
        }
    }
    set gates [dict keys $sides]
    if {[llength $gates] != 2 || [llength [dict get $sides [lindex $gates 0]]] != [llength [dict get $sides [lindex $gates 1]]]} {
        set order [lmap device $devices {if {$device in $dummies} continue; set device}]
    } else {
        set units [llength [dict get $sides [lindex $gates 0]]]
        set taken {0 0}
        set order {}
        for {set i 0} {$i < 2 * $units} {incr i} {
            set side [lindex {0 1 1 0} [expr {$i % 4}]]
            set gate [lindex $gates $side]
            lappend order [lindex [dict get $sides $gate] [lindex $taken $side]]
            lset taken $side [expr {[lindex $taken $side] + 1}]
        }
    }
    set left [expr {[llength $dummies] / 2}]
    return [concat [lrange $dummies 0 $left-1] $order [lrange $dummies $left end]]
}

proc build_rows {devices} {
    global supply ground
    set plain_n {}
    set isolated [dict create]
    set plain_p {}
    set wells [dict create]
    foreach device $devices {
        set body [dict get $device b]
        if {[dict get $device type] eq "n"} {
            if {$body eq $ground} { lappend plain_n $device } else { dict lappend isolated $body $device }
        } else {
            if {$body eq $supply} { lappend plain_p $device } else { dict lappend wells $body $device }
        }
    }
    set rows {}
    set blocks [lmap body [dict keys $isolated] {isolated_block [dict get $isolated $body] $body}]
    if {[llength $plain_n] || [llength $blocks]} {
        lappend rows [substrate_row $plain_n $blocks]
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

# routing: pins reach the channel beside them on metal2, each net runs on metal3 in a channel
# and nets met in more than one channel half are joined by a metal4 column

proc pack_segments {segments} {
    global segment_gap
    set tracks {}
    set ends {}
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x0 x1
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $segment_gap <= $x0} { set chosen $t; break }
        }
        if {$chosen < 0} {
            lappend tracks {}
            lappend ends 0
            set chosen [expr {[llength $ends] - 1}]
        }
        lset tracks $chosen [concat [lindex $tracks $chosen] [list $segment]]
        lset ends $chosen $x1
    }
    return $tracks
}

proc choose_columns {halves low high} {
    global column_pitch
    set seen [dict create]
    set spread [dict create]
    foreach half $halves {
        foreach net [lsort -unique [lmap pin $half {dict get $pin net}]] {
            dict incr seen $net
        }
        foreach pin $half {
            dict lappend spread [dict get $pin net] [dict get $pin x]
        }
    }
    set slots {}
    for {set x $low} {$x <= $high} {set x [expr {$x + $column_pitch}]} {
        lappend slots [on_grid $x]
    }
    set wanted {}
    dict for {net count} $seen {
        if {$count > 1} {
            set xs [dict get $spread $net]
            lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [llength $xs]]
        }
    }
    set columns [dict create]
    foreach entry [lsort -integer -decreasing -index 2 $wanted] {
        lassign $entry net mean
        if {[llength $slots] == 0} { fail "no room for the metal4 column of $net" }
        set best 0
        for {set i 1} {$i < [llength $slots]} {incr i} {
            if {abs([lindex $slots $i] - $mean) < abs([lindex $slots $best] - $mean)} { set best $i }
        }
        dict set columns $net [lindex $slots $best]
        set slots [lreplace $slots $best $best]
    }
    return $columns
}

proc half_segments {half columns} {
    global segment_reach
    set spread [dict create]
    foreach pin $half {
        dict lappend spread [dict get $pin net] [dict get $pin x]
    }
    set segments {}
    dict for {net xs} $spread {
        if {[dict exists $columns $net]} { lappend xs [dict get $columns $net] }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $segment_reach}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $segment_reach}]
        if {$x1 - $x0 < 1.0} {
            set middle [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$middle - 0.5}]
            set x1 [expr {$middle + 0.5}]
        }
        lappend segments [list $net [on_grid $x0] [on_grid $x1]]
    }
    return $segments
}

# drawing

proc tap_ring {x0 y0 x1 y1 tap contact} {
    global tap_width
    set t $tap_width
    foreach side [list [list $x0 $y0 $x1 [expr {$y0 + $t}]] [list $x0 [expr {$y1 - $t}] $x1 $y1] \
                      [list $x0 $y0 [expr {$x0 + $t}] $y1] [list [expr {$x1 - $t}] $y0 $x1 $y1]] {
        rect $tap {*}$side
    }
    set a0 [expr {$x0 + 0.06}]
    set b0 [expr {$y0 + 0.06}]
    set a1 [expr {$x1 - 0.06}]
    set b1 [expr {$y1 - 0.06}]
    set lines [list [list $a0 $b0 $a1 [expr {$b0 + 0.17}] h] [list $a0 [expr {$b1 - 0.17}] $a1 $b1 h] \
                    [list $a0 $b0 [expr {$a0 + 0.17}] $b1 v] [list [expr {$a1 - 0.17}] $b0 $a1 $b1 v]]
    foreach line $lines {
        lassign $line c0 d0 c1 d1 along
        rect li $c0 $d0 $c1 $d1
        rect m1 [expr {$c0 - 0.03}] [expr {$d0 - 0.03}] [expr {$c1 + 0.03}] [expr {$d1 + 0.03}]
    }
    # Cuts stop short of the corners, where an L-shaped contact area would leave a corner cut
    # without its one-sided enclosure.
    foreach line $lines {
        lassign $line c0 d0 c1 d1 along
        if {$along eq "h"} {
            set c0 [expr {$c0 + 0.4}]
            set c1 [expr {$c1 - 0.4}]
        } else {
            set d0 [expr {$d0 + 0.4}]
            set d1 [expr {$d1 - 0.4}]
        }
        rect $contact $c0 $d0 $c1 $d1
        rect mcon $c0 $d0 $c1 $d1
    }
}

proc tap_strip {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.12}] [expr {$y0 + 0.06}] [expr {$x1 - 0.12}] [expr {$y1 - 0.06}]
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.06}] [expr {$x1 - 0.2}] [expr {$y1 - 0.06}]
}

proc via1_at {x y along} {
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    global track_half
    rect m3 [expr {$x - 0.19}] [expr {$y - $track_half}] [expr {$x + 0.19}] [expr {$y + $track_half}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc place_item {item x y} {
    global dnwell_inside dnwell_outside
    switch -- [dict get $item kind] {
        device {
            set name [fet_cell [dict get $item device] [dict get $item shape]]
            lassign [dict get $item origin] ox oy
            box values 0 0 0 0
            getcell $name child 0 0 parent [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
            lassign [dict get $item bar] b0 c0 b1 c1
            rect m1 [expr {$x + $b0}] [expr {$y + $c0}] [expr {$x + $b1}] [expr {$y + $c1}]
        }
        isolated {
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
    }
}

proc place_row {row x y} {
    foreach entry [dict get $row placed] {
        lassign $entry item ix iy
        place_item $item [expr {$x + $ix}] [expr {$y + $iy}]
    }
    if {[dict get $row frame] eq "substrate"} {
        lassign [dict get $row strip] a0 b0 a1 b1
        if {$a1 > $a0} { tap_strip [expr {$x + $a0}] [expr {$y + $b0}] [expr {$x + $a1}] [expr {$y + $b1}] }
    } else {
        rect nwell $x $y [expr {$x + [dict get $row width]}] [expr {$y + [dict get $row height]}]
        lassign [dict get $row ring] a0 b0 a1 b1
        tap_ring [expr {$x + $a0}] [expr {$y + $b0}] [expr {$x + $a1}] [expr {$y + $b1}] nsd nsc
    }
}

# assembly

proc channel_halves {rows row_pins ring_pin} {
    set count [llength $rows]
    set halves {}
    for {set c 0} {$c <= $count} {incr c} {
        if {$c == 0} {
            set lower [list $ring_pin]
        } else {
            set lower [lmap pin [lindex $row_pins $c-1] {if {[dict get $pin dir] ne "up"} continue; set pin}]
        }
        set upper {}
        if {$c < $count} {
            set upper [lmap pin [lindex $row_pins $c] {if {[dict get $pin dir] ne "down"} continue; set pin}]
        }
        lappend halves $lower $upper
    }
    return $halves
}

proc channel_height {tracks below above} {
    global channel_margin track_half track_pitch nwell_gap dnwell_gap
    set height [expr {2.0 * $channel_margin + 2.0 * $track_half + max(0, $tracks - 1) * $track_pitch}]
    if {$below ne "" && $above ne ""} {
        if {[dict get $below nwell] && [dict get $above nwell]} {
            set height [expr {max($height, $nwell_gap)}]
        }
        if {([dict get $below dnwell] && [dict get $above nwell]) || ([dict get $below nwell] && [dict get $above dnwell])} {
            set height [expr {max($height, $dnwell_gap)}]
        }
    }
    return [on_grid $height]
}

proc prepare_cells {item} {
    if {[dict get $item kind] eq "device"} {
        fet_cell [dict get $item device] [dict get $item shape]
    } else {
        foreach entry [dict get $item placed] { prepare_cells [lindex $entry 0] }
    }
}

proc draw_half {tracks ys pins lower} {
    global track_half
    set net_y [dict create]
    foreach track $tracks ty $ys {
        foreach segment $track {
            lassign $segment net x0 x1
            rect m3 $x0 [expr {$ty - $track_half}] $x1 [expr {$ty + $track_half}]
            dict set net_y $net $ty
        }
    }
    foreach pin $pins {
        set x [dict get $pin x]
        set y [dict get $pin y]
        set ty [dict get $net_y [dict get $pin net]]
        if {$lower} {
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
        } else {
            rect m2 [expr {$x - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.16}]
        }
        via1_at $x $y [dict get $pin along]
        via2_at $x $ty
    }
}

proc main {} {
    global cell netlist_path gds_path lef_path tap_width edge_margin channel_margin track_half track_pitch
    global supply ground column_half

    lassign [read_devices $netlist_path $cell] ports devices
    foreach net [list $supply $ground] {
        if {$net ni $ports} { fail "$net is not a port of $cell" }
    }

    units internal
    snap internal
    set rows [build_rows $devices]
    set row_count [llength $rows]

    # rows centred in x
    set widest [tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]]
    set left [expr {$tap_width + $edge_margin}]
    set total_w [on_grid [expr {2.0 * $left + $widest}]]
    set row_x {}
    set row_pins {}
    foreach row $rows {
        set x [on_grid [expr {$left + ($widest - [dict get $row width]) / 2.0}]]
        lappend row_x $x
        lappend row_pins [lmap pin [dict get $row pins] {dict set pin x [on_grid [expr {[dict get $pin x] + $x}]]}]
    }

    # Channel c lies below row c: its lower half takes the pins pointing up from row c-1, or from
    # the outer ring for c = 0, and its upper half the pins pointing down from row c.
    set ring_pin [dict create net $ground x [on_grid [expr {$tap_width + 0.6}]] y [expr {$tap_width / 2.0}] dir up along h]
    set halves [channel_halves $rows $row_pins $ring_pin]
    set columns [choose_columns $halves [expr {$tap_width + 0.5}] [expr {$total_w - $tap_width - 0.5}]]
    set half_tracks [lmap half $halves {pack_segments [half_segments $half $columns]}]

    # heights
    set y $tap_width
    set channel_y {}
    set row_y {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set tracks [expr {[llength [lindex $half_tracks [expr {2 * $c}]]] + [llength [lindex $half_tracks [expr {2 * $c + 1}]]]}]
        set below [expr {$c > 0 ? [lindex $rows $c-1] : ""}]
        set above [expr {$c < $row_count ? [lindex $rows $c] : ""}]
        lappend channel_y $y
        set y [expr {$y + [channel_height $tracks $below $above]}]
        if {$c < $row_count} {
            lappend row_y [on_grid $y]
            set y [expr {$y + [dict get [lindex $rows $c] height]}]
        }
    }
    set total_h [on_grid [expr {$y + $tap_width}]]

    # track heights, and pins in cell coordinates
    set track_y {}
    set half_pins {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set y [expr {[lindex $channel_y $c] + $channel_margin + $track_half}]
        foreach side {0 1} {
            set ys {}
            foreach track [lindex $half_tracks [expr {2 * $c + $side}]] {
                lappend ys [on_grid $y]
                set y [expr {$y + $track_pitch}]
            }
            lappend track_y $ys
            set source [expr {$c - 1 + $side}]
            set base [expr {$source >= 0 ? [lindex $row_y $source] : 0.0}]
            lappend half_pins [lmap pin [lindex $halves [expr {2 * $c + $side}]] {
                dict set pin y [on_grid [expr {[dict get $pin y] + $base}]]
            }]
        }
    }

    # The generators draw into the cell being edited, so every device cell is made before the top.
    foreach row $rows {
        foreach entry [dict get $row placed] { prepare_cells [lindex $entry 0] }
    }
    load $cell -silent
    box values 0 0 0 0
    foreach row $rows x $row_x y $row_y {
        place_row $row $x $y
    }
    tap_ring 0.0 0.0 $total_w $total_h psd psc

    # wiring
    set column_tracks [dict create]
    set label_at [dict create]
    set index 0
    foreach tracks $half_tracks ys $track_y pins $half_pins {
        draw_half $tracks $ys $pins [expr {$index % 2 == 0}]
        foreach track $tracks ty $ys {
            foreach segment $track {
                lassign $segment net x0 x1
                dict lappend column_tracks $net $ty
                if {![dict exists $label_at $net]} { dict set label_at $net [list [expr {($x0 + $x1) / 2.0}] $ty] }
            }
        }
        incr index
    }
    dict for {net x} $columns {
        set ys [dict get $column_tracks $net]
        rect m4 [expr {$x - $column_half}] [expr {[tcl::mathfunc::min {*}$ys] - $column_half}] \
            [expr {$x + $column_half}] [expr {[tcl::mathfunc::max {*}$ys] + $column_half}]
        foreach ty $ys { via3_at $x $ty }
    }

    # labels: ports in netlist order, then the inner nets
    set inner [lsort [lmap net [dict keys $label_at] {if {$net in $ports} continue; set net}]]
    set number 0
    foreach net [concat $ports $inner] {
        if {![dict exists $label_at $net]} { fail "net $net has no wire to label" }
        lassign [dict get $label_at $net] x y
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c m3
        if {$net in $ports} { port make [incr number] }
    }

    select top cell
    puts "$cell layout: [format {%.3f x %.3f um, %.0f um2} $total_w $total_h [expr {$total_w * $total_h}]]"
    file mkdir [file dirname $gds_path]
    gds write $gds_path
    file mkdir [file dirname $lef_path]
    lef write [file rootname $lef_path] -hide
}

if {[catch main problem]} {
    puts stderr "$cell layout: $problem"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
