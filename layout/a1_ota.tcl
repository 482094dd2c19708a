drc off
snap internal

# ROWS
# South to north. A row holds groups, a group holds units that share one guard ring, and a
# unit is one generator device: name, fingers, then drain, gate, source (a MIM: top, bottom).
# Dummies take their rail on every terminal, so LVS drops them.
set rows {
  {mim {
    {cap 16.3 16.3 {{xload O1 VSS}}}
    {cap 8 8 {{xtop_cap BOOST_P VDDA}}}
    {cap 8 8 {{xbottom_cap BOOST_N VSS}}}
  }}
  {n {
    {n 12.5 0.5 {{dummy 2} {xinput_a 6 FOLD_OUTPUT INN TAIL} {xinput_ref_a 6 FOLD_MIRROR VCM TAIL} {dummy 2}}}
  }}
  {n {
    {n 12.5 0.5 {{dummy 2} {xinput_ref_b 6 FOLD_MIRROR VCM TAIL} {xinput_b 6 FOLD_OUTPUT INN TAIL} {dummy 2}}}
  }}
  {n {
    {n 9.5 1 {{dummy 1} {xtail_a 4 TAIL BIAS_N VSS} {xtail_b 4 TAIL BIAS_N VSS} {dummy 1}}}
    {n 2 1 {{xbias_n 1 BIAS_N BIAS_N VSS}}}
    {n 6 0.5 {{dummy 1} {xcascode_n_mirror_a 1 MIRROR CASCODE_N SINK_MIRROR}
              {xcascode_n_output_a 1 O1 BOOST_N SINK_OUTPUT} {xcascode_n_output_b 1 O1 BOOST_N SINK_OUTPUT}
              {xcascode_n_mirror_b 1 MIRROR CASCODE_N SINK_MIRROR} {dummy 1}}}
    {n 6 0.5 {{dummy 1} {xmirror_input_a 1 SINK_MIRROR MIRROR VSS} {xmirror_output_a 1 SINK_OUTPUT MIRROR VSS}
              {xmirror_output_b 1 SINK_OUTPUT MIRROR VSS} {xmirror_input_b 1 SINK_MIRROR MIRROR VSS} {dummy 1}}}
  }}
  {n {
    {n 0.6 0.5 {{xcascode_n_replica 1 CASCODE_N CASCODE_N CASCODE_N_DROP}}}
    {n 0.5 3.5 {{xcascode_n_drop 1 CASCODE_N_DROP CASCODE_N VSS}}}
    {n 1 1 {{xcascode_p_feed 1 CASCODE_P BIAS_N VSS}}}
    {n 0.4 1 {{xshift_top_mirror_sink 1 SHIFT_FOLD_MIRROR BIAS_N VSS} {xshift_top_output_sink 1 SHIFT_FOLD_OUTPUT BIAS_N VSS}}}
    {n 4 0.5 {{dummy 1} {xshift_top_mirror 1 VDDA FOLD_MIRROR SHIFT_FOLD_MIRROR}
              {xshift_top_output 1 VDDA FOLD_OUTPUT SHIFT_FOLD_OUTPUT} {dummy 1}}}
    {n 0.8 1 {{xtop_tail 1 TOP_TAIL BIAS_N VSS} {xbottom_tail 1 BOTTOM_TAIL BIAS_N VSS}}}
    {n 4 1 {{dummy 1} {xtop_mirror 1 TOP_DIODE SHIFT_FOLD_MIRROR TOP_TAIL} {xtop_output 1 BOOST_P SHIFT_FOLD_OUTPUT TOP_TAIL}
            {dummy 1} {xbottom_mirror 1 BOTTOM_DIODE SHIFT_SINK_MIRROR BOTTOM_TAIL}
            {xbottom_output 1 BOOST_N SHIFT_SINK_OUTPUT BOTTOM_TAIL} {dummy 1}}}
  }}
  {p {
    {p 5 0.5 {{xbias_n_feed 1 BIAS_N IB VDDA}}}
    {p 2.5 0.5 {{xcascode_n_feed 1 CASCODE_N IB VDDA} {xcascode_p_replica 1 CASCODE_P CASCODE_P CASCODE_P_DROP}}}
    {p 1.2 2 {{xcascode_p_drop 1 CASCODE_P_DROP CASCODE_P VDDA}}}
    {p 2 0.5 {{xshift_bottom_mirror_source 1 SHIFT_SINK_MIRROR IB VDDA} {xshift_bottom_output_source 1 SHIFT_SINK_OUTPUT IB VDDA}}}
    {p 4 0.5 {{dummy 1} {xshift_bottom_mirror 1 VSS SINK_MIRROR SHIFT_SINK_MIRROR}
              {xshift_bottom_output 1 VSS SINK_OUTPUT SHIFT_SINK_OUTPUT} {dummy 1}}}
    {p 2 1 {{dummy 1} {xtop_diode 1 TOP_DIODE TOP_DIODE VDDA} {xtop_load 1 BOOST_P TOP_DIODE VDDA}
            {dummy 1} {xbottom_diode 1 BOTTOM_DIODE BOTTOM_DIODE VDDA}
            {xbottom_load 1 BOOST_N BOTTOM_DIODE VDDA} {dummy 1}}}
  }}
  {p {
    {p 12.5 0.5 {{dummy 1} {xcascode_p_mirror_a 2 MIRROR CASCODE_P FOLD_MIRROR} {xcascode_p_output_a 2 O1 BOOST_P FOLD_OUTPUT}
                 {xcascode_p_output_b 2 O1 BOOST_P FOLD_OUTPUT} {xcascode_p_mirror_b 2 MIRROR CASCODE_P FOLD_MIRROR} {dummy 1}}}
    {p 10 0.5 {{xbias_p 2 IB IB VDDA}}}
  }}
  {p {
    {p 9.25 0.5 {{dummy 2} {xsource_mirror_a 4 FOLD_MIRROR IB VDDA} {xsource_output_a 4 FOLD_OUTPUT IB VDDA}
                 {xsource_output_b 4 FOLD_OUTPUT IB VDDA} {xsource_mirror_b 4 FOLD_MIRROR IB VDDA}
                 {xsource_mirror_c 4 FOLD_MIRROR IB VDDA} {xsource_output_c 4 FOLD_OUTPUT IB VDDA}
                 {xsource_output_d 4 FOLD_OUTPUT IB VDDA} {xsource_mirror_d 4 FOLD_MIRROR IB VDDA} {dummy 2}}}
  }}
}

