# GAIVO stack-2 OTA layout

# device sizes in um: total width per device, fingers per device in each row
set tail_w 1
set tail_l 4
set tail_units 10
set tail_rows 2
set m1_w 10
set m1_l 8
set m1_fingers 2
set m1_rows 2
set m2_w 40
set m2_l 2
set m2_fingers 2
set m2_rows 2
set m3_w 40
set m3_l 2
set m3_fingers 2
set m3_rows 2
set m4_w 40
set m4_l 2
set m4_fingers 2
set m4_rows 2
set m5_w 16
set m5_l 0.5
set m5_fingers 4
set m6_w 16
set m6_l 1
set m6_fingers 4
set top_w 2
set top_l 4
set top_units 20
set top_rows 4

set cell gaivo_ota
set gds_file build/gds/$cell.gds

# drawing pitches in um
set row_gap 1.6
set wire_inset 0.45
set wire_width 0.23
set track_width 0.3
set track_pitch 0.8
set column_width 0.4
set strap_x 3.0
set branch_x 7.0
set rail_clearance 0.6
set edge_clearance 0.6

# unit rows, spaced as the bias block spaces its reference units in um
set unit_gap 0.6
set ring_clearance 0.5
set well_margin 0.3

# isolated well in um, ring overlaps from nwell.5a
set deep_margin 1.2
set ring_outside 0.4
set ring_inside 1.03
# Any other n-well must stay 4.5 um from the deep n-well (nwell.7), so the
# rows on either side of the M3 bank sit this far from it.
set deep_space 4.5

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# The kit's via procs measure the box in internal units
proc via1 {x y} {
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    units internal
    sky130::via1_draw
    units microns
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um \
        [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    units internal
    sky130::via2_draw
    units microns
}

proc wire {x1 y1 x2 y2} {
    set h [expr {$::wire_width / 2}]
    rect m1 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc track {x1 x2 y} {
    set h [expr {$::track_width / 2}]
    rect m2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Place a generator device centered on x with its bounding box starting at y
proc place {name device w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name w $w l $l nf $nf m 1 \
        guard 1 viagl 100 viagr 100 viagt 0 viagb 0
    # Rename the generated cell, whose random suffix could repeat in another
    # block's GDS
    cellname rename [instance list celldef $name] ${::cell}_$name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_w [expr {($x2 - $x1) / 2.0}]
    set half_h [expr {($y2 - $y1) / 2.0}]
    move to [grid [expr {$x - $half_w}]]um [grid $y]um
    select clear
    set pfet [string match *pfet* $device]
    # The ring's center line lies 0.265 um inside the cell edge
    return [dict create cx $x cy [expr {$y + $half_h}] nf $nf w $w l $l \
        pitch [expr {$l + 0.29}] pad [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}] \
        ring_x [expr {$half_w - 0.265}] bottom $y top [expr {$y + 2 * $half_h}] \
        left [expr {$x - $half_w}] right [expr {$x + $half_w}]]
}

proc column_x {dev k} {
    dict with dev {}
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

proc finger_x {dev j} {
    dict with dev {}
    return [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
}

# Pad of finger j, side 1 on top and -1 below, as x1 y1 x2 y2
proc pad {dev j side} {
    set x [finger_x $dev $j]
    set half [expr {[dict get $dev l] / 2.0 - 0.02}]
    set y [expr {[dict get $dev cy] + $side * [dict get $dev pad]}]
    return [list [expr {$x - $half}] [expr {$y - 0.115}] [expr {$x + $half}] [expr {$y + 0.115}]]
}

proc ring_side {dev side} {
    return [expr {[dict get $dev cx] + $side * [dict get $dev ring_x]}]
}

# Columns to their tracks, tracks across the array
proc columns {dev nets offsets} {
    set cy [dict get $dev cy]
    set nf [dict get $dev nf]
    set x1 [expr {[column_x $dev 0] - 0.2}]
    set x2 [expr {[column_x $dev $nf] + 0.2}]
    foreach symbol [lsort -unique $nets] {
        if {[dict exists $offsets $symbol]} {
            track $x1 $x2 [expr {$cy + [dict get $offsets $symbol]}]
        }
    }
    set k 0
    foreach symbol $nets {
        if {[dict exists $offsets $symbol]} {
            via1 [column_x $dev $k] [expr {$cy + [dict get $offsets $symbol]}]
        }
        incr k
    }
}

# Short each end dummy's gate to its outer column, both pads
proc dummies {dev owners} {
    set last [expr {[llength $owners] - 1}]
    set nf [dict get $dev nf]
    foreach j [list 0 $last] k [list 0 $nf] {
        if {[lindex $owners $j] ne "X"} {
            continue
        }
        set x [column_x $dev $k]
        set inward [expr {$k ? -1 : 1}]
        lassign [pad $dev $j -1] - y1
        lassign [pad $dev $j 1] - - - y2
        rect m1 [expr {$x - $inward * 0.18}] $y1 [expr {$x + $inward * 0.3}] $y2
    }
}

# Join the pads of one owner on one side; offset 1 lifts the strip clear of
# the other owner's pads. Returns the strip as x1 y1 x2 y2.
proc gate_strip {dev owners owner side offset} {
    set first -1
    set j 0
    foreach who $owners {
        if {$who eq $owner} {
            if {$first < 0} {set first $j}
            set last $j
        }
        incr j
    }
    lassign [pad $dev $first $side] x1 y1
    lassign [pad $dev $last $side] - - x2 y2
    if {!$offset} {
        rect m1 $x1 $y1 $x2 $y2
        return [list $x1 $y1 $x2 $y2]
    }
    set shift [expr {$side * 0.6}]
    set strip [list $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]]
    rect m1 {*}$strip
    set j 0
    foreach who $owners {
        if {$who eq $owner} {
            lassign [pad $dev $j $side] px1 py1 px2 py2
            rect m1 $px1 [expr {min($py1, $py1 + $shift)}] $px2 [expr {max($py2, $py2 + $shift)}]
        }
        incr j
    }
    return $strip
}

# Queue a gate exit from a strip to a wire in the gap next to the row
proc exit_gate {net dev strip side toward} {
    lassign $strip x1 y1 x2 y2
    set x [expr {$toward < 0 ? $x1 + 0.115 : $x2 - 0.115}]
    if {$side > 0} {
        set from $y2
        set y [expr {[dict get $dev top] + $::wire_inset}]
    } else {
        set from $y1
        set y [expr {[dict get $dev bottom] - $::wire_inset}]
    }
    lappend ::exits [list $net $x $from $y $toward]
}

proc strap {net x y} {
    lappend ::straps($net) [list $x $y]
}

# Input pair row AABB, sources at both ends, one dummy at each end; swap
# exchanges A and B for the cross-coupled second row. A dummy net other than
# the source (symbol V) gets no track: its outer column is tied to the ring.
proc pair_row {name device w l fingers x y nets swap} {
    if {$fingers != 2} {
        error "$name: only two fingers a side per row are drawn"
    }
    set owners {A A B B}
    set column_nets {S DA S DB S}
    if {$swap} {
        set owners [string map {A B B A} $owners]
        set column_nets [string map {DA DB DB DA} $column_nets]
    }
    set end [expr {[dict get $nets dummy] eq [dict get $nets S] ? "S" : "V"}]
    set owners [list X {*}$owners X]
    set column_nets [list $end {*}$column_nets $end]
    set dev [place $name $device $w $l [llength $owners] $x $y]
    set cy [dict get $dev cy]
    set offsets [dict create DA $::track_pitch S 0 DB [expr {-$::track_pitch}]]
    columns $dev $column_nets $offsets
    dummies $dev $owners
    if {$end eq "V"} {
        foreach k [list 0 [dict get $dev nf]] side {-1 1} {
            set column [column_x $dev $k]
            set ring [ring_side $dev $side]
            rect m1 [expr {min($column, $ring)}] [expr {$cy - 0.115}] \
                [expr {max($column, $ring)}] [expr {$cy + 0.115}]
        }
    }
    exit_gate [dict get $nets GA] $dev [gate_strip $dev $owners A 1 1] 1 -1
    exit_gate [dict get $nets GB] $dev [gate_strip $dev $owners B -1 1] -1 1
    foreach symbol {S DA DB} {
        dict set track_y $symbol [expr {$cy + [dict get $offsets $symbol]}]
    }
    tie_ring $dev [dict get $nets ring] [dict get $nets S] [dict get $track_y S]
    strap [dict get $nets S] 0 [dict get $track_y S]
    strap [dict get $nets DA] -$::strap_x [dict get $track_y DA]
    strap [dict get $nets DB] $::strap_x [dict get $track_y DB]
    return $dev
}

# Rows of one pair, each row swapped against the one before, stacked or side
# by side. Rows side by side share their tracks across the gap.
proc pair_bank {name device w_total l fingers rows y nets {across 0}} {
    set w [expr {double($w_total) / ($fingers * $rows)}]
    set x 0
    if {$across} {
        set probe [place ${name}_probe $device $w $l [expr {2 * $fingers + 2}] 0 -300]
        set pitch [expr {2 * [dict get $probe right] + $::row_gap}]
        select cell ${name}_probe
        delete
        set x [expr {-($rows - 1) * $pitch / 2.0}]
    }
    set devs {}
    for {set r 0} {$r < $rows} {incr r} {
        set dev [pair_row ${name}_$r $device $w $l $fingers $x $y $nets [expr {$r % 2}]]
        lappend devs $dev
        if {$across} {
            set x [expr {$x + $pitch}]
        } else {
            set y [expr {[dict get $dev top] + $::row_gap}]
        }
    }
    if {$across} {
        set first [lindex $devs 0]
        set last [lindex $devs end]
        set x1 [expr {[column_x $first 0] - 0.2}]
        set x2 [expr {[column_x $last [dict get $last nf]] + 0.2}]
        set cy [dict get $first cy]
        foreach offset [list $::track_pitch 0 -$::track_pitch] {
            track $x1 $x2 [expr {$cy + $offset}]
        }
    }
    return $devs
}

# Measure a single-finger unit once. Offsets are from its lower left corner;
# the m1 strips are the contacts grown by 0.06, the gate pad by 0.03.
proc measure_unit {device w l} {
    set key [list $device $w $l]
    if {[info exists ::unit_shapes($key)]} {
        return $::unit_shapes($key)
    }
    box values -200um -200um -200um -200um
    magic::gencell sky130::$device xprobe w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    load [instance list celldef xprobe]
    select top cell
    lassign [box values] x0 y0 x1 y1
    box values -100um -100um 100um 100um
    select area [expr {[string match *pfet* $device] ? "pdc" : "ndc"}]
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $::cell
    select cell xprobe
    delete
    set shape [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        left [expr {$cx1 + 0.085 - $x0}] right [expr {$cx2 - 0.085 - $x0}] \
        diff_bottom [expr {$cy1 - 0.06 - $y0}] diff_top [expr {$cy2 + 0.06 - $y0}] \
        pad_left [expr {$px1 - 0.03 - $x0}] pad_right [expr {$px2 + 0.03 - $x0}] \
        pad_bottom [expr {$py1 - 0.03 - $y0}] pad_top [expr {$py2 + 0.03 - $y0}]]
    set ::unit_shapes($key) $shape
    return $shape
}

# Tap ring on its center line. Metal only on the sides, so that gate wires
# can leave over the top and bottom.
proc tap_ring {diff contact x1 y1 x2 y2} {
    set c 0.085
    set end 0.5
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect $diff [expr {$ax - $c}] [expr {$ay - $c}] [expr {$bx + $c}] [expr {$by + $c}]
        rect li [expr {$ax - $c}] [expr {$ay - $c}] [expr {$bx + $c}] [expr {$by + $c}]
    }
    rect $contact [expr {$x1 + $end}] [expr {$y1 - $c}] [expr {$x2 - $end}] [expr {$y1 + $c}]
    rect $contact [expr {$x1 + $end}] [expr {$y2 - $c}] [expr {$x2 - $end}] [expr {$y2 + $c}]
    foreach x [list $x1 $x2] {
        rect $contact [expr {$x - $c}] [expr {$y1 + $end}] [expr {$x + $c}] [expr {$y2 - $end}]
        rect mcon [expr {$x - $c}] [expr {$y1 + $end}] [expr {$x + $c}] [expr {$y2 - $end}]
        rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}]
    }
}

