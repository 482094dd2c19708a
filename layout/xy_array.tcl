# GRID
# Units of 22.8 um Metal5 sit on a 29 um pitch. The 6.2 um gap holds a VSS mesh on
# TopMetal1, Metal5 and Metal4, so no top plate sees another bit's bottom plate.
set pitch 29.0
set gap 6.2
set half 11.4
set slot 0.6               ;# Metal5 plate to Metal5 mesh, and the TopMetal1 overhang
set topmetal_space 1.64
set columns 8
set rows 7

# Core map, north row first. The outer ring of the 8 x 7 grid holds the dummies.
set core {
  {x3 y3 x2 y2 x3 y3}
  {y3 x1 y3 x3 y1 x3}
  {x2 y2 x0 y0 y2 x2}
  {x3 y1 x3 y3 x1 y3}
  {y3 x3 y2 x2 y3 x3}
}
set bits {x0 x1 x2 x3 y0 y1 y2 y3}

# CELLS
proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

proc square {layer x y size} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y} {
  square $layer $x $y 0.6
  label $name c $layer
}

proc place {cell x y} {
  box values ${x}um ${y}um ${x}um ${y}um
  getcell $cell child 0 0
}

load xy_unit -force
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 21.6 l 21.6 doports 0}]

# One transmission gate a weight, N of 1 um and P of 3 um fingers, one finger a unit.
# The generator's source and drain vias come too close to its gate bars, so each finger
# gets a Via1/Via2 stack of our own. Even strips land on the A strap (plate side) and odd
# ones on the row's B bus, both on Metal3 across the fingers.
set finger_n 0.83
set finger_p 0.78
set strap_a -0.215
set strap_b 0.215
set rail_vss -3.6
set rail_vdda -4.8
set pin_y 3.5
set offset_n -5.5
set offset_p 5.5

foreach weight {1 2 4 8} {
  set options [list nf $weight guard 1 topc 1 botc 1 viagate 100 viasrc 0 viadrn 0 conn_gates 1 doports 0]
  load xy_n$weight -force
  box values 0 0 0 0
  sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] {w 1 l 0.45} $options]
  load xy_p$weight -force
  box values 0 0 0 0
  sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] {w 3 l 0.4} $options]

  load xy_tg$weight -force
  place xy_n$weight $offset_n 0
  place xy_p$weight $offset_p 0
  foreach {centre finger gate} [list $offset_n $finger_n 0.575 $offset_p $finger_p 1.575] {
    for {set strip 0} {$strip <= $weight} {incr strip} {
      set x [expr {$centre + ($strip - $weight / 2.0) * $finger}]
      set y [expr {$strip % 2 ? $strap_b : $strap_a}]
      rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
      square via1 $x $y 0.2
      square via2 $x $y 0.2
    }
    # Fill the gate bar's notches between its via pads
    set reach [expr {$weight / 2.0 * $finger}]
    rect m2 [expr {$centre - $reach}] $gate [expr {$centre + $reach}] [expr {$gate + 0.29}]
    rect m2 [expr {$centre - 0.1}] $gate [expr {$centre + 0.1}] $pin_y
    square m2 $centre $pin_y 0.6
  }
  set left [expr {$offset_n - $weight / 2.0 * $finger_n - 0.25}]
  set right [expr {$offset_p + $weight / 2.0 * $finger_p + 0.25}]
  rect m3 $left [expr {$strap_a - 0.1}] $right [expr {$strap_a + 0.1}]
  square via3 0 $strap_a 0.2
  square m4 0 $strap_a 0.4

  # Guard rings to the rails below
  set ring_n [expr {$offset_n - $weight / 2.0 * $finger_n - 0.59}]
  rect m1 [expr {$ring_n - 0.3}] [expr {$rail_vss - 0.4}] [expr {$ring_n + 0.16}] -0.7
  set ring_p [expr {$offset_p + $weight / 2.0 * $finger_p + 0.59}]
  rect m1 [expr {$ring_p - 0.16}] -3.0 [expr {$ring_p + 0.3}] -0.7
  rect via1 [expr {$ring_p - 0.1}] -2.95 [expr {$ring_p + 0.2}] -2.65
  rect m2 [expr {$ring_p - 0.1}] [expr {$rail_vdda - 0.4}] [expr {$ring_p + 0.2}] -2.6
}

# ARRAY
load xy_array -force

proc centre {index} {
  global pitch
  return [expr {$index * $pitch}]
}

proc line_at {index} {
  global pitch
  return [expr {($index - 0.5) * $pitch}]
}

proc top_collector {index} {
  global rows
  return [expr {[line_at $rows] + 6.0 + 4.0 * $index}]
}

