drc off
snap internal

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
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

# DEVICE CELLS
# Every device is the kit's generator without its own ring, gate contacts on top only, and no
# source or drain vias. With the bottom contacts off the generator shifts the diffusion
# 0.095 um down. Its own guard ring would then sit too close to the gate ends for the
# implant rules, so each row gets one ring of ours instead.
proc device {kind w l nf} {
    set name a2_${kind}_[string map {. p} $w]_[string map {. p} $l]_$nf
    if {[info exists ::drawn($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    sg13g2::sg13_hv_${kind}mos_draw [dict merge [sg13g2::sg13_hv_${kind}mos_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates 0 topc 1 botc 0 viagate 100 viasrc 0 viadrn 0 doports 0]]
    set ::drawn($name) 1
    load a2_cmp -silent
    return $name
}

# Tap ring of the given inner box, 0.36 um of diffusion with a contact row on each side
proc ring {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "p" ? "hvnsubdiff" : "hvpsubdiff"}]
    set x2 [expr {$x0 - 0.36}]
    set y2 [expr {$y0 - 0.36}]
    set x3 [expr {$x1 + 0.36}]
    set y3 [expr {$y1 + 0.36}]
    rect $diff $x2 $y2 $x3 $y0
    rect $diff $x2 $y1 $x3 $y3
    rect $diff $x2 $y0 $x0 $y1
    rect $diff $x1 $y0 $x3 $y1
    # Metal1 over each contact row reaches 0.06 um past its ends, for the endcap rule on the last cut.
    set contact ${diff}cont
    foreach {a0 b0 a1 b1} [list [expr {$x0 + 0.3}] [expr {$y2 + 0.1}] [expr {$x1 - 0.3}] [expr {$y0 - 0.1}] \
                                [expr {$x0 + 0.3}] [expr {$y1 + 0.1}] [expr {$x1 - 0.3}] [expr {$y3 - 0.1}] \
                                [expr {$x2 + 0.1}] [expr {$y0 + 0.3}] [expr {$x0 - 0.1}] [expr {$y1 - 0.3}] \
                                [expr {$x1 + 0.1}] [expr {$y0 + 0.3}] [expr {$x3 - 0.1}] [expr {$y1 - 0.3}]] {
        rect m1 [expr {$a0 - 0.06}] [expr {$b0 - 0.06}] [expr {$a1 + 0.06}] [expr {$b1 + 0.06}]
        rect $contact $a0 $b0 $a1 $b1
    }
    if {$kind eq "p"} { rect nwell [expr {$x2 - 0.69}] [expr {$y2 - 0.69}] [expr {$x3 + 0.69}] [expr {$y3 + 0.69}] }
}

# ROWS
# An entry is: kind w l nf, the net of every source/drain strip west to east, the gate of every
# finger (- for a dummy, whose gate joins its outer strip on Metal1), and the ring's net.
# Strips drop on Metal2 to Metal3 buses under the row, gates rise to buses over it, and every
# bus runs west to its net's Metal4 track in the channel.
set gap 1.2                 ;# diffusion to diffusion within a row
set bus_pitch 0.8
set bus_width 0.24
set ring_side 0.8           ;# diffusion to ring, sideways
set ring_below 0.9          ;# diffusion to ring, under the gate ends
set ring_above 1.1          ;# diffusion to ring, over the gate contacts

set mirror_units {7 5 7 B 7 B 7 5 7}
set mirror_strips {VDDA VDDA}
set mirror_gates {-}
foreach unit $mirror_units {
    lappend mirror_strips [dict get {7 OUT 5 TAIL B IB} $unit] VDDA
    lappend mirror_gates IB IB
}
lappend mirror_strips VDDA
lappend mirror_gates -

set rows [list \
    [list [list p 2 2 20 $mirror_strips $mirror_gates VDDA]] \
    [list {p 2 1 6 {TAIL TAIL MIR TAIL X TAIL TAIL} {- INN INN INP INP -} TAIL}] \
    [list {p 2 1 6 {TAIL TAIL X TAIL MIR TAIL TAIL} {- INP INP INN INN -} TAIL}] \
    [list {p 1.6 0.4 1 {VDDA VDDA} {-} VDDA} \
          {p 1.6 0.4 1 {OUT INN} {HOLD_B} VDDA} \
          {p 1.6 0.4 1 {INP VCM} {HOLD_B} VDDA} \
          {p 1.6 0.4 1 {VDDA VDDA} {-} VDDA} \
          {p 2 0.4 1 {MILLER OUT} {CC_B} VDDA} \
          {p 1 0.4 1 {X OUT} {CLAMP_B} VDDA}] \
    [list {n 1 0.45 1 {VSS VSS} {-} VSS} \
          {n 1 0.45 1 {OUT INN} {HOLD} VSS} \
          {n 1 0.45 1 {INP VCM} {HOLD} VSS} \
          {n 1 0.45 1 {VSS VSS} {-} VSS} \
          {n 1 0.45 1 {MILLER OUT} {CC} VSS} \
          {n 1 0.45 1 {X OUT} {CLAMP} VSS}] \
    [list {n 0.5 2 10 {VSS VSS MIR VSS X VSS X VSS MIR VSS VSS} {- MIR MIR MIR MIR MIR MIR MIR MIR -} VSS} \
          {n 5 0.5 4 {VSS OUT VSS OUT VSS} {X X X X} VSS}] \
]
set row_space {0 3.0 1.5 3.0 3.0 1.5}    ;# clearance above each row's gate buses

# Bus order away from the devices. Wherever the held nodes run, they run as a pair between two
# VSS shields (SHIELD_A, SHIELD_B), cut to one length, so each sees the same rail on one side
# and the other held node on the other.
set strip_order {SHIELD_A INN INP SHIELD_B VCM O1 MIR TAIL IB MILLER X VSS VDDA OUT}
set gate_order {SHIELD_A INN INP SHIELD_B IB MIR X HOLD HOLD_B CC CC_B CLAMP CLAMP_B}
set held {INN INP}
set shields {SHIELD_A SHIELD_B}

# Channel tracks from the rows westwards. A bus crosses every track between its row and its
# own track, so the held nodes take the outermost two, which only the shields cross. INP has
# the VSS track beside it and INN the shield track, which is VSS too.
set tracks {OUT CLAMP_B CLAMP CC_B CC HOLD_B HOLD X MILLER VDDA MIR TAIL IB O1 VCM VSS INP INN SHIELD}
set track_pitch 0.8

load a2_cmp -silent
box values 0 0 0 0

set y 0.0
set bus_rows {}
set wells {}
foreach row $rows space $row_space {
    # Gate and strip buses of this row
    set gate_nets {}
    set strip_nets {}
    set top 0.0
    set bottom 0.0
    set ring_net {}
    foreach entry $row {
        lassign $entry kind w l nf strips gates ring_net
        set top [expr {max($top, $w / 2.0 - 0.095)}]
        set bottom [expr {min($bottom, -$w / 2.0 - 0.095)}]
        foreach net $gates { if {$net ne "-" && $net ni $gate_nets} { lappend gate_nets $net } }
        foreach net $strips { if {$net ni $strip_nets} { lappend strip_nets $net } }
    }
    if {"INN" in $gate_nets} { lappend gate_nets {*}$shields }
    if {"INN" in $strip_nets} { lappend strip_nets {*}$shields }
    set gate_nets [lmap net $gate_order { expr {$net in $gate_nets ? $net : [continue]} }]
    set strip_nets [lmap net $strip_order { expr {$net in $strip_nets ? $net : [continue]} }]
    if {$ring_net ni $strip_nets} { error "row without a strip on its ring's net $ring_net" }
    set well [expr {$kind eq "p" ? 0.69 : 0.0}]
    set above [expr {$top + $ring_above + 0.36 + $well}]
    set below [expr {-$bottom + $ring_below + 0.36 + $well}]
    set gate_top [expr {$y - $space}]
    set row_y [expr {$gate_top - ([llength $gate_nets] - 1) * $bus_pitch - 0.5 - $above}]
    set gate_bus {}
    set index 0
    foreach net [lreverse $gate_nets] {
        dict set gate_bus $net [expr {$gate_top - $index * $bus_pitch}]
        incr index
    }
    set strip_bus {}
    set index 0
    foreach net $strip_nets {
        dict set strip_bus $net [expr {$row_y - $below - 0.5 - $index * $bus_pitch}]
        incr index
    }
    set y [expr {$row_y - $below - 0.5 - ([llength $strip_nets] - 1) * $bus_pitch}]
    set ring_y [expr {$row_y + $bottom - $ring_below - 0.18}]

    # Place west to east
    set x 0.0
    set reach {}
    set reach_gate {}
    set first 1
    set hold_east {}
    set after_sb 0
    foreach entry $row {
        lassign $entry kind w l nf strips gates ring
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.17}]
        set cell [device $kind $w $l $nf]
        if {!$first} { set x [expr {$x + $gap}] }
        set x [expr {$x + $half}]
        set first 0
        place $cell $x $row_y
        set via_y [expr {$row_y - $w / 2.0 - 0.095 + 0.215}]
        set strip_top [expr {$row_y + $w / 2.0 - 0.095}]
        set pad_y [expr {$strip_top + 0.22}]

        # Strips
        # Sf and Sb drop their held strip 0.35 um towards the pair's axis and their outer strip
        # (OUT, VCM) 0.77 um away from it, which keeps OUT's riser off INN's.
        set side [expr {"INN" in $strips ? 1 : ("INP" in $strips ? -1 : 0)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set bus [dict get $strip_bus $net]
            set dx [expr {$side * ($net in $held ? 0.35 : -0.77)}]
            square via1 $sx $via_y 0.2
            if {$dx != 0} {
                rect m2 [expr {min($sx, $sx + $dx) - 0.13}] [expr {$via_y - 0.145}] [expr {max($sx, $sx + $dx) + 0.13}] [expr {$via_y + 0.145}]
                set sx [expr {$sx + $dx}]
            }
            rect m2 [expr {$sx - 0.13}] [expr {$via_y + 0.145}] [expr {$sx + 0.13}] [expr {$bus - 0.145}]
            square via2 $sx $bus 0.2
            dict lappend reach $net $sx
            if {$net eq $ring} {
                rect m1 [expr {$sx - 0.13}] [expr {$ring_y - 0.145}] [expr {$sx + 0.13}] [expr {$ring_y + 0.145}]
                square via1 $sx $ring_y 0.2
            }
        }

        # A VSS riser under Sf's and Sb's gate, between the held strip's riser and the outer one
        if {$side != 0} {
            set shield_y [dict get $strip_bus SHIELD_A]
            rect m2 [expr {$x - 0.13}] [expr {$via_y - 0.395}] [expr {$x + 0.13}] [expr {$shield_y - 0.145}]
            square via2 $x $shield_y 0.2
        }

        # Gates: one Metal2 bar a run of equal gates, rising from its middle finger
        set run {}
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k < $nf ? [lindex $gates $k] : ""}]
            if {[llength $run] && $net ne [lindex $run 0]} {
                lassign $run gate from
                set x0 [expr {$x + ($from + 0.5 - $nf / 2.0) * $pitch}]
                set x1 [expr {$x + ($k - 0.5 - $nf / 2.0) * $pitch}]
                set pad [expr {($l - 0.22) / 2.0}]
                if {$gate eq "-"} {
                    # Dummy: gate pad to the outer strip
                    set outer [expr {$from == 0 ? $x - $nf * $pitch / 2.0 - 0.13 : $x + $nf * $pitch / 2.0 + 0.13}]
                    rect m1 $outer [expr {$strip_top - 0.2}] $x0 [expr {$strip_top + 0.325}]
                    rect m2 [expr {$x0 - max($pad, 0.3)}] [expr {$pad_y - 0.145}] [expr {$x0 + max($pad, 0.3)}] [expr {$pad_y + 0.145}]
                } else {
                    rect m2 [expr {$x0 - $pad}] [expr {$pad_y - 0.145}] [expr {$x1 + $pad}] [expr {$pad_y + 0.145}]
                    set middle [expr {$x + (($from + $k) / 2 + 0.5 - $nf / 2.0) * $pitch}]
                    set bus [dict get $gate_bus $gate]
                    rect m2 [expr {$middle - 0.13}] $pad_y [expr {$middle + 0.13}] [expr {$bus + 0.145}]
                    square via2 $middle $bus 0.2
                    dict lappend reach_gate $gate $middle
                }
                set run {}
            }
            if {$k < $nf && ![llength $run]} { set run [list $net $k] }
        }
        set x [expr {$x + $half}]
        if {$after_sb} { set hold_east [expr {$x + 0.13}]; set after_sb 0 }
        if {"INP" in $strips} { set after_sb 1 }
    }

    # Every bus of a switch row runs east over the dummy beyond Sb, so the buses cover Sf and
    # Sb alike.
    if {$hold_east ne ""} {
        foreach name {reach reach_gate} {
            dict for {net xs} [set $name] { dict lappend $name $net $hold_east }
        }
    }
    ring $kind [expr {-$ring_side}] [expr {$row_y + $bottom - $ring_below}] \
        [expr {$x + $ring_side}] [expr {$row_y + $top + $ring_above}]
    lappend wells [list [expr {-$ring_side - 0.36 - 0.69}] [expr {$x + $ring_side + 0.36 + 0.69}] \
        [expr {$row_y + $above}] [expr {$row_y - $below}]]
    lappend bus_rows [list $reach_gate $gate_bus] [list $reach $strip_bus]
}
set rows_bottom $y