# Row of single-finger units, each in its own diffusion like the reference
# unit in the bias block, with a dummy unit at each end and a tap ring around
proc unit_row {name device w l units y gate source drain toward} {
    set shape [measure_unit $device $w $l]
    set pfet [string match *pfet* $device]
    set count [expr {$units + 2}]
    set width [dict get $shape width]
    set row_w [expr {$count * $width + ($count - 1) * $::unit_gap}]
    set margin [expr {$::ring_clearance + 0.085 + ($pfet ? $::well_margin : 0)}]
    set unit_y [expr {$y + $margin}]

    # Place the units
    set xs {}
    set x [expr {-$row_w / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        box values 0 0 0 0
        magic::gencell sky130::$device ${name}_$k w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        cellname rename [instance list celldef ${name}_$k] ${::cell}_${name}_$k
        select cell ${name}_$k
        move to [grid $x]um [grid $unit_y]um
        select clear
        lappend xs [grid $x]
        set x [expr {$x + $width + $::unit_gap}]
    }

    # Draw the ring, and the n-well over it for a pfet row
    set ring_x [expr {$row_w / 2.0 + $::ring_clearance}]
    set ring_y1 [expr {$unit_y - $::ring_clearance}]
    set ring_y2 [expr {$unit_y + [dict get $shape height] + $::ring_clearance}]
    if {$pfet} {
        tap_ring nsd nsc -$ring_x $ring_y1 $ring_x $ring_y2
        set outside [expr {0.085 + $::well_margin}]
        rect nwell [expr {-$ring_x - $outside}] [expr {$ring_y1 - $outside}] \
            [expr {$ring_x + $outside}] [expr {$ring_y2 + $outside}]
    } else {
        tap_ring psd psc -$ring_x $ring_y1 $ring_x $ring_y2
    }
    set outside [expr {0.085 + ($pfet ? $::well_margin : 0)}]
    set cy [expr {$unit_y + ([dict get $shape diff_bottom] + [dict get $shape diff_top]) / 2.0}]
    set dev [dict create cx 0 cy $cy ring_x $ring_x \
        bottom [expr {$ring_y1 - $outside}] top [expr {$ring_y2 + $outside}] \
        left [expr {-$ring_x - $outside}] right [expr {$ring_x + $outside}]]

    # Put drains on the upper track, sources and dummies on the lower one
    set offset [expr {min($::track_pitch / 2, $w / 2.0 - 0.25)}]
    set drain_y [expr {$cy + $offset}]
    set source_y [expr {$cy - $offset}]
    set last [expr {$count - 1}]
    set first_drain [expr {[lindex $xs 1] + [dict get $shape left]}]
    set last_drain [expr {[lindex $xs end-1] + [dict get $shape left]}]
    track [expr {$first_drain - 0.2}] [expr {$last_drain + 0.2}] $drain_y
    for {set k 0} {$k < $count} {incr k} {
        set left [expr {[lindex $xs $k] + [dict get $shape left]}]
        set right [expr {[lindex $xs $k] + [dict get $shape right]}]
        via1 $right $source_y
        if {$k == 0 || $k == $last} {
            via1 $left $source_y
        } else {
            via1 $left $drain_y
        }
    }
    tie_ring $dev $source $source $source_y
    strap $drain 0 $drain_y

    # Short each dummy's gate pad to its outer strip
    set pad_y1 [expr {$unit_y + [dict get $shape pad_bottom]}]
    set pad_y2 [expr {$unit_y + [dict get $shape pad_top]}]
    set strip_top [expr {$unit_y + [dict get $shape diff_top] - 0.1}]
    set x [lindex $xs 0]
    rect m1 [expr {$x + [dict get $shape left] - 0.115}] $strip_top \
        [expr {$x + [dict get $shape pad_left] + 0.1}] $pad_y2
    set x [lindex $xs end]
    rect m1 [expr {$x + [dict get $shape pad_right] - 0.1}] $strip_top \
        [expr {$x + [dict get $shape right] + 0.115}] $pad_y2

    # Join the unit gates and take them out
    set strip [list [expr {[lindex $xs 1] + [dict get $shape pad_left]}] $pad_y1 \
        [expr {[lindex $xs end-1] + [dict get $shape pad_right]}] $pad_y2]
    rect m1 {*}$strip
    exit_gate $gate $dev $strip 1 $toward
    return $dev
}

# Summing branch: outer columns on the output, inner ones on the source
proc branch {name device w_total l fingers x y gate source out ring} {
    set owners [lrepeat $fingers U]
    set column_nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend column_nets [expr {$k % 2 ? "S" : "D"}]
    }
    set w [expr {double($w_total) / $fingers}]
    set dev [place $name $device $w $l $fingers $x $y]
    set offset [expr {min($::track_pitch / 2, $w / 2.0 - 0.25)}]
    set offsets [dict create D $offset S [expr {-$offset}]]
    columns $dev $column_nets $offsets
    exit_gate $gate $dev [gate_strip $dev $owners U -1 0] -1 1
    set cy [dict get $dev cy]
    set outer [expr {$x < 0 ? -1 : 1}]
    lappend ::output_ties [list $out [column_x $dev [expr {$outer < 0 ? 0 : $fingers}]] \
        [expr {$cy + $offset}] $outer]

    # Run the source track in to its strap between the branches
    set inner [expr {$outer * $::strap_x}]
    track [column_x $dev [expr {$outer < 0 ? $fingers : 0}]] [expr {$inner - $outer * 0.2}] \
        [expr {$cy - $offset}]
    strap $source $inner [expr {$cy - $offset}]
    tie_ring $dev $ring $source [expr {$cy - $offset}] $outer [expr {$cy - $offset}]
    return $dev
}