proc bottom_collector {index} {
  return [expr {[line_at 0] - 6.0 - 2.0 * $index}]
}

set west [expr {[line_at 0] - $gap / 2.0}]
set east [expr {[line_at $columns] + $gap / 2.0}]
set south [expr {[line_at 0] - $gap / 2.0}]
set north [expr {[line_at $rows] + $gap / 2.0}]

# Per core column, the bits present, each on its own track
set tracks {}
for {set column 1} {$column < $columns - 1} {incr column} {
  set present {}
  foreach line $core {
    set bit [lindex $line [expr {$column - 1}]]
    if {$bit ni $present} {lappend present $bit}
  }
  set present [lsort $present]
  set count [llength $present]
  foreach bit $present {
    dict set tracks $column $bit [expr {[centre $column] + ([lsearch $present $bit] - ($count - 1) / 2.0) * 4.0}]
  }
}

for {set column 0} {$column < $columns} {incr column} {
  for {set row 0} {$row < $rows} {incr row} {
    set x [centre $column]
    set y [centre $row]
    place xy_unit $x $y
    if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
      # Dummy with both plates on the mesh
      set edge [expr {$half + $slot + $topmetal_space}]
      rect m6 [expr {$x - $edge}] [expr {$y - $edge}] [expr {$x + $edge}] [expr {$y + $edge}]
      set edge [expr {$half + $slot}]
      rect m5 [expr {$x - $edge}] [expr {$y - $edge}] [expr {$x + $edge}] [expr {$y + $edge}]
      continue
    }
    set bit [lindex $core [expr {$rows - 2 - $row}] [expr {$column - 1}]]
    set index [lsearch $bits $bit]
    set track [dict get $tracks $column $bit]

    # TopMetal1 overhangs the plate's Metal5 by the slot to the Metal5 mesh, so a
    # TopMetal2 track passing over another bit's unit sees no edge of its bottom plate.
    set edge [expr {$half + $slot}]
    rect m6 [expr {$x - $edge}] [expr {$y - $edge}] [expr {$x + $edge}] [expr {$y + $edge}]
    square via6 $track $y 1.9
    rect m7 [expr {$track - 1.0}] [expr {$y - 1.0}] [expr {$track + 1.0}] [expr {[top_collector $index] + 1.0}]

    square m4 $track $y 1.4
    square via4 $track $y 1.0
    square via3 $track $y 1.0
    rect m3 [expr {$track - 0.5}] [expr {[bottom_collector $index] - 0.5}] [expr {$track + 0.5}] $y
  }
}

# SHIELD MESH
for {set index 0} {$index <= $columns} {incr index} {
  set x [line_at $index]
  rect m4 [expr {$x - $gap / 2.0 - 0.5}] [expr {$south - 0.5}] [expr {$x + $gap / 2.0 + 0.5}] [expr {$north + 0.5}]
  rect m5 [expr {$x - $gap / 2.0 + $slot}] $south [expr {$x + $gap / 2.0 - $slot}] $north
  rect m6 [expr {$x - $gap / 2.0 + $slot + $topmetal_space}] $south [expr {$x + $gap / 2.0 - $slot - $topmetal_space}] $north
}
for {set index 0} {$index <= $rows} {incr index} {
  set y [line_at $index]
  rect m4 [expr {$west - 0.5}] [expr {$y - $gap / 2.0 - 0.5}] [expr {$east + 0.5}] [expr {$y + $gap / 2.0 + 0.5}]
  rect m5 $west [expr {$y - $gap / 2.0 + $slot}] $east [expr {$y + $gap / 2.0 - $slot}]
  rect m6 $west [expr {$y - $gap / 2.0 + $slot + $topmetal_space}] $east [expr {$y + $gap / 2.0 - $slot - $topmetal_space}]
}
for {set i 0} {$i <= $columns} {incr i} {
  for {set j 0} {$j <= $rows} {incr j} {
    square via4 [line_at $i] [line_at $j] 1.0
    square via5 [line_at $i] [line_at $j] 0.62
  }
}

# Track positions of one bit, with its gate slot
proc drops {index} {
  global tracks bits
  set found [list [line_at [expr {$index + 1}]]]
  dict for {column present} $tracks {
    if {[dict exists $present [lindex $bits $index]]} {
      lappend found [dict get $present [lindex $bits $index]]
    }
  }
  return [lsort -real $found]
}

# TOP-PLATE HEADER
# TopMetal1 collectors lie over a Metal5 comb on VSS, and the TopMetal2 tracks drop onto them.
for {set index 0} {$index < 8} {incr index} {
  set y [top_collector $index]
  rect m5 $west [expr {$y - 1.5}] $east [expr {$y + 1.5}]
  set xs [drops $index]
  rect m6 [expr {[lindex $xs 0] - 1.0}] [expr {$y - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 1.0}]
  foreach x $xs {square via6 $x $y 1.9}
}
rect m5 $west [line_at $rows] [expr {$west + 3.0}] [expr {[top_collector 7] + 1.5}]

