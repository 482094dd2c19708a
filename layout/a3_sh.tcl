drc off
snap internal

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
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

proc bounds {} {
    select top cell
    return [box values]
}

# MOS UNITS
# The switch cell of zf_array: source and drain leave on Metal2 at -reach and +reach, the gate
# from its bottom bar at x = 0. Several fingers get a Metal3 strap a terminal.
proc mos_cell {kind w l nf} {
    set name mos_${kind}_[string map {. p} $w]_[string map {. p} $l]_$nf
    if {[info exists ::pins($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    # A gate bar longer than 1 um needs 0.22 um of Metal1 to the ring (M1.e), so the ring
    # moves out by 0.05 um from gates of 1 um and longer.
    set ring_space [expr {$l >= 1 ? [dict get $sg13g2::ruleset diff_gate_space] + 0.05 : [dict get $sg13g2::ruleset diff_gate_space]}]
    sg13g2::sg13_hv_${kind}mos_draw [dict merge [sg13g2::sg13_hv_${kind}mos_defaults] \
        [list w $w l $l nf $nf doports 0 guard 1 conn_gates [expr {$nf > 1}] \
             gate_to_diffcont 0.25 gate_to_polycont 0.33 diff_gate_space $ring_space]]
    lassign [bounds] x0 y0 x1 y1

    set finger [expr {$l + 0.5}]
    if {$nf == 1} {
        set reach [expr {$finger / 2.0 + 0.8}]
        foreach contact [list [expr {-$finger / 2.0}] [expr {$finger / 2.0}]] {
            set out [expr {$contact > 0 ? 1 : -1}]
            rect m1 $contact -0.15 [expr {$contact + 0.22 * $out}] 0.15
            rect m2 [expr {$contact - 0.1 * $out}] -0.145 [expr {$reach * $out + 0.1 * $out}] 0.145
        }
        set gate_top [expr {$w / 2.0 + 0.33}]
        rect m2 0 [expr {$gate_top - 0.1}] -0.7 [expr {$gate_top + 0.1}]
        set source_y 0.0
        set drain_y 0.0
    } else {
        set reach [expr {$nf * $finger / 2.0 + 0.6}]
        set sources [list [expr {-$reach}]]
        set drains [list $reach]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {($k - $nf / 2.0) * $finger}]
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
    set ::pins($name) [dict create left $x0 right $x1 bottom $y0 top $y1 \
        ring [expr {$kind eq "n" ? 0.38 : 0.69}] \
        taps [list [list [expr {-$reach}] $source_y] [list 0 [expr {-$w / 2.0 - 0.33}]] [list $reach $drain_y]]]
    return $name
}

# RPPD UNITS
# bar 0 keeps the contact heads inside CntB.h1. The top head's line comes down at +0.8 um,
# so both ends leave the unit below it.
proc rppd_cell {l well} {
    set name rppd_[string map {. p} $l]_$well
    if {[info exists ::pins($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $l bar 0 n_guard $well doports 0]]
    lassign [bounds] x0 y0 x1 y1
    set head [expr {$l / 2.0 + 0.24}]
    set ::pins($name) [dict create left $x0 right $x1 bottom $y0 top $y1 ring 0.38 head $head]
    return $name
}

# CELL LIST
# A unit is {mos kind w l nf drain gate source} or {rppd l well top bottom}; D is a dummy,
# every terminal on its group's body net.
set row_pmos {
    {tail 0.0 {
        {mos p 4 1 1 D D D} {mos p 4 1 1 mirror inn source_n} {mos p 4 1 1 first inp source_p} {mos p 4 1 1 D D D}}}
    {VDDA 3.0 {
        {rppd 23 1 tail source_n} {rppd 23 1 tail source_p}
        {mos p 4 2 1 D D D}
        {mos p 4 2 1 AOUT IB VDDA} {mos p 4 2 1 AOUT IB VDDA} {mos p 4 2 1 IB IB VDDA}
        {mos p 4 2 1 AOUT IB VDDA} {mos p 4 2 1 tail IB VDDA} {mos p 4 2 1 AOUT IB VDDA}
        {mos p 4 2 1 tail IB VDDA} {mos p 4 2 1 AOUT IB VDDA} {mos p 4 2 1 IB IB VDDA}
        {mos p 4 2 1 AOUT IB VDDA} {mos p 4 2 1 AOUT IB VDDA}
        {mos p 4 2 1 D D D}}}
}
set row_nmos {
    {tail 0.0 {
        {mos p 4 1 1 D D D} {mos p 4 1 1 first inp source_p} {mos p 4 1 1 mirror inn source_n} {mos p 4 1 1 D D D}}}
    {VSS 3.0 {
        {mos n 4 8 1 D D D}
        {mos n 4 8 1 mirror mirror VSS} {mos n 4 8 1 first mirror VSS}
        {mos n 4 8 1 first mirror VSS} {mos n 4 8 1 mirror mirror VSS}
        {mos n 4 8 1 D D D}}}
    {VSS 1.5 {
        {mos n 8 1 1 D D D} {mos n 8 1 8 AOUT first VSS} {mos n 8 1 1 D D D}}}
}

# Switch columns, west to east: P1's gates, P2's, then the store group. Each column is a
# transmission gate, NMOS {w drain gate source} and PMOS {w drain gate source}.
set switches {
    {{1 D D D} {1.6 D D D}}
    {{1 O1 SP1 p1} {1.6 O1 SP1_B p1}}
    {{0.3 AOUT HPOS p1} {0.5 AOUT HPOS_B p1}}
    {{0.3 island HNEG p1} {0.5 island HNEG_B p1}}
    {{0.3 D D D} {0.5 D D D}}
    {{4 VCM SP2 p2} {6 VCM SP2_B p2}}
    {{1 island HPOS p2} {1.6 island HPOS_B p2}}
    {{1 AOUT HNEG p2} {1.6 AOUT HNEG_B p2}}
    {{1 D D D} {1.6 D D D}}
    {{1 AOUT STORE inn} {1.6 AOUT STORE_B inn}}
    {{1 VCM STORE inp} {1.6 VCM STORE_B inp}}
    {{1 VCM STORE island} {1.6 VCM STORE_B island}}
    {{1 D D D} {1.6 D D D}}
}

# Track order of each channel, north first. In the hold only AOUT, P2 and O1 carry the
# signal, so INN and INP lie between quiet tracks (VCM, the island, supplies) and away from
# the gate lines, whose edges would put charge on one input only,
# and P1 lies next to P2 and AOUT. P1 takes the first track under the PMOS switches and
# the last of the bottom channel, next to Ch, so its stubs are short and its drop from Ch
# crosses no other track.
set channel_order {
    {AOUT tail source_n source_p mirror first VDDA inn IB inp}
    {AOUT first mirror tail source_n source_p inn VSS inp}
    {p1 p2 AOUT O1 SP1_B HPOS_B HNEG_B SP2_B STORE_B VDDA inn island inp VCM}
    {SP1 HPOS HNEG SP2 STORE VCM inn island inp VSS first miller null_mid O1 AOUT p2 p1}
}

# Nets that join channels at the west, nearest first. INN and INP each have a quiet
# neighbour, because a long riser beside P2 put 4.6 fF between P2 and INP.
set west_risers {tail source_n source_p mirror AOUT first VDDA inn VSS inp}

set west 0.0
set pitch 0.8                ;# channel track pitch
set unit_gap 1.0

foreach entry [concat $row_pmos $row_nmos] {
    foreach unit [lindex $entry 2] {
        if {[lindex $unit 0] eq "mos"} { mos_cell {*}[lrange $unit 1 4] } else { rppd_cell {*}[lrange $unit 1 2] }
    }
}
foreach column $switches {
    mos_cell n [lindex $column 0 0] 0.45 1
    mos_cell p [lindex $column 1 0] 0.4 1
}

# Ch's P1 carries its stray's sampled charge onto the island in the inverter connection
# only. The balance MIM from P2 to the island returns an equal charge there, and in the
# follower connection it is shorted.
set balance [dict create side 2.8]
load cap_balance -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w [dict get $balance side] l [dict get $balance side] doports 0]]

foreach side {60.5 25.8} {
    load cap_[string map {. p} $side] -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
}
rppd_cell 32.5 0

# TOP CELL
load a3_sh -silent
box values 0 0 0 0

# taps of each channel: {net x y}
set taps {{} {} {} {}}

proc add_tap {channel net x y {how down}} {
    lset ::taps $channel [concat [lindex $::taps $channel] [list [list $net $x $y $how]]]
}

# Bottom-aligned units with a Metal1 rail under each group. Each unit's ring joins the rail
# by a Metal1 tab, and the rail reaches its track through a Via1 in the gap west of the group.
proc place_group {channel body gap units x y_bottom} {
    set x [expr {$x + $gap}]
    set group_west $x
    set rail_x [expr {$x - 0.6}]
    foreach unit $units {
        set kind [lindex $unit 0]
        set cell [expr {$kind eq "mos" ? [mos_cell {*}[lrange $unit 1 4]] : [rppd_cell {*}[lrange $unit 1 2]]}]
        set pin $::pins($cell)
        set cx [expr {$x - [dict get $pin left]}]
        set cy [expr {$y_bottom - [dict get $pin bottom]}]
        place $cell $cx $cy
        set ring [dict get $pin ring]
        set left [expr {$cx + [dict get $pin left]}]
        set right [expr {$cx + [dict get $pin right]}]
        rect m1 [expr {$left + $ring + 0.06}] [expr {$y_bottom - 0.5}] [expr {$right - $ring - 0.06}] [expr {$y_bottom + $ring + 0.06}]
        if {$kind eq "mos"} {
            foreach tap [dict get $pin taps] net [list [lindex $unit 7] [lindex $unit 6] [lindex $unit 5]] {
                if {$net eq "D"} { set net $body }
                add_tap $channel $net [expr {$cx + [lindex $tap 0]}] [expr {$cy + [lindex $tap 1]}]
            }
        } else {
            set head [dict get $pin head]
            rect m2 [expr {$cx - 0.1}] [expr {$cy + $head - 0.1}] [expr {$cx + 0.9}] [expr {$cy + $head + 0.1}]
            add_tap $channel [lindex $unit 3] [expr {$cx + 0.8}] [expr {$cy + $head}]
            add_tap $channel [lindex $unit 4] $cx [expr {$cy - $head}]
        }
        set x [expr {$right + $::unit_gap}]
    }
    set rail_y [expr {$y_bottom - 0.9}]
    rect m1 [expr {$rail_x - 0.4}] [expr {$rail_y - 0.4}] [expr {$x - $::unit_gap}] [expr {$rail_y + 0.4}]
    square via1 $rail_x $rail_y 0.2
    square m2 $rail_x $rail_y 0.4
    add_tap $channel $body $rail_x $rail_y
    return [expr {$x - $::unit_gap}]
}

# Channel below a row: track y of each net, north first
proc channel_tracks {channel top} {
    set nets {}
    foreach net [lindex $::channel_order $channel] {
        foreach tap [lindex $::taps $channel] {
            if {[lindex $tap 0] eq $net && $net ni $nets} { lappend nets $net }
        }
    }
    foreach tap [lindex $::taps $channel] {
        if {[lindex $tap 0] ni $nets} { lappend nets [lindex $tap 0] }
    }
    set tracks {}
    set y [expr {$top - 0.4}]
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y - $::pitch}]
    }
    return $tracks
}