# Tie the ring to the source track, then queue supply rings and the others for a rail
proc tie_ring {dev ring source source_y {sides {-1 1}} {tie_y ""}} {
    if {$ring eq $source} {
        track [expr {[ring_side $dev -1] - 0.2}] [expr {[ring_side $dev 1] + 0.2}] $source_y
        via1 [ring_side $dev -1] $source_y
        via1 [ring_side $dev 1] $source_y
        if {$ring in {vss vdd}} {
            lappend ::rail_ties [list $ring [ring_side $dev -1] $source_y -1]
            lappend ::rail_ties [list $ring [ring_side $dev 1] $source_y 1]
        }
        return
    }
    if {$tie_y eq ""} {
        set tie_y [dict get $dev cy]
    }
    foreach side $sides {
        via1 [ring_side $dev $side] $tie_y
        lappend ::rail_ties [list $ring [ring_side $dev $side] $tie_y $side]
    }
}

# Deep n-well around a bank of rows, its n-well ring tied to the net ring
# at tie_y on both sides
proc isolated_well {devs ring tie_y} {
    set x1 [tcl::mathfunc::min {*}[lmap dev $devs {dict get $dev left}]]
    set x2 [tcl::mathfunc::max {*}[lmap dev $devs {dict get $dev right}]]
    set y1 [tcl::mathfunc::min {*}[lmap dev $devs {dict get $dev bottom}]]
    set y2 [tcl::mathfunc::max {*}[lmap dev $devs {dict get $dev top}]]
    set x1 [expr {$x1 - $::deep_margin}]
    set x2 [expr {$x2 + $::deep_margin}]
    set y1 [expr {$y1 - $::deep_margin}]
    set y2 [expr {$y2 + $::deep_margin}]
    rect dnwell $x1 $y1 $x2 $y2

    # N-well ring across the deep n-well's edge
    set out $::ring_outside
    set in $::ring_inside
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}]
    rect nwell [expr {$x1 - $out}] [expr {$y2 - $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}]
    rect nwell [expr {$x2 - $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]

    # Tap on the ring's center line, contacts kept off the corners
    set center [expr {($in - $out) / 2.0}]
    set tx1 [expr {$x1 + $center}]
    set tx2 [expr {$x2 - $center}]
    set ty1 [expr {$y1 + $center}]
    set ty2 [expr {$y2 - $center}]
    foreach {layer half} {li 0.085 nsd 0.185} {
        rect $layer [expr {$tx1 - $half}] [expr {$ty1 - $half}] [expr {$tx2 + $half}] [expr {$ty1 + $half}]
        rect $layer [expr {$tx1 - $half}] [expr {$ty2 - $half}] [expr {$tx2 + $half}] [expr {$ty2 + $half}]
        rect $layer [expr {$tx1 - $half}] [expr {$ty1 - $half}] [expr {$tx1 + $half}] [expr {$ty2 + $half}]
        rect $layer [expr {$tx2 - $half}] [expr {$ty1 - $half}] [expr {$tx2 + $half}] [expr {$ty2 + $half}]
    }
    rect nsc [expr {$tx1 + 0.3}] [expr {$ty1 - 0.085}] [expr {$tx2 - 0.3}] [expr {$ty1 + 0.085}]
    rect nsc [expr {$tx1 + 0.3}] [expr {$ty2 - 0.085}] [expr {$tx2 - 0.3}] [expr {$ty2 + 0.085}]
    rect nsc [expr {$tx1 - 0.085}] [expr {$ty1 + 0.3}] [expr {$tx1 + 0.085}] [expr {$ty2 - 0.3}]
    rect nsc [expr {$tx2 - 0.085}] [expr {$ty1 + 0.3}] [expr {$tx2 + 0.085}] [expr {$ty2 - 0.3}]

    # Metal on the tap only near the tie, so that gate wires can cross the ring
    foreach side {-1 1} x [list $tx1 $tx2] {
        rect m1 [expr {$x - 0.115}] [expr {$tie_y - 0.56}] [expr {$x + 0.115}] [expr {$tie_y + 0.56}]
        rect mcon [expr {$x - 0.085}] [expr {$tie_y - 0.5}] [expr {$x + 0.085}] [expr {$tie_y + 0.5}]
        via1 $x $tie_y
        lappend ::rail_ties [list $ring $x $tie_y $side]
    }
    return [dict create left [expr {$x1 - $out}] right [expr {$x2 + $out}] \
        bottom [expr {$y1 - $out}] top [expr {$y2 + $out}] deep_bottom $y1 deep_top $y2]
}

proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Start the cell
units microns
snap internal
load $cell -silent
tech unlock *
set exits {}
set rail_ties {}
set output_ties {}
array set straps {}
puts "gaivo_ota: placing the stack"

# Bottom tail, vss ring
set y 0.0
set bottom_devs {}
set per_row [expr {$tail_units / $tail_rows}]
for {set r 0} {$r < $tail_rows} {incr r} {
    set dev [unit_row tail_$r sky130_fd_pr__nfet_01v8 $tail_w $tail_l $per_row $y \
        vbtn vss tail -1]
    lappend bottom_devs $dev
    set y [expr {[dict get $dev top] + $row_gap}]
}

# M1 pair on the tail, two cross-coupled rows. Its end dummies are off devices
# on vss, listed in the schematic, so that no signal node carries their gates.
set m1_devs [pair_bank m1 sky130_fd_pr__nfet_01v8 $m1_w $m1_l $m1_fingers $m1_rows $y \
    {GA g1p GB g1n S tail DA nbp DB nbn ring vss dummy vss}]
set y [expr {[dict get [lindex $m1_devs end] top] + $row_gap}]

# M5 branches side by side
set m5p_dev [branch m5p sky130_fd_pr__nfet_01v8 $m5_w $m5_l $m5_fingers -$branch_x $y vbc5 nbp outp vss]
set m5n_dev [branch m5n sky130_fd_pr__nfet_01v8 $m5_w $m5_l $m5_fingers $branch_x $y vbc5 nbn outn vss]
set y [expr {[dict get $m5p_dev top] + $row_gap}]