# WELLS
# The pair's two rows share one n-well, its body (TAIL).
foreach {first last} {1 2} {
    lassign [lindex $wells $first] x0 x1 y1
    lassign [lindex $wells $last] - - - y0
    rect nwell $x0 $y0 $x1 $y1
}

# CAPACITORS
# Ca and Cb sit side by side and mirrored, Cc to the west. Top plates leave north on
# TopMetal1 to buses that run west, bottom plates south on Metal5. Cc leaves at its west edge,
# so X crosses the held nodes' buses once, and each of them alike.
set plate_margin 0.6
# Cc's plates would couple across to Ca's, so a VSS guard on TopMetal1 and Metal5 stands
# between them and a copy of it stands east of Cb.
set caps {
    XCC 20 X MILLER
    XCA 25.8 INN O1
    XCB 25.8 INP VCM
}
set guard_gap 5.0           ;# plate to plate across a guard
set top_order {SHIELD_A INN INP SHIELD_B X}
set bottom_order {SHIELD_C MILLER O1 VCM}
set cap_top [expr {$rows_bottom - 0.5 - [llength $top_order] * $bus_pitch - 3.0}]
set x 0.0
set cap_bus {}
set guards {}
foreach {name size top bottom} $caps {
    set plate [expr {$size / 2.0 + $plate_margin}]
    set cx [expr {$x + $plate}]
    set cy [expr {$cap_top - $plate}]
    if {![info exists ::drawn($size)]} {
        load a2_mim_[string map {. p} $size] -silent
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
        set ::drawn($size) 1
        load a2_cmp -silent
    }
    place a2_mim_[string map {. p} $size] $cx $cy
    square m6 $cx $cy [expr {2 * $plate}]
    dict set cap_centre $name [list $cx $cy $plate $top $bottom]
    set x [expr {$cx + $plate + ($name eq "XCA" ? 2.0 : $guard_gap)}]
    if {$name ne "XCA"} { lappend guards [expr {$cx + $plate + $guard_gap / 2.0}] }
}

