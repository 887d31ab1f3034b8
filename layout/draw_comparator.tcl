# Run as: CELL=preamp magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/draw_comparator.tcl
# Reads build/layout/$CELL.place.tcl (layout/place.py) and writes build/layout/$CELL.gds.

set cellname $::env(CELL)
set build build/layout
source $build/$cellname.place.tcl

# RULES (um)
set track_pitch 0.5        ;# metal2 channel tracks
set track_width 0.3
set stub_width 0.26        ;# metal1 stubs carry a via1 of 0.26 without widening
set spine_pitch 0.65       ;# metal3 spines on the right
set spine_width 0.34
set inner_pitch 2.0        ;# spines over the devices, kept apart for low coupling
set tap_gap 0.5            ;# tap to device diffusion
set row_gap 0.3
set well_gap 1.2           ;# extra space where the row polarity changes
set well_margin 0.6
set contact_edge 0.145
array set pad_offset {n 0.275 p 0.32}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc add {listname item} {
    upvar $listname items
    if {[lsearch -exact $items $item] < 0} {lappend items $item}
}

proc is_drains {couple} {
    global drains
    foreach other $drains {
        if {[lsort $other] eq [lsort $couple]} {return 1}
    }
    return 0
}

# DEVICE CELLS from the kit's generator, one per size
array set device_cells {}
array set device_dy {}
proc device_cell {model w l nf} {
    global device_cells device_dy
    set key "$model $w $l $nf"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    set name "dev[array size device_cells]"
    load $name
    set parameters [sky130::${model}_defaults]
    foreach {k v} [list w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1] {
        dict set parameters $k $v
    }
    sky130::${model}_draw $parameters

    # The generator centres the cell on its bounding box, not on the gate, so the gate's own
    # centre is measured here and every stub is placed from it.
    box values -100um -100um 100um 100um
    select area nfet,nfetlvt,pfet,pfetlvt,pfethvt
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set device_dy($name) [magic::i2u [expr {($y1 + $y2) / 2.0}]]
    set device_cells($key) $name
    return $name
}

proc unit_cell {unit} {
    return [device_cell [dict get $unit model] [dict get $unit w] [dict get $unit l] \
        [dict get $unit nf]]
}

foreach row $rows {
    foreach unit [dict get $row units] {
        unit_cell $unit
    }
}

# CHANNELS
# Each row reaches its sources and drains from below and its gates from above: metal1 stubs
# drop from every contact to a metal2 track of its net. The two tracks of a couple lie between
# two tracks of the row's bulk net. A latch drawn without these shields decided wrongly on
# 50 mV (comparator bench, tt), from 7 fF of clock coupling on one side.
set widest 0
foreach row $rows {
    set widest [expr {max($widest, [dict get $row width])}]
}
set row_span [expr {$widest + 2 * (0.17 + $tap_gap)}]

# The stubs of a net reach as deep as its partner's track, so that each of the two crosses
# the same tracks.
proc depth {net tracks} {
    global symmetric
    set index [lsearch -exact $tracks $net]
    foreach couple $symmetric {
        if {[lsearch -exact $couple $net] < 0} continue
        foreach other $couple {
            set index [expr {max($index, [lsearch -exact $tracks $other])}]
        }
    }
    return $index
}

# The two nets of each couple lie side by side between two bulk tracks, so that their
# neighbours are images of each other. Nets without a partner come last.
proc shielded {bulk nets} {
    global matched symmetric
    set tracks [list $bulk]
    foreach couple [concat $matched $symmetric] {
        lassign $couple a b
        if {[lsearch -exact $nets $a] < 0 || [lsearch -exact $nets $b] < 0} continue
        if {[lsearch -exact $tracks $a] >= 0} continue
        lappend tracks $a $b $bulk
    }
    foreach net $nets {
        if {[lsearch -exact $tracks $net] < 0} {lappend tracks $net}
    }
    return $tracks
}