# Spines west of the rows, nearest first. INN keeps the inner track and O1 the outer one,
# next to the Sres group.
set spine_order {INN VCM TAIL FOLD_MIRROR FOLD_OUTPUT MIRROR BIAS_N CASCODE_N CASCODE_P IB
  BOOST_P BOOST_N SHIFT_FOLD_MIRROR SHIFT_FOLD_OUTPUT SINK_MIRROR SINK_OUTPUT SHIFT_SINK_MIRROR
  SHIFT_SINK_OUTPUT TOP_DIODE BOTTOM_DIODE CASCODE_N_DROP CASCODE_P_DROP TOP_TAIL BOTTOM_TAIL
  VSS VDDA O1}
set ports {INN SN O1 VCM RES RES_B IB VDDA VSS}
set labelled {FOLD_MIRROR FOLD_OUTPUT MIRROR BOOST_P BOOST_N}

set group_gap 1.0
set track_pitch 0.5
set spine_pitch 0.6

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

# Vertical Metal4 from y0 up to the net's track, with a Via3 at its foot when it starts on
# Metal3; drawn once the channels are known.
proc riser {net x y {foot via3}} {
  global risers
  lappend risers [list $net $x $y $foot]
}

# UNIT CELLS
# The generator's gate via is off: our own Via1 sits on the gate bar, and the Metal2 of
# every source and drain strip runs south over the bottom gate bar and the ring to two
# Metal3 straps, so that no Metal2 passes the gate pads.
proc mos_cell {kind w l nf {suffix ""} {options {}}} {
  set name ${kind}_[string map {. p} "${w}_${l}_$nf"]$suffix
  if {[info exists ::drawn($name)]} { return $name }
  load $name -silent
  box values 0 0 0 0
  sg13g2::sg13_hv_${kind}mos_draw [dict merge [sg13g2::sg13_hv_${kind}mos_defaults] \
    [list w $w l $l nf $nf guard 1 conn_gates 1 doports 0 viagate 0 \
       gate_to_diffcont 0.25 gate_to_polycont 0.33] $options]
  set ::drawn($name) 1
  load a1_ota -silent
  return $name
}

