# GAIVO bias layout

# device sizes in um, as in the schematic
set ref_w 1
set ref_l 4
set mirror_w 1
set mirror_l 8
set input_w 2
set input_l 16
set logic_n_w 0.42
set logic_p_w 0.84
set logic_l 0.5
set switch_w 2
set switch_l 0.5
set small_switch_w 1
set hold_w 4
set hold_l 0.15
set latch_cap_w 2
set latch_cap_l 2
set pullup_w 0.42
set replica_w 10
set replica_l 2
set replica_boost_w 50
set replica_finger_w 10
set rbot_w 4
set rbot_l 4
set boost_w 4
set boost_l 2
set divider_w 0.42
set divider_l 20
set m1_copy_w 2
set m1_copy_l 8
set m5_copy_w 0.56
set m5_copy_l 20
set m4_copy_w 2
set m4_copy_l 2
set top_copy_w 0.42
set top_copy_l 20
set top_boost_w 0.42
set top_boost_l 10
set m4_boost_w 8
set m4_boost_l 2
set m6_copy_w 0.42
set m6_copy_l 6
set mim_w 22
set mim_l 22

# unit counts
set range_units 15
set boost_master_units 15
set sink4_units 15
set s1_units 2
set series_units 4
set master_units 8
set source_units 7
set tail5_units 4
set vbc5_units 8
set stop_units 4
set vb4_boost_units 15
set replica_boost_units 3

# fingers of each drawn device
set top_boost_device_fingers 5

# rows and slots per row of the two mirror arrays
set nmos_array_rows 3
set nmos_array_columns 17
set pmos_array_rows 4
set pmos_array_columns 8

set cell gaivo_bias
set gds_file build/gds/$cell.gds

# drawing pitches in um
set unit_gap 0.6
set group_gap 2.6
set tap_width 0.41
set tap_height 0.6
set tap_strip_gap 0.3
set track_width 0.38
set track_pitch 0.55
set track_spacing 1.0
set strip_via_margin 0.25
set row_clearance 0.5
set well_clearance 2.0
set row_gap 0.6
set well_margin 0.3

# deep n-well, its ring, and the 4.5 um to any other n-well
set deep_inset 1.6
set ring_outside 0.4
set ring_inside 1.03
set deep_clearance_below 2.6
set deep_clearance_above 6.5
set deep_space 4.5

set column_width 0.4
set column_pitch 0.8
set mim_gap 3.0
set mim_wire 0.5
set mim_clearance 2.0

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# The kit's via procs read the box in internal units.
proc via {kind half x y} {
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    units internal
    sky130::${kind}_draw
    units microns
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Unit descriptions: name, device, finger width, length, fingers, nets of the
# diffusion strips from left to right, gate net or one gate net per finger
proc fet {name device w l strips gate} {
    return [list $name $device $w $l [expr {[llength $strips] - 1}] $strips $gate]
}

# Group the fingers into runs on one gate net. A strip on the run's net joins
# its bar, except a strip that borders another run, whose bar would come too close.
proc gate_runs {strips gate} {
    set nf [expr {[llength $strips] - 1}]
    if {[llength $gate] == 1} {
        set gate [lrepeat $nf $gate]
    }
    set runs {}
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gate $j]
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 $j
        } else {
            lappend runs [list $net $j $j]
        }
    }
    set result {}
    foreach run $runs {
        lassign $run net first last
        set linked {}
        for {set k $first} {$k <= $last + 1} {incr k} {
            if {[lindex $strips $k] ne $net} {
                continue
            }
            if {($k == $first && $k > 0) || ($k == $last + 1 && $k < $nf)} {
                continue
            }
            lappend linked $k
        }
        lappend result [list $net $first $last $linked]
    }
    return $result
}

proc dummy {name device w l rail {fingers 1}} {
    return [fet $name $device $w $l [lrepeat [expr {$fingers + 1}] $rail] $rail]
}

# Strips alternate between two nets across the fingers
proc alternate {first second fingers} {
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $second : $first}]
    }
    return $strips
}