set y 0.0
set previous ""
set placed {}
foreach row $rows {
    set polarity [dict get $row polarity]
    set bulk [dict get $row bulk]
    if {$previous ne "" && $previous ne $polarity} {
        set y [expr {$y + $well_gap}]
    }
    set previous $polarity

    set x0 [expr {($row_span - [dict get $row width]) / 2.0}]
    set wmax 0.5
    set padtop 0
    set bottom_nets {}
    set top_nets {}
    set contacts {}
    set gates {}
    foreach unit [dict get $row units] {
        set w [dict get $unit w]
        set wmax [expr {max($wmax, $w)}]
        set padtop [expr {max($padtop, $w / 2.0 + $pad_offset($polarity))}]
        set pitch [expr {[dict get $unit l] + 0.29}]
        set ux [expr {$x0 + [dict get $unit x]}]
        set j 0
        foreach net [dict get $unit contacts] {
            lappend contacts [list [expr {$ux + $contact_edge + $j * $pitch}] $net]
            add bottom_nets $net
            incr j
        }
        set gate [dict get $unit gate]
        add top_nets $gate
        for {set f 0} {$f < [dict get $unit nf]} {incr f} {
            lappend gates [list [expr {$ux + $contact_edge + ($f + 0.5) * $pitch}] $gate \
                [expr {$w / 2.0 + $pad_offset($polarity)}]]
        }
    }
    set bottom_tracks [shielded $bulk $bottom_nets]
    set top_tracks [shielded $bulk $top_nets]

    set below [expr {$wmax / 2.0 + 0.13 + 0.45 + ([llength $bottom_tracks] - 1) * $track_pitch}]
    set yc [expr {$y + $below + 0.15 + $row_gap}]
    set first_bottom [expr {$yc - $wmax / 2.0 - 0.13 - 0.45}]
    set first_top [expr {$yc + $padtop + 0.55}]
    set top [expr {$first_top + ([llength $top_tracks] - 1) * $track_pitch + 0.15 + $row_gap}]
    lappend placed [dict create row $row x0 $x0 yc $yc bottom $y top $top wmax $wmax \
        contacts $contacts gates $gates bottom_tracks $bottom_tracks top_tracks $top_tracks \
        first_bottom $first_bottom first_top $first_top]
    set y $top
}
set height $y

# SPINES
# A port, or a net on more than one channel, gets a metal3 spine on the side of its pins, and
# the two nets of a couple take mirrored places on the two sides. The bulk nets have spines on
# both sides, and every matched net lies between two shield spines of the first bulk net.
set count [dict create]
foreach p $placed {
    foreach net [lsort -unique [concat [dict get $p bottom_tracks] [dict get $p top_tracks]]] {
        dict incr count $net
    }
}
set shield [dict get [lindex $rows 0] bulk]
set bulks [list $shield]
foreach row $rows {
    add bulks [dict get $row bulk]
}
set signal_spines {}
foreach net $ports {
    add signal_spines $net
}
dict for {net n} $count {
    if {$n > 1} {add signal_spines $net}
}

# mean pin position of each net, to choose its side
array set pin_sum {}
array set pin_count {}
foreach p $placed {
    foreach pin [concat [dict get $p contacts] [dict get $p gates]] {
        lassign $pin px net
        if {![info exists pin_sum($net)]} {
            set pin_sum($net) 0.0
            set pin_count($net) 0
        }
        set pin_sum($net) [expr {$pin_sum($net) + $px}]
        incr pin_count($net)
    }
}
proc mean_x {net} {
    global pin_sum pin_count row_span
    if {![info exists pin_sum($net)]} {return [expr {$row_span / 2.0}]}
    return [expr {$pin_sum($net) / $pin_count($net)}]
}

proc sides {couple} {
    lassign $couple a b
    if {[mean_x $a] <= [mean_x $b]} {return [list $a $b]}
    return [list $b $a]
}