proc cap_cell {w l} {
  set name cap_[string map {. p} "${w}_$l"]
  if {[info exists ::drawn($name)]} { return $name }
  load $name -silent
  box values 0 0 0 0
  sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
  set ::drawn($name) 1
  load a1_ota -silent
  return $name
}

# MOS UNIT WIRING
# Stripes k = 0..nf at (k - nf/2) p: even ones are the source, odd ones the drain.
proc mos_unit {kind w l nf x y drain gate source body_tap} {
  set p [expr {$l + 0.5}]
  set left [expr {$x - $nf * $p / 2.0}]
  set gate_y [expr {$y + $w / 2.0 + 0.335}]
  set ring_x [expr {$left - 0.51}]
  set ring_y [expr {$y + $w / 2.0 + 0.7}]
  set strap(source) [expr {$y - $w / 2.0 - 0.75}]
  set strap(drain) [expr {$y - $w / 2.0 - 1.25}]
  set stripe_bottom [expr {$y - $w / 2.0 + 0.1}]

  foreach terminal {source drain} first {0 1} {
    set xs {}
    for {set k $first} {$k <= $nf} {incr k 2} {
      set sx [expr {$left + $k * $p}]
      lappend xs $sx
      if {$w < 0.5} {
        # the generator's contact strip alone falls under the Metal1 area rule
        rect m1 [expr {$sx - 0.15}] [expr {$y - 0.16}] [expr {$sx + 0.15}] [expr {$y + 0.16}]
      }
      rect m2 [expr {$sx - 0.1}] [expr {$strap($terminal) - 0.15}] [expr {$sx + 0.1}] $stripe_bottom
      square via2 $sx $strap($terminal) 0.2
    }
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {[lindex $xs end] + 0.15}]
    if {$x1 - $x0 < 0.76} {
      set mid [expr {($x0 + $x1) / 2.0}]
      set x0 [expr {$mid - 0.38}]
      set x1 [expr {$mid + 0.38}]
    }
    rect m3 $x0 [expr {$strap($terminal) - 0.1}] $x1 [expr {$strap($terminal) + 0.1}]
  }
  riser $source $left $strap(source)
  riser $drain [expr {$left + $p}] $strap(drain)

  # gate stack on the first finger
  set gx [expr {$left + $p / 2.0}]
  rect m1 [expr {$gx - 0.23}] [expr {$gate_y - 0.105}] [expr {$gx + 0.23}] [expr {$gate_y + 0.105}]
  square via1 $gx $gate_y 0.2
  rect m2 [expr {$gx - 0.38}] [expr {$gate_y - 0.1}] [expr {$gx + 0.38}] [expr {$gate_y + 0.1}]
  square via2 $gx $gate_y 0.2
  rect m3 [expr {$gx - 0.38}] [expr {$gate_y - 0.1}] [expr {$gx + 0.38}] [expr {$gate_y + 0.1}]
  riser $gate $gx $gate_y

  # ring tap, on the group's first unit only
  if {$body_tap ne ""} {
    square m1 $ring_x $ring_y 0.3
    square via1 $ring_x $ring_y 0.2
    rect m2 [expr {$ring_x - 0.15}] [expr {$ring_y - 0.25}] [expr {$ring_x + 0.15}] [expr {$ring_y + 0.25}]
    square via2 $ring_x $ring_y 0.2
    rect m3 [expr {$ring_x - 0.15}] [expr {$ring_y - 0.25}] [expr {$ring_x + 0.15}] [expr {$ring_y + 0.25}]
    riser $body_tap $ring_x $ring_y
  }
}