# Spread unit groups over slots in order, each slot going to the group that is
# furthest behind its share. Fixed slots are taken first.
proc interleave {groups slots {fixed {}}} {
    set free [expr {$slots - [dict size $fixed]}]
    foreach {group count} $groups {
        if {$count < 0} {
            error "the units do not fit into $slots slots"
        }
    }
    foreach {group count} $groups {
        set placed($group) 0
    }
    set order {}
    set index 0
    for {set k 0} {$k < $slots} {incr k} {
        if {[dict exists $fixed $k]} {
            lappend order [dict get $fixed $k]
            continue
        }
        incr index
        set best ""
        foreach {group count} $groups {
            set deficit [expr {$count * double($index) / $free - $placed($group)}]
            if {$best eq "" || $deficit > $best_deficit + 1e-9} {
                set best $group
                set best_deficit $deficit
            }
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

# Measure a generator device once. Offsets are from its lower left corner;
# the m1 strips and gate pads are the contacts grown by 0.06 and 0.03.
proc measure {device w l nf} {
    set key [list $device $w $l $nf]
    if {[info exists ::shapes($key)]} {
        return $::shapes($key)
    }
    box values -200um -200um -200um -200um
    magic::gencell sky130::$device xprobe w $w l $l nf $nf m 1 guard 0 topc 1 botc 0
    set contact [expr {[string match *pfet* $device] ? "pdc" : "ndc"}]
    load [instance list celldef xprobe]
    select top cell
    lassign [box values] x0 y0 x1 y1
    box values -100um -100um 100um 100um
    select area $contact
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $::cell
    select cell xprobe
    delete
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set pad_half [expr {($px2 - $px1 - ($nf - 1) * $pitch) / 2.0 + 0.06}]
    set shape [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        strip [expr {$cx1 + 0.085 - $x0}] pitch $pitch \
        gate [expr {$px1 + $pad_half - 0.06 - $x0}] pad_half $pad_half \
        diff_bottom [expr {$cy1 - 0.06 - $y0}] diff_top [expr {$cy2 + 0.06 - $y0}] \
        gate_bottom [expr {$py1 - 0.03 - $y0}] gate_top [expr {$py2 + 0.03 - $y0}]]
    set ::shapes($key) $shape
    return $shape
}

# Start the cell
units microns
load $cell -silent
puts "gaivo_bias: describing the rows"

set vss_dummy_ref [list $nfet $ref_w $ref_l vss]
set vdd_dummy_mirror [list $pfet $mirror_w $mirror_l vdd]

# Logic, switches, latch capacitors, M1 copy and rbot diode
set row_logic_n {}
foreach {name drain source gate} {
    XIen1n en_b vss en  XIen2n en_i vss en_b  XIrngn range_b vss range
    XMbn1 boost_b nb1 boost  XMbn2 nb1 vss en_i  XIbstn boost_i vss boost_b
    XIset5 set vss set_b
    XNr1 ready vss en_b  XNr2 ready vss ready_b  XNs1 ready_b vss set  XNs2 ready_b vss ready
    XMo2 vbn vss en_b  XMo3 vref vss en_b  XMo4 vrep vss en_b  XMo5 vb3 vss en_b
    XMo6 vb2 vss en_b  XMo8 vbc5 vss en_b  XMo12 s1 vss en_b
} {
    lappend row_logic_n [fet $name $nfet $logic_n_w $logic_l [list $drain $source] $gate]
}
foreach {name drain source gate} {
    XMsw ibias vbn en_i  XMvs2 vbot vss en_i  XMsw2b d2b rbot boost_i
} {
    lappend row_logic_n [fet $name $nfet $switch_w $switch_l [list $drain $source] $gate]
}
foreach {name drain source gate} {
    XMrsw rdiode vbn range_b  XMswpm gboost pmb boost_i  XMs4s sink4 vb4 boost_i
} {
    lappend row_logic_n [fet $name $nfet $small_switch_w $switch_l [list $drain $source] $gate]
}
lappend row_logic_n [fet XMs4d $nfet $hold_w $hold_l {d4b vb4} boost_i]
lappend row_logic_n [fet XCr1 $nfet $latch_cap_w $latch_cap_l {vss vss} ready]
lappend row_logic_n [fet XCr2 $nfet $latch_cap_w $latch_cap_l {vss vss} ready_b]
lappend row_logic_n [fet XMrb $nfet $rbot_w $rbot_l {rbot vss} rbot]
lappend row_logic_n [fet XM1c $nfet $m1_copy_w $m1_copy_l {vdd s1} vref]

# Series sinks of vb4 and vbc6, and the long M5 copy
set row_sinks [list [dummy XDs0 {*}$vss_dummy_ref]]
foreach {prefix top} {XMs4u vb4 XMs6u vbc6} {
    set inner [string index $prefix 3]
    for {set i 1} {$i <= $series_units} {incr i} {
        set drain [expr {$i == 1 ? $top : "s${inner}_$i"}]
        set source [expr {$i == $series_units ? "vss" : "s${inner}_[expr {$i + 1}]"}]
        lappend row_sinks [fet $prefix$i $nfet $ref_w $ref_l [list $drain $source] vbn]
    }
}
lappend row_sinks [dummy XDs1 {*}$vss_dummy_ref]
set row_m5 [list [fet XM5c $nfet $m5_copy_w $m5_copy_l {vbc5 m5c s1} vbc5]]

# Reference diode and the nmos mirror units that copy it, the diode and the
# vbp master in the middle of the centre row
set centre [list ref pm {*}[lrepeat $s1_units s1]]
set groups [list refr $range_units pmb $boost_master_units s4b $sink4_units]
set slots [expr {$nmos_array_rows * $nmos_array_columns}]
set total [llength $centre]
foreach {group count} $groups {
    incr total $count
}
lappend groups spare [expr {$slots - $total}]
set fixed {}
set middle [expr {$nmos_array_columns / 2}]
set centre_row [expr {$nmos_array_rows / 2}]
set offset 0
foreach group $centre {
    set column [expr {$middle + $offset}]
    if {$centre_row % 2} {
        set column [expr {$nmos_array_columns - 1 - $column}]
    }
    dict set fixed [expr {$centre_row * $nmos_array_columns + $column}] $group
    set offset [expr {$offset > 0 ? -$offset : 1 - $offset}]
}
array set drain_of {ref vbn pm vbp s1 s1 refr rdiode pmb pmb s4b sink4}
set order [interleave $groups $slots $fixed]
set rows_reference {}
for {set r 0} {$r < $nmos_array_rows} {incr r} {
    set units [list [dummy XDr${r}l {*}$vss_dummy_ref]]
    for {set c 0} {$c < $nmos_array_columns} {incr c} {
        set k [expr {$r * $nmos_array_columns + ($r % 2 ? $nmos_array_columns - 1 - $c : $c)}]
        set group [lindex $order $k]
        set name XMref_${group}_$k
        if {$group eq "spare"} {
            lappend units [dummy $name {*}$vss_dummy_ref]
        } else {
            lappend units [fet $name $nfet $ref_w $ref_l [list $drain_of($group) vss] vbn]
        }
    }
    lappend units [dummy XDr${r}r {*}$vss_dummy_ref]
    lappend rows_reference $units
}

# 5T OTA loads and window loads, mirror pairs outermost. The sense node
# gates and pull-downs sit beside them, because the window units charge the
# sense nodes with a few nA and their wiring sets when ready rises.
set row_loads {}
foreach {name drain source gate} {
    XMo10 sense_a vss en_b  XIset1 set_b nset1 sense_a  XIset2 nset1 vss sense_b
    XMo11 sense_b vss en_b
} {
    lappend row_loads [fet $name $nfet $logic_n_w $logic_l [list $drain $source] $gate]
}
lappend row_loads [dummy XDl0 {*}$vss_dummy_ref]
foreach {name drain source gate} {
    XMla1 oa vss oa  XMlb1 vrep vss oa  XMlc1 sense_a slc ob  XMlc2 slc vss ob
    XMlx ob vss ob  XMld1 sense_b sld oa  XMld2 sld vss oa  XMlb2 vrep vss oa
    XMla2 oa vss oa
} {
    lappend row_loads [fet $name $nfet $ref_w $ref_l [list $drain $source] $gate]
}
lappend row_loads [dummy XDl1 {*}$vss_dummy_ref]

# Replica and boost fingers at the core's finger width, the M3 group left of
# the M2 group in one row, each group in one diffusion. The odd drain of the
# replica finger and of the boost fingers each end the diffusion against a
# dummy shorted to that drain, so every finger has a neighbour on both sides
# as in the core. The M3 group sits on rmid as the core's does, in an
# isolated p-well.
set replica_fingers [expr {round($replica_w / double($replica_finger_w))}]
set replica_boost_fingers [expr {round($replica_boost_units * $replica_boost_w / double($replica_finger_w))}]
proc replica_row {name device replica_drain replica_gate boost_drain gate} {
    global replica_finger_w replica_l replica_fingers replica_boost_fingers
    set strips [list $replica_drain $replica_drain]
    set gates [list $replica_gate]
    for {set k 0} {$k < $replica_fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $replica_drain : "rmid"}]
        lappend gates $gate
    }
    if {[lindex $strips end] ne "rmid"} {
        error "$name: the replica fingers must end on rmid"
    }
    for {set k 1} {$k <= $replica_boost_fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $boost_drain : "rmid"}]
        lappend gates $gate
    }
    lappend strips [lindex $strips end]
    lappend gates [lindex $strips end]
    return [list [fet $name $device $replica_finger_w $replica_l $strips $gates]]
}
set row_replica_n [replica_row XM3r $nfet_lvt vb3 vb3 d3b vb3]
set row_replica_p [replica_row XM2r $pfet_lvt rbot rbot d2b vb2]