# M2 pair in the vmid well
set m2_devs [pair_bank m2 sky130_fd_pr__pfet_01v8_lvt $m2_w $m2_l $m2_fingers $m2_rows $y \
    {GA g2p GB g2n S vmid DA nbp DB nbn ring vmid dummy vmid} 1]
set y [expr {[dict get [lindex $m2_devs end] top] + $deep_space + $deep_margin}]

# M3 pair on a vmid body, in a p-well isolated by a deep n-well on vdd
set m3_devs [pair_bank m3 sky130_fd_pr__nfet_01v8_lvt $m3_w $m3_l $m3_fingers $m3_rows $y \
    {GA g3p GB g3n S vmid DA ntp DB ntn ring vmid dummy vmid} 1]
set m3_well [isolated_well $m3_devs vdd [dict get [lindex $m3_devs 0] cy]]
set y [expr {[dict get $m3_well deep_top] + $deep_space}]

# M6 branches, each in a well on its own source
set m6p_dev [branch m6p sky130_fd_pr__pfet_01v8_lvt $m6_w $m6_l $m6_fingers -$branch_x $y vbc6 ntp outp ntp]
set m6n_dev [branch m6n sky130_fd_pr__pfet_01v8_lvt $m6_w $m6_l $m6_fingers $branch_x $y vbc6 ntn outn ntn]
set y [expr {[dict get $m6p_dev top] + $row_gap}]