# MIM WIRING
# The top plate leaves east on TopMetal1 and drops to Metal4 clear of the bottom plate; the
# bottom plate drops to Metal4 in its own margin at the west.
proc cap_unit {w l x y top bottom} {
  set east [expr {$x + $l / 2.0 + 0.6 + 1.5}]
  rect m6 $x [expr {$y - 1.0}] [expr {$east + 1.0}] [expr {$y + 1.0}]
  square via5 $east $y 0.62
  square m5 $east $y 0.82
  square via4 $east $y 0.3
  square m4 $east $y 0.5
  riser $top $east $y none

  set west [expr {$x - $l / 2.0 - 0.3}]
  set north [expr {$y + $w / 2.0}]
  square via4 $west $north 0.2
  square m4 $west $north 0.4
  riser $bottom $west $north none
}

# PLACEMENT
load a1_ota -silent
box values 0 0 0 0

set risers {}
set row_y {}
set channels {}
set y_floor 0.0
set east_edge 0.0
foreach row $rows {
  lassign $row row_kind groups
  # extents of the row about its centre line
  set above 0.0
  set below 0.0
  foreach group $groups {
    if {[lindex $group 0] eq "cap"} {
      lassign $group - w l
      set half [expr {$w / 2.0 + 0.6}]
      set above [expr {max($above, $half)}]
      set below [expr {max($below, $half)}]
    } else {
      lassign $group kind w l
      set margin [expr {$kind eq "p" ? 1.47 : 1.16}]
      set above [expr {max($above, $w / 2.0 + $margin)}]
      set below [expr {max($below, $w / 2.0 + max($margin, 1.45))}]
    }
  }
  set y [expr {$y_floor + $below}]
  lappend row_y $y
  set first_riser [llength $risers]

  set x 0.0
  foreach group $groups {
    if {[lindex $group 0] eq "cap"} {
      lassign $group - w l units
      foreach unit $units {
        lassign $unit name top bottom
        set x [expr {$x + $l / 2.0 + 0.6}]
        place [cap_cell $w $l] $x $y
        cap_unit $w $l $x $y $top $bottom
        set x [expr {$x + $l / 2.0 + 0.6 + 3.5 + $group_gap}]
      }
      continue
    }
    lassign $group kind w l units
    set p [expr {$l + 0.5}]
    set rail [expr {$kind eq "p" ? "VDDA" : "VSS"}]
    set margin [expr {$kind eq "p" ? 0.77 : 0.46}]
    set tap $rail
    set previous ""
    foreach unit $units {
      lassign $unit name nf drain gate source
      if {$name eq "dummy"} {
        set drain $rail
        set gate $rail
        set source $rail
      }
      set ring [expr {$nf * $p / 2.0 + 0.51}]
      if {$previous eq ""} {
        set x [expr {$x + $ring + $margin}]
      } else {
        set x [expr {$x + $previous + $ring}]
      }
      place [mos_cell $kind $w $l $nf] $x $y
      mos_unit $kind $w $l $nf $x $y $drain $gate $source $tap
      set tap ""
      set previous $ring
    }
    set x [expr {$x + $previous + $margin + $group_gap}]
  }
  set east_edge [expr {max($east_edge, $x)}]
  puts "row $row_kind at [format %.2f $y]: [format %.2f $below] below, [format %.2f $above] above"

  # One NWell across a PMOS row, as tall as its lowest group's, so that the KLayout deck
  # sees one well and not several of different nets.
  if {$row_kind eq "p"} {
    set low [tcl::mathfunc::min {*}[lmap group $groups {expr {[lindex $group 1] / 2.0 + 1.47}}]]
    rect nwell 0 [expr {$y - $low}] [expr {$x - $group_gap}] [expr {$y + $low}]
  }

  # Channel north of the row, one Metal3 track a net. INN takes the southern track and a
  # rail lies between it and the rest; O1 takes the northern ones.
  set nets {}
  foreach entry [lrange $risers $first_riser end] {
    set net [lindex $entry 0]
    if {$net ni $nets} { lappend nets $net }
  }
  set ranked {}
  foreach net $nets {
    set rank 2
    if {$net eq "INN"} { set rank 0 }
    if {$net in {VSS VDDA}} { set rank 1 }
    if {$net eq "O1"} { set rank 3 }
    lappend ranked [list $rank [llength $ranked] $net]
  }
  set nets [lmap entry [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {lindex $entry 2}]
  set base [expr {$y + $above + 0.6}]
  set tracks {}
  foreach net $nets {
    dict set tracks $net [expr {$base + [llength [dict keys $tracks]] * $track_pitch}]
  }
  lappend channels [list $first_riser [llength $risers] $tracks]
  set y_floor [expr {$base + [llength $nets] * $track_pitch + 0.4}]
}
set north_edge $y_floor

# SPINES
# A net in more than one channel, or a port, gets one Metal4 spine west of the rows.
set count {}
foreach channel $channels {
  foreach net [dict keys [lindex $channel 2]] { dict incr count $net }
}
set spine {}
set index 0
foreach net $spine_order {
  if {![dict exists $count $net]} { continue }
  if {[dict get $count $net] > 1 || $net in $ports} {
    dict set spine $net [expr {-1.2 - $index * $spine_pitch}]
    incr index
  }
}
dict for {net n} $count {
  if {($n > 1 || $net in $ports) && ![dict exists $spine $net]} { error "no spine slot for $net" }
}
set west_edge [expr {-1.2 - $index * $spine_pitch - 0.4}]

# TRACKS AND RISERS
set spine_span {}
foreach channel $channels {
  lassign $channel from to tracks
  set reach {}
  foreach entry [lrange $risers $from [expr {$to - 1}]] {
    lassign $entry net x y0 foot
    set ty [dict get $tracks $net]
    rect m4 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    square via3 $x $ty 0.2
    if {$foot eq "via3"} { square via3 $x $y0 0.2 }
    dict lappend reach $net $x
  }
  dict for {net xs} $reach {
    set ty [dict get $tracks $net]
    if {[dict exists $spine $net]} {
      set sx [dict get $spine $net]
      lappend xs $sx
      square via3 $sx $ty 0.2
      dict lappend spine_span $net $ty
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x1 - $x0 < 0.76} { set x1 [expr {$x0 + 0.76}] }
    rect m3 $x0 [expr {$ty - 0.1}] $x1 [expr {$ty + 0.1}]
    if {$net in $labelled && ![info exists shown($net)]} {
      set shown($net) 1
      box values [um $x0] [um [expr {$ty - 0.1}]] [um [expr {$x0 + 0.2}]] [um [expr {$ty + 0.1}]]
      label $net c m3
    }
  }
}
# SRES GROUP
# Sres sits west of the spines: xdummy_n and xreset_n in the south, xdummy_p and xreset_p
# in the north, one finger each. Their contacts are on Metal1 only, over a fifth of the
# width and 0.6 um from the gate, which keeps the SN and O1 contacts short and apart. SN
# leaves every unit west and O1 east, each on a short Metal2 from the middle of its contact,
# so that nothing of SN runs beside O1. The reset clocks cross between the rows on Metal3
# and leave east.
proc sres_unit {kind w l x y} {
  set contact $::sres_contact
  set p [expr {$l + 2 * $contact}]
  set options [list viasrc 0 viadrn 0 diffcov 20 gate_to_diffcont $contact]
  place [mos_cell $kind $w $l 1 _sres[string map {. p} $contact] $options] $x $y
  foreach sx [list [expr {$x - $p / 2.0}] [expr {$x + $p / 2.0}]] {
    square via1 $sx $y 0.2
  }
}

# Gate stack on the pad nearest the other row, and a Metal2 stub to the clock's track.
# NMOS stubs sit west of the gate and PMOS stubs east, so that the two never meet.
proc sres_gate {kind w x y track} {
  if {$kind eq "n"} {
    set gy [expr {$y + $w / 2.0 + 0.335}]
    set gx [expr {$x - 0.25}]
  } else {
    set gy [expr {$y - $w / 2.0 - 0.335}]
    set gx [expr {$x + 0.25}]
  }
  rect m1 [expr {$gx - 0.23}] [expr {$gy - 0.105}] [expr {$gx + 0.23}] [expr {$gy + 0.105}]
  square via1 $gx $gy 0.2
  rect m2 [expr {$gx - 0.1}] [expr {min($gy, $track) - 0.15}] [expr {$gx + 0.1}] [expr {max($gy, $track) + 0.15}]
  square via2 $gx $track 0.2
  return $gx
}

# A Metal1 strip on the reset gate, tied to the ring on the side away from the gate stub,
# stands between the SN and O1 contacts and takes most of their coupling.
proc sres_shield {kind w x y} {
  set half [expr {$w / 2.0}]
  rect m1 [expr {$x - 0.1}] [expr {$y - $half + 0.1}] [expr {$x + 0.1}] [expr {$y + $half - 0.1}]
  set side [expr {$kind eq "n" ? -1 : 1}]
  set via_y [expr {$y + $side * ($half - 0.25)}]
  set ring_y [expr {$y + $side * ($half + 0.7)}]
  rect m1 [expr {$x - 0.15}] [expr {$via_y - 0.15}] [expr {$x + 0.15}] [expr {$via_y + 0.15}]
  square via1 $x $via_y 0.2
  set tap_y [expr {$ring_y + $side * 0.1}]
  rect m1 [expr {$x - 0.15}] [expr {min($ring_y - 0.08 * $side, $tap_y + 0.17 * $side)}] \
    [expr {$x + 0.15}] [expr {max($ring_y - 0.08 * $side, $tap_y + 0.17 * $side)}]
  square via1 $x $tap_y 0.2
  rect m2 [expr {$x - 0.1}] [expr {min($via_y, $tap_y) - 0.15}] [expr {$x + 0.1}] [expr {max($via_y, $tap_y) + 0.15}]
}

proc sres_rail {x y spine_x} {
  square m1 $x $y 0.3
  square via1 $x $y 0.2
  rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
  square via2 $x $y 0.2
  rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$spine_x + 0.15}] [expr {$y + 0.1}]
  square via3 $spine_x $y 0.2
}