# 5T OTA inputs and window units, common centroid in the tail5 well
set row_inputs [list [dummy XDi0 $pfet_lvt $input_w $input_l tail5]]
foreach {name drain gate} {
    XMib1 vrep rmid  XMia1 oa vref  XMic sense_a vref  XMie ob rmid
    XMid sense_b rmid  XMia2 oa vref  XMib2 vrep rmid
} {
    lappend row_inputs [fet $name $pfet_lvt $input_w $input_l [list $drain tail5] $gate]
}
lappend row_inputs [dummy XDi1 $pfet_lvt $input_w $input_l tail5]

# PMOS mirror master and its copies on vbp
set groups [list pd $master_units src $source_units t5 $tail5_units \
    p5 $vbc5_units p6 $stop_units pull 1]
set slots [expr {$pmos_array_rows * $pmos_array_columns}]
set total 0
foreach {group count} $groups {
    incr total $count
}
lappend groups spare [expr {$slots - $total}]
array set drain_of {pd vbp src vb3 t5 tail5 p5 vbc5 p6 stop pull npull}
set order [interleave $groups $slots]
set rows_mirror {}
for {set r 0} {$r < $pmos_array_rows} {incr r} {
    set units [list [dummy XDm${r}l {*}$vdd_dummy_mirror]]
    for {set c 0} {$c < $pmos_array_columns} {incr c} {
        set k [expr {$r * $pmos_array_columns + ($r % 2 ? $pmos_array_columns - 1 - $c : $c)}]
        set group [lindex $order $k]
        set name XMmirror_${group}_$k
        if {$group eq "spare"} {
            lappend units [dummy $name {*}$vdd_dummy_mirror]
        } else {
            lappend units [fet $name $pfet $mirror_w $mirror_l [list $drain_of($group) vdd] vbp]
        }
    }
    lappend units [dummy XDm${r}r {*}$vdd_dummy_mirror]
    lappend rows_mirror $units
}

# Boost sources on gboost, the vb4 top-tail copy and its boost copies
set row_boost {}
foreach {name drain} {XMsrcb1 vb3 XMbd1 gboost XMt5b tail5 XMbd2 gboost XMsrcb2 vb3} {
    lappend row_boost [fet $name $pfet $boost_w $boost_l [list $drain vdd] gboost]
}
lappend row_boost [fet XMx4 $pfet_lvt $top_copy_w $top_copy_l {vdd n4x n4} vb4]
set top_boost_devices [expr {($vb4_boost_units + $top_boost_device_fingers - 1) / $top_boost_device_fingers}]
set row_top_boost {}
set left $vb4_boost_units
for {set i 0} {$i < $top_boost_devices} {incr i} {
    set fingers [expr {min($left, $top_boost_device_fingers)}]
    set unit [fet XMx4b_$i $pfet_lvt $top_boost_w $top_boost_l \
        [alternate n4b vdd $fingers] vb4]
    if {$i == 0} {
        lappend row_boost $unit
    } else {
        lappend row_top_boost $unit
    }
    incr left -$fingers
}

