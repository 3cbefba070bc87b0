# GAIVO CMFB layout

# device sizes in um, as in the schematic
set pair_w 4
set pair_l 2
set pair_units 2
set tail_w 1
set tail_l 4
set tail_series 2
set load_w 2
set load_l 4
set load_units 1

# Each pair and load device is split in width into its units, and each tail
# is its units in series.

set cell gaivo_cmfb
set gds_file build/gds/$cell.gds

# drawing pitches in um
set unit_gap 0.6
set track_width 0.3
set track_pitch 0.8
set ring_half 0.115
set clearance 0.5
set column_width 0.4
set well_gap 2.0

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# The kit's via procs read the box in internal units.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    units internal
    sky130::via1_draw
    units microns
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    units internal
    sky130::via2_draw
    units microns
}

# Measure a generator cell once, relative to its lower left corner. Its m1
# strips and gate bars are the contacts grown by 0.06 and 0.03.
proc measure {name diff_contact} {
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] x0 y0 x1 y1
    box values -100um -100um 100um 100um
    select area $diff_contact
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $::cell
    return [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        drain [expr {$cx1 + 0.085 - $x0}] source [expr {$cx2 - 0.085 - $x0}] \
        diff_bottom [expr {$cy1 - 0.06 - $y0}] diff_top [expr {$cy2 + 0.06 - $y0}] \
        gate [expr {($px1 + $px2) / 2.0 - $x0}] gate_half [expr {($px2 - $px1) / 2.0 + 0.06}] \
        gate_bottom [expr {$py1 - 0.03 - $y0}] gate_top [expr {$py2 + 0.03 - $y0}]]
}

# Place a row of single-finger units, gate contact on top
proc row {device width length names x y} {
    set units {}
    foreach name $names {
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        magic::gencell sky130::$device $name w $width l $length nf 1 m 1 \
            guard 0 topc 1 botc 0
        lappend units [list $name $x $y]
        if {![info exists shape]} {
            set shape [measure $name [expr {[string match *pfet* $device] ? "pdc" : "ndc"}]]
        }
        set x [expr {$x + [dict get $shape width] + $::unit_gap}]
    }
    return [list $shape $units]
}

proc row_width {count shape} {
    return [expr {$count * [dict get $shape width] + ($count - 1) * $::unit_gap}]
}

# Absolute x of a strip or gate, or y of an edge, of a placed unit
proc terminal {shape unit key} {
    lassign $unit name x y
    if {$key in {drain source gate}} {
        return [expr {$x + [dict get $shape $key]}]
    }
    return [expr {$y + [dict get $shape $key]}]
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# Join the gate contact to the drain strip
proc gate_to_drain {shape unit} {
    set x1 [expr {[terminal $shape $unit drain] - 0.115}]
    set x2 [expr {[terminal $shape $unit gate] - [dict get $shape gate_half] + 0.1}]
    rect m1 $x1 [expr {[terminal $shape $unit diff_top] - 0.1}] $x2 [terminal $shape $unit gate_top]
}

# Run a strip or gate down or up to a track through via1
proc drop {x y_from y_track} {
    stub $x $y_from $y_track
    via1 $x $y_track
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - $::track_width / 2}] $x2 [expr {$y + $::track_width / 2}]
}

proc column {x y1 y2} {
    rect m3 [expr {$x - $::column_width / 2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + $::column_width / 2}] [expr {max($y1, $y2) + 0.2}]
    via2 $x $y1
    via2 $x $y2
}