# ROWS
# PMOS row (pair A and the mirror), channel 0; NMOS row (pair B, the NMOS mirror and the
# sink), channel 1; PMOS switches, channel 2; NMOS switches, channel 3; the MIMs under it.
set track_y {}
set row_bottom 0.0
set east $west
foreach {channel row} [list 0 $row_pmos 1 $row_nmos] {
    set height 0.0
    foreach entry $row {
        foreach unit [lindex $entry 2] {
            set cell [expr {[lindex $unit 0] eq "mos" ? [mos_cell {*}[lrange $unit 1 4]] : [rppd_cell {*}[lrange $unit 1 2]]}]
            set height [expr {max($height, [dict get $::pins($cell) top] - [dict get $::pins($cell) bottom])}]
        }
    }
    set row_bottom [expr {$row_bottom - $height}]
    set x $west
    foreach entry $row {
        set x [place_group $channel [lindex $entry 0] [expr {[lindex $entry 1] + 1.5}] [lindex $entry 2] $x $row_bottom]
    }
    set east [expr {max($east, $x)}]
    lappend track_y [channel_tracks $channel [expr {$row_bottom - 1.6}]]
    set row_bottom [expr {$row_bottom - 1.6 - [dict size [lindex $track_y end]] * $pitch - 1.2}]
}