# Logic pfets on vdd
set row_logic_p {}
foreach {name drain source gate} {
    XIen1p en_b vdd en  XIen2p en_i vdd en_b  XIrngp range_b vdd range
    XMbp1 boost_b vdd boost  XMbp2 boost_b vdd en_i  XIbstp boost_i vdd boost_b
    XMtie ibias vdd en_i  XIset6 set vdd set_b  XNr3 nr1 vdd en_b  XNr4 ready nr1 ready_b
    XNs3 ns1 vdd set  XNs4 ready_b ns1 ready  XMo1 vbp vdd en_i  XMo7 vb4 vdd en_i
    XMo9 vbc6 vdd en_i  XMo13 stop vdd en_i  XMo14 n4 vdd en_i
} {
    lappend row_logic_p [fet $name $pfet $logic_p_w $logic_l [list $drain $source] $gate]
}
foreach {name drain source gate} {
    XMbup gboost vdd boost_i  XIpulls set_b npull ready  XMo15 set_b vdd en_i
} {
    lappend row_logic_p [fet $name $pfet $pullup_w $logic_l [list $drain $source] $gate]
}
lappend row_logic_p [fet XIstart $pfet $pullup_w 8 {npull vdd} vss]
lappend row_logic_p [fet XMvs1 $pfet $switch_w $switch_l {vtop vdd} en_b]
lappend row_logic_p [fet XMsw3b $pfet $switch_w $switch_l {d3b vb3} boost_b]
lappend row_logic_p [fet XMs4dp $pfet $switch_w $switch_l {d4b vb4} boost_b]

# Small wells: M4 copy, M4 follower and M6 copy, boosted M4 copies
set row_copies_n4 [list [fet XM4c $pfet_lvt $m4_copy_w $m4_copy_l {vb4 n4} vb4]]
set row_copies_stop [list [fet XM4f $pfet_lvt $m4_copy_w $m4_copy_l {vss stop} vb4] \
    [fet XM6c $pfet_lvt $m6_copy_w $m6_copy_l {vbc6 stop} vbc6]]
set row_copies_n4b [list [fet XM4cb $pfet_lvt $m4_boost_w $m4_boost_l \
    [alternate d4b n4b $vb4_boost_units] d4b]]

# VDD/2 diodes, each two devices in series in its own well
set row_divider_top [list [fet XMvr1 $pfet_lvt $divider_w $divider_l {vtop vmid1 vref} vref]]
set row_divider_bottom [list [fet XMvr2 $pfet_lvt $divider_w $divider_l {vref vmid2 vbot} vbot]]

# Rows bottom up, each a list of groups of one body net
set rows [list \
    [list [list vdd $row_logic_p]] \
    [list [list vss $row_logic_n] [list n4b $row_copies_n4b]] \
    [list [list vss [concat $row_sinks $row_m5]]]]
foreach units $rows_reference {
    lappend rows [list [list vss $units]]
}
lappend rows [list [list vss $row_loads]]
lappend rows [list [list rmid $row_replica_n] [list rmid $row_replica_p]]
lappend rows [list [list tail5 $row_inputs]]
foreach units $rows_mirror {
    lappend rows [list [list vdd $units]]
}
lappend rows [list [list vdd $row_boost]]
lappend rows [list [list vdd $row_top_boost]]
lappend rows [list [list vtop $row_divider_top] [list vref $row_divider_bottom] \
    [list n4 $row_copies_n4] [list stop $row_copies_stop]]

puts "gaivo_bias: measuring the devices"
foreach row $rows {
    foreach group $row {
        foreach unit [lindex $group 1] {
            lassign $unit name device w l nf
            measure $device $w $l $nf
        }
    }
}
box values -300um -300um -300um -300um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xprobe w $mim_w l $mim_l
select cell xprobe
lassign [box values] x1 y1 x2 y2
set mim_width [expr {$x2 - $x1}]
set mim_height [expr {$y2 - $y1}]
delete

# Ports in the schematic order
set ports {vdd vss ibias en range boost vref vbn vb2 vb3 vb4 vbc5 vbc6 ready vrep}

# Nets that swing rail to rail are kept apart from the bias lines, with the
# rails between them, in every channel and in the bus.
set switching_nets {en en_b en_i range range_b boost boost_b boost_i nb1
    sense_a sense_b set set_b nset1 npull ready ready_b nr1 ns1}
set rail_nets {vdd vss}

proc net_class {net} {
    if {$net in $::switching_nets} {
        return 0
    }
    return [expr {$net in $::rail_nets ? 1 : 2}]
}

puts "gaivo_bias: placing the rows"

# Place each row from the left: tap, units, tap for every group, with a tap
# strip under the units between the two taps, so that no diffusion is more
# than 15 um from a tap. Strips drop to the channel below the row and gates
# rise to the one above. An nfet group off vss gets a deep n-well with a ring
# tied to vdd, tapped on its sides.
proc place_row {row x0} {
    set x $x0
    set placed {}
    set wells {}
    set terminals {}
    set first 1
    set deep_end ""
    set well_end ""
    foreach group $row {
        lassign $group body units
        set polarity [expr {[string match *pfet* [lindex $units 0 1]] ? "p" : "n"}]
        set isolated [expr {$polarity eq "n" && $body ne "vss"}]
        set tap_type [expr {$polarity eq "p" ? "nsd" : "psd"}]
        if {!$first} {
            set x [expr {$x + $::group_gap - $::unit_gap}]
        }
        set first 0

        # Keep a well beside a deep n-well in the same row 4.5 um from it
        if {$polarity eq "p" && $deep_end ne ""} {
            set x [expr {max($x, $deep_end + $::deep_space + $::well_margin)}]
        }
        if {$isolated && $well_end ne ""} {
            set x [expr {max($x, $well_end + $::deep_space - $::ring_outside)}]
        }
        if {$isolated} {
            set deep_x1 [expr {$x + $::ring_outside}]
            set ring_x [expr {$deep_x1 + ($::ring_inside - $::ring_outside) / 2}]
            lappend placed [list tap vdd nsd $ring_x ring]
            lappend terminals [list strip vdd $ring_x]
            set x [expr {$deep_x1 + $::deep_inset}]
        }
        set group_x $x
        set tap_x [expr {$x + $::tap_width / 2}]
        lappend placed [list tap $body $tap_type $tap_x end]
        lappend terminals [list strip $body $tap_x]
        set x [expr {$x + $::tap_width + $::unit_gap}]
        foreach unit $units {
            lassign $unit name device w l nf strips gate
            set shape [measure $device $w $l $nf]
            lappend placed [list unit $unit $x]
            set k 0
            foreach net $strips {
                lappend terminals [list strip $net [expr {$x + [dict get $shape strip] + $k * [dict get $shape pitch]}]]
                incr k
            }
            foreach run [gate_runs $strips $gate] {
                lassign $run net first last linked
                if {![llength $linked]} {
                    set bar [expr {([dict get $shape gate_bottom] + [dict get $shape gate_top]) / 2 - [dict get $shape diff_bottom]}]
                    lappend terminals [list gate $net [expr {$x + [dict get $shape gate] + $first * [dict get $shape pitch]}] $bar]
                }
            }
            set x [expr {$x + [dict get $shape width] + $::unit_gap}]
        }
        set tap_x [expr {$x + $::tap_width / 2}]
        lappend placed [list tap $body $tap_type $tap_x end]
        lappend placed [list strip $body $tap_type $group_x [expr {$x + $::tap_width}]]
        lappend terminals [list strip $body $tap_x]
        set x [expr {$x + $::tap_width}]
        if {$isolated} {
            set deep_x2 [expr {$x + $::deep_inset}]
            set ring_x [expr {$deep_x2 - ($::ring_inside - $::ring_outside) / 2}]
            lappend placed [list tap vdd nsd $ring_x ring]
            lappend terminals [list strip vdd $ring_x]
            lappend wells [list $body deep $deep_x1 $deep_x2]
            set deep_end $deep_x2
            set x [expr {$deep_x2 + $::ring_outside}]
        } elseif {$polarity eq "p"} {
            lappend wells [list $body nwell $group_x $x]
            set well_end [expr {$x + $::well_margin}]
        }
    }
    return [list $placed $wells $terminals $x]
}