# M4 pair in the well on top
set m4_devs [pair_bank m4 sky130_fd_pr__pfet_01v8_lvt $m4_w $m4_l $m4_fingers $m4_rows $y \
    {GA g4p GB g4n S top DA ntp DB ntn ring top dummy top} 1]
set y [expr {[dict get [lindex $m4_devs end] top] + $row_gap}]

# Top tail, vdd well
set top_devs {}
set per_row [expr {$top_units / $top_rows}]
for {set r 0} {$r < $top_rows} {incr r} {
    set dev [unit_row top_$r sky130_fd_pr__pfet_01v8_lvt $top_w $top_l $per_row $y \
        vcmc vdd top 1]
    lappend top_devs $dev
    set y [expr {[dict get $dev top] + $row_gap}]
}

puts "gaivo_ota: wiring rails, straps and gates"

# Rails just outside the widest row, pins beyond them
set half_width 0
foreach dev [list {*}$bottom_devs {*}$m1_devs $m5p_dev $m5n_dev {*}$m2_devs {*}$m3_devs \
        $m3_well $m6p_dev $m6n_dev {*}$m4_devs {*}$top_devs] {
    set half_width [expr {max($half_width, -[dict get $dev left], [dict get $dev right])}]
}
set rail_x [expr {$half_width + $rail_clearance}]
set edge_x [expr {$rail_x + $column_width / 2 + $edge_clearance}]
foreach tie $rail_ties {
    lassign $tie net x y side
    set rail [expr {$side * $rail_x}]
    track [expr {$x - $side * 0.13}] [expr {$rail + $side * 0.2}] $y
    strap $net $rail $y
}