# Tap ring on its center line, with li and m1 over the contacts
proc ring {diff contact x1 y1 x2 y2} {
    set c 0.085
    set end 0.5
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
        lassign $side ax ay bx by
        rect $diff [expr {$ax - $c}] [expr {$ay - $c}] [expr {$bx + $c}] [expr {$ay + $c}]
        rect li [expr {$ax - $c}] [expr {$ay - $c}] [expr {$bx + $c}] [expr {$ay + $c}]
        rect $contact [expr {$ax + $end}] [expr {$ay - $c}] [expr {$bx - $end}] [expr {$ay + $c}]
        rect mcon [expr {$ax + $end}] [expr {$ay - $c}] [expr {$bx - $end}] [expr {$ay + $c}]
    }
    foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side ax ay bx by
        rect $diff [expr {$ax - $c}] [expr {$ay - $c}] [expr {$ax + $c}] [expr {$by + $c}]
        rect li [expr {$ax - $c}] [expr {$ay - $c}] [expr {$ax + $c}] [expr {$by + $c}]
        rect $contact [expr {$ax - $c}] [expr {$ay + $end}] [expr {$ax + $c}] [expr {$by - $end}]
        rect mcon [expr {$ax - $c}] [expr {$ay + $end}] [expr {$ax + $c}] [expr {$by - $end}]
    }
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}

# Start the cell
units microns
load $cell -silent
puts "gaivo_cmfb: placing devices"

# Order the pair units so that both pairs share one centroid
set pair_names {}
for {set i 0} {$i < $pair_units} {incr i} {
    set group [expr {$i % 2 ? {b2 a2 b1 a1} : {a1 b1 a2 b2}}]
    foreach device $group {
        lappend pair_names x${device}_$i
    }
}
set pair_names [list xpair_dummy_l {*}$pair_names xpair_dummy_r]

set tail_names [list xtail_dummy_l]
foreach side {a b} {
    for {set i 0} {$i < $tail_series} {incr i} {
        lappend tail_names xt${side}_$i
    }
}
lappend tail_names xtail_dummy_r

set load_names {}
for {set i 0} {$i < $load_units} {incr i} {
    lappend load_names {*}[expr {$i % 2 ? {xdd xd} : {xd xdd}}]
}
set load_names [list xload_dummy_l {*}$load_names xload_dummy_r]

# Size the rows from one probe unit each, then draw them for real
set pair_unit_w [expr {$pair_w / double($pair_units)}]
set load_unit_w [expr {$load_w / double($load_units)}]
set probe_rows [list \
    [list sky130_fd_pr__nfet_01v8_lvt $pair_unit_w $pair_l [llength $pair_names]] \
    [list sky130_fd_pr__nfet_01v8 $tail_w $tail_l [llength $tail_names]] \
    [list sky130_fd_pr__pfet_01v8_lvt $load_unit_w $load_l [llength $load_names]]]
set content_w 0
set shapes {}
foreach probe $probe_rows {
    lassign $probe device width length count
    lassign [row $device $width $length xprobe 0 0] shape
    select cell xprobe
    delete
    lappend shapes $shape
    set content_w [expr {max($content_w, [row_width $count $shape])}]
}
lassign $shapes pair_shape tail_shape load_shape

# Horizontal frame: ring, m3 column, rows, m3 column, ring
set ring_x1 0.0
set column_left [expr {$ring_x1 + $ring_half + $clearance + $column_width / 2}]
set content_x [expr {$column_left + $column_width / 2 + $clearance + 0.4}]
set column_right [expr {$content_x + $content_w + 0.4 + $clearance + $column_width / 2}]
set ring_x2 [expr {$column_right + $column_width / 2 + $clearance + $ring_half}]
set track_x1 [expr {$ring_x1 + $ring_half + 0.3}]
set track_x2 [expr {$ring_x2 - $ring_half - 0.3}]
set pin_x [expr {$track_x1 + 0.2}]

proc centered {count shape} {
    return [expr {$::content_x + ($::content_w - [row_width $count $shape]) / 2.0}]
}