# Place every row at zero first, so the columns can be placed before anything
# is drawn
set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    lassign [place_row [lindex $rows $r] 0] row_placed($r) row_wells($r) row_terminals($r) row_width($r)
}

# Collect the nets of each channel, gates of the row below and strips of the
# row above, with the x of every stub
for {set c 0} {$c <= $row_count} {incr c} {
    set lower($c) {}
    set upper($c) {}
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach terminal $row_terminals($r) {
        lassign $terminal kind net x
        if {$kind eq "gate"} {
            set key [expr {$r + 1}],lower,$net
            lappend lower([expr {$r + 1}]) $net
        } else {
            set key $r,upper,$net
            lappend upper($r) $net
        }
        lappend stub_x($key) $x
    }
}
set track_count {}
for {set c 0} {$c <= $row_count} {incr c} {
    set lower($c) [lsort -unique $lower($c)]
    set upper($c) [lsort -unique $upper($c)]
    foreach net [concat $lower($c) $upper($c)] {
        dict incr track_count $net
        dict lappend channels_of $net $c
    }
}

# Give a column to every port and to every net with more than one track
set column_nets $ports
foreach net [lsort [dict keys $track_count]] {
    if {[dict get $track_count $net] > 1 && $net ni $column_nets} {
        lappend column_nets $net
    }
}

# The capacitor wires of vss, vref and vrep count as tracks in the first channel
foreach net {vss vref vrep} {
    dict lappend channels_of $net 0
}
foreach net $column_nets {
    set channels [lsort -integer [dict get $channels_of $net]]
    set reach($net) [list [lindex $channels 0] [lindex $channels end]]
}

proc overlaps {first second} {
    lassign $first a b
    lassign $second c d
    return [expr {$a <= $d && $c <= $b}]
}

# Switching nets that leave the two logic rows take a bus at the left edge,
# packed by the channels they reach, and the two rails the next slots, as a
# shield between them and the bias lines.
set logic_channels 2
set slot_ends {}
foreach net [lsort -command {apply {{a b} {
    expr {[lindex $::reach($a) 0] - [lindex $::reach($b) 0]}}}} $column_nets] {
    lassign $reach($net) low high
    if {[net_class $net] != 0 || $high <= $logic_channels} {
        continue
    }
    set slot 0
    while {$slot < [llength $slot_ends] && [lindex $slot_ends $slot] >= $low} {
        incr slot
    }
    if {$slot == [llength $slot_ends]} {
        lappend slot_ends $high
    } else {
        lset slot_ends $slot $high
    }
    set column_x($net) [expr {$column_width / 2 + $slot * $column_pitch}]
}
set slot_count [llength $slot_ends]
foreach net $rail_nets {
    set column_x($net) [expr {$column_width / 2 + $slot_count * $column_pitch}]
    incr slot_count
}
set content_x [expr {$slot_count * $column_pitch + 1.0}]

# The capacitors sit over the first row, whose logic needs no matching, right
# of its devices, with the bottom-plate wire under them and the second
# top-plate wire above.
set vss_wire_y [expr {$mim_wire / 2 + 0.3}]
set mim_y [expr {$vss_wire_y + $mim_wire / 2 + 1.0}]
set vrep_wire_y [expr {$mim_y + $mim_height + $mim_gap / 2}]
set mim_top [expr {$vrep_wire_y + $mim_wire / 2}]
set mim_left [expr {$content_x + $row_width(0) + $mim_clearance}]
set mim_right [expr {$mim_left + 2 * $mim_width + $mim_gap}]

