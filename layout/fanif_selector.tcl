# ----------------------------------------------------------------------------
# fanif_selector.tcl : selector layout from the PDK device generators
# ----------------------------------------------------------------------------
drc off

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um, rounded to the 5 nm grid.
proc grid {value} {
  return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc at {x1 y1 x2 y2} {
  box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
  at $x1 $y1 $x2 $y2
  paint $layer
}

proc via1 {x y1 y2 {half 0.13}} {
  at [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
  sky130::via1_draw
}

proc via2 {x y1 y2 {half 0.3}} {
  at [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
  sky130::via2_draw
}

proc name {text layer x1 y1 x2 y2 {port 0}} {
  at $x1 $y1 $x2 $y2
  label $text c $layer
  if {$port > 0} { port make $port }
}

# One cell for each device size, drawn by the generator at its origin
proc device {cell generator params} {
  load $cell -silent
  set defaults [sky130::sky130_fd_pr__${generator}_defaults]
  sky130::sky130_fd_pr__${generator}_draw [dict merge $defaults $params]
  load fanif_selector
}

proc place {cell x y} {
  at $x $y $x $y
  getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# 5 V p+ tap ring on the centre lines x1 to x2 and y1 to y2. The generator
# draws a 0.17 um diffusion, which leaves the thick-oxide marker too narrow,
# so the diffusion is widened to 0.6 um first. Only the left and right sides
# carry metal 1, so that wires can cross the top and bottom.
proc ring {x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    rect mvpsd [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
  }
  at $x1 $y1 $x2 $y2
  sky130::mvsubconn_guard_draw
  foreach x [list $x1 $x2] {
    at [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    sky130::mcon_draw vert
    rect m1 [expr {$x - 0.25}] [expr {$y1 + 0.5}] [expr {$x + 0.25}] [expr {$y2 - 0.5}]
  }
}

# Metal 2 from a point of a ring side at height y to the vss spine
proc to_spine {x y} {
  set spine [expr {$x > 0 ? $::spine_x : -$::spine_x}]
  via1 $x [expr {$y - 0.4}] [expr {$y + 0.4}]
  rect m2 $x [expr {$y - 0.45}] $spine [expr {$y + 0.45}]
  via2 $spine [expr {$y - 0.35}] [expr {$y + 0.35}] 0.8
}

# Contacts and gate strap of one array unit at x0, y. Contact j sits at
# first + j * pitch from x0, with a via down from the bus of the j-th net. The
# strap joins the bottom gate contacts, and each finger in fingers takes it
# up to the gate bus.
proc wire_unit {x0 y bus first pitch nets gate fingers} {
  set j 0
  foreach net $nets {
    set x [expr {$x0 + $first + $pitch * $j}]
    lassign [dict get $bus $net] y1 y2
    via1 $x [expr {$y + $y1 + 0.05}] [expr {$y + $y2 - 0.05}]
    incr j
  }
  set half [expr {-$first - 0.165}]
  rect m1 [expr {$x0 - $half}] [expr {$y - 7.89}] [expr {$x0 + $half}] [expr {$y - 7.66}]
  lassign [dict get $bus $gate] y1 y2
  foreach i $fingers {
    set x [expr {$x0 + $first + $pitch * ($i + 0.5)}]
    rect m1 [expr {$x - 0.15}] [expr {$y + $y1}] [expr {$x + 0.15}] [expr {$y - 7.7}]
    via1 $x [expr {$y + $y1 + 0.05}] [expr {$y + $y2 - 0.05}]
  }
}

load fanif_selector -silent

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Every finger is 15 um wide as in the schematic, so each CG device is two
# ten-finger units and each sink two five-finger units. The switches have no
# top gate contact, so that their drain and source wires can leave upwards.
device fanif_selector_cg   nfet_g5v0d10v5   {w 15 l 0.7 nf 10 guard 0}
device fanif_selector_sink nfet_g5v0d10v5   {w 15 l 1 nf 5 guard 0}
device fanif_selector_swn  nfet_g5v0d10v5   {w 4 l 4 nf 1 guard 0 topc 0}
device fanif_selector_swp  pfet_g5v0d10v5   {w 10 l 0.5 nf 1 guard 1 topc 0}
device fanif_selector_rl   res_high_po_2p85 {w 2 l 10.9 nx 1 guard 0}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set spine_x    47.5
set rl_y       19.0
set cg_y        0.0
set sink_y    -22.5
set switch_y  -54.5
set vdd_y      30.0
set vss_y     -67.5

set pattern {A B C D D C B A}

# ----------------------------------------------------------------------------
# CG array
# ----------------------------------------------------------------------------
# Units A B C D D C B A give the p and n legs of each band one centroid. The
# outer contacts of a unit are sources, which keeps drain area off outp and
# outn. Drain buses lie in the top half of the row and source buses in the
# bottom half, with a vss shield between them. Every bus spans the row, so it
# crosses as many outp strips as outn strips.
set cg_pitch 11.2
set cg_net {
  A {source inlb_p drain outp gate gcl}
  B {source inlb_n drain outn gate gcl}
  C {source inhb_p drain outp gate gch}
  D {source inhb_n drain outn gate gch}
}
set cg_bus {
  outp   {5.5 6.5}
  outn   {3.9 4.9}
  shield {2.5 3.1}
  inlb_p {1.1 2.1}
  inlb_n {-0.5 0.5}
  inhb_p {-2.1 -1.1}
  inhb_n {-3.7 -2.7}
  gcl    {-9.9 -9.3}
  gch    {-11.1 -10.5}
}

foreach {net span} $cg_bus {
  lassign $span y1 y2
  set reach [expr {$net eq "shield" ? $spine_x : 44.5}]
  rect m2 -$reach [expr {$cg_y + $y1}] $reach [expr {$cg_y + $y2}]
}
foreach x [list -$spine_x $spine_x] {
  via2 $x [expr {$cg_y + 2.55}] [expr {$cg_y + 3.05}] 0.8
}

for {set k 0} {$k < 8} {incr k} {
  set x0 [expr {($k - 3.5) * $cg_pitch}]
  set unit [dict get $cg_net [lindex $pattern $k]]
  place fanif_selector_cg $x0 $cg_y
  set nets {}
  for {set j 0} {$j <= 10} {incr j} {
    lappend nets [dict get $unit [expr {$j % 2 ? "drain" : "source"}]]
  }
  wire_unit $x0 $cg_y $cg_bus -4.95 0.99 $nets [dict get $unit gate] {2 7}
}

ring -45.3 [expr {$cg_y - 8.7}] 45.3 [expr {$cg_y + 8.7}]
to_spine -45.3 [expr {$cg_y - 5.5}]
to_spine 45.3 [expr {$cg_y - 5.5}]

# ----------------------------------------------------------------------------
# Sink array
# ----------------------------------------------------------------------------
# Same unit order as the CG array. Drains are the even contacts. The gsl and
# gsh buses run on under the switch row, where they are the gate line rails.
set sink_pitch 7.8
set sink_net {
  A {drain inlb_p gate gsl}
  B {drain inlb_n gate gsl}
  C {drain inhb_p gate gsh}
  D {drain inhb_n gate gsh}
}
set sink_bus {
  inlb_p {5.5 6.5 30.8}
  inlb_n {3.9 4.9 30.8}
  inhb_p {2.3 3.3 30.8}
  inhb_n {0.7 1.7 30.8}
  vss    {-4.5 -1.0 47.5}
  gsl    {-9.9 -9.3 44.0}
  gsh    {-11.1 -10.5 44.0}
}

foreach {net span} $sink_bus {
  lassign $span y1 y2 reach
  rect m2 -$reach [expr {$sink_y + $y1}] $reach [expr {$sink_y + $y2}]
}
foreach x [list -$spine_x $spine_x] {
  via2 $x [expr {$sink_y - 4.4}] [expr {$sink_y - 1.1}] 0.8
}

for {set k 0} {$k < 8} {incr k} {
  set x0 [expr {($k - 3.5) * $sink_pitch}]
  set unit [dict get $sink_net [lindex $pattern $k]]
  place fanif_selector_sink $x0 $sink_y
  set nets {}
  for {set j 0} {$j <= 5} {incr j} {
    lappend nets [expr {$j % 2 ? "vss" : [dict get $unit drain]}]
  }
  wire_unit $x0 $sink_y $sink_bus -3.225 1.29 $nets [dict get $unit gate] {1 3}
}

ring -31.7 [expr {$sink_y - 8.7}] 31.7 [expr {$sink_y + 8.7}]
foreach x {-31.7 31.7} {
  via1 $x [expr {$sink_y - 4.4}] [expr {$sink_y - 1.1}]
}

# ----------------------------------------------------------------------------
# Load resistors
# ----------------------------------------------------------------------------
# Six stripes, outp and outn alternating between a dummy at each end. A
# dummy is shorted by metal 1 along its length and tied to vdd.
set rl_pitch 2.48

proc resistor {index net} {
  global rl_y rl_pitch cg_y cg_bus
  set x [expr {($index - 2.5) * $rl_pitch}]
  place fanif_selector_rl $x $rl_y
  via1 $x [expr {$rl_y + 5.6}] [expr {$rl_y + 7.3}] 0.7
  if {$net eq "vdd"} {
    rect m1 [expr {$x - 0.95}] [expr {$rl_y - 7.5}] [expr {$x + 0.95}] [expr {$rl_y + 7.5}]
    return
  }
  lassign [dict get $cg_bus $net] y1 y2
  via1 $x [expr {$rl_y - 7.3}] [expr {$rl_y - 5.6}] 0.7
  via2 $x [expr {$rl_y - 7.2}] [expr {$rl_y - 5.7}] 0.55
  rect m3 [expr {$x - 0.5}] [expr {$cg_y + $y1}] [expr {$x + 0.5}] [expr {$rl_y - 5.7}]
  via2 $x [expr {$cg_y + $y1 + 0.05}] [expr {$cg_y + $y2 - 0.05}] 0.4
}

resistor 0 vdd
resistor 1 outp
resistor 2 outn
resistor 3 outp
resistor 4 outn
resistor 5 vdd

rect m2 -7.4 [expr {$rl_y + 5.5}] 7.4 [expr {$rl_y + 7.4}]
via2 0 [expr {$rl_y + 5.6}] [expr {$rl_y + 7.3}] 7.2
rect m3 -7.4 [expr {$rl_y + 5.5}] 7.4 $vdd_y

ring -8.6 [expr {$rl_y - 9.0}] 8.6 [expr {$rl_y + 9.0}]
to_spine -8.6 $rl_y
to_spine 8.6 $rl_y

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# Drains and sources rise to the rails above the row, gates fall to the lb
# and lbb rails below it. The high band mirrors the low band.
set rail {
  gsl    -32.1
  gsh    -33.3
  gcl    -34.5
  gch    -35.7
  vbn    -36.9
  vcg    -38.1
  vsrc   -39.3
  inlb_p -40.5
  inlb_n -41.7
  inhb_p -42.9
  inhb_n -44.1
  vss    -45.3
  lb     -63.5
  lbb    -64.7
}
foreach net {gcl gch vbn vcg vsrc inlb_p inlb_n inhb_p inhb_n lb lbb} {
  set y [dict get $rail $net]
  rect m2 -44.0 [expr {$y - 0.3}] 44.0 [expr {$y + 0.3}]
}
set y [dict get $rail vss]
rect m2 -$spine_x [expr {$y - 0.3}] $spine_x [expr {$y + 0.3}]
foreach x [list -$spine_x $spine_x] {
  via2 $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.8
}

set switch_pitch 6.5
set switch_order {XM9 XM10 XM11 XM12 XM17 XM18 XM20 XM19 XM16 XM15 XM14 XM13}

# Drain, source and gate offsets and heights of the two switch cells
set switch_cell {
  n {cell fanif_selector_swn strip 2.145 top 2.05 pad -2.12}
  p {cell fanif_selector_swp strip 0.395 top 5.08 pad -5.14}
}

proc tie {x y net} {
  set rail_y [dict get $::rail $net]
  set half [expr {$rail_y > $y ? 0.115 : 0.15}]
  rect m1 [expr {$x - $half}] [expr {min($y, $rail_y)}] [expr {$x + $half}] [expr {max($y, $rail_y)}]
  via1 $x [expr {$rail_y - 0.25}] [expr {$rail_y + 0.25}]
}

proc switch_fet {device type drain source gate} {
  global switch_y switch_pitch switch_order switch_cell
  set x [expr {([lsearch $switch_order $device] - 5.5) * $switch_pitch}]
  set cell [dict get $switch_cell $type]
  place [dict get $cell cell] $x $switch_y
  set strip [dict get $cell strip]
  set top [expr {$switch_y + [dict get $cell top]}]
  tie [expr {$x - $strip}] $top $drain
  tie [expr {$x + $strip}] $top $source
  tie $x [expr {$switch_y + [dict get $cell pad]}] $gate

  # n-well ring of a PMOS onto its source, which is vcg
  if {$type eq "p"} {
    at [expr {$x + 0.98}] [expr {$switch_y - 3.0}] [expr {$x + 1.15}] [expr {$switch_y + 3.0}]
    sky130::mcon_draw vert
    rect m1 [expr {$x + 0.28}] [expr {$switch_y - 1.0}] [expr {$x + 1.18}] [expr {$switch_y + 1.0}]
  }
}

#          device type drain   source gate
switch_fet XM9    n    gsl     vbn    lb
switch_fet XM10   n    gsl     vss    lbb
switch_fet XM11   p    gcl     vcg    lbb
switch_fet XM12   n    gcl     vss    lbb
switch_fet XM17   n    inlb_p  vsrc   lbb
switch_fet XM18   n    inlb_n  vsrc   lbb
switch_fet XM13   n    gsh     vbn    lbb
switch_fet XM14   n    gsh     vss    lb
switch_fet XM15   p    gch     vcg    lb
switch_fet XM16   n    gch     vss    lb
switch_fet XM19   n    inhb_p  vsrc   lb
switch_fet XM20   n    inhb_n  vsrc   lb

ring -39.5 [expr {$switch_y - 7.5}] 39.5 [expr {$switch_y + 7.5}]
to_spine -39.5 $switch_y
to_spine 39.5 $switch_y

# ----------------------------------------------------------------------------
# Vertical wires
# ----------------------------------------------------------------------------
# Each input drops on metal 3 from its CG bus through its sink bus to its
# switch rail, once on each side of the centre line and far from the drains.
foreach {net x} {inlb_p 27.0 inlb_n 24.0 inhb_p 21.0 inhb_n 18.0} {
  lassign [dict get $cg_bus $net] cg_1 cg_2
  lassign [dict get $sink_bus $net] sink_1 sink_2
  set rail_y [dict get $rail $net]
  foreach side {-1 1} {
    set xv [expr {$side * $x}]
    rect m3 [expr {$xv - 0.4}] [expr {$rail_y - 0.3}] [expr {$xv + 0.4}] [expr {$cg_y + $cg_2}]
    via2 $xv [expr {$cg_y + $cg_1 + 0.05}] [expr {$cg_y + $cg_2 - 0.05}]
    via2 $xv [expr {$sink_y + $sink_1 + 0.05}] [expr {$sink_y + $sink_2 - 0.05}]
    via2 $xv [expr {$rail_y - 0.25}] [expr {$rail_y + 0.25}]
  }
}

# CG gate lines down to their switch rails
foreach {net x} {gcl -43.0 gch 43.0} {
  lassign [dict get $cg_bus $net] y1 y2
  set rail_y [dict get $rail $net]
  rect m3 [expr {$x - 0.4}] [expr {$rail_y - 0.3}] [expr {$x + 0.4}] [expr {$cg_y + $y2}]
  via2 $x [expr {$cg_y + $y1 + 0.05}] [expr {$cg_y + $y2 - 0.05}]
  via2 $x [expr {$rail_y - 0.25}] [expr {$rail_y + 0.25}]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
rect m3 -48.5 $vdd_y 48.5 [expr {$vdd_y + 2.0}]
rect m3 -48.5 [expr {$vss_y - 2.0}] 48.5 $vss_y
foreach x [list -$spine_x $spine_x] {
  rect m3 [expr {$x - 1.0}] $vss_y [expr {$x + 1.0}] $rl_y
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
name vdd    m3 -48.0 [expr {$vdd_y + 0.5}] -46.0 [expr {$vdd_y + 1.5}] 1
name vss    m3 -48.0 [expr {$vss_y - 1.5}] -46.0 [expr {$vss_y - 0.5}] 2
name inlb_p m3 -27.3 -12.8 -26.7 -12.2 3
name inlb_n m3 -24.3 -12.8 -23.7 -12.2 4
name inhb_p m3 -21.3 -12.8 -20.7 -12.2 5
name inhb_n m3 -18.3 -12.8 -17.7 -12.2 6
name outp   m3 -4.0 9.0 -3.4 9.6 7
name outn   m3 -1.5 9.0 -1.0 9.6 8
foreach {net number} {vcg 9 vbn 10 vsrc 11 lb 12 lbb 13 gcl 0 gch 0 gsl 0 gsh 0} {
  set y [dict get $rail $net]
  name $net m2 -43.8 [expr {$y - 0.25}] -42.2 [expr {$y + 0.25}] $number
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
gds write fanif_selector
writeall force
quit -noprompt