# Switch columns: the PMOS and NMOS of a gate share a column.
set column_x {}
set x [expr {$west + 1.5}]
foreach column $switches {
    set n [mos_cell n [lindex $column 0 0] 0.45 1]
    set p [mos_cell p [lindex $column 1 0] 0.4 1]
    set half [expr {max([dict get $pins($n) right], [dict get $pins($p) right])}]
    lappend column_x [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $unit_gap}]
}
foreach {channel kind index length body} {2 p 1 0.4 VDDA 3 n 0 0.45 VSS} {
    set height 0.0
    foreach column $switches {
        set cell [mos_cell $kind [lindex $column $index 0] $length 1]
        set height [expr {max($height, [dict get $pins($cell) top] - [dict get $pins($cell) bottom])}]
    }
    set row_bottom [expr {$row_bottom - $height}]
    foreach column $switches cx $column_x {
        lassign [lindex $column $index] w drain gate source
        set cell [mos_cell $kind $w $length 1]
        set pin $pins($cell)
        set left [expr {$cx + [dict get $pin left]}]
        set right [expr {$cx + [dict get $pin right]}]
        set cy [expr {$row_bottom - [dict get $pin bottom]}]
        place $cell $cx $cy
        set ring [dict get $pin ring]
        rect m1 [expr {$left + $ring + 0.06}] [expr {$row_bottom - 0.5}] [expr {$right - $ring - 0.06}] [expr {$row_bottom + $ring + 0.06}]
        foreach tap [dict get $pin taps] net [list $source $gate $drain] {
            if {$net eq "D"} { set net $body }
            add_tap $channel $net [expr {$cx + [lindex $tap 0]}] [expr {$cy + [lindex $tap 1]}]
        }
    }
    set rail_y [expr {$row_bottom - 0.9}]
    rect m1 [expr {$west + 0.5}] [expr {$rail_y - 0.4}] [expr {$x - $unit_gap}] [expr {$rail_y + 0.4}]
    square via1 [expr {$west + 0.9}] $rail_y 0.2
    square m2 [expr {$west + 0.9}] $rail_y 0.4
    add_tap $channel $body [expr {$west + 0.9}] $rail_y
    set east [expr {max($east, $x)}]
    if {$channel == 2} {
        lappend track_y [channel_tracks $channel [expr {$row_bottom - 1.6}]]
        set row_bottom [expr {$row_bottom - 1.6 - [dict size [lindex $track_y end]] * $pitch - 1.2}]
    }
}
# The last channel holds exactly the nets of its list, MIM terminals included.
set last_top [expr {$row_bottom - 1.6}]
set row_bottom [expr {$last_top - [llength [lindex $channel_order 3]] * $pitch - 1.2}]