# Place every other column over the rows in the free slot nearest the middle
# of its stubs, longest first. A column that reaches either channel beside the
# capacitors stays left of them, because their bottom plates are on m3. A
# switching column and a bias column never take neighbouring slots over the
# same channels.
set content_width $mim_right
for {set r 0} {$r < $row_count} {incr r} {
    set content_width [expr {max($content_width, $content_x + $row_width($r))}]
}
set first_slot $slot_count
set last_slot [expr {int(($content_width - $column_width / 2) / $column_pitch)}]
set placed_nets {}
foreach net $column_nets {
    if {![info exists column_x($net)]} {
        lassign $reach($net) low high
        lappend placed_nets [list $net [expr {$high - $low}]]
    }
}
array set taken {}
foreach entry [lsort -integer -decreasing -index 1 $placed_nets] {
    set net [lindex $entry 0]
    set class [net_class $net]
    set points {}
    foreach key [array names stub_x *,$net] {
        foreach x $stub_x($key) {
            lappend points [expr {$content_x + $x}]
        }
    }
    set points [lsort -real $points]
    set middle [lindex $points [expr {[llength $points] / 2}]]
    set limit $last_slot
    if {[lindex $reach($net) 0] <= 1} {
        set limit [expr {int(($mim_left - $mim_clearance - $column_width / 2) / $column_pitch)}]
    }
    set best ""
    for {set slot $first_slot} {$slot <= $limit} {incr slot} {
        set free 1
        foreach neighbour [list $slot [expr {$slot - 1}] [expr {$slot + 1}]] {
            if {![info exists taken($neighbour)]} {
                continue
            }
            foreach other $taken($neighbour) {
                if {![overlaps $reach($net) $reach($other)]} {
                    continue
                }
                if {$neighbour == $slot || [net_class $other] != $class} {
                    set free 0
                }
            }
        }
        if {!$free} {
            continue
        }
        set distance [expr {abs($column_width / 2 + $slot * $column_pitch - $middle)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $slot
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "no free slot for the column of $net"
    }
    lappend taken($best) $net
    set column_x($net) [expr {$column_width / 2 + $best * $column_pitch}]
}

# Pack the tracks of each channel into levels, each track running from its
# stubs to its column. Switching nets take the lowest levels, then a free
# level, then the rails and bias lines.
proc pack_levels {spans} {
    set level_ends {}
    set result {}
    foreach entry [lsort -real -index 1 $spans] {
        lassign $entry net low high
        set level 0
        while {$level < [llength $level_ends] && [lindex $level_ends $level] > $low - $::track_spacing} {
            incr level
        }
        if {$level == [llength $level_ends]} {
            lappend level_ends $high
        } else {
            lset level_ends $level $high
        }
        lappend result $net $level
    }
    return [list [llength $level_ends] $result]
}
for {set c 0} {$c <= $row_count} {incr c} {
    foreach section {lower upper} {
        set spans(0) {}
        set spans(2) {}
        foreach net [set ${section}($c)] {
            set xs {}
            foreach x $stub_x($c,$section,$net) {
                lappend xs [expr {$content_x + $x}]
            }
            if {[info exists column_x($net)]} {
                lappend xs $column_x($net)
            }
            set xs [lsort -real $xs]
            set class [expr {[net_class $net] ? 2 : 0}]
            lappend spans($class) [list $net [lindex $xs 0] [lindex $xs end]]
        }
        lassign [pack_levels $spans(0)] switching_levels placed
        lassign [pack_levels $spans(2)] bias_levels bias_placed
        set offset [expr {$switching_levels && $bias_levels ? $switching_levels + 1 : $switching_levels}]
        foreach {net level} $bias_placed {
            lappend placed $net [expr {$level + $offset}]
        }
        set levels($c,$section) [expr {$offset + $bias_levels}]
        foreach {net level} $placed {
            set track_level($c,$section,$net) $level
        }
    }
}

# Stack the channels and rows bottom up
proc row_extent {placed} {
    set below 0
    set above $::tap_height
    set narrowest ""
    foreach item $placed {
        lassign $item kind unit
        if {$kind ne "unit"} {
            continue
        }
        lassign $unit name device w l nf
        set shape [measure $device $w $l $nf]
        set below [expr {max($below, [dict get $shape diff_bottom])}]
        set above [expr {max($above, [dict get $shape height] - [dict get $shape diff_bottom])}]
        set narrowest [expr {$narrowest eq "" ? $w : min($narrowest, $w)}]
    }
    return [list [expr {$below + $::tap_strip_gap + $::tap_width}] $above $narrowest]
}

# A row whose gate tracks fit one level, with every gate bar at one height,
# carries that level along its bars.
for {set r 0} {$r < $row_count} {incr r} {
    set bars {}
    foreach terminal $row_terminals($r) {
        lassign $terminal kind net x bar
        if {$kind eq "gate"} {
            lappend bars [format %.3f $bar]
        }
    }
    set bars [lsort -unique $bars]
    if {$levels([expr {$r + 1}],lower) == 1 && [llength $bars] == 1} {
        set bar_level($r) $bars
    }
}

set y 0.0
set previous_top ""
for {set c 0} {$c <= $row_count} {incr c} {
    set lower_levels $levels($c,lower)
    if {$c > 0 && [info exists bar_level([expr {$c - 1}])]} {
        foreach net $lower($c) {
            set track_y($c,lower,$net) [expr {$row_base([expr {$c - 1}]) + $bar_level([expr {$c - 1}])}]
        }
        set lower_levels 0
    }
    set lower_y [expr {$y + $row_clearance}]
    set upper_y [expr {$lower_y + $lower_levels * $track_pitch}]
    if {$lower_levels && $levels($c,upper)} {
        set upper_y [expr {$upper_y + $track_pitch}]
    }
    foreach net $upper($c) {
        set track_y($c,upper,$net) [expr {$upper_y + $track_level($c,upper,$net) * $track_pitch}]
    }
    if {$lower_levels} {
        foreach net $lower($c) {
            set track_y($c,lower,$net) [expr {$lower_y + $track_level($c,lower,$net) * $track_pitch}]
        }
    }
    set y [expr {$upper_y + max(0, $levels($c,upper) - 1) * $track_pitch + $row_clearance}]
    if {!$lower_levels && !$levels($c,upper)} {
        set y [expr {$y - $row_clearance}]
    }
    if {$c == $row_count} {
        break
    }

    # Let the strip tracks run on under the row, over its tap strip and as far
    # up its narrowest diffusion as a via still lands on the strip. The gate
    # tracks stay below the row, clear of its taps.
    lassign [row_extent $row_placed($c)] below above narrowest
    if {$levels($c,upper)} {
        set top_track [expr {$upper_y + ($levels($c,upper) - 1) * $track_pitch}]
        set under_row [expr {$below + $narrowest - $strip_via_margin}]
        if {[info exists bar_level($c)]} {
            set under_row [expr {min($under_row, $below + $bar_level($c) - $track_pitch)}]
        }
        set y [expr {$top_track - $under_row}]
        if {$lower_levels} {
            set y [expr {max($y, $upper_y - $track_pitch + $row_clearance)}]
        }
        set y [expr {max($y, $lower_y - $row_clearance)}]
    }

    # Keep wells of different nets apart across the channel, and other wells
    # further from a deep n-well. Rows on one body come as close as their
    # tracks allow.
    set deep [expr {"deep" in [lmap well $row_wells($c) {lindex $well 1}]}]
    set bodies [lsort -unique [lmap well $row_wells($c) {lindex $well 0}]]
    if {$previous_top ne ""} {
        if {$deep} {
            set gap $deep_clearance_below
        } elseif {$previous_deep} {
            set gap $deep_clearance_above
        } elseif {$bodies eq $previous_bodies} {
            set gap $row_gap
        } else {
            set gap $well_clearance
        }
        set y [expr {max($y, $previous_top + $gap)}]
    }
    if {$c == 1} {
        set y [expr {max($y, $mim_top + 1.0)}]
    }
    set previous_deep $deep
    set previous_bodies $bodies
    set row_bottom($c) $y
    set row_base($c) [expr {$y + $below}]
    set row_top($c) [expr {$row_base($c) + $above}]
    set y $row_top($c)
    set previous_top $y
}

foreach key [array names track_y] {
    set net [lindex [split $key ,] 2]
    if {$net in $column_nets} {
        lappend column_points($net) $track_y($key)
    }
}
set vref_wire_y [expr {$mim_y + $mim_height / 2}]
foreach {net point} [list vss $vss_wire_y vref $vref_wire_y vrep $vrep_wire_y] {
    lappend column_ends($net) $point
}

puts "gaivo_bias: drawing [llength $column_nets] columns and $row_count rows"

# Draw the units and taps of each row
set stubs {}
for {set r 0} {$r < $row_count} {incr r} {
    set base $row_base($r)
    foreach item $row_placed($r) {
        set strip_bottom $row_bottom($r)
        set strip_top [expr {$strip_bottom + $tap_width}]
        if {[lindex $item 0] eq "strip"} {
            lassign $item kind what diff x1 x2
            set x1 [expr {$x1 + $content_x}]
            set x2 [expr {$x2 + $content_x}]
            set contact [expr {$diff eq "nsd" ? "nsc" : "psc"}]
            rect $diff $x1 $strip_bottom $x2 $strip_top
            rect li [expr {$x1 + 0.04}] [expr {$strip_bottom + 0.12}] [expr {$x2 - 0.04}] [expr {$strip_top - 0.12}]
            rect $contact [expr {$x1 + 0.12}] [expr {$strip_bottom + 0.12}] [expr {$x2 - 0.12}] [expr {$strip_top - 0.12}]
            continue
        }
        if {[lindex $item 0] eq "tap"} {
            lassign $item kind what diff x role
            set x [expr {$x + $content_x}]
            set contact [expr {$diff eq "nsd" ? "nsc" : "psc"}]
            set y1 [expr {$role eq "end" ? $strip_bottom : $base}]
            set y2 [expr {$base + $tap_height}]
            rect $diff [expr {$x - $tap_width / 2}] $y1 [expr {$x + $tap_width / 2}] $y2
            rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
            rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
            rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
            stub $x $y1 $y2
            lappend stubs [list $r strip $what $x [expr {$y1 + 0.1}]]
            continue
        }
        lassign $item kind what x
        set x [expr {$x + $content_x}]
        lassign $what name device w l nf strips gate
        set shape [measure $device $w $l $nf]
        set y [expr {$base - [dict get $shape diff_bottom]}]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        magic::gencell sky130::$device $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0
        # Rename the generated cell, whose random suffix could repeat in another
        # block's GDS
        cellname rename [instance list celldef $name] ${cell}_$name

        # Bar across the gate pads of each run, and a link from each strip on its net
        set pitch [dict get $shape pitch]
        set gate_x [expr {$x + [dict get $shape gate]}]
        set pad_half [dict get $shape pad_half]
        set gate_bottom [expr {$y + [dict get $shape gate_bottom]}]
        set gate_top [expr {$y + [dict get $shape gate_top]}]
        set diff_top [expr {$y + [dict get $shape diff_top]}]
        foreach run [gate_runs $strips $gate] {
            lassign $run net first last linked
            set bar_x1 [expr {$gate_x + $first * $pitch - $pad_half}]
            set bar_x2 [expr {$gate_x + $last * $pitch + $pad_half}]
            foreach k $linked {
                set strip_x [expr {$x + [dict get $shape strip] + $k * $pitch}]
                stub $strip_x [expr {$diff_top - 0.1}] [expr {$gate_bottom + 0.1}]
                set bar_x1 [expr {min($bar_x1, $strip_x - 0.115)}]
                set bar_x2 [expr {max($bar_x2, $strip_x + 0.115)}]
            }
            rect m1 $bar_x1 $gate_bottom $bar_x2 $gate_top
            if {![llength $linked]} {
                lappend stubs [list $r gate $net [expr {$gate_x + $first * $pitch}] [expr {$gate_top - 0.1}]]
            }
        }
        set k 0
        foreach net $strips {
            set strip_x [expr {$x + [dict get $shape strip] + $k * $pitch}]
            lappend stubs [list $r strip $net $strip_x [expr {$base + 0.1}]]
            incr k
        }
    }
}

# Paint a well for each pfet group, joined across a channel to the same body
# above. A deep n-well gets its ring, 0.4 um outside and 1.03 um inside.
for {set r 0} {$r < $row_count} {incr r} {
    foreach well $row_wells($r) {
        lassign $well body kind x1 x2
        if {$kind eq "deep"} {
            set x1 [expr {$content_x + $x1}]
            set x2 [expr {$content_x + $x2}]
            set y1 [expr {$row_bottom($r) - $deep_inset}]
            set y2 [expr {$row_top($r) + $deep_inset}]
            rect dnwell $x1 $y1 $x2 $y2
            set o $ring_outside
            set i $ring_inside
            rect nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y1 + $i}]
            rect nwell [expr {$x1 - $o}] [expr {$y2 - $i}] [expr {$x2 + $o}] [expr {$y2 + $o}]
            rect nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x1 + $i}] [expr {$y2 + $o}]
            rect nwell [expr {$x2 - $i}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}]
            continue
        }
        set x1 [expr {$content_x + $x1 - $well_margin}]
        set x2 [expr {$content_x + $x2 + $well_margin}]
        set y1 [expr {$row_bottom($r) - $well_margin}]
        set y2 [expr {$row_top($r) + $well_margin}]
        rect nwell $x1 $y1 $x2 $y2
        if {$r + 1 < $row_count} {
            foreach above $row_wells([expr {$r + 1}]) {
                lassign $above above_body above_kind ax1 ax2
                set ax1 [expr {$content_x + $ax1 - $well_margin}]
                set ax2 [expr {$content_x + $ax2 + $well_margin}]
                if {$above_kind eq "nwell" && $above_body eq $body && $ax1 < $x2 && $ax2 > $x1} {
                    rect nwell [expr {max($x1, $ax1)}] $y2 [expr {min($x2, $ax2)}] \
                        [expr {$row_bottom([expr {$r + 1}]) - $well_margin}]
                }
            }
        }
    }
}