# Vertical frame of the nfet ring, bottom up
set ring_y1 0.0
set y [expr {$ring_y1 + $ring_half + $clearance + $track_width / 2}]
foreach net {tailb_low taila_low} {
    set at($net) $y
    set y [expr {$y + $track_pitch}]
}
set tail_y [expr {$y - [dict get $tail_shape diff_bottom] + 0.2}]
set y [expr {$tail_y + [dict get $tail_shape gate_top] + 0.4 + $track_width / 2}]
foreach net {vbn tailb taila vcmc dummy} {
    set at($net) $y
    set y [expr {$y + $track_pitch}]
}
set pair_y [expr {$y - [dict get $pair_shape diff_bottom] + 0.2}]
set y [expr {$pair_y + [dict get $pair_shape gate_top] + 0.4 + $track_width / 2}]
foreach net {vref outp outn} {
    set at($net) $y
    set y [expr {$y + $track_pitch}]
}
set ring_y2 [expr {$y - $track_pitch + $track_width / 2 + $clearance + $ring_half}]

# Vertical frame of the pfet ring
set well_y1 [expr {$ring_y2 + $well_gap}]
set y [expr {$well_y1 + $ring_half + $clearance + $track_width / 2}]
foreach net {dummy_load vcmc_load} {
    set at($net) $y
    set y [expr {$y + $track_pitch}]
}
set load_y [expr {$y - [dict get $load_shape diff_bottom] + 0.2}]
set well_y2 [expr {$load_y + [dict get $load_shape height] + $clearance + $ring_half}]

# Draw the rows
lassign [row sky130_fd_pr__nfet_01v8_lvt $pair_unit_w $pair_l $pair_names \
    [centered [llength $pair_names] $pair_shape] $pair_y] pair_shape pair_units_placed
lassign [row sky130_fd_pr__nfet_01v8 $tail_w $tail_l $tail_names \
    [centered [llength $tail_names] $tail_shape] $tail_y] tail_shape tail_units_placed
lassign [row sky130_fd_pr__pfet_01v8_lvt $load_unit_w $load_l $load_names \
    [centered [llength $load_names] $load_shape] $load_y] load_shape load_units_placed

puts "gaivo_cmfb: drawing rings and tracks"

# Tap rings, substrate for the nfets and n-well for the pfets
ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2
ring nsd nsc $ring_x1 $well_y1 $ring_x2 $well_y2
rect nwell [expr {$ring_x1 - $ring_half - 0.2}] [expr {$well_y1 - $ring_half - 0.2}] \
    [expr {$ring_x2 + $ring_half + 0.2}] [expr {$well_y2 + $ring_half + 0.2}]

foreach net [array names at] {
    track $track_x1 $track_x2 $at($net)
}

puts "gaivo_cmfb: wiring the pairs"

# Wire the pair units, gates up and drains and sources down
array set pair_gate {a1 outp b1 outn a2 vref b2 vref}
array set pair_drain {a1 dummy b1 dummy a2 vcmc b2 vcmc}
array set pair_source {a1 taila a2 taila b1 tailb b2 tailb}
foreach unit $pair_units_placed {
    set name [lindex $unit 0]
    set bottom [expr {[terminal $pair_shape $unit diff_bottom] + 0.1}]
    if {[regexp {^x([ab][12])_} $name -> device]} {
        drop [terminal $pair_shape $unit gate] [terminal $pair_shape $unit gate_top] $at($pair_gate($device))
        drop [terminal $pair_shape $unit drain] $bottom $at($pair_drain($device))
        drop [terminal $pair_shape $unit source] $bottom $at($pair_source($device))
        continue
    }

    # Short a dummy to the nearer ring side
    gate_to_drain $pair_shape $unit
    set under [expr {[terminal $pair_shape $unit diff_bottom] - 0.45}]
    set drain [terminal $pair_shape $unit drain]
    set source [terminal $pair_shape $unit source]
    stub $drain $bottom $under
    stub $source $bottom $under
    rect m1 [expr {$drain - 0.115}] $under [expr {$source + 0.115}] [expr {$under + 0.23}]
    set middle [expr {([terminal $pair_shape $unit diff_bottom] + [terminal $pair_shape $unit diff_top]) / 2.0}]
    if {[string match *_l $name]} {
        rect m1 $ring_x1 [expr {$middle - 0.115}] $drain [expr {$middle + 0.115}]
    } else {
        rect m1 $source [expr {$middle - 0.115}] $ring_x2 [expr {$middle + 0.115}]
    }
}