# MIM ROW
# Ch, the store pair side by side, the Miller MIM and the nulling resistor, tops level,
# every terminal rising into the last channel. Ch's bottom plate P2 rises on Metal5 under
# P2's gates. P1 leaves its top plate by TopVia2 and a short TopMetal2 strip, comes down to
# Metal5 beside the plate and rises under P1's gates onto the channel's last track.
#
# Ch's bottom plate reaches 7.4 um further on Metal5, past the 8 um fringe halo of the
# extraction from P1's TopMetal1 edges, so that P1's fringe ends on P2 and not on the
# substrate (8.6 fF of Cp1 with the generator's 0.6 um margin).
set mims {
    {hold 60.5 7.4 p1 1 p2 5}
    {store_inn 25.8 0 inn -1 island -1}
    {store_inp 25.8 0 inp -1 VCM -1}
    {miller 25.8 0 first -1 miller -1}
}
set plates {}
set mim_top [expr {$row_bottom - 4.0}]
set x [expr {$west + 1.5}]
foreach mim $mims {
    lassign $mim name side margin top_net top_column bottom_net bottom_column
    set cell cap_[string map {. p} $side]
    set half [expr {$side / 2.0 + 0.6 + $margin}]
    set cx [expr {$x + $half}]
    set cy [expr {$mim_top - $half}]
    place $cell $cx $cy
    if {$margin > 0} {
        rect m5 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]

        # Balance MIM in the margin, bottom plate on P2 through the margin itself, top plate
        # on the island.
        set bx [expr {$cx + 20.0}]
        set by [expr {$mim_top - $margin / 2.0}]
        place cap_balance $bx $by
        set bside [dict get $balance side]
        square via6 $bx $by 1.9
        rect m7 [expr {$bx - 1.0}] [expr {$by - 1.0}] [expr {$bx + 1.0}] [expr {$mim_top + 3.2}]
        foreach {layer size} {m6 2.0 via6 1.9 via5 0.62 m5 0.82} { square $layer $bx [expr {$mim_top + 2.2}] $size }
        add_tap 3 island $bx [expr {$mim_top + 2.2}] plate
    }
    set top_x [expr {$top_column < 0 ? $cx - 6.0 : ([lindex $column_x $top_column] + [lindex $column_x [expr {$top_column + 1}]]) / 2.0}]
    set bottom_x [expr {$bottom_column < 0 ? $cx + 6.0 : [lindex $column_x $bottom_column]}]
    set plate_y [expr {$cy + $side / 2.0 - 1.4}]
    set stack_y [expr {$mim_top + 2.2}]
    square via6 $top_x $plate_y 1.9
    rect m7 [expr {$top_x - 1.0}] [expr {$plate_y - 1.0}] [expr {$top_x + 1.0}] [expr {$stack_y + 1.0}]
    square m6 $top_x $stack_y 2.0
    square via6 $top_x $stack_y 1.9
    square via5 $top_x $stack_y 0.62
    square m5 $top_x $stack_y 0.82
    add_tap 3 $top_net $top_x $stack_y plate
    if {$top_net eq "p1"} { set p1_x $top_x }
    if {$bottom_net eq "p2"} { set p2_x $bottom_x }
    add_tap 3 $bottom_net $bottom_x [expr {$mim_top - 0.5}] plate
    set x [expr {$cx + $half + 3.0}]
}

