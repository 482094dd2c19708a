drc off
snap internal

# GRID
# One character a core site, north row first: F is CF, 1 to 7 the Cz elements, 0 the half element.
# Sites pair by point symmetry about the centre, so every element but 0 and 1 has its centroid on it.
set pattern {
    7FF67F56FF7F7FF7
    6F77F747FF6FF7FF
    FF5F4FFFFFFFF665
    7653FF7F767537F7
    FF7FF7F6FFFF647F
    7FF67FF7F6575F67
    FF7F5F767F7FF64F
    FF6F7F7027FFF7FF
    FF7FFF7217F7F6FF
    F46FF7F767F5F7FF
    76F5756F7FF76FF7
    F746FFFF6F7FF7FF
    7F735767F7FF3567
    566FFFFFFFF4F5FF
    FF7FF6FF747F77F6
    7FF7F7FF65F76FF7
}
set pitch 5.88          ;# 5.28 um Metal5 plate and a 0.6 um gap
set sites 18            ;# 16 x 16 core and one ring of dummies
set nets {F 7 6 5 0 4 3 2 1}   ;# track order in a column; the half element's sits in the middle
set bottom_net {F fbot 7 zbot7 6 zbot6 5 zbot5 4 zbot4 3 zbot3 2 zbot2 1 zbot1 0 zbot0}

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# Vertical Metal2 from (x, y0) to y1 with a Via2 on the Metal3 line at y1.
proc drop {x y0 y1} {
    if {$y1 > $y0} { rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y1 + 0.15}] } \
    else { rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] $y0 }
    square via2 $x $y1 0.2
}

# UNIT CELLS
box values 0 0 0 0
load cz_unit -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 4.08 l 4.08 doports 0}]

# The half element keeps the generator's plate margin, and TopVia1 covers 77% of its MIM (the
# least that still carries TopVia2), to trim its fringe to its own bottom plate.
load cz_half -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2.89 l 2.89 doports 0 ccov 77}]

# SWITCH CELLS
# Sources leave on the left (right when flipped) and drains on the other side, on Metal2 risers
# outside the fingers. The generator's gate contacts stay at both ends of the fingers, because
# with one end only it draws the guard ring inside the thick-oxide pSD rules.
proc switch_cell {kind w nf {flip 0} {cover 100}} {
    set name sw_${kind}_[string map {. p} $w]_${nf}_${flip}_$cover
    if {[info exists ::pins($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    set length [expr {$kind eq "n" ? 0.45 : 0.4}]
    sg13g2::sg13_hv_${kind}mos_draw [dict merge [sg13g2::sg13_hv_${kind}mos_defaults] \
        [list w $w l $length nf $nf doports 0 guard 1 conn_gates [expr {$nf > 1}] \
             gate_to_diffcont 0.25 gate_to_polycont 0.33 \
             diffcov $cover viasrc $cover viadrn $cover full_metal [expr {$cover == 100}]]]
    select top cell
    lassign [box values] x0 y0 x1 y1

    set finger [expr {$length + 0.5}]
    set side [expr {$flip ? -1 : 1}]
    set gate_y [expr {-$w / 2.0 - 0.33}]
    if {$nf == 1} {
        # Single finger: widen both contacts outwards on Metal1 and Metal2 (minimum areas) and
        # run the Metal2 out to the risers. The top gate pad gets a stub, away from the drain, for its area.
        set reach [expr {$side * ($finger / 2.0 + 0.8)}]
        foreach contact [list [expr {-$finger / 2.0}] [expr {$finger / 2.0}]] {
            set out [expr {$contact > 0 ? 1 : -1}]
            rect m1 [expr {min($contact, $contact + 0.22 * $out)}] -0.15 [expr {max($contact, $contact + 0.22 * $out)}] 0.15
            set end [expr {$contact + ($finger / 2.0 + 0.8 - abs($contact)) * $out}]
            rect m2 [expr {min($contact, $end) - 0.1}] -0.145 [expr {max($contact, $end) + 0.1}] 0.145
        }
        rect m2 [expr {min(0, -0.7 * $side)}] [expr {-$gate_y - 0.1}] [expr {max(0, -0.7 * $side)}] [expr {-$gate_y + 0.1}]
        set source_y 0.0
        set drain_y 0.0
    } else {
        # Several fingers: a Metal3 strap a terminal across the fingers' Metal2 stubs.
        set reach [expr {$side * ($nf * $finger / 2.0 + 0.6)}]
        set sources [list [expr {-$reach}]]
        set drains [list $reach]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$side * ($k - $nf / 2.0) * $finger}]
            if {$k % 2} { lappend drains $x } else { lappend sources $x }
        }
        set source_y -0.25
        set drain_y 0.25
        foreach xs [list $sources $drains] y [list $source_y $drain_y] {
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
            foreach x $xs { square via2 $x $y 0.2 }
        }
        rect m2 [expr {-$reach - 0.1}] [expr {$source_y - 0.15}] [expr {-$reach + 0.1}] [expr {$source_y + 0.15}]
        rect m2 [expr {$reach - 0.1}] [expr {$drain_y - 0.15}] [expr {$reach + 0.1}] [expr {$drain_y + 0.15}]
    }

    # BODY TAP
    # Via1 on the guard ring's bottom corner, on the drain side, for the body line. With partial
    # contacts the generator leaves the ring's corners open, so the via moves along the side.
    set ring [expr {$kind eq "n" ? 0.38 : 0.69}]
    if {$cover == 100} {
        set ring_x [expr {$side * ($x1 - $ring - 0.15)}]
        set ring_y [expr {$y0 + $ring + 0.16}]
    } else {
        set ring_x [expr {$side * 0.56}]
        set ring_y [expr {$y0 + $ring + 0.08}]
    }
    set pad [expr {$cover == 100 ? 0.15 : 0.11}]
    rect m1 [expr {$ring_x - $pad}] [expr {$ring_y - 0.16}] [expr {$ring_x + $pad}] [expr {$ring_y + 0.16}]
    square via1 $ring_x $ring_y 0.2

    set ::pins($name) [dict create source_x [expr {-$reach}] source_y $source_y \
        drain_x $reach drain_y $drain_y gate_y $gate_y \
        ring_x $ring_x ring_y $ring_y left $x0 right $x1 top $y1 bottom $y0]
    return $name
}