# Inner nets of a couple take their spines over the devices, near their own pins and at
# mirrored places. Spines at the edge made their tracks span the row, which doubled the
# latch's node capacitance. Ports keep their spines at the edge, except a pair's drains: the
# preamp outputs carried 77 fF of wiring there, which slowed their charge before LCLK.
set inner {}
foreach couple $symmetric {
    lassign $couple a b
    if {[lsearch -exact $signal_spines $a] < 0 || [lsearch -exact $signal_spines $b] < 0} continue
    if {([lsearch -exact $ports $a] >= 0 || [lsearch -exact $ports $b] >= 0) &&
        ![is_drains $couple]} continue
    lappend inner [sides $couple]
}
set middle [expr {$row_span / 2.0}]
set taken {}
array set inner_x {}
set wanted {}
foreach couple $inner {
    lassign $couple a b
    set x [expr {min(($row_span + [mean_x $a] - [mean_x $b]) / 2.0, $middle - $inner_pitch / 2.0)}]
    lappend wanted [list [expr {round($x * 200.0) / 200.0}] $a $b]
}
foreach entry [lsort -real -decreasing -index 0 $wanted] {
    lassign $entry x a b

    # A pushed spine lies exactly one pitch from the other, so the test allows 0.001 um.
    # Without it, rounding kept the loop going.
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $taken {
            if {abs($x - $other) < $inner_pitch - 0.001} {
                set x [expr {$other - $inner_pitch}]
                set moved 1
            }
        }
    }
    if {$x < 0.0} {
        error "no room for the spines of $a and $b over the devices"
    }
    lappend taken $x
    set inner_x($a) $x
    set inner_x($b) [expr {$row_span - $x}]
}

set left $bulks
set right $bulks
foreach couple $matched {
    if {[lsearch -exact $signal_spines [lindex $couple 0]] < 0} continue
    if {[info exists inner_x([lindex $couple 0])]} continue
    lassign [sides $couple] a b
    lappend left $a $shield
    lappend right $b $shield
}
foreach couple $symmetric {
    lassign $couple a b
    if {[lsearch -exact $signal_spines $a] < 0 || [lsearch -exact $left $a] >= 0 ||
        [lsearch -exact $right $a] >= 0 || [info exists inner_x($a)]} continue
    lassign [sides $couple] a b
    lappend left $a
    lappend right $b
}
foreach net $signal_spines {
    if {[lsearch -exact $left $net] >= 0 || [lsearch -exact $right $net] >= 0} continue
    if {[info exists inner_x($net)]} continue
    if {[mean_x $net] < $row_span / 2.0} {lappend left $net} else {lappend right $net}
}
set spines {}
set spine_x {}
set i 0
foreach net $left {
    lappend spines $net
    lappend spine_x [expr {-0.8 - $i * $spine_pitch}]
    incr i
}
set i 0
foreach net $right {
    lappend spines $net
    lappend spine_x [expr {$row_span + 0.8 + $i * $spine_pitch}]
    incr i
}
foreach net [array names inner_x] {
    lappend spines $net
    lappend spine_x $inner_x($net)
}

# DRAWING
load ${cellname}_build
box values 0 0 0 0

array set spine_low {}
array set spine_high {}
proc spine_of {net} {
    global spines spine_x
    set found {}
    foreach spine $spines sx $spine_x {
        if {$spine eq $net} {lappend found $sx}
    }
    return $found
}

# A signal track runs from its spine to its farthest pin; a bulk track covers its channel.
proc track {net y xlow xhigh} {
    global track_width spine_low spine_high
    foreach sx [spine_of $net] {
        if {$sx > $xhigh || $sx < $xlow} continue
        via2 $sx $y
        if {![info exists spine_low($net)] || $y < $spine_low($net)} {set spine_low($net) $y}
        if {![info exists spine_high($net)] || $y > $spine_high($net)} {set spine_high($net) $y}
    }
    set half [expr {$track_width / 2.0}]
    rect m2 $xlow [expr {$y - $half}] $xhigh [expr {$y + $half}]
}