# Nulling resistor: two heads in series, beside the Miller MIM
set null [rppd_cell 32.5 0]
set pin $pins($null)
set head [dict get $pin head]
foreach {top_net bottom_net} {miller null_mid AOUT null_mid} {
    set cx [expr {$x - [dict get $pin left]}]
    set cy [expr {$mim_top - [dict get $pin top]}]
    place $null $cx $cy
    add_tap 3 $top_net $cx [expr {$cy + $head}] up
    rect m2 [expr {$cx - 0.1}] [expr {$cy - $head - 0.1}] [expr {$cx + 0.9}] [expr {$cy - $head + 0.1}]
    add_tap 3 $bottom_net [expr {$cx + 0.8}] [expr {$cy - $head}] up
    set ring_y [expr {$mim_top - 0.54}]
    rect m1 [expr {$cx - 1.05}] [expr {$ring_y - 0.16}] [expr {$cx - 0.55}] [expr {$ring_y + 0.16}]
    square via1 [expr {$cx - 0.8}] $ring_y 0.2
    square m2 [expr {$cx - 0.8}] $ring_y 0.4
    add_tap 3 VSS [expr {$cx - 0.8}] $ring_y up
    set x [expr {$cx + [dict get $pin right] + 2.0}]
}
set east [expr {max($east, $x)}]
lappend track_y [channel_tracks 3 $last_top]
if {[dict size [lindex $track_y 3]] != [llength [lindex $channel_order 3]]} { error "the last channel holds other nets" }

