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
set column_clearance 0.5
set finger_max 6.0
set nwell_gap 1.3
set dnwell_gap 4.6

units internal
snap internal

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
        set name [lindex $words 0]
        set first [lsearch -regexp $words =]
        if {$first < 0} { set first [llength $words] }
        set model [lindex $words $first-1]
        set nodes [lrange $words 1 $first-2]
        set values {w 0 l 0 nf 1 m 1 mult 1}
        foreach word [lrange $words $first end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] [string trim $value {'"}]
            }
        }
        set w [expr {double([dict get $values w])}]
        set l [expr {double([dict get $values l])}]
        set m [expr {int([dict get $values m] * [dict get $values mult])}]
        set device [dict create name $name model $model w $w l $l m $m]
        switch -regexp -matchvar match -- $model {
            {^sky130_fd_pr__([np])fet_01v8$} {
                set count 4
                lassign $nodes drain gate source body
                dict set device type [lindex $match 1]
                dict set device nf [expr {int([dict get $values nf])}]
                dict set device d $drain
                dict set device g $gate
                dict set device s $source
                dict set device b $body
            }
            {^sky130_fd_pr__res_xhigh_po(_(\d)p(\d+))?$} {
                set count 3
                # The kit draws this resistor only at the widths that its fixed-width models name.
                if {[lindex $match 1] ne ""} { set w [expr {double("[lindex $match 2].[lindex $match 3]")}] }
                set generator [format sky130_fd_pr__res_xhigh_po_%s [string map {. p} [format %.2f $w]]]
                if {[info commands sky130::${generator}_draw] eq ""} { fail "$name: no generator for $model of w $w" }
                dict set device type r
                dict set device w $w
                dict set device generator $generator
                dict set device ends [lrange $nodes 0 1]
                dict set device b [lindex $nodes 2]
            }
            {^sky130_fd_pr__cap_mim_m3_1$} {
                set count 2
                dict set device type c
                dict set device generator $model
                dict set device top [lindex $nodes 0]
                dict set device bottom [lindex $nodes 1]
            }
            default { fail "$name: no generator for $model" }
        }
        if {[llength $nodes] != $count} { fail "$name: $model takes $count nodes, not [llength $nodes]" }
        if {$m != 1 && [dict get $device type] in {r c}} { fail "$name: m $m of $model is not drawn" }
        lappend devices $device
    }
    if {[llength $devices] == 0} { fail "no devices of $cell in $path" }
    return [list $ports $devices]
}