puts "gaivo_cmfb: wiring the tails"

# Wire each tail chain from vss on its right to its tail on its left, gates up to vbn
set vss_rail [expr {$ring_y1 + 0.1}]
foreach unit $tail_units_placed {
    set name [lindex $unit 0]
    set bottom [expr {[terminal $tail_shape $unit diff_bottom] + 0.1}]
    set middle [expr {([terminal $tail_shape $unit diff_bottom] + [terminal $tail_shape $unit diff_top]) / 2.0}]
    if {[string match *dummy* $name]} {
        gate_to_drain $tail_shape $unit
        stub [terminal $tail_shape $unit drain] $bottom $vss_rail
        stub [terminal $tail_shape $unit source] $bottom $vss_rail
        continue
    }
    regexp {^xt([ab])_([0-9]+)$} $name -> side index
    drop [terminal $tail_shape $unit gate] [terminal $tail_shape $unit gate_top] $at(vbn)
    if {$index == 0} {
        drop [terminal $tail_shape $unit drain] $bottom $at(tail${side}_low)
    } else {
        set left [lindex $tail_units_placed [expr {[lsearch -index 0 $tail_units_placed $name] - 1}]]
        rect m1 [terminal $tail_shape $left source] [expr {$middle - 0.115}] \
            [terminal $tail_shape $unit drain] [expr {$middle + 0.115}]
    }
    if {$index == $tail_series - 1} {
        stub [terminal $tail_shape $unit source] $bottom $vss_rail
    }
}

puts "gaivo_cmfb: wiring the loads"

# Connect each load as a diode, sources down to the vdd ring
set vdd_rail [expr {$well_y1 + 0.1}]
foreach unit $load_units_placed {
    set name [lindex $unit 0]
    set bottom [expr {[terminal $load_shape $unit diff_bottom] + 0.1}]
    gate_to_drain $load_shape $unit
    stub [terminal $load_shape $unit source] $bottom $vdd_rail
    switch $name {
        xd { drop [terminal $load_shape $unit drain] $bottom $at(vcmc_load) }
        xdd { drop [terminal $load_shape $unit drain] $bottom $at(dummy_load) }
        default { stub [terminal $load_shape $unit drain] $bottom $vdd_rail }
    }
}

# Join the rows through m3 columns in the side margins
column $column_left $at(taila) $at(taila_low)
column $column_right $at(tailb) $at(tailb_low)
column $column_left $at(dummy) $at(dummy_load)
column $column_right $at(vcmc) $at(vcmc_load)

# Label the ports in the schematic order
pin vdd m1 [expr {($ring_x1 + $ring_x2) / 2.0}] $well_y2 1
pin vss m1 [expr {($ring_x1 + $ring_x2) / 2.0}] $ring_y1 2
pin outp m2 $pin_x $at(outp) 3
pin outn m2 $pin_x $at(outn) 4
pin vref m2 $pin_x $at(vref) 5
pin vcmc m2 $pin_x $at(vcmc) 6
pin vbn m2 $pin_x $at(vbn) 7

# Name the inner net that the testbench probes
box values [grid [expr {$pin_x - 0.1}]]um [grid [expr {$at(dummy) - 0.1}]]um \
    [grid [expr {$pin_x + 0.1}]]um [grid [expr {$at(dummy) + 0.1}]]um
label dummy c m2

# Write the GDS
select top cell
puts "gaivo_cmfb: [format {%.2f x %.2f um} [expr {[lindex [box values] 2] - [lindex [box values] 0]}] [expr {[lindex [box values] 3] - [lindex [box values] 1]}]]"
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "gaivo_cmfb: wrote $gds_file"
quit -noprompt