# SWITCH LIST
# kind, width of the finger, fingers, flipped, contact coverage (%), then drain, source, gate, body
set switches {}
for {set bit 0} {$bit < 8} {incr bit} {
    set units [expr {$bit == 0 ? 0 : 1 << ($bit - 1)}]
    set width [format %g [expr {max(0.3, $units / 32.0)}]]
    set wide [format %g [expr {3 * $width}]]
    lappend switches [list n $width 1 0 100 zbot$bit VSS ZS$bit VSS] \
                     [list n $width 1 0 100 zbot$bit VREF ZR$bit VSS] \
                     [list p $wide 1 0 100 zbot$bit VREF ZR${bit}_B VDDA]
}
lappend switches {n 1 2 0 100 fbot VCM FC VSS} {p 3 2 0 100 fbot VCM FC_B VDDA} \
                 {n 1 4 0 100 fbot O1 FO VSS} {p 3 4 0 100 fbot O1 FO_B VDDA}

# Szf is drawn as one finger a device, with contacts over 30% of the finger only, because the
# Metal1 and Metal2 along the contacts carry most of its gate coupling to SN and ZFT. The
# source and drain are silicided, so the shorter contacts add only tens of ohms.
set top_switch {{p 9 1 1 30 zft SN ZF_B VDDA} {n 3 1 0 30 zft SN ZF VSS}}
foreach entry [concat $switches $top_switch] {
    switch_cell {*}[lrange $entry 0 4]
}

# TOP CELL
load zf_array -silent
box values 0 0 0 0

# Bus rows south of the array, for the bottom plates and then for the sources under the switches
set far [expr {($sites - 1) * $pitch}]
set band 3.0                                    ;# the dummy ring's Metal5 reaches this far out
set rows [lmap row [split [string trim $pattern] \n] {string trim $row}]
set bus_y {}
foreach net $nets index {0 1 2 3 4 5 6 7 8} { dict set bus_y [dict get $bottom_net $net] [expr {-7.0 - 0.8 * $index}] }
set source_y [dict create VREF -24.5 VCM -25.3 O1 -26.1 VSS -26.9 VDDA -27.7]
set zft_y -10.2
set row_y -19.0
set south -29.0