proc read_cell {} {
    global cell netlist_path supply ground
    lassign [read_devices $netlist_path $cell] ports devices
    foreach net [list $supply $ground] {
        if {$net ni $ports} { fail "$net is not a port of $cell" }
    }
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

# rows: a band of items with its frame, lower left at 0 0

proc substrate_row {items blocks} {
    global gap block_gap tap_width
    lassign [line_up $items $gap] placed width height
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
    set dnwell [expr {"isolated" in [lmap block $blocks {dict get $block kind}]}]
    return [dict create frame substrate placed $placed width $width height [expr {$height + $base}] \
        pins [shifted_pins $placed] strip $strip nwell 0 dnwell $dnwell]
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
    return [dict create frame well body $body placed $placed width $band_w height $band_h pins $pins \
        ring $ring nwell 1 dnwell 0]
}

# Units run A B B A along the row, which puts both sides on one centroid for an even count
# per side and within a unit pitch for an odd one; dummies close the row at both ends.
# The sides are told apart by the terminal named in side.
proc centroid_order {devices body {side g}} {
    set dummies {}
    set sides [dict create]
    foreach device $devices {
        if {[dict get $device d] eq $body && [dict get $device g] eq $body && [dict get $device s] eq $body} {
            lappend dummies $device
        } else {
            dict lappend sides [dict get $device $side] $device
        }
    }
    set keys [dict keys $sides]
    if {[llength $keys] != 2 || [llength [dict get $sides [lindex $keys 0]]] != [llength [dict get $sides [lindex $keys 1]]]} {
        set order [lmap device $devices {if {$device in $dummies} continue; set device}]
    } else {
        set units [llength [dict get $sides [lindex $keys 0]]]
        set taken {0 0}
        set order {}
        for {set i 0} {$i < 2 * $units} {incr i} {
            set at [lindex {0 1 1 0} [expr {$i % 4}]]
            set key [lindex $keys $at]
            lappend order [lindex [dict get $sides $key] [lindex $taken $at]]
            lset taken $at [expr {[lindex $taken $at] + 1}]
        }
    }
    set left [expr {[llength $dummies] / 2}]
    return [concat [lrange $dummies 0 $left-1] $order [lrange $dummies $left end]]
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

# Columns keep off the spans in blocked, where an item has metal4 of its own.
proc choose_columns {halves low high blocked} {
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
        set free 1
        foreach span $blocked {
            if {$x >= [lindex $span 0] && $x <= [lindex $span 1]} { set free 0 }
        }
        if {$free} { lappend slots [on_grid $x] }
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

# Each kind of item has its own place_KIND.
proc place_item {item x y} {
    place_[dict get $item kind] $item $x $y
}

proc place_device {item x y} {
    set name [fet_cell [dict get $item device] [dict get $item shape]]
    lassign [dict get $item origin] ox oy
    box values 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
    lassign [dict get $item bar] b0 c0 b1 c1
    rect m1 [expr {$x + $b0}] [expr {$y + $c0}] [expr {$x + $b1}] [expr {$y + $c1}]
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
    if {[dict exists $row join]} {
        lassign [dict get $row join] a0 a1 depth
        rect nwell [expr {$x + $a0}] [expr {$y - $depth}] [expr {$x + $a1}] $y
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
    } elseif {[dict exists $item placed]} {
        foreach entry [dict get $item placed] { prepare_cells [lindex $entry 0] }
    }
}

# The generators draw into the cell being edited, so every device cell is made before the top.
proc start_cell {rows} {
    global cell
    foreach row $rows {
        foreach entry [dict get $row placed] { prepare_cells [lindex $entry 0] }
    }
    load $cell -silent
    box values 0 0 0 0
}

# A pin with metal 2 is reached on metal2 already, and gets no via from metal1.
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
        if {![dict exists $pin metal]} { via1_at $x $y [dict get $pin along] }
        via2_at $x $ty
    }
}

# Rows that share an array key get channels that mirror about the array's middle, so that
# equal rows there sit symmetric in y. A well row on the body of the well row below it joins
# that well across the channel.
proc plan_cell {rows} {
    global tap_width edge_margin channel_margin track_half track_pitch ground column_clearance
    set row_count [llength $rows]

    # rows centred in x
    set widest [tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]]
    set left [expr {$tap_width + $edge_margin}]
    set total_w [on_grid [expr {2.0 * $left + $widest}]]
    set row_x {}
    set row_pins {}
    set blocked {}
    foreach row $rows {
        set x [on_grid [expr {$left + ($widest - [dict get $row width]) / 2.0}]]
        lappend row_x $x
        lappend row_pins [lmap pin [dict get $row pins] {dict set pin x [on_grid [expr {[dict get $pin x] + $x}]]}]
        foreach entry [dict get $row placed] {
            lassign $entry item ix
            if {[dict exists $item m4]} {
                lassign [dict get $item m4] a0 a1
                lappend blocked [list [expr {$x + $ix + $a0 - $column_clearance}] [expr {$x + $ix + $a1 + $column_clearance}]]
            }
        }
    }

    # Channel c lies below row c: its lower half takes the pins pointing up from row c-1, or from
    # the outer ring for c = 0, and its upper half the pins pointing down from row c.
    set ring_pin [dict create net $ground x [on_grid [expr {$tap_width + 0.6}]] y [expr {$tap_width / 2.0}] dir up along h]
    set halves [channel_halves $rows $row_pins $ring_pin]
    set columns [choose_columns $halves [expr {$tap_width + 0.5}] [expr {$total_w - $tap_width - 0.5}] $blocked]
    set half_tracks [lmap half $halves {pack_segments [half_segments $half $columns]}]

    # channel heights
    set heights {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set tracks [expr {[llength [lindex $half_tracks [expr {2 * $c}]]] + [llength [lindex $half_tracks [expr {2 * $c + 1}]]]}]
        set below [expr {$c > 0 ? [lindex $rows $c-1] : ""}]
        set above [expr {$c < $row_count ? [lindex $rows $c] : ""}]
        lappend heights [channel_height $tracks $below $above]
    }
    set first 0
    while {$first < $row_count} {
        set key [expr {[dict exists [lindex $rows $first] array] ? [dict get [lindex $rows $first] array] : ""}]
        set last $first
        while {$key ne "" && $last + 1 < $row_count && [dict exists [lindex $rows $last+1] array]
               && [dict get [lindex $rows $last+1] array] eq $key} {
            incr last
        }
        for {set c [expr {$first + 1}]} {$c <= $last} {incr c} {
            set mirror [expr {$first + $last + 1 - $c}]
            lset heights $c [expr {max([lindex $heights $c], [lindex $heights $mirror])}]
        }
        set first [expr {$last + 1}]
    }

    # heights
    set y $tap_width
    set channel_y {}
    set row_y {}
    for {set c 0} {$c <= $row_count} {incr c} {
        lappend channel_y $y
        set y [expr {$y + [lindex $heights $c]}]
        if {$c < $row_count} {
            lappend row_y [on_grid $y]
            set y [expr {$y + [dict get [lindex $rows $c] height]}]
        }
    }
    set total_h [on_grid [expr {$y + $tap_width}]]

    # joined wells
    for {set c 1} {$c < $row_count} {incr c} {
        set below [lindex $rows $c-1]
        set above [lindex $rows $c]
        if {[dict get $below frame] ne "well" || [dict get $above frame] ne "well"} continue
        if {[dict get $below body] ne [dict get $above body]} continue
        set x [lindex $row_x $c]
        set a0 [expr {max($x, [lindex $row_x $c-1]) - $x}]
        set a1 [expr {min($x + [dict get $above width], [lindex $row_x $c-1] + [dict get $below width]) - $x}]
        set depth [expr {[lindex $row_y $c] - [lindex $row_y $c-1] - [dict get $below height]}]
        lset rows $c [dict replace $above join [list $a0 $a1 $depth]]
    }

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

    set wiring [dict create half_tracks $half_tracks track_y $track_y half_pins $half_pins columns $columns]
    return [list $rows $row_x $row_y $total_w $total_h $wiring]
}

proc draw_wiring {wiring} {
    global column_half
    set columns [dict get $wiring columns]
    set column_tracks [dict create]
    set label_at [dict create]
    set index 0
    foreach tracks [dict get $wiring half_tracks] ys [dict get $wiring track_y] pins [dict get $wiring half_pins] {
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
    return $label_at
}

# labels: ports in netlist order, then the inner nets
proc finish {ports label_at total_w total_h} {
    global cell gds_path lef_path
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

proc run_main {} {
    if {[catch main problem]} {
        puts stderr "$::cell layout: $problem"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