puts "gaivo_bias: drawing the tracks"

# Run every strip down and every gate up to its track through via1
array set span {}
foreach item $stubs {
    lassign $item r kind net x y
    if {$kind eq "strip"} {
        set key $r,upper,$net
    } else {
        set key [expr {$r + 1}],lower,$net
    }
    set ty $track_y($key)
    stub $x $y $ty
    via via1 0.13 $x $ty
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Draw the m2 tracks, each on to its net's column where it has one
foreach key [array names span] {
    lassign [split $key ,] c section net
    lassign $span($key) x1 x2
    if {[info exists column_x($net)]} {
        set x1 [expr {min($x1, $column_x($net))}]
        set x2 [expr {max($x2, $column_x($net))}]
    }
    rect m2 [expr {$x1 - 0.2}] [expr {$track_y($key) - $track_width / 2}] \
        [expr {$x2 + 0.2}] [expr {$track_y($key) + $track_width / 2}]
}

puts "gaivo_bias: placing the capacitors"

# The first top plate leaves at its middle, the second above both. The bottom
# plates come out on m4 at their right edges and drop to the vss wire.
set mim_x $mim_left
set h [expr {$mim_wire / 2}]
foreach {name top_net} {XCvref vref XCc vrep} {
    box values [grid $mim_x]um [grid $mim_y]um [grid $mim_x]um [grid $mim_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mim_w l $mim_l
    cellname rename [instance list celldef $name] ${cell}_$name
    set plate_x [expr {$mim_x + $mim_width / 2}]
    set plate_y [expr {$mim_y + $mim_height / 2}]
    set bottom_plate_x [expr {$mim_x + $mim_width - 0.25}]
    rect m4 [expr {$bottom_plate_x - $h}] [expr {$vss_wire_y - $h}] \
        [expr {$bottom_plate_x + $h}] [expr {$mim_y + 1.0}]
    if {$top_net eq "vref"} {
        rect m4 [expr {$column_x(vref) - 0.2}] [expr {$plate_y - $h}] $plate_x [expr {$plate_y + $h}]
    } else {
        rect m4 [expr {$plate_x - $h}] $plate_y [expr {$plate_x + $h}] [expr {$vrep_wire_y + $h}]
        rect m4 [expr {$column_x(vrep) - 0.2}] [expr {$vrep_wire_y - $h}] \
            [expr {$plate_x + $h}] [expr {$vrep_wire_y + $h}]
    }
    set last_plate_x $bottom_plate_x
    set mim_x [expr {$mim_x + $mim_width + $mim_gap}]
}
rect m4 [expr {$column_x(vss) - 0.2}] [expr {$vss_wire_y - $h}] \
    [expr {$last_plate_x + $h}] [expr {$vss_wire_y + $h}]
foreach {net point} [list vss $vss_wire_y vref $vref_wire_y vrep $vrep_wire_y] {
    via via3 0.16 $column_x($net) $point
}

puts "gaivo_bias: drawing the columns"

# Draw the m3 columns with via2 onto their tracks, and on to a capacitor's via3
foreach net $column_nets {
    set points [lsort -real $column_points($net)]
    set ends $points
    if {[info exists column_ends($net)]} {
        set ends [lsort -real [concat $points $column_ends($net)]]
    }
    set x $column_x($net)
    rect m3 [expr {$x - $column_width / 2}] [expr {[lindex $ends 0] - 0.2}] \
        [expr {$x + $column_width / 2}] [expr {[lindex $ends end] + 0.2}]
    foreach point $points {
        via via2 0.14 $x $point
    }
}

# Label the ports in the schematic order, and the replica mid node
set index 1
foreach net [concat $ports rmid] {
    set x $column_x($net)
    set y [expr {[lindex [lsort -real $column_points($net)] end] + 0.1}]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c m3
    if {$net in $ports} {
        port make $index
        incr index
    }
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts "gaivo_bias: [format {%.2f x %.2f um} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "gaivo_bias: wrote $gds_file"
quit -noprompt