proc channel {nets pins bulk first step} {
    global symmetric row_span inner_x
    upvar $pins pin
    set lows {}
    set highs {}
    foreach net $nets {
        if {$net eq $bulk} continue
        set xs $pin($net)
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        foreach sx [spine_of $net] {
            set low [expr {min($low, $sx - 0.25)}]
            set high [expr {max($high, $sx + 0.25)}]
        }
        lappend lows $low
        lappend highs $high
        set range($net) [list $low $high]
    }

    # the two nets of a couple get tracks of one length, grown at their inner ends
    foreach couple $symmetric {
        lassign $couple a b
        if {![info exists range($a)] || ![info exists range($b)]} continue
        set length 0
        foreach net $couple {
            lassign $range($net) low high
            set length [expr {max($length, $high - $low)}]
        }
        foreach net $couple {
            lassign $range($net) low high
            set sx [spine_of $net]
            if {$sx ne "" && $sx > $row_span / 2.0} {
                set range($net) [list [expr {$high - $length}] $high]
            } else {
                set range($net) [list $low [expr {$low + $length}]]
            }
        }
    }

    # a net without a partner (the latch clock) that crosses one spine of a couple crosses the
    # other too
    foreach net $nets {
        if {$net eq $bulk || ![info exists range($net)]} continue
        if {[lsearch -exact [concat {*}$symmetric] $net] >= 0} continue
        lassign $range($net) low high
        foreach {other sx} [array get inner_x] {
            if {$sx < $low || $sx > $high} continue
            set low [expr {min($low, $row_span - $sx - 0.3)}]
            set high [expr {max($high, $row_span - $sx + 0.3)}]
        }
        set range($net) [list $low $high]
    }

    foreach sx [spine_of $bulk] {
        lappend lows [expr {$sx - 0.25}]
        lappend highs [expr {$sx + 0.25}]
    }
    set range($bulk) [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]
    set k 0
    foreach net $nets {
        track $net [expr {$first + $k * $step}] {*}$range($net)
        incr k
    }
}

foreach p $placed {
    set row [dict get $p row]
    set x0 [dict get $p x0]
    set yc [dict get $p yc]
    set polarity [dict get $row polarity]
    set bulk [dict get $row bulk]
    set wmax [dict get $p wmax]
    set half_stub [expr {$stub_width / 2.0}]

    # devices
    foreach unit [dict get $row units] {
        set name [unit_cell $unit]
        set span [expr {[dict get $unit nf] * ([dict get $unit l] + 0.29) + 0.29}]
        set centre [expr {$x0 + [dict get $unit x] + $span / 2.0}]
        box values 0 0 0 0
        getcell $name child 0 0 parent [um $centre] [um [expr {$yc - $device_dy($name)}]]
    }

    # taps at both ends, tied to the row's bulk net
    set tap_height [expr {max($wmax - 0.12, 0.5)}]
    set tap_left [expr {$x0 - $tap_gap - 0.17}]
    set tap_right [expr {$x0 + [dict get $row width] + $tap_gap}]
    if {$polarity eq "n"} {
        set tap_contact psc
        set tap_diffusion psd
    } else {
        set tap_contact nsc
        set tap_diffusion nsd
    }
    set contacts [dict get $p contacts]
    foreach tx [list $tap_left $tap_right] {
        set y1 [expr {$yc - $tap_height / 2.0}]
        set y2 [expr {$yc + $tap_height / 2.0}]
        rect $tap_diffusion $tx [expr {$y1 - 0.12}] [expr {$tx + 0.17}] [expr {$y2 + 0.12}]
        rect li $tx [expr {$y1 - 0.08}] [expr {$tx + 0.17}] [expr {$y2 + 0.08}]
        rect $tap_contact $tx $y1 [expr {$tx + 0.17}] $y2
        box values [um $tx] [um $y1] [um [expr {$tx + 0.17}]] [um $y2]
        sky130::mcon_draw vert
        lappend contacts [list [expr {$tx + 0.085}] $bulk]
    }

    # source and drain tracks below, each stub to the first track of its net
    set tracks [dict get $p bottom_tracks]
    array unset pins
    foreach c $contacts {
        lassign $c cx net
        set ty [expr {[dict get $p first_bottom] - [lsearch -exact $tracks $net] * $track_pitch}]
        set end [expr {[dict get $p first_bottom] - [depth $net $tracks] * $track_pitch}]
        rect m1 [expr {$cx - $half_stub}] [expr {$end - 0.18}] [expr {$cx + $half_stub}] $yc
        via1 $cx $ty
        lappend pins($net) $cx
    }
    channel $tracks pins $bulk [dict get $p first_bottom] -$track_pitch

    # gate tracks above
    set tracks [dict get $p top_tracks]
    array unset pins
    foreach g [dict get $p gates] {
        lassign $g gx net pad
        set ty [expr {[dict get $p first_top] + [lsearch -exact $tracks $net] * $track_pitch}]
        set end [expr {[dict get $p first_top] + [depth $net $tracks] * $track_pitch}]
        rect m1 [expr {$gx - $half_stub}] [expr {$yc + $pad}] [expr {$gx + $half_stub}] \
            [expr {$end + 0.18}]
        via1 $gx $ty
        lappend pins($net) $gx
    }
    channel $tracks pins $bulk [dict get $p first_top] $track_pitch
}