# BOTTOM-PLATE HEADER
for {set index 0} {$index < 8} {incr index} {
  set y [bottom_collector $index]
  set xs [drops $index]
  rect m2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.5}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.5}]
  foreach x $xs {square via2 $x $y 0.6}
  square via3 [line_at [expr {$index + 1}]] $y 0.6
}

# GATE ROWS
# North: top gates to SN. South: VCM row, then the VIN and O1 row.
set row_top [expr {[top_collector 7] + 14.0}]
set row_vcm [expr {[bottom_collector 7] - 8.0}]
set row_out [expr {$row_vcm - 14.0}]
set spine_vss -30.0
set spine_vdda -34.0
set first_slot [expr {[line_at 1] - $pitch / 2.0}]
set last_slot [expr {[line_at 8] + $pitch / 2.0}]

foreach {y names} [list $row_top {XT YT} $row_vcm {XC YC} $row_out {XI YO}] {
  for {set index 0} {$index < 8} {incr index} {
    set weight [expr {1 << ($index % 4)}]
    set x [line_at [expr {$index + 1}]]
    place xy_tg$weight $x $y
    set name [lindex $names [expr {$index / 4}]][expr {$index % 4}]
    pin $name m2 [expr {$x + $offset_n}] [expr {$y + $pin_y}]
    pin ${name}_B m2 [expr {$x + $offset_p}] [expr {$y + $pin_y}]
  }
  rect m1 [expr {$spine_vss - 1.0}] [expr {$y + $rail_vss - 0.4}] $last_slot [expr {$y + $rail_vss + 0.4}]
  rect m2 [expr {$spine_vdda - 1.0}] [expr {$y + $rail_vdda - 0.4}] $last_slot [expr {$y + $rail_vdda + 0.4}]
}

set bus [expr {$row_top + $strap_b}]
rect m3 $first_slot [expr {$bus - 0.1}] $last_slot [expr {$bus + 0.1}]
pin SN m3 [expr {$first_slot + 1.0}] $bus
set bus [expr {$row_vcm + $strap_b}]
rect m3 $first_slot [expr {$bus - 0.1}] $last_slot [expr {$bus + 0.1}]
pin VCM m3 [expr {$first_slot + 1.0}] $bus
set bus [expr {$row_out + $strap_b}]
set middle [line_at 4.5]
rect m3 $first_slot [expr {$bus - 0.1}] [expr {$middle - 0.5}] [expr {$bus + 0.1}]
pin VIN m3 [expr {$first_slot + 1.0}] $bus
rect m3 [expr {$middle + 0.5}] [expr {$bus - 0.1}] $last_slot [expr {$bus + 0.1}]
pin O1 m3 [expr {$last_slot - 1.0}] $bus

# PLATES TO GATES
for {set index 0} {$index < 8} {incr index} {
  set x [line_at [expr {$index + 1}]]
  set to [expr {$row_top + $strap_a}]
  rect m7 [expr {$x - 1.0}] [expr {[top_collector $index] - 1.0}] [expr {$x + 1.0}] [expr {$to + 1.0}]
  square m6 $x $to 2.0
  square via6 $x $to 1.9
  square via5 $x $to 0.62
  square m5 $x $to 0.82
  square via4 $x $to 0.3

  set to [expr {$row_out + $strap_a}]
  rect m4 [expr {$x - 0.5}] [expr {$to - 0.5}] [expr {$x + 0.5}] [expr {[bottom_collector $index] + 0.5}]
}

# SUPPLIES
rect m1 [expr {$spine_vss - 1.0}] [expr {$row_out + $rail_vss - 0.4}] [expr {$spine_vss + 1.0}] [expr {$row_top + $rail_vss + 0.4}]
rect m2 [expr {$spine_vdda - 1.0}] [expr {$row_out + $rail_vdda - 0.4}] [expr {$spine_vdda + 1.0}] [expr {$row_top + $rail_vdda + 0.4}]
foreach row {1 3 5} {
  set y [centre $row]
  rect m1 [expr {$spine_vss - 1.0}] [expr {$y - 0.5}] [line_at 0] [expr {$y + 0.5}]
  square via1 [line_at 0] $y 0.6
  square via2 [line_at 0] $y 0.6
  square via3 [line_at 0] $y 0.6
}
pin VSS m1 $spine_vss [expr {$row_out + $rail_vss}]
pin VDDA m2 $spine_vdda [expr {$row_out + $rail_vdda}]

select top cell
gds write xy_array
quit -noprompt