# PLACEMENT
set count {}
set column_top {}
for {set j 0} {$j < $sites} {incr j} {
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$i == 0 || $j == 0 || $i == $sites - 1 || $j == $sites - 1} {
            place cz_unit $x $y
            continue
        }
        set net [string index [lindex $rows [expr {$sites - 2 - $j}]] [expr {$i - 1}]]
        dict incr count $net
        place [expr {$net eq "0" ? "cz_half" : "cz_unit"}] $x $y
        # Via4 in the plate's margin, above and below the MIM, onto the element's own track.
        set track [expr {$x - 2.2 + 0.55 * [lsearch $nets $net]}]
        set margin [expr {$net eq "0" ? 1.745 : 2.34}]
        square via4 $track [expr {$y - $margin}] 0.2
        square via4 $track [expr {$y + $margin}] 0.2
        dict set column_top $i $net $y
    }
}
foreach {net units} {F 128 7 64 6 32 5 16 4 8 3 4 2 2 1 1 0 1} {
    if {[dict get $count $net] != $units} { error "pattern holds [dict get $count $net] sites of $net" }
}

# BOTTOM-PLATE TRACKS
# One Metal4 track a net in each column, from the net's last unit down to its bus row.
set bus_west {}
dict for {i tops} $column_top {
    dict for {net top} $tops {
        set x [expr {$i * $pitch - 2.2 + 0.55 * [lsearch $nets $net]}]
        set y [dict get $bus_y [dict get $bottom_net $net]]
        rect m4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$top + 2.49}]
        square via3 $x $y 0.2
        lappend bus_west $x
    }
}

# TOP PLATES
# TopVia2 on every unit and TopMetal2 strips along the core rows and up two core columns. A
# TopMetal1 strip between units would lie over the Metal5 plates' margins and add about 0.13 fF
# a unit to the bottom plates, the same for a half unit as for a whole one.
for {set j 1} {$j < $sites - 1} {incr j} {
    set y [expr {$j * $pitch}]
    rect m7 [expr {$pitch - 1.0}] [expr {$y - 1.0}] [expr {$far - $pitch + 1.0}] [expr {$y + 1.0}]
    for {set i 1} {$i < $sites - 1} {incr i} { square via6 [expr {$i * $pitch}] $y 1.9 }
}
foreach i [list 1 [expr {$sites - 2}]] {
    set x [expr {$i * $pitch}]
    rect m7 [expr {$x - 1.0}] $pitch [expr {$x + 1.0}] [expr {$far - $pitch}]
}

# DUMMY RING
# Every dummy has both plates on VSS: one Metal5 band under the ring, one TopMetal1 ring over it,
# and TopVia1 between them at the four corners.
set out [expr {2.64 + $band}]
rect m5 -$out -$out [expr {$far + $out}] 2.64
rect m5 -$out [expr {$far - 2.64}] [expr {$far + $out}] [expr {$far + $out}]
rect m5 -$out -$out 2.64 [expr {$far + $out}]
rect m5 [expr {$far - 2.64}] -$out [expr {$far + $out}] [expr {$far + $out}]
foreach y [list 0 $far] {
    rect m6 [expr {-$out + 0.74}] [expr {$y - 0.82}] [expr {$far + $out - 0.74}] [expr {$y + 0.82}]
    square via5 [expr {-$out + 1.44}] $y 0.62
    square via5 [expr {$far + $out - 1.44}] $y 0.62
}
foreach x [list 0 $far] {
    rect m6 [expr {$x - 0.82}] 0 [expr {$x + 0.82}] $far
}

# SWITCH ROW
set x -2.0
set placed {}
foreach entry [concat $switches {gap} $top_switch] {
    if {$entry eq "gap"} {
        set x [expr {$x + 4.0}]
        continue
    }
    set cell [switch_cell {*}[lrange $entry 0 4]]
    set x [expr {$x - [dict get $::pins($cell) left]}]
    place $cell $x $row_y
    lappend placed [list $cell $x {*}[lrange $entry 5 end]]
    set x [expr {$x + [dict get $::pins($cell) right] + 1.0}]
}
set east_edge [expr {$x + 1.0}]