# n-well over every p row
set well_low ""
set well_high ""
foreach p $placed {
    if {[dict get [dict get $p row] polarity] ne "p"} continue
    if {$well_low eq ""} {set well_low [dict get $p bottom]}
    set well_high [dict get $p top]
}
if {$well_low ne ""} {
    rect nwell [expr {-$well_margin}] [expr {$well_low + 0.2}] [expr {$row_span + $well_margin}] \
        [expr {$well_high - 0.2}]
}

# spines and port labels
set half [expr {$spine_width / 2.0}]
set labelled {}
foreach couple $symmetric {
    lassign $couple a b
    if {[info exists spine_low($a)] && [info exists spine_low($b)]} {
        set spine_low($a) [expr {min($spine_low($a), $spine_low($b))}]
        set spine_low($b) $spine_low($a)
        set spine_high($a) [expr {max($spine_high($a), $spine_high($b))}]
        set spine_high($b) $spine_high($a)
    }
}
foreach edge [list -0.5 [expr {$height + 0.5}]] {
    rect m2 [expr {[tcl::mathfunc::min {*}$spine_x] - 0.25}] [expr {$edge - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$spine_x] + 0.25}] [expr {$edge + 0.15}]
    foreach sx [spine_of $shield] {
        via2 $sx $edge
    }
}
foreach net $spines sx $spine_x {
    if {$net eq $shield} {
        set low -0.8
        set high [expr {$height + 0.8}]
    } else {
        set low [expr {$spine_low($net) - 0.3}]
        set high [expr {max($spine_high($net) + 0.3, $low + 1.0)}]
    }
    rect m3 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
    if {[lsearch -exact $ports $net] >= 0 && [lsearch -exact $labelled $net] < 0} {
        set ly [expr {($low + $high) / 2.0}]
        box values [um [expr {$sx - $half}]] [um [expr {$ly - 0.2}]] \
            [um [expr {$sx + $half}]] [um [expr {$ly + 0.2}]]
        label $net c m3
        port make
        lappend labelled $net
    }
}

# FLAT CELL AND GDS
select top cell
flatten $cellname
load $cellname
gds write $build/$cellname.gds
set width [expr {[tcl::mathfunc::max {*}$spine_x] - [tcl::mathfunc::min {*}$spine_x] + 0.4}]
puts "drawn $cellname: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