# The two hold capacitors leave at mirrored places about their common axis.
set axis [expr {([lindex [dict get $cap_centre XCA] 0] + [lindex [dict get $cap_centre XCB] 0]) / 2.0}]
set top_bus_y {}
set bottom_bus_y {}
set index 0
foreach net $top_order {
    dict set top_bus_y $net [expr {$cap_top + 1.3 + $index * $bus_pitch}]
    incr index
}
set cap_bottom [expr {$cap_top - 2 * (25.8 / 2.0 + $plate_margin)}]
set index 0
foreach net $bottom_order {
    dict set bottom_bus_y $net [expr {$cap_bottom - 1.3 - $index * $bus_pitch}]
    incr index
}
set cap_reach {}
dict for {name place} $cap_centre {
    lassign $place cx cy plate top bottom
    set offset [expr {$name eq "XCC" ? 1.5 - $plate : ($cx < $axis ? 4.0 : -4.0)}]
    set tx [expr {$cx + $offset}]
    set ty [dict get $top_bus_y $top]
    rect m6 [expr {$tx - 1.0}] $cy [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    square via5 $tx $ty 0.62
    square m5 $tx $ty 0.82
    square via4 $tx $ty 0.2
    square m4 $tx $ty 0.4
    square via3 $tx $ty 0.2
    dict lappend cap_reach $top $tx
    set by [dict get $bottom_bus_y $bottom]
    rect m5 [expr {$tx - 0.5}] [expr {$cy - $plate + 0.5}] [expr {$tx + 0.5}] [expr {$by - 0.41}]
    square m5 $tx $by 0.82
    square via4 $tx $by 0.2
    square m4 $tx $by 0.4
    square via3 $tx $by 0.2
    dict lappend cap_reach $bottom $tx
}

# Guards from the bottom of the plates up to the first shield, on TopMetal1 over Metal5
set guard_y [dict get $top_bus_y SHIELD_A]
foreach gx $guards {
    rect m6 [expr {$gx - 0.82}] $cap_bottom [expr {$gx + 0.82}] [expr {$guard_y + 1.0}]
    rect m5 [expr {$gx - 0.5}] $cap_bottom [expr {$gx + 0.5}] $guard_y
    square via5 $gx $guard_y 0.62
    square m5 $gx $guard_y 0.82
    square via4 $gx $guard_y 0.2
    square m4 $gx $guard_y 0.4
    square via3 $gx $guard_y 0.2
    dict lappend cap_reach SHIELD_A $gx
}
dict lappend cap_reach SHIELD_C [lindex $guards end]
lappend bus_rows [list [dict filter $cap_reach key {*}$top_order] $top_bus_y]
lappend bus_rows [list [dict filter $cap_reach key {*}$bottom_order] $bottom_bus_y]

# CHANNEL
set channel [expr {-$ring_side - 0.36 - 0.69 - 1.5}]
set track_x {}
set index 0
foreach net $tracks {
    dict set track_x $net [expr {$channel - $index * $track_pitch}]
    incr index
}
# The held buses of a band are cut to one length, both reaching the INN track at the west, and
# the band's shields run 0.6 um past them. The first shield of the MIM band also ties the
# shield track to the VSS track.
set track_span {}
foreach bus_row $bus_rows {
    lassign $bus_row reach bus_y
    if {[dict exists $reach INN]} {
        set east [tcl::mathfunc::max {*}[dict get $reach INN] {*}[dict get $reach INP]]
        foreach net $held { dict lappend reach $net $east }
        foreach net $shields { if {[dict exists $bus_y $net]} { dict lappend reach $net [expr {$east + 0.6}] } }
    }
    dict for {net xs} $reach {
        set y [dict get $bus_y $net]
        set track [expr {[string match SHIELD_* $net] ? "SHIELD" : $net}]
        set tx [dict get $track_x $track]
        set west [expr {$net eq "INP" ? [dict get $track_x INN] : $tx}]
        rect m3 [expr {$west - 0.15}] [expr {$y - $bus_width / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $bus_width / 2.0}]
        square via3 $tx $y 0.2
        dict lappend track_span $track $y
    }
}
set tie_y [dict get $top_bus_y SHIELD_A]
square via3 [dict get $track_x VSS] $tie_y 0.2
dict lappend track_span VSS $tie_y
set north 0.0
dict for {net ys} $track_span {
    set tx [dict get $track_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    rect m4 [expr {$tx - 0.13}] $y0 [expr {$tx + 0.13}] [expr {$north + 0.5}]
}

# PORTS
# Every track reaches the north edge, where its label sits.
foreach net $tracks {
    set tx [dict get $track_x $net]
    box values [um [expr {$tx - 0.13}]] [um $north] [um [expr {$tx + 0.13}]] [um [expr {$north + 0.5}]]
    if {$net eq "SHIELD"} { continue }
    label $net c m4
    if {$net ni {INN INP X MILLER TAIL MIR}} { port make }
}

select top cell
gds write a2_cmp.gds
quit -noprompt