set sres_contact 0.6                              ;# gate to contact, 0.25 elsewhere
set o1_spine [dict get $spine O1]
set pin_x [expr {$o1_spine - 0.8}]
set o1_column [expr {$o1_spine - 1.8}]
set reset_x [expr {$o1_column - 2.3}]
set p_ring [expr {0.2 + $sres_contact + 0.51}]
set dummy_x [expr {$reset_x - 2 * ($p_ring + 0.77) - 1.0}]
set sn_column [expr {$dummy_x - 2.3}]
set west_edge [expr {$sn_column - 0.5}]
set south_y [lindex $row_y 4]
set north_y [lindex $row_y 5]
set res_b_track [expr {$south_y + 3.0}]
set res_track [expr {$south_y + 3.5}]
set gate_x {}

# kind, l, y, then dummy width and gate, reset width and gate
foreach {kind l y dummy_w dummy_gate reset_w reset_gate} [list \
    n 0.45 $south_y 1 RES_B 2 RES \
    p 0.4 $north_y 2.25 RES 4.5 RES_B] {
  set p [expr {$l + 2 * $sres_contact}]
  set ring [expr {$p / 2.0 + 0.51}]
  sres_unit $kind $dummy_w $l $dummy_x $y
  sres_unit $kind $reset_w $l $reset_x $y
  sres_shield $kind $reset_w $reset_x $y

  # dummy strips joined over its gate, SN west to the column and east to the reset source
  rect m1 [expr {$dummy_x - $p / 2.0 - 0.15}] [expr {$y - 0.15}] [expr {$dummy_x + $p / 2.0 + 0.15}] [expr {$y + 0.15}]
  rect m2 [expr {$sn_column - 0.1}] [expr {$y - 0.1}] [expr {$dummy_x - $p / 2.0 + 0.15}] [expr {$y + 0.1}]
  rect m2 [expr {$dummy_x + $p / 2.0 - 0.15}] [expr {$y - 0.1}] [expr {$reset_x - $p / 2.0 + 0.15}] [expr {$y + 0.1}]
  rect m2 [expr {$reset_x + $p / 2.0 - 0.15}] [expr {$y - 0.1}] [expr {$o1_column + 0.1}] [expr {$y + 0.1}]

  # the two rings joined south of the SN wire, and tied to their rail's spine
  rect m1 [expr {$dummy_x + $ring - 0.08}] [expr {$y - 0.75}] [expr {$reset_x - $ring + 0.08}] [expr {$y - 0.45}]
  set rail [expr {$kind eq "n" ? "VSS" : "VDDA"}]
  set rail_y [expr {$kind eq "n" ? $y - 1.0 : $y + 1.0}]
  sres_rail [expr {$reset_x + $ring}] $rail_y [dict get $spine $rail]
  dict lappend spine_span $rail $rail_y

  foreach x [list $dummy_x $reset_x] w [list $dummy_w $reset_w] gate [list $dummy_gate $reset_gate] {
    set track [expr {$gate eq "RES" ? $res_track : $res_b_track}]
    dict lappend gate_x $gate [sres_gate $kind $w $x $y $track]
  }
}
set low [expr {2.25 / 2.0 + 1.47}]
rect nwell [expr {$dummy_x - $p_ring - 0.77}] [expr {$north_y - $low}] [expr {$reset_x + $p_ring + 0.77}] [expr {$north_y + $low}]