# Outputs run beside the pairs and branches, clear of their gates and drains
set pair_width 0
foreach dev [list {*}$m2_devs {*}$m3_devs $m3_well {*}$m4_devs $m5p_dev $m5n_dev $m6p_dev $m6n_dev] {
    set pair_width [expr {max($pair_width, -[dict get $dev left], [dict get $dev right])}]
}
set output_x [expr {$pair_width + $rail_clearance}]
foreach tie $output_ties {
    lassign $tie net x y side
    track [expr {$x - $side * 0.2}] [expr {$side * ($output_x + 0.2)}] $y
    strap $net [expr {$side * $output_x}] $y
}

# Vertical m3 straps, one via2 on every track they join
foreach net [array names straps] {
    set by_x {}
    foreach point $straps($net) {
        lassign $point x y
        dict lappend by_x [grid $x] $y
    }
    dict for {x ys} $by_x {
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set h [expr {$column_width / 2}]
        rect m3 [expr {$x - $h}] [expr {$y1 - 0.5}] [expr {$x + $h}] [expr {$y2 + 0.5}]
        foreach y $ys {
            via2 $x $y
        }
    }
}

# Gate stubs into the gaps, wires out to the block edge
array set wire_ys {}
foreach gate_exit $exits {
    lassign $gate_exit net x from y toward
    wire $x $from $x $y
    wire $x $y [expr {$toward * $edge_x}] $y
    lappend wire_ys($net) $y
    set toward_of($net) $toward
}
foreach net [array names wire_ys] {
    set ys [lsort -unique -real $wire_ys($net)]
    if {[llength $ys] > 1} {
        set x [expr {$toward_of($net) * $edge_x}]
        wire $x [lindex $ys 0] $x [lindex $ys end]
    }
}

# Label the ports in the schematic order, then the inner nets
set index 0
foreach net {vdd vss} {
    set point [lindex $straps($net) 0]
    pin $net m3 [lindex $point 0] [lindex $point 1] [incr index]
}
foreach net {g1p g1n g2p g2n g3p g3n g4p g4n} {
    set y [lindex $wire_ys($net) 0]
    pin $net m1 [expr {$toward_of($net) * ($edge_x - 0.1)}] $y [incr index]
}
foreach net {outp outn} {
    set points [lsort -real -index 1 $straps($net)]
    set x [lindex $points 0 0]
    set y [expr {([lindex $points 0 1] + [lindex $points end 1]) / 2.0}]
    pin $net m3 $x $y [incr index]
}
foreach net {vcmc vbtn vbc5 vbc6} {
    set y [lindex $wire_ys($net) 0]
    pin $net m1 [expr {$toward_of($net) * ($edge_x - 0.1)}] $y [incr index]
}
foreach net {tail nbp nbn vmid ntp ntn top} {
    set points [lsort -real -index 1 $straps($net)]
    set x [lindex $points 0 0]
    set y [expr {([lindex $points 0 1] + [lindex $points end 1]) / 2.0}]
    pin $net m3 $x $y 0
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts "gaivo_ota: [format {%.2f x %.2f um} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "gaivo_ota: wrote $gds_file"
quit -noprompt