# SWITCH WIRING
# Drains rise to their bus rows, sources and bodies drop to theirs, and gates run to the south
# edge. SN leaves Szf east on Metal3, away from every gate line.
set line_west {}
set zft_x {}
set sn_x {}
foreach entry $placed {
    lassign $entry cell x drain source gate body
    set pin $::pins($cell)
    set drain_x [expr {$x + [dict get $pin drain_x]}]
    set drain_y [expr {$row_y + [dict get $pin drain_y]}]
    set source_x [expr {$x + [dict get $pin source_x]}]
    set source_y_here [expr {$row_y + [dict get $pin source_y]}]
    set ring_x [expr {$x + [dict get $pin ring_x]}]
    set ring_y [expr {$row_y + [dict get $pin ring_y]}]
    if {$drain eq "zft"} {
        drop $drain_x [expr {$drain_y - 0.15}] $zft_y
        lappend zft_x $drain_x
    } else {
        drop $drain_x [expr {$drain_y - 0.15}] [dict get $bus_y $drain]
        lappend bus_west $drain_x
    }
    if {$source eq "SN"} {
        square via2 $source_x $source_y_here 0.2
        lappend sn_x $source_x
    } else {
        drop $source_x [expr {$source_y_here + 0.15}] [dict get $source_y $source]
        dict lappend line_west $source $source_x
    }
    drop $ring_x [expr {$ring_y + 0.15}] [dict get $source_y $body]
    dict lappend line_west $body $ring_x
    set gate_y [expr {$row_y + [dict get $pin gate_y]}]
    rect m2 [expr {$x - 0.1}] $south [expr {$x + 0.1}] $gate_y
    pin $gate m2 [expr {$x - 0.1}] $south [expr {$x + 0.1}] [expr {$south + 0.4}]
}
set sn_west [expr {[tcl::mathfunc::min {*}$sn_x] - 0.15}]
rect m3 $sn_west [expr {$row_y - 0.2}] $east_edge [expr {$row_y + 0.2}]
pin SN m3 [expr {$east_edge - 0.4}] [expr {$row_y - 0.2}] $east_edge [expr {$row_y + 0.2}]

# BUS ROWS
set west [expr {[tcl::mathfunc::min {*}$bus_west] - 0.3}]
set east [expr {[tcl::mathfunc::max {*}$bus_west] + 0.3}]
dict for {net y} $bus_y {
    rect m3 $west [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}
set vss_x [expr {-$out + 1.0}]
dict lappend line_west VSS $vss_x
dict for {net xs} $line_west {
    set y [dict get $source_y $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    pin $net m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}]
}

# The dummy ring reaches VSS through one Metal4 riser at the west.
rect m4 [expr {$vss_x - 0.2}] [expr {[dict get $source_y VSS] - 0.2}] [expr {$vss_x + 0.2}] [expr {-$out + 1.2}]
square via4 $vss_x [expr {-$out + 0.8}] 0.2
square via3 $vss_x [dict get $source_y VSS] 0.2

# ZFT TO SZF
# The first core row's strip runs on east over the VSS ring and comes down east of every bus
# row onto Szf.
set zft_west [expr {[tcl::mathfunc::min {*}$zft_x] - 0.3}]
set zft_east [expr {[tcl::mathfunc::max {*}$zft_x] + 0.3}]
rect m3 $zft_west [expr {$zft_y - 0.2}] $zft_east [expr {$zft_y + 0.2}]
set stack_x [expr {($zft_west + $zft_east) / 2.0}]
rect m7 [expr {$far - $pitch}] [expr {$pitch - 1.0}] [expr {$stack_x + 1.0}] [expr {$pitch + 1.0}]
rect m7 [expr {$stack_x - 1.0}] [expr {$zft_y - 1.0}] [expr {$stack_x + 1.0}] [expr {$pitch + 1.0}]
square m4 $stack_x $zft_y 0.5
square via3 $stack_x $zft_y 0.2
square m5 $stack_x $zft_y 1.0
square via4 $stack_x $zft_y 0.2
square m6 $stack_x $zft_y 2.0
square via5 $stack_x $zft_y 0.62
square via6 $stack_x $zft_y 1.9

# OUTPUT
select top cell
gds write zf_array.gds
quit -noprompt