# SN and O1 columns, O1 joined to its spine in the south row
rect m2 [expr {$sn_column - 0.1}] [expr {$south_y - 0.1}] [expr {$sn_column + 0.1}] [expr {$north_y + 0.1}]
pin SN m2 [expr {$sn_column - 0.1}] [expr {$south_y - 0.1}] [expr {$sn_column + 0.1}] [expr {$south_y + 0.1}]
rect m2 [expr {$o1_column - 0.1}] [expr {$south_y - 0.25}] [expr {$o1_column + 0.1}] [expr {$north_y + 0.1}]
square via2 $o1_column $south_y 0.2
rect m3 [expr {$o1_column - 0.15}] [expr {$south_y - 0.1}] [expr {$o1_spine + 0.15}] [expr {$south_y + 0.1}]
square via3 $o1_spine $south_y 0.2
dict lappend spine_span O1 $south_y

# clock tracks, labelled at their east ends
foreach gate {RES RES_B} track [list $res_track $res_b_track] {
  set x0 [expr {[tcl::mathfunc::min {*}[dict get $gate_x $gate]] - 0.15}]
  rect m3 $x0 [expr {$track - 0.1}] [expr {$pin_x + 0.15}] [expr {$track + 0.1}]
  pin $gate m3 [expr {$pin_x - 0.15}] [expr {$track - 0.1}] [expr {$pin_x + 0.15}] [expr {$track + 0.1}]
}

dict for {net ys} $spine_span {
  set sx [dict get $spine $net]
  set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
  set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
  if {$y1 - $y0 < 0.76} { set y1 [expr {$y0 + 0.76}] }
  rect m4 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] $y1
  if {$net in $ports} {
    pin $net m4 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] [expr {$y0 + 0.2}]
  }
}

puts "a1_ota: [format %.2f [expr {$east_edge - $west_edge}]] um x [format %.2f $north_edge] um"

# OUTPUT
select top cell
gds write a1_ota.gds
quit -noprompt