# WIRING
# Every tap reaches its net's Metal3 track in its channel: Metal2 stubs from the rows above
# and from the resistor below, Metal5 from the MIMs. A net in more than one channel gets a
# Metal4 riser west of the rows.
set channels_of {}
foreach channel {0 1 2 3} {
    dict for {net y} [lindex $track_y $channel] { dict lappend channels_of $net $channel }
}
# The switch nets join their two channels across the NMOS switch row, at their own taps.
set risers [dict create p1 $p1_x p2 $p2_x O1 [expr {[lindex $column_x 1] + 1.275}] \
    island [expr {[lindex $column_x 3] + 1.275}] VCM [expr {[lindex $column_x 10] + 1.275}]]
set riser_x [expr {$west - 1.0}]
foreach net $west_risers {
    dict set risers $net $riser_x
    set riser_x [expr {$riser_x - 1.0}]
}
dict for {net channels} $channels_of {
    if {[llength $channels] > 1 && ![dict exists $risers $net]} { error "no riser for $net" }
}

set label_at {}
foreach channel {0 1 2 3} {
    set tracks [lindex $track_y $channel]
    set reach {}
    foreach tap [lindex $taps $channel] {
        lassign $tap net x y how
        set track [dict get $tracks $net]
        switch $how {
            down {
                rect m2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] $y
                square via2 $x $track 0.2
            }
            up {
                rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.15}]
                square via2 $x $track 0.2
            }
            plate {
                rect m5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$track + 0.3}]
                square via4 $x $track 0.2
                square m4 $x $track 0.5
                square via3 $x $track 0.2
            }
        }
        dict lappend reach $net $x
    }
    dict for {net xs} $reach {
        if {[dict exists $risers $net]} {
            dict lappend reach $net [dict get $risers $net]
            square via3 [dict get $risers $net] [dict get $tracks $net] 0.2
        }
    }
    set every [concat {*}[dict values $reach]]
    set channel_west [tcl::mathfunc::min {*}$every]
    set channel_east [tcl::mathfunc::max {*}$every]
    dict for {net xs} $reach {
        set y [dict get $tracks $net]
        # Supplies and VCM run the whole channel, so that the inputs' tracks see a quiet
        # neighbour everywhere and not a gate line two tracks away.
        if {$net in {VCM VSS VDDA}} { lappend xs $channel_west $channel_east }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        if {![dict exists $label_at $net]} { dict set label_at $net [list $x0 $y] }
    }
}
dict for {net rx} $risers {
    set ys [lmap channel [dict get $channels_of $net] {dict get [lindex $track_y $channel] $net}]
    rect m4 [expr {$rx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$rx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# LABELS
# Ports and the inner nets that benches probe, on their tracks' west ends
foreach net {O1 VCM AOUT STORE STORE_B SP2 SP2_B SP1 SP1_B HPOS HPOS_B HNEG HNEG_B IB VDDA VSS
             inn inp p1 p2 island first tail} {
    lassign [dict get $label_at $net] x y
    box values [um [expr {$x + 0.05}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.35}]] [um [expr {$y + 0.15}]]
    label $net c m3
}

select top cell
puts "a3_sh bounds [box values]"
gds write a3_sh

# EXTBLOCK
# Magic writes the rppd without EXTBlock (111/0), and without it no reader finds the
# resistor. KLayout adds it over each resistor's poly, heads included, grown by the
# 0.18 um of Rppd.d, as Magic's own output rule would.
set script [open extblock.py w]
puts $script {import pya
layout = pya.Layout()
layout.read("a3_sh.gds")
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if not bodies.is_empty():
        resistors = pya.Region(cell.shapes(poly)).interacting(bodies) + bodies
        cell.shapes(block).insert(resistors.merged().sized(180))
layout.write("a3_sh.gds")}
close $script
exec klayout -b -r extblock.py
file delete extblock.py
quit -noprompt
