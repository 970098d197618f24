# MI-DDTA layout, drawn with the kit's Magic generators and wired by its own coordinates
#
# make layout runs it in build/layout. make section SECTION=name sets DDTA_SECTION, which draws one
# section alone with its exits labelled as ports, for its own DRC and LVS.

namespace eval lay {
  variable ox 0.0
  variable oy 0.0
  variable mirror 0
  variable span 0.0
  variable exits {}
}

# Magic's own commands (box, port, save, exit) must not be shadowed by a name in lay.
# Coordinates in every section are microns from the section's lower left corner. A frame can be
# mirrored left to right within a span; lay::origin returns the frame it replaces.
proc lay::origin {x y {flip 0} {width 0.0}} {
  variable ox
  variable oy
  variable mirror
  variable span
  set previous [list $ox $oy $mirror $span]
  set ox $x
  set oy $y
  set mirror $flip
  set span $width
  return $previous
}

proc lay::absx {x} {
  variable ox
  variable mirror
  variable span
  if {$mirror} { return [expr {$ox + $span - $x}] }
  return [expr {$ox + $x}]
}

proc lay::relx {x} {
  variable ox
  variable mirror
  variable span
  if {$mirror} { return [expr {$ox + $span - $x}] }
  return [expr {$x - $ox}]
}

proc lay::abs {x y} {
  variable oy
  return [list [lay::absx $x] [expr {$y + $oy}]]
}

proc lay::area {x1 y1 x2 y2} {
  variable oy
  set a [lay::absx $x1]
  set b [lay::absx $x2]
  box values [expr {min($a, $b)}] [expr {$y1 + $oy}] [expr {max($a, $b)}] [expr {$y2 + $oy}]
}

# A kit device with its outline's lower left at (x, y); in a mirrored frame the device is flipped
# and (x, y) is the corner that lands on the left.
proc lay::place {kind name x y args} {
  variable mirror
  lay::area $x $y $x $y
  magic::gencell sg13g2::$kind $name {*}$args
  select cell $name
  move to {*}[lay::abs $x $y]
  if {$mirror} {
    lassign [box values] x1 y1 x2 y2
    move to [expr {[lay::absx $x] - ($x2 - $x1)}] [lindex [lay::abs $x $y] 1]
    sideways
  }
  select clear
}

# the same, turned a quarter clockwise
proc lay::place_turned {kind name x y args} {
  lay::area $x $y $x $y
  magic::gencell sg13g2::$kind $name {*}$args
  select cell $name
  clockwise 90
  move to {*}[lay::abs $x $y]
  select clear
}

# Magic writes an rppd without EXTBlock, which LVS needs to see the resistor.
proc lay::extblock {name} {
  select cell $name
  pushstack
  select top cell
  select area poly,pc,pres
  lassign [select bbox] x1 y1 x2 y2
  property MASKHINTS_EXTBLOCK [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
  select clear
  popstack
}

# centre of a generator's terminal label, e.g. lay::term m1 D0
proc lay::term {name label} {
  variable oy
  box values -99999 -99999 -99999 -99999
  findlabel $name/$label
  lassign [box values] x1 y1 x2 y2
  if {$x1 == -99999} { error "no terminal $name/$label" }
  return [list [lay::relx [expr {($x1 + $x2) / 2.0}]] [expr {($y1 + $y2) / 2.0 - $oy}]]
}

proc lay::outline {name} {
  variable oy
  select cell $name
  lassign [box values] x1 y1 x2 y2
  select clear
  set a [lay::relx $x1]
  set b [lay::relx $x2]
  return [list [expr {min($a, $b)}] [expr {$y1 - $oy}] [expr {max($a, $b)}] [expr {$y2 - $oy}]]
}

proc lay::fill {layer x1 y1 x2 y2} {
  lay::area $x1 $y1 $x2 $y2
  paint $layer
}

# Horizontal and vertical wires of width w, centred on the given line.
proc lay::hwire {layer y x1 x2 {w 0.3}} {
  set h [expr {$w / 2.0}]
  lay::fill $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc lay::vwire {layer x y1 y2 {w 0.3}} {
  set h [expr {$w / 2.0}]
  lay::fill $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# One via from metal n to metal n+1. The kit's via procedures read the box in internal units.
proc lay::cut {n x y} {
  if {$n == 5} {
    lay::topvia $x $y
    return
  }
  lay::area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  units internal
  sg13g2::via${n}_draw
  units microns
}

# TopVia1 from Metal5 to TopMetal1, whose drawing procedure wants a 0.62 um box
proc lay::topvia {x y} {
  lay::area [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  units internal
  sg13g2::via5_draw
  units microns
}

# Vias from metal a up to metal b; the metals between get pads big enough for their minimum area.
proc lay::stack {a b x y} {
  for {set n $a} {$n < $b} {incr n} {
    lay::cut $n $x $y
    if {$n > $a} {
      lay::fill m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
  }
}

# substrate tie over a box at least 0.16 um on a side
proc lay::tie {x1 y1 x2 y2} {
  lay::area $x1 $y1 $x2 $y2
  sg13g2::subconn_draw
}

# A section hands each net that leaves it to the join as a 1 um Metal4 pad on its top edge.
proc lay::exit {net x y} {
  variable exits
  lay::fill m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
  lappend exits [list $net {*}[lay::abs $x $y]]
}

proc lay::pin {net layer x1 y1 x2 y2 n} {
  lay::fill $layer $x1 $y1 $x2 $y2
  label $net c $layer
  select area label
  port make $n
  select clear
}

# section dda begin
proc lay::section_dda {} {
  set width 42.8
  set height 59.5
  set top [expr {$height - 0.5}]

  # lower left corners: input pair row a, dda_pb mirror, XM3
  set px 6.08
  set py 46.0
  set mx 3.6
  set my 31.2
  set m3x 22.2

  # Metal3 track levels (t) and Metal4 verticals (v) shared by the groups below
  array set t {s 3.3 vss 4.1 rst 8.0 d2 9.1 w 9.8 vss2 10.6 g7 11.5 vdd6 13.7 pb 14.1 vnr 14.9 xm6 15.6
               vdd 30.25 rstjog 52.0}
  set t(x) [expr {$py - 2.55}]
  set t(a) [expr {$py - 1.8}]
  set t(tie) [expr {$py - 1.05}]
  set t(vddtop) [expr {$py + 3.1}]
  array set v {vss2 18.8 vnr 12.44 ar 18.7 xr 19.4 pb 20.1 ib 21.86 xc 22.7 wr 23.6 vdd2 28.0
               g7 39.5 vdd6 40.1 rst 40.7 w 41.3 rstexit 39.5}
  set v(g1) [expr {$px - 4.48}]
  set v(g2) [expr {$px - 3.18}]
  set v(vss) [expr {$px - 1.38}]
  set v(x) [expr {$px + 4.29}]
  set v(s) [expr {$px + 5.67}]
  set v(a) [expr {$px + 7.05}]
  set v(vdd) [expr {$m3x + 4.3}]

  # band 1: ib sinks in one row, strips s vss s vss ib vss s vss s vss
  lay::place sg13_lv_nmos m8m9 2.0 2.1 w 4 l 4 nf 9 conn_gates 1 viagate 0
  lay::tie 1.15 1.2 41.6 1.36
  set sx {}
  for {set k 0} {$k <= 9} {incr k} { lappend sx [expr {2.15 + 4.38 * $k}] }
  foreach k {0 2 6 8} { lay::cut 2 [lindex $sx $k] $t(s) }
  foreach k {1 3 5 7 9} { lay::cut 2 [lindex $sx $k] $t(vss) }
  lay::hwire m3 $t(s) [lindex $sx 0] [lindex $sx 8]
  lay::hwire m3 $t(vss) 1.3 [lindex $sx 9]
  lay::vwire m1 1.3 1.28 $t(vss)
  lay::stack 1 3 1.3 $t(vss)
  lay::cut 3 $v(vss) $t(vss)

  # XM9 diode: its drain strip onto the bottom gate bar
  lay::fill m1 19.52 2.17 19.82 2.6

  # ib: up the middle, and over to XM10's gate
  lay::stack 1 4 $v(ib) 6.69
  lay::vwire m4 $v(ib) 6.69 $top
  lay::cut 1 4.34 6.69
  lay::vwire m2 4.34 6.69 8.75 0.2
  lay::cut 1 4.34 8.75

  # band 2: pb sink, output stage and class-AB bias
  lay::place sg13_lv_nmos m10 1.3 8.6 w 2 l 4 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m7 7.0 8.6 w 2 l 1 nf 7 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m22 18.0 8.6 w 2 l 1 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m21 20.7 8.6 w 5 l 0.5 nf 2 conn_gates 1 viagate 0
  # polycov 50 shortens XM20's gate contacts: full width they sit 0.16 um from its S/D pads (M1.b).
  lay::place sg13_lv_nmos m20 23.8 8.6 w 0.15 l 7.5 polycov 50 viagate 0
  lay::place sg13_lv_nmos m28 32.6 8.6 w 0.3 l 0.5 viagate 0
  lay::place sg13_lv_pmos m6 35.5 8.1 w 5 l 0.5 nf 4 conn_gates 1 viagate 0 guard 1

  # XM10: source vss, drain pb
  lay::cut 2 1.45 $t(vss2)
  lay::vwire m2 5.83 10.8 $t(pb) 0.2
  lay::cut 2 5.83 $t(pb)
  lay::hwire m3 $t(pb) 5.83 $v(pb)
  lay::cut 3 $v(pb) $t(pb)

  # XM7: strips vss and w in turn, gate g7
  foreach k {0 2 4 6} { lay::cut 2 [expr {7.15 + 1.38 * $k}] $t(vss2) }
  foreach k {1 3 5 7} { lay::cut 2 [expr {7.15 + 1.38 * $k}] $t(w) }
  lay::cut 2 18.15 $t(vss2)
  lay::hwire m3 $t(vss2) 1.45 18.15
  lay::cut 3 $v(vss) $t(vss2)
  lay::hwire m3 $t(w) 8.53 $v(w)
  lay::cut 1 11.98 11.19
  lay::fill m2 11.83 11.045 12.13 11.645
  lay::cut 2 11.98 $t(g7)
  lay::hwire m3 $t(g7) 11.98 $v(g7)

  # class-AB bias: XM22 and XM21 diodes, XM20 and XM28 onto g7
  lay::fill m1 19.38 8.67 19.68 9.1
  lay::fill m1 21.58 8.67 21.88 9.1
  lay::fill m1 19.38 9.9 21.0 10.2
  foreach x {20.85 22.61 23.95 33.63} { lay::cut 2 $x $t(d2) }
  lay::hwire m3 $t(d2) 20.85 33.63
  lay::fill m1 23.4 8.95 24.1 9.16
  lay::fill m2 23.45 8.91 24.05 9.2
  lay::fill m1 31.74 8.95 32.75 9.16
  lay::fill m2 31.79 8.97 32.85 9.2
  lay::cut 1 32.3 9.055
  lay::vwire m2 32.3 9.055 $t(g7) 0.2
  lay::cut 2 32.3 $t(g7)
  lay::fill m1 33.48 9.015 34.1 9.225
  lay::fill m2 33.53 8.975 34.06 9.265
  lay::fill m1 32.96 9.41 33.7 9.57
  lay::fill m1 32.96 8.67 34.65 8.83
  lay::cut 1 27.92 9.36
  lay::vwire m2 27.92 9.36 $t(vnr) 0.2
  lay::cut 2 27.92 $t(vnr)
  lay::vwire m2 21.73 13.8 $t(vnr) 0.2
  lay::cut 2 21.73 $t(vnr)
  lay::hwire m3 $t(vnr) $v(vnr) 27.92
  lay::cut 3 $v(vnr) $t(vnr)

  # rst_late: under XM6 to the right edge, then up
  lay::stack 1 3 34.5 8.75
  lay::vwire m3 34.5 $t(rst) 8.75
  lay::hwire m3 $t(rst) 34.5 $v(rst)
  lay::cut 3 $v(rst) $t(rst)
  lay::vwire m4 $v(rst) $t(rst) $t(rstjog)
  lay::cut 3 $v(rst) $t(rstjog)
  lay::hwire m3 $t(rstjog) $v(rstexit) $v(rst)
  lay::cut 3 $v(rstexit) $t(rstjog)
  lay::vwire m4 $v(rstexit) $t(rstjog) $top

  # XM6: sources vdd, drains w, gate x from the top bar
  foreach k {0 2 4} { lay::cut 2 [expr {36.47 + 0.88 * $k}] $t(vdd6) }
  foreach k {1 3} { lay::cut 2 [expr {36.47 + 0.88 * $k}] $t(w) }
  lay::hwire m3 $t(vdd6) 36.47 $v(vdd6)
  lay::cut 1 37.79 14.37
  lay::vwire m2 37.79 14.37 $t(xm6) 0.2
  lay::cut 2 37.79 $t(xm6)
  lay::hwire m3 $t(xm6) $v(xc) 37.79
  lay::cut 3 $v(xc) $t(xm6)
  lay::cut 1 38.67 14.74
  lay::vwire m2 38.67 $t(vdd6) 14.74 0.2
  lay::cut 2 38.67 $t(vdd6)

  # right edge: g7 down from XC7, vdd and w up
  lay::vwire m4 $v(g7) $t(g7) 47.3
  lay::cut 3 $v(g7) $t(g7)
  lay::vwire m4 $v(vdd6) $t(vdd6) $t(vddtop)
  foreach y [list $t(vdd6) $t(vdd) $t(vddtop)] { lay::cut 3 $v(vdd6) $y }
  lay::vwire m4 $v(w) $t(w) $top
  lay::cut 3 $v(w) $t(w)

  # zero resistor: eight rppd in series, cz at r1 on top, w at r8 below
  for {set i 1} {$i <= 8} {incr i} {
    lay::place_turned rppd r$i 1.3 [expr {16.4 + 1.5 * (8 - $i)}] w 0.5 l 20 bar 0 guard 0
    lay::extblock r$i
  }
  for {set i 1} {$i < 8} {incr i} {
    set ya [expr {16.65 + 1.5 * (8 - $i)}]
    set yb [expr {$ya - 1.5}]
    if {$i % 2} {
      lay::fill m2 1.38 [expr {$yb - 0.15}] 1.7 [expr {$ya + 0.15}]
    } else {
      lay::fill m2 21.76 [expr {$yb - 0.15}] 22.08 [expr {$ya + 0.15}]
    }
  }
  lay::fill m2 21.76 27.0 23.75 27.3
  lay::stack 2 5 $v(wr) 27.15
  lay::fill m5 23.3 26.75 24.6 27.55
  lay::fill m2 21.76 16.5 23.75 16.8
  lay::stack 2 4 $v(wr) 16.65
  lay::vwire m4 $v(wr) $t(w) 16.65
  lay::cut 3 $v(wr) $t(w)

  # Miller caps: XC8 below XC7; x joins XC8's top plate and XC7's bottom plate on the left,
  # and runs under XC8 to XM6's gate
  # TopMetal1 straps stay 1.64 um wide and 1.64 um from the other plate (TM1.a, TM1.b).
  lay::place cap_cmim c8 24.3 16.4 w 12 l 12
  lay::place cap_cmim c7 23.8 30.9 w 14 l 14
  lay::fill m6 22.0 22.0 25.6 23.64
  lay::topvia $v(xc) 22.82
  lay::fill m5 22.3 22.42 23.1 23.22
  lay::cut 4 $v(xc) 22.82
  lay::fill m5 22.3 32.0 23.9 33.0
  lay::cut 4 $v(xc) 32.5
  lay::vwire m4 $v(xc) $t(xm6) $t(x)
  lay::cut 3 $v(xc) $t(x)
  lay::fill m6 36.56 44.8 38.2 48.0
  lay::topvia 37.38 47.3
  lay::fill m5 36.98 46.9 39.8 47.7
  lay::cut 4 $v(g7) 47.3

  # dda_pb mirror: five rows of three fingers in one well, all gates joined
  # Drains by row from the bottom, inner strip | edge strip: x|a, a|x, vnr|pb, a|x, x|a (common centroid).
  lay::place sg13_lv_pmos m4m5m11m23 $mx $my w 1 l 4 nf 3 m 5 conn_gates 1 viagate 0 guard 1
  set strip {}
  for {set k 0} {$k <= 3} {incr k} { lappend strip [expr {$mx + 0.97 + 4.38 * $k}] }
  for {set r 0} {$r < 4} {incr r} {
    lay::fill m1 [lindex $strip 0] [expr {$my + 2.19 + 1.92 * $r}] [lindex $strip 3] [expr {$my + 2.83 + 1.92 * $r}]
  }
  lay::fill m1 [expr {$mx + 0.38}] [expr {$my + 1.12}] [lindex $strip 0] [expr {$my + 1.98}]
  foreach k {0 2} {
    lay::vwire m2 [lindex $strip $k] $t(vdd) [expr {$my + 9.23}] 0.2
    lay::cut 2 [lindex $strip $k] $t(vdd)
  }
  lay::hwire m3 $t(vdd) [lindex $strip 0] $v(vdd6)
  set r 0
  foreach {inner edge} {x ar a xr vnr pb a xr x ar} {
    set y [expr {$my + 1.55 + 1.92 * $r}]
    foreach {k net} [list 1 $inner 3 $edge] {
      lay::cut 2 [lindex $strip $k] $y
      lay::hwire m3 $y [lindex $strip $k] $v($net)
      lay::cut 3 $v($net) $y
    }
    incr r
  }

  # XM11 diode: the pb strip onto the gate plate below it
  set gate [expr {$mx + 11.92}]
  set y [expr {$my + 5.39}]
  lay::hwire m3 $y $gate [lindex $strip 3]
  lay::cut 2 $gate $y
  lay::vwire m2 $gate [expr {$my + 4.43}] $y 0.2
  lay::cut 1 $gate [expr {$my + 4.43}]

  # mirror outputs: a and x on both sides of the array, joined above it
  lay::vwire m4 $v(x) [expr {$my + 1.55}] [expr {$py + 9.85}]
  lay::vwire m4 $v(a) [expr {$my + 3.47}] [expr {$py + 7.5}]
  lay::vwire m4 $v(vnr) $t(vnr) [expr {$my + 5.39}]
  lay::vwire m4 $v(ar) [expr {$my + 1.55}] $t(a)
  lay::vwire m4 $v(xr) [expr {$my + 3.47}] $t(x)
  lay::vwire m4 $v(pb) $t(pb) $top
  lay::vwire m4 $v(s) $t(s) [expr {$py + 8.67}]
  lay::cut 3 $v(s) $t(s)
  foreach net {x xr} { lay::cut 3 $v($net) $t(x) }
  foreach net {a ar} { lay::cut 3 $v($net) $t(a) }
  lay::hwire m3 $t(x) $v(x) $v(xc)
  lay::hwire m3 $t(a) $v(a) [expr {$m3x + 1.41}]

  # input pair: g1 on the bottom pads, g2 on the top pads of each row
  # Row a is ABBA and row b BAAB in 2-finger units (source, drain, source); A is XM1.
  # g2's vertical runs down to the g1 bar level so that both gate wires have the same length.
  foreach {row dy} {a 0 b 6.3} {
    lay::place sg13_lv_nmos m1m2$row $px [expr {$py + $dy}] w 4 l 1 nf 8 conn_gates 0 viagate 0
  }
  foreach {name dx dy} {m1m2da -2.08 0 m1m2db 11.74 0 m1m2dc -2.08 6.3 m1m2dd 11.74 6.3} {
    lay::place sg13_lv_nmos $name [expr {$px + $dx}] [expr {$py + $dy}] w 4 l 1 viagate 0
  }
  set fx {}
  for {set j 0} {$j < 8} {incr j} { lappend fx [expr {$px + 0.84 + 1.38 * $j}] }
  foreach {dy g1f g2f} {0 {0 1 6 7} {2 3 4 5} 6.3 {2 3 4 5} {0 1 6 7}} {
    set y1 [expr {$py + $dy}]
    foreach j $g1f {
      lay::fill m1 [expr {[lindex $fx $j] - 0.15}] [expr {$y1 - 0.4}] [expr {[lindex $fx $j] + 0.15}] [expr {$y1 + 0.2}]
    }
    lay::hwire m1 [expr {$y1 - 0.4}] $v(g1) [lindex $fx [lindex $g1f end]]
    lay::cut 1 $v(g1) [expr {$y1 - 0.4}]
    foreach j $g2f {
      lay::fill m1 [expr {[lindex $fx $j] - 0.15}] [expr {$y1 + 4.54}] [expr {[lindex $fx $j] + 0.15}] [expr {$y1 + 5.14}]
    }
    lay::hwire m1 [expr {$y1 + 5.14}] $v(g2) [lindex $fx [lindex $g2f end]]
    lay::cut 1 $v(g2) [expr {$y1 + 5.14}]

    # dummies and ties, all on vss
    lay::tie [expr {$px - 2.68}] [expr {$y1 + 0.12}] [expr {$px - 2.52}] [expr {$y1 + 4.62}]
    lay::tie [expr {$px + 13.86}] [expr {$y1 + 0.12}] [expr {$px + 14.02}] [expr {$y1 + 4.62}]
    lay::fill m1 [expr {$px - 2.68}] [expr {$y1 + 0.07}] [expr {$px - 1.68}] [expr {$y1 + 0.23}]
    lay::fill m1 [expr {$px - 2.68}] [expr {$y1 + 2.2}] [expr {$px - 0.4}] [expr {$y1 + 2.5}]
    lay::fill m1 [expr {$px + 13.02}] [expr {$y1 + 0.07}] [expr {$px + 14.02}] [expr {$y1 + 0.23}]
    lay::fill m1 [expr {$px + 11.74}] [expr {$y1 + 2.2}] [expr {$px + 14.02}] [expr {$y1 + 2.5}]
    lay::stack 1 4 $v(vss) [expr {$y1 + 2.35}]
  }
  lay::vwire m2 $v(g1) [expr {$py - 0.4}] $top
  lay::vwire m2 $v(g2) [expr {$py - 0.4}] $top
  lay::stack 2 4 $v(g1) $top
  lay::stack 2 4 $v(g2) $top
  lay::vwire m4 $v(vss) $t(vss) $top
  lay::cut 3 $v(vss) $t(vss2)
  # The right ties return to vss below row a, clear of g1's bar; vss's second exit rises from there.
  lay::fill m1 [expr {$px + 13.86}] [expr {$py - 1.2}] [expr {$px + 14.02}] [expr {$py + 10.97}]
  lay::stack 1 3 [expr {$px + 13.94}] $t(tie)
  lay::hwire m3 $t(tie) $v(vss) [expr {$px + 13.94}]
  lay::cut 3 $v(vss) $t(tie)
  lay::cut 3 $v(vss2) $t(tie)
  lay::vwire m4 $v(vss2) $t(tie) $top

  # pair drains: x, s, a tracks in row a and a, s, x in row b
  set pair_strip {}
  for {set k 0} {$k <= 8} {incr k} { lappend pair_strip [expr {$px + 0.15 + 1.38 * $k}] }
  foreach {dy ks} {1.2 {1 7} 3.55 {3 5} 7.5 {1 7} 9.85 {3 5} 2.37 {0 2 4 6 8} 8.67 {0 2 4 6 8}} {
    foreach k $ks { lay::cut 2 [lindex $pair_strip $k] [expr {$py + $dy}] }
  }
  lay::hwire m3 [expr {$py + 1.2}] [lindex $pair_strip 1] [lindex $pair_strip 7]
  lay::hwire m3 [expr {$py + 3.55}] [lindex $pair_strip 3] [lindex $pair_strip 5]
  lay::hwire m3 [expr {$py + 7.5}] [lindex $pair_strip 1] [lindex $pair_strip 7]
  lay::hwire m3 [expr {$py + 9.85}] [lindex $pair_strip 3] [lindex $pair_strip 5]
  lay::hwire m3 [expr {$py + 2.37}] [lindex $pair_strip 0] [expr {$m3x + 2.73}]
  lay::hwire m3 [expr {$py + 8.67}] [lindex $pair_strip 0] [lindex $pair_strip 8]
  foreach {net dys} {x {1.2 9.85} s {2.37 8.67} a {3.55 7.5}} {
    foreach dy $dys { lay::cut 3 $v($net) [expr {$py + $dy}] }
  }

  # XM3: drains s, source and ring vdd, gate a
  lay::place sg13_lv_pmos m3 $m3x [expr {$py + 0.5}] w 2 l 0.5 nf 2 conn_gates 1 viagate 0 guard 1
  lay::cut 2 [expr {$m3x + 0.97}] [expr {$py + 2.37}]
  lay::cut 2 [expr {$m3x + 2.73}] [expr {$py + 2.37}]
  lay::cut 2 [expr {$m3x + 1.85}] $t(vddtop)
  lay::hwire m3 $t(vddtop) [expr {$m3x + 1.85}] $v(vdd6)
  lay::fill m1 [expr {$m3x + 3.16}] [expr {$t(vddtop) - 0.15}] [expr {$m3x + 4.45}] [expr {$t(vddtop) + 0.15}]
  lay::stack 1 4 $v(vdd) $t(vddtop)
  lay::vwire m4 $v(vdd) $t(vddtop) $top
  lay::cut 3 $v(vdd2) $t(vddtop)
  lay::vwire m4 $v(vdd2) $t(vddtop) $top
  lay::cut 1 [expr {$m3x + 1.41}] [expr {$py + 1.33}]
  lay::vwire m2 [expr {$m3x + 1.41}] $t(a) [expr {$py + 1.33}] 0.2
  lay::cut 2 [expr {$m3x + 1.41}] $t(a)

  # exits
  foreach {net key} {dda_g1 g1 dda_g2 g2 vss vss vss vss2 dda_pb pb ib ib vdd vdd vdd vdd2 rst_late rstexit w w} {
    lay::exit $net $v($key) $top
  }
  return [list $width $height]
}

# section dda end

# section migd begin
# MIGD divider. Right: the matched array C1..C6 in a ring of dummies, with the sink line
# (XM92, XM93, XM119) and the follower copy (XM118) drawn beneath it. Left: the six MIGD
# elements in two mirrored columns, dda_g1 elements (1 to 3) left and dda_g2 elements (4 to 6)
# right, each column with its supply and reset trunks on its outer side. A bottom band joins
# the trunks; a top band joins the element gate trunks to the array.
# Outline 129.5 x 75.9 um.

namespace eval lay {
  variable migd_tw 33.4
  variable migd_h 75.9
  # bottom band, one Metal3 line per net
  variable migd_band {vss 1.5 vdd 2.1 sink 2.7 brep 3.3 ref 3.9 rst_gate 4.5 rst_go 5.1}
  # Metal4 trunks beside each element column
  variable migd_left {vss 1.5 sink 2.15 rst_gate 2.8 brep 3.45 rst_go 4.1 ref 4.75 vdd 5.4}
  variable migd_right {vdd 75.1 ref 75.75 rst_go 76.4 brep 77.05 rst_gate 77.7 sink 78.35 vss 79.0}
  # Metal3 tracks of an element, y in the element
  variable migd_track {vss 0.5 rst_gate 1.1 rst_go 1.7 vdd 2.3 sink 2.9 brep 3.5 ref 4.1}
}

proc lay::section_migd {} {
  variable migd_band
  variable migd_left
  variable migd_right
  variable migd_track
  variable migd_tw
  variable migd_h
  set top [expr {$migd_h - 0.5}]
  set left_x 5.9
  set right_x 41.3

  lay::migd_array
  lay::migd_under

  # elements, one row per input pair: {left element, right element, y}
  foreach row {{1 4 50.6} {2 5 28.2} {3 6 5.8}} {
    lassign $row k1 k2 oy
    lay::migd_element $k1 $left_x $oy 0 13.4
    lay::migd_element $k2 $right_x $oy 1 14.0
    foreach {net x} [concat $migd_left $migd_right] {
      lay::cut 3 $x [expr {$oy + [dict get $migd_track $net]}]
    }
  }

  # element gate trunks, top band to the array channel and the exits
  set g1x [expr {$left_x + 32.8}]
  set g2x [expr {$right_x + $migd_tw - 32.8}]
  lay::vwire m4 $g1x 16.5 73.8
  lay::vwire m4 $g2x 16.5 74.4
  foreach oy {5.8 28.2 50.6} {
    foreach x [list $g1x $g2x] {
      lay::cut 3 $x [expr {$oy + 10.7}]
      lay::cut 4 $x [expr {$oy + 11.2}]
    }
  }
  foreach x [list $g1x 103.47 126.6] {
    lay::cut 3 $x 73.8
  }
  foreach x [list $g2x 104.45 127.9] {
    lay::cut 3 $x 74.4
  }
  lay::hwire m3 73.8 $g1x 126.6
  lay::hwire m3 74.4 $g2x 127.9
  lay::vwire m4 126.6 73.8 $top
  lay::exit dda_g1 126.6 $top
  lay::vwire m4 127.9 74.4 $top
  lay::exit dda_g2 127.9 $top

  # inputs: {net, trunk x, line y, element end x}; plate, trunk to the exit, line to the element
  set inputs {
    yp1 83.7 64.0 21.6 yn2 85.0 42.2 51.43 ref 86.3 19.2 21.6
    yn1 124.22 64.6 51.43 yp2 122.92 41.6 21.6 fb 121.62 19.8 51.43
  }
  foreach {net x y xe} $inputs {
    lay::stack 3 5 $x $y
    lay::hwire m3 $y $xe $x
    lay::vwire m4 $x $y $top
    lay::exit $net $x $top
  }
  lay::vwire m4 86.3 [dict get $migd_band ref] 19.2
  lay::cut 3 86.3 [dict get $migd_band ref]

  # bottom band and column trunks
  set ends {vss 128.1 vdd 124.03 sink 127.1 brep 127.7 ref 86.3 rst_gate 77.7 rst_go 76.4}
  foreach {net y} $migd_band {
    lay::hwire m3 $y [dict get $migd_left $net] [dict get $ends $net]
  }
  foreach group [list $migd_left $migd_right] {
    foreach {net x} $group {
      set y [dict get $migd_band $net]
      lay::cut 3 $x $y
      if {$net in {vss vdd} || ($net in {rst_gate rst_go} && $group eq $migd_left)} {
        lay::vwire m4 $x $y $top
        lay::exit $net $x $top
      } else {
        lay::vwire m4 $x $y [expr {50.6 + [dict get $migd_track $net]}]
      }
    }
  }
  lay::exit dda_pb 87.6 $top

  # outline
  return [list 129.5 $migd_h]
}

# Divider array: rows C1 C4 / C5 C2 / C3 C6, one input pair a row, dda_g1 and dda_g2 in a
# checkerboard and point symmetric about the array centre. Each top plate has a tab into the
# channel between the columns, where two Metal4 buses collect dda_g1 and dda_g2.
proc lay::migd_array {} {
  # dummies on vss; the generator limits a MIM side to 30 um, hence ten pieces
  set n 0
  foreach x {79.5 104.26} {
    foreach y {5.8 69.88} {
      lay::place cap_cmim cdmigd[incr n] $x $y w 22.96 l 2.1
    }
  }
  foreach x {79.5 125.12} {
    foreach y {9.7 29.76 49.82} {
      lay::place cap_cmim cdmigd[incr n] $x $y w 2.1 l 18.26
    }
  }

  # dummy plates joined into one ring, top to bottom plate at the corners
  set side {79.5 82.8 9.1 9.7 79.5 82.8 29.16 29.76 79.5 82.8 49.22 49.82 79.5 82.8 69.28 69.88}
  foreach {x1 x2 y1 y2} [concat $side [string map {79.5 125.12 82.8 128.42} $side]] {
    lay::fill m5 $x1 $y1 $x2 $y2
    lay::fill m6 [expr {$x1 + 0.8}] [expr {$y1 - 1.1}] [expr {$x2 - 0.8}] [expr {$y2 + 1.1}]
    if {$y1 < 10 || $y1 > 69} {
      lay::topvia [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
  }
  foreach y {5.8 69.88} {
    lay::fill m5 103.66 $y 104.26 [expr {$y + 3.3}]
    lay::fill m6 102.76 [expr {$y + 0.8}] 105.16 [expr {$y + 2.5}]
  }
  lay::cut 4 128.1 7.0
  lay::vwire m4 128.1 1.5 7.0
  lay::cut 3 128.1 1.5

  # matched capacitors
  foreach y {49.82 29.76 9.7} pair {{c1 c4} {c5 c2} {c3 c6}} {
    lassign $pair left right
    lay::place cap_cmim $left 83.4 $y w 18.26 l 18.26
    lay::place cap_cmim $right 105.06 $y w 18.26 l 18.26
  }

  # gate tabs: left column near the top of its row, right column near the bottom
  foreach y {49.82 29.76 9.7} bus {g1 g2 g1} {
    set yt [expr {$y + 15.46}]
    lay::fill m6 101.8 [expr {$yt - 0.9}] 104.1 [expr {$yt + 0.9}]
    lay::topvia 103.47 $yt
    if {$bus eq "g1"} {
      lay::fill m5 103.16 [expr {$yt - 0.75}] 103.78 [expr {$yt + 0.31}]
      lay::cut 4 103.47 [expr {$yt - 0.5}]
    } else {
      lay::fill m5 103.16 [expr {$yt - 0.31}] 104.76 [expr {$yt + 0.31}]
      lay::cut 4 104.45 $yt
    }
  }
  foreach y {49.82 29.76 9.7} bus {g2 g1 g2} {
    set yb [expr {$y + 4.0}]
    lay::fill m6 103.82 [expr {$yb - 0.9}] 106.2 [expr {$yb + 0.9}]
    lay::topvia 104.45 $yb
    if {$bus eq "g2"} {
      lay::fill m5 104.14 [expr {$yb - 0.31}] 104.76 [expr {$yb + 0.75}]
      lay::cut 4 104.45 [expr {$yb + 0.5}]
    } else {
      lay::fill m5 103.16 [expr {$yb - 0.31}] 104.76 [expr {$yb + 0.31}]
      lay::cut 4 103.47 $yb
    }
  }

  # Both buses span the same height, past their last tab, so that they load dda_g1 and
  # dda_g2 alike.
  lay::vwire m4 103.47 14.0 74.4
  lay::vwire m4 104.45 14.0 74.4
}

# Beneath the array, bottom to top: XM118, XM93 with XM119, XM92. They are wired on Metal1
# and Metal2 only; Metal3 under the array carries the input lines to the elements.
# The 0.15 um wide devices use one-sided gate pads and no generator vias: with w = 0.15 the
# kit's gate bars and source/drain vias come 0.12 to 0.145 um apart on Metal1 (M1.b).
proc lay::migd_under {} {
  set letters {a b c d e f g h i j k l m n o p q r s t u v w x y}

  # XM118, 25 rows of two fingers. A lower row (gate pads below) and an upper row (gate
  # pads above) share Metal1 straps on each strip; the gate pads of neighbouring pairs
  # meet on one Metal1 bar.
  set l20 {w 0.15 l 20 nf 2 conn_gates 0 viagate 0 viasrc 0 viadrn 0}
  set strips {83.15 103.59 124.03}
  lay::fill m1 82.35 6.45 124.18 6.75
  for {set k 0} {$k < 13} {incr k} {
    set yl [expr {6.6 + 1.82 * $k}]
    lay::place sg13_lv_nmos m118[lindex $letters [expr {2 * $k}]] 83.0 $yl {*}$l20 topc 0 botc 1
    if {$k < 12} {
      lay::place sg13_lv_nmos m118[lindex $letters [expr {2 * $k + 1}]] 83.0 [expr {$yl + 0.91}] {*}$l20 topc 1 botc 0
      foreach x $strips {
        lay::fill m1 [expr {$x - 0.13}] [expr {$yl + 0.375}] [expr {$x + 0.13}] [expr {$yl + 1.245}]
        lay::cut 1 $x [expr {$yl + 0.81}]
      }
      lay::fill m1 82.35 [expr {$yl + 1.5}] 124.18 [expr {$yl + 1.94}]
    } else {
      foreach x $strips {
        lay::fill m1 [expr {$x - 0.13}] [expr {$yl + 0.375}] [expr {$x + 0.13}] [expr {$yl + 1.0}]
        lay::cut 1 $x [expr {$yl + 0.86}]
      }
    }
  }

  # XM118 gate to ref, drains to vdd, sources to dda_brep
  lay::fill m1 82.35 6.3 82.65 28.56
  lay::cut 1 82.5 6.4
  lay::vwire m2 82.5 3.9 6.4 0.2
  lay::cut 2 82.5 3.9
  lay::vwire m2 83.15 2.1 49.03 0.2
  lay::cut 2 83.15 2.1
  lay::vwire m2 103.59 3.3 29.3 0.2
  lay::cut 2 103.59 3.3
  lay::vwire m2 124.03 2.1 29.3 0.2
  lay::cut 2 124.03 2.1

  # substrate ties below and above each NMOS block, on a vss drop at the right end
  foreach {x1 y1 x2} {83.0 5.75 124.2 83.0 29.85 124.2 81.5 37.35 125.7} {
    set y2 [expr {$y1 + 0.3}]
    lay::tie $x1 $y1 $x2 $y2
    lay::fill m1 $x2 $y1 126.65 $y2
    lay::cut 1 126.5 [expr {$y1 + 0.15}]
  }
  lay::vwire m2 126.5 1.5 37.5 0.2
  lay::cut 2 126.5 1.5
  lay::cut 2 126.5 30.7

  # XM93 and XM119, five rows of 18 fingers sharing gate and source. The odd strips are
  # drains, dda_brep and dda_sink in turn (5 and 4 a row, so 50 and 40 fingers).
  set l2 {w 0.15 l 2 nf 18 conn_gates 0 viagate 0 viasrc 0 viadrn 0}
  for {set k 0} {$k < 3} {incr k} {
    set yl [expr {32.4 + 1.82 * $k}]
    lay::place sg13_lv_nmos m93_119[lindex $letters [expr {2 * $k}]] 81.5 $yl {*}$l2 topc 0 botc 1
    for {set i 0} {$i < 19} {incr i} {
      set x [expr {81.65 + 2.44 * $i}]
      if {$k < 2} {
        lay::fill m1 [expr {$x - 0.13}] [expr {$yl + 0.375}] [expr {$x + 0.13}] [expr {$yl + 1.245}]
        lay::cut 1 $x [expr {$yl + 0.81}]
      } else {
        lay::fill m1 [expr {$x - 0.13}] [expr {$yl + 0.375}] [expr {$x + 0.13}] [expr {$yl + 1.0}]
        lay::cut 1 $x [expr {$yl + 0.86}]
      }
    }
    if {$k < 2} {
      lay::place sg13_lv_nmos m93_119[lindex $letters [expr {2 * $k + 1}]] 81.5 [expr {$yl + 0.91}] {*}$l2 topc 1 botc 0
      lay::fill m1 80.85 [expr {$yl + 1.5}] 125.72 [expr {$yl + 1.94}]
    }
  }

  # strips down to three Metal3 bars: vss, dda_sink (with the gates), dda_brep
  lay::fill m1 80.85 32.25 125.72 32.55
  lay::fill m1 80.85 31.2 81.15 36.16
  lay::stack 1 3 81.0 31.3
  for {set i 0} {$i < 19} {incr i} {
    set x [expr {81.65 + 2.44 * $i}]
    if {$i % 2 == 0} {
      set y 30.7
    } elseif {$i % 4 == 3} {
      set y 31.3
    } else {
      set y 31.9
    }
    lay::vwire m2 $x $y 36.9 0.2
    lay::cut 2 $x $y
  }
  lay::hwire m3 30.7 81.65 126.5
  lay::hwire m3 31.3 81.0 127.1
  lay::hwire m3 31.9 84.09 127.7
  lay::vwire m2 127.1 2.7 31.3 0.2
  lay::cut 2 127.1 31.3
  lay::cut 2 127.1 2.7
  lay::vwire m2 127.7 3.3 31.9 0.2
  lay::cut 2 127.7 31.9
  lay::cut 2 127.7 3.3

  # XM92, five guard-ring rows of two fingers: S1 is the drain, D0 and D2 meet the vdd ring
  set p20 {w 0.15 l 20 nf 2 guard 1 conn_gates 0 viagate 0 viasrc 0 viadrn 0 polycov 50}
  for {set j 0} {$j < 5} {incr j} {
    set y [expr {38.8 + 2.27 * $j}]
    lay::place sg13_lv_pmos m92[lindex $letters $j] 83.0 $y {*}$p20
    foreach x {83.97 124.85} {
      lay::fill m1 [expr {$x - 0.13}] [expr {$y + 0.54}] [expr {$x + 0.13}] [expr {$y + 1.215}]
    }
    lay::fill m1 104.28 [expr {$y + 0.75}] 104.54 [expr {$y + 1.215}]
    lay::cut 1 104.41 [expr {$y + 0.95}]
    foreach x {94.19 114.63} {
      lay::fill m1 [expr {$x - 0.2}] [expr {$y + 0.75}] [expr {$x + 0.2}] [expr {$y + 1.52}]
      lay::cut 1 $x [expr {$y + 1.135}]
    }
    lay::fill m1 83.0 [expr {$y + 0.9}] 83.54 [expr {$y + 1.4}]
    lay::cut 1 83.15 [expr {$y + 1.15}]
  }

  # XM92 drain to the dda_sink bar, gates to dda_pb
  lay::vwire m2 104.41 31.3 48.83 0.2
  lay::cut 2 104.41 31.3
  foreach x {94.19 114.63} {
    lay::vwire m2 $x 39.935 50.6 0.2
    lay::cut 2 $x 50.6
  }
  lay::hwire m3 50.6 87.6 114.63
  lay::cut 3 87.6 50.6
  lay::vwire m4 87.6 50.6 75.4
}

# Frame of one element. Its x runs from the column's trunk side inwards, so the right
# column is drawn as the mirror image of the left one.
# MIGD element k: input, gate and bias capacitors C(3k+28..3k+30), the PMOS pair in its own
# well, follower, sink, the two reset transistors and the transmission gate between the gate
# node and the input. inky is the element's input track; the left column's input lines cross
# the right column on the other one.
proc lay::migd_element {k ox oy mirror inky} {
  variable migd_track
  variable migd_left
  variable migd_right
  variable migd_tw
  set section [lay::origin [expr {$lay::ox + $ox}] [expr {$lay::oy + $oy}] $mirror $migd_tw]
  set c [expr {28 + 3 * $k}]
  set cin c$c
  set cgate c[expr {$c + 1}]
  set cbias c[expr {$c + 2}]
  set pair m[expr {11 + $k}]_[expr {32 + $k}]
  set fol m[expr {78 + 2 * $k}]
  set sink m[expr {79 + 2 * $k}]
  set rmid m[expr {111 + $k}]
  set rbias m[expr {119 + $k}]
  set tgn m[expr {99 + $k}]
  set tgp m[expr {105 + $k}]
  set thin {conn_gates 0 viagate 0 viasrc 0 viadrn 0 botc 0}

  # capacitors
  lay::place cap_cmim $cbias 0.3 10.9 w 8 l 8
  lay::place cap_cmim $cin 10.1 10.9 w 10 l 10
  lay::place cap_cmim $cgate 21.9 10.9 w 10 l 10

  # midpoint: top plates of the input and gate capacitors onto the bias capacitor's bottom plate
  lay::fill m6 20.4 11.7 22.8 21.3
  lay::fill m6 10.9 8.2 12.7 11.9
  lay::fill m6 3.4 8.2 12.7 10.0
  lay::fill m5 3.0 8.0 9.5 10.9
  lay::topvia 5.0 9.1
  lay::cut 4 8.5 8.5
  lay::vwire m4 8.5 4.7 8.5
  lay::cut 3 8.5 4.7

  # bias: top plate of the bias capacitor
  lay::fill m6 2.2 18.9 4.0 21.4
  lay::fill m5 2.2 20.4 3.52 21.02
  lay::topvia 3.2 20.71
  lay::cut 4 2.5 20.71
  lay::vwire m4 2.5 5.3 20.71
  lay::cut 3 2.5 5.3

  # input plate; the gate plate sits on the column's gate trunk
  lay::stack 3 5 15.7 $inky

  # follower and sink: each strip and the gate pad drop on Metal2 to their track
  foreach {device x y l strips pad gate track} [list \
      $fol 0.5 5.9 20 {0.65 2.3 21.09 5.3} {9.9 6.38 10.3 7.0} {10.1 6.85} 4.7 \
      $sink 1.8 7.4 2 {1.95 5.3 4.39 0.5} {2.97 7.88 3.37 8.45} {3.17 8.3} 2.9] {
    lay::place sg13_lv_nmos $device $x $y w 0.15 l $l {*}$thin
    foreach {xs ys} $strips {
      lay::fill m1 [expr {$xs - 0.13}] [expr {$y - 0.25}] [expr {$xs + 0.13}] [expr {$y + 0.3}]
      lay::cut 1 $xs [expr {$y - 0.15}]
      lay::vwire m2 $xs $ys [expr {$y - 0.15}] 0.2
      lay::cut 2 $xs $ys
    }
    lay::fill m1 {*}$pad
    lassign $gate xg yg
    lay::cut 1 $xg $yg
    lay::vwire m2 $xg $track $yg 0.2
    lay::cut 2 $xg $track
  }

  # bias reset
  lay::place sg13_lv_nmos $rbias 5.4 7.4 w 0.3 l 0.13 topc 1 botc 0 conn_gates 0 viagate 0
  lay::fill m1 5.4 7.3 5.7 7.835
  lay::fill m1 5.91 7.3 6.21 7.835
  lay::vwire m2 5.55 5.3 7.75 0.2
  lay::cut 2 5.55 5.3
  lay::vwire m2 6.06 3.5 7.75 0.2
  lay::cut 2 6.06 3.5
  lay::fill m1 5.675 8.02 5.935 8.5
  lay::cut 1 5.805 8.45
  lay::hwire m2 8.45 5.805 6.9 0.2
  lay::vwire m2 6.9 1.1 8.45 0.2
  lay::cut 2 6.9 1.1

  # midpoint reset
  lay::place sg13_lv_nmos $rmid 7.6 7.4 w 2 l 0.13 topc 1 botc 0
  lay::vwire m2 7.75 4.7 7.8 0.2
  lay::cut 2 7.75 4.7
  lay::vwire m2 8.26 4.1 7.8 0.2
  lay::cut 2 8.26 4.1
  lay::hwire m2 9.8 8.005 9.2 0.2
  lay::vwire m2 9.2 1.1 9.8 0.2
  lay::cut 2 9.2 1.1

  # transmission gate, NMOS
  lay::place sg13_lv_nmos $tgn 16.5 7.5 w 1 l 0.13 topc 0 botc 1
  lay::vwire m2 16.65 8.4 $inky 0.2
  lay::cut 2 16.65 $inky
  lay::vwire m2 17.16 8.4 10.7 0.2
  lay::cut 2 17.16 10.7
  lay::vwire m2 16.905 1.1 7.65 0.2
  lay::cut 2 16.905 1.1

  # Transmission gate, PMOS. It keeps both gate contacts (one-sided fails pSD.i); the upper,
  # unused one is lengthened to the Metal2 minimum area.
  lay::place sg13_lv_pmos $tgp 18.0 7.3 w 1 l 0.13 guard 1
  lay::hwire m2 8.85 18.97 18.55 0.2
  lay::vwire m2 18.55 8.85 $inky 0.2
  lay::cut 2 18.55 $inky
  lay::hwire m2 8.85 19.48 19.95 0.2
  lay::vwire m2 19.95 8.85 10.7 0.2
  lay::cut 2 19.95 10.7
  lay::vwire m2 19.225 1.7 8.13 0.2
  lay::cut 2 19.225 1.7
  lay::fill m2 19.125 9.425 19.325 10.3
  lay::fill m1 18.2 7.35 18.8 7.84
  lay::cut 1 18.5 7.5
  lay::vwire m2 18.5 2.3 7.5 0.2
  lay::cut 2 18.5 2.3

  # PMOS pair in the midpoint well: D0 input, S1 midpoint, D2 gate node
  lay::place sg13_lv_pmos $pair 22.3 8.2 w 0.5 l 4 nf 2 guard 1 conn_gates 1 viagate 0
  lay::vwire m2 23.27 9.5 $inky 0.2
  lay::cut 2 23.27 $inky
  lay::vwire m2 32.03 9.4 10.7 0.2
  lay::cut 2 32.03 10.7
  lay::fill m1 27.4 8.3 27.9 8.74
  lay::cut 1 27.65 8.45
  lay::vwire m2 27.65 4.7 9.5 0.2
  lay::cut 2 27.65 4.7
  lay::fill m1 25.2 8.95 25.7 9.5
  lay::cut 1 25.45 9.3
  lay::vwire m2 25.45 5.3 9.3 0.2
  lay::cut 2 25.45 5.3

  # gate node, above the reset switches, to the column trunk
  lay::hwire m3 10.7 17.16 32.8

  # tracks from the column trunks; midpoint and bias
  set ends {vss 4.39 rst_gate 16.905 rst_go 19.225 vdd 18.5 sink 3.17 brep 6.06 ref 8.26}
  set trunks [expr {$mirror ? $migd_right : $migd_left}]
  foreach {net y} $migd_track {
    set xt [expr {$mirror ? $ox + $migd_tw - [dict get $trunks $net] : [dict get $trunks $net] - $ox}]
    lay::hwire m3 $y $xt [dict get $ends $net]
  }
  lay::hwire m3 4.7 7.75 27.65
  lay::hwire m3 5.3 1.95 25.45

  # substrate tie
  lay::tie 0.5 0.25 30.0 0.55
  lay::stack 1 3 1.0 0.4

  lay::origin {*}$section
}
# section migd end

# section ta begin
# Multi-tanh transconductor, its tail and load mirrors, the integrating capacitor and the o reset switch.
# From the bottom up: the cascoded tail mirror in three tiers, the input triplet row, then the NMOS mirror,
# the reset switch and the PMOS well. The capacitor sits on Metal5 and TopMetal1 over the tail's left end.
# Metal3 runs along the rows, Metal4 crosses between them and rises to the exits.

# piece names: m50a ... m50z, m50aa ...
proc lay::ta_piece {device k} {
  set letters abcdefghijklmnopqrstuvwxyz
  if {$k < 26} {
    return $device[string index $letters $k]
  }
  return $device[string index $letters [expr {$k / 26 - 1}]][string index $letters [expr {$k % 26}]]
}

proc lay::ta_span {xs} {
  list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# outline width of a tier: a double slot is 5.06 um, a single 2.68 um, 0.3 um between slots
proc lay::ta_tier_width {order} {
  set width -0.3
  foreach slot $order {
    set nf [expr {[string match *1 $slot] ? 1 : 2}]
    set width [expr {$width + $nf * 2.38 + 0.6}]
  }
  return $width
}

# cascoded tail mirror
proc lay::ta_tail {} {
  variable ta
  # Every tier alternates the diode's units with the outputs', and the single units of XM73 and
  # XM75 sit at the centre. The outer tiers hold the same units, so all centroids sit on the
  # middle tier; across the width they stay within 0.4 um of the diode's.
  set tiers {
    {id tc id ta id tb id1 tc id tb id ta id}
    {ta id tb id ta id1 tc1 id tb id tb id ta}
    {id tb id ta id tc id1 tb id ta id tc id}
  }
  # top device, bottom device, top drain, bottom source, middle node
  set devices {
    id {73 50 iset ta_rs ta_id}
    ta {74 51 ta_sa vss ta_ta}
    tb {76 53 ta_sb vss ta_tb}
    tc {75 52 ta_sc vss ta_tc}
  }
  foreach device {73 74 75 76 50 51 52 53} {
    set count($device) 0
  }
  set left $ta(tail_left)
  set link $ta(gate_link)

  foreach order $tiers base $ta(tiers) tier {1 2 3} {
    set top_y [expr {$base + 8.98}]
    set width [lay::ta_tier_width $order]
    set x [expr {$left + ($ta(tail_right) - $left - $width) / 2.0}]
    set right [expr {$x + $width}]
    set ta(tier_right,$tier) $right
    foreach slot $order {
      set single [string match *1 $slot]
      set key [string trimright $slot 1]
      lassign [dict get $devices $key] top bottom drain source middle
      set nf [expr {$single ? 1 : 2}]

      # top units
      lay::place sg13_lv_nmos [lay::ta_piece m$top $count($top)] $x $top_y w 4 l 2 nf $nf conn_gates 1 viagate 0
      incr count($top)
      if {$single} {
        set bottoms [list [expr {$x + 0.47}]]
        set drains [list [expr {$x + 0.15}]]
      } else {
        set bottoms [list [expr {$x + 0.59}] [expr {$x + 2.59}]]
        set drains [list [expr {$x + 0.15}] [expr {$x + 4.91}]]
      }

      # bottom units
      foreach bottom_x $bottoms {
        lay::place_turned sg13_lv_nmos [lay::ta_piece m$bottom $count($bottom)] $bottom_x $base w 1 l 8 conn_gates 1 viagate 0
        incr count($bottom)
        lay::fill m1 [expr {$bottom_x + 0.07}] [expr {$base + 0.15}] [expr {$bottom_x + 0.23}] [expr {$base + 9.21}]
        lay::fill m1 [expr {$bottom_x + 1.51}] [expr {$base + 0.15}] [expr {$bottom_x + 1.67}] [expr {$base + 9.21}]
        set source_x [expr {$bottom_x + 0.87}]
        set source_y [expr {$base + [dict get $ta(tracks) $source]}]
        lay::vwire m2 $source_x [expr {$base + 0.15}] $source_y 0.2
        lay::cut 2 $source_x $source_y
      }

      # middle node
      set middle_x [expr {$x + 2.53}]
      set middle_y [expr {$base + [dict get $ta(tracks) $middle]}]
      set far [expr {$single ? $middle_x + 0.1 : [lindex $bottoms 1] + 1.34}]
      lay::fill m2 [expr {[lindex $bottoms 0] + 0.4}] [expr {$base + 8.43}] $far [expr {$base + 8.63}]
      lay::vwire m2 $middle_x $middle_y [expr {$top_y + 0.45}] 0.2
      lay::cut 2 $middle_x $middle_y

      # drains
      set drain_y [expr {$base + [dict get $ta(tracks) $drain]}]
      foreach drain_x $drains {
        lay::vwire m2 $drain_x $drain_y [expr {$top_y + 0.45}] 0.2
        lay::cut 2 $drain_x $drain_y
      }
      set x [expr {$x + $nf * 2.38 + 0.6}]
    }

    # gate rails to the iset track
    lay::fill m1 [expr {$link - 0.15}] [expr {$top_y + 0.07}] $right [expr {$top_y + 0.23}]
    lay::fill m1 [expr {$link - 0.15}] [expr {$top_y + 4.51}] $right [expr {$top_y + 4.67}]
    lay::fill m1 [expr {$link - 0.15}] [expr {$top_y + 0.07}] [expr {$link + 0.15}] [expr {$top_y + 4.67}]
    lay::cut 1 $link [expr {$top_y + 0.15}]
    set iset_y [expr {$base + [dict get $ta(tracks) iset]}]
    lay::vwire m2 $link $iset_y [expr {$top_y + 0.15}] 0.2
    lay::cut 2 $link $iset_y

    # tracks
    foreach {net y} $ta(tracks) {
      set x1 $left
      set x2 $right
      if {$net eq "vss"} {
        set x1 $ta(line,vss)
        set x2 $ta(line,vss_right)
      }
      if {$net eq "iset"} {
        set x1 $link
      }
      lay::hwire m3 [expr {$base + $y}] $x1 $x2
    }
    lay::cut 3 $ta(line,vss) [expr {$base + 0.15}]
    lay::cut 3 $ta(line,vss_right) [expr {$base + 0.15}]
  }

  # substrate ties between the tiers
  foreach base [lrange $ta(tiers) 0 end-1] {
    set tie_y [expr {$base + 14.1}]
    lay::tie [expr {$left - 0.2}] [expr {$tie_y - 0.15}] $ta(tail_right) [expr {$tie_y + 0.15}]
    lay::hwire m1 $tie_y $ta(line,vss) $ta(line,vss_right)
    lay::stack 1 4 $ta(line,vss) $tie_y
    lay::stack 1 4 $ta(line,vss_right) $tie_y
  }

  # degeneration resistor, right of the narrower middle tier
  set base [lindex $ta(tiers) 1]
  set resistor_x [expr {$ta(tier_right,2) + 0.8}]
  set rs_y [expr {$base + [dict get $ta(tracks) ta_rs]}]
  lay::place rppd r30 $resistor_x [expr {$rs_y - 0.19}] w 1 l 1.5 bar 0 guard 0
  lay::extblock r30
  set pad_x [expr {$resistor_x + 0.5}]
  set vss_y [expr {$rs_y + 1.98}]
  lay::hwire m3 $rs_y $ta(tier_right,2) $pad_x
  lay::cut 2 $pad_x $rs_y
  lay::cut 2 $pad_x $vss_y
  lay::hwire m3 $vss_y $ta(line,vss_right) $pad_x
  lay::cut 3 $ta(line,vss_right) $vss_y

  # tier to tier links
  foreach net {ta_id ta_ta ta_tb ta_tc ta_rs iset} {
    set x $ta(line,$net)
    set ys {}
    foreach base $ta(tiers) {
      lappend ys [expr {$base + [dict get $ta(tracks) $net]}]
    }
    lay::vwire m4 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {
      lay::cut 3 $x $y
    }
  }
}

# input triplet, one row
proc lay::ta_input {} {
  variable ta
  set y $ta(row_y)
  set pitch 1.38
  # strips per island: S the pair's source, dw and dr the drains
  set islands {
    m54a ta_sa {dw S dw S dw S dw S dr}
    m54b ta_sa {S dw S dw S dw S dw S}
    m57a ta_sb {S dr S dr S dr S dr S}
    m57b ta_sb {dw S dr S dr S dr S dr}
    m58 ta_sc {dw S dr S dw S dr S dw S dr S dw}
  }
  set level [dict create ta_sa 1.0 ta_sb 1.0 ta_sc 1.0 dw 2.35 dr 3.7]
  foreach net {ta_sa ta_sb ta_sc dw dr w ref} {
    set span($net) {}
  }

  # dummies, all on vss
  set dummy_left $ta(row_x)
  set dummy_right [expr {$ta(row_x) + 1.68 + 0.4 + 4 * (8 * $pitch + 0.7) + 12 * $pitch + 0.7}]
  foreach name {m54x m58x} x [list $dummy_left $dummy_right] {
    lay::place sg13_lv_nmos $name $x $y w 4 l 1 nf 1 conn_gates 0 viagate 0
    lay::fill m1 $x [expr {$y + 0.07}] [expr {$x + 1.68}] [expr {$y + 0.5}]
  }
  set ta(row_right) [expr {$dummy_right + 1.68}]
  lay::cut 2 [expr {$dummy_left + 0.15}] [expr {$y + 1.0}]
  lay::hwire m3 [expr {$y + 1.0}] $ta(line,vss) [expr {$dummy_left + 0.15}]
  lay::cut 3 $ta(line,vss) [expr {$y + 1.0}]
  lay::fill m1 $dummy_right [expr {$y - 1.05}] [expr {$dummy_right + 1.68}] [expr {$y + 0.5}]

  # pairs
  set x [expr {$dummy_left + 1.68 + 0.4}]
  foreach {name source strips} $islands {
    set nf [expr {[llength $strips] - 1}]
    lay::place sg13_lv_nmos $name $x $y w 4 l 1 nf $nf conn_gates 0 viagate 0
    for {set k 0} {$k <= $nf} {incr k} {
      set net [lindex $strips $k]
      if {$net eq "S"} {
        set net $source
      }
      set strip_x [expr {$x + $k * $pitch + 0.15}]
      lay::cut 2 $strip_x [expr {$y + [dict get $level $net]}]
      lappend span($net) $strip_x
    }
    # each finger's gate follows its drain: w for dw, ref for dr
    for {set k 0} {$k < $nf} {incr k} {
      set drain [lindex $strips $k]
      if {$drain eq "S"} {
        set drain [lindex $strips [expr {$k + 1}]]
      }
      set x1 [expr {$x + $k * $pitch + 0.36}]
      set x2 [expr {$x + $k * $pitch + 1.32}]
      if {$drain eq "dw"} {
        lay::fill m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.23}]
        lappend span(w) $x1 $x2
      } else {
        lay::fill m1 $x1 [expr {$y + 4.51}] $x2 [expr {$y + 5.04}]
        lappend span(ref) $x1 $x2
      }
    }
    set x [expr {$x + $nf * $pitch + 0.7}]
  }

  # source, drain and gate lines
  foreach net {ta_sa ta_sb ta_sc dw dr} {
    lay::hwire m3 [expr {$y + [dict get $level $net]}] {*}[lay::ta_span $span($net)]
  }
  lay::hwire m1 [expr {$y - 0.3}] $ta(line,w) [lindex [lay::ta_span $span(w)] 1]
  lay::stack 1 4 $ta(line,w) [expr {$y - 0.3}]
  lay::hwire m1 [expr {$y + 5.04}] {*}[lay::ta_span $span(ref)]
  lay::stack 1 4 $ta(line,ref) [expr {$y + 5.04}]

  # substrate ties under the row
  set tie_y [expr {$y - 0.9}]
  lay::tie [expr {$dummy_left - 0.2}] [expr {$tie_y - 0.15}] [expr {$dummy_right + 1.68}] [expr {$tie_y + 0.15}]
  lay::hwire m1 $tie_y $ta(line,vss) $dummy_left
  lay::stack 1 4 $ta(line,vss) $tie_y

  # sources down to the tail
  foreach net {ta_sa ta_sb ta_sc} {
    set x $ta(line,$net)
    lay::vwire m4 $x [expr {[lindex $ta(tiers) 0] + [dict get $ta(tracks) $net]}] [expr {$y + 1.0}]
    foreach base $ta(tiers) {
      lay::cut 3 $x [expr {$base + [dict get $ta(tracks) $net]}]
    }
    lay::cut 3 $x [expr {$y + 1.0}]
  }
  lay::cut 3 $ta(line,ta_dw) [expr {$y + 2.35}]
  lay::cut 3 $ta(line,ta_dr) [expr {$y + 3.7}]
}

# NMOS mirror XM68 to XM71 and the reset switch XM72
proc lay::ta_nmos {} {
  variable ta
  set x69 $ta(mirror_x)
  set x71 [expr {$x69 + 5.82 + 0.6}]
  set x72 [expr {$x71 + 5.82 + 1.0}]
  set y $ta(mirror_y)
  set low_y [expr {$y - 0.3 - 1.74}]

  lay::place sg13_lv_nmos m69 $x69 $y w 4 l 1 nf 4 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m71 $x71 $y w 4 l 1 nf 4 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m68 [expr {$x69 + 0.69}] $low_y w 1 l 4 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m70 [expr {$x71 + 0.69}] $low_y w 1 l 4 conn_gates 1 viagate 0
  lay::place sg13_lv_nmos m72 $x72 $y w 4 l 0.5 nf 2 conn_gates 1 viagate 0

  # shared gate
  lay::fill m1 [expr {$x69 + 0.15}] [expr {$low_y + 1.51}] [expr {$x71 + 5.67}] [expr {$y + 0.23}]

  set source_y [expr {$y + 1.0}]
  set drain_y [expr {$y + 2.35}]
  foreach x [list $x69 $x71] {
    foreach k {0 2 4} {
      lay::cut 2 [expr {$x + $k * 1.38 + 0.15}] $drain_y
    }
    foreach k {1 3} {
      lay::cut 2 [expr {$x + $k * 1.38 + 0.15}] $source_y
    }
    # mirror drain to cascode source
    set mirror_x [expr {$x + 0.84}]
    lay::vwire m2 $mirror_x [expr {$low_y + 0.6}] $source_y 0.2
    lay::cut 2 $mirror_x $source_y
    lay::hwire m3 $source_y $mirror_x [expr {$x + 3 * 1.38 + 0.15}]
    lay::cut 2 [expr {$x + 0.69 + 4.53}] $ta(mirror_vss_y)
  }
  lay::hwire m3 $ta(mirror_vss_y) $ta(line,vss) [expr {$x71 + 0.69 + 4.53}]
  lay::cut 3 $ta(line,vss) $ta(mirror_vss_y)

  # ta_nd, diode
  lay::hwire m3 $drain_y [expr {$x69 + 0.15}] [expr {$x69 + 5.67}]
  set nd_x $ta(line,ta_nd)
  lay::fill m1 [expr {$nd_x - 0.15}] [expr {$y + 4.51}] [expr {$nd_x + 0.15}] [expr {$ta(gate_stack_y) + 0.15}]
  lay::stack 1 4 $nd_x $ta(gate_stack_y)
  lay::vwire m4 $nd_x $ta(nd_y) $ta(gate_stack_y)
  lay::cut 3 $nd_x $drain_y
  lay::cut 3 $nd_x $ta(nd_y)

  # o
  foreach k {0 2} {
    lay::cut 2 [expr {$x72 + $k * 0.88 + 0.15}] $drain_y
  }
  lay::hwire m3 $drain_y [expr {$x71 + 0.15}] [expr {$x72 + 1.91}]
  lay::cut 3 $ta(line,o) $drain_y

  # ref
  lay::cut 2 [expr {$x72 + 1.03}] $source_y
  lay::hwire m3 $source_y [expr {$x72 + 1.03}] $ta(line,ref)
  lay::cut 3 $ta(line,ref) $source_y

  # rst_gate
  set gate_x [expr {$x72 + 1.03}]
  lay::fill m1 [expr {$gate_x - 0.15}] [expr {$y + 4.51}] [expr {$gate_x + 0.15}] [expr {$ta(gate_stack_y) + 0.15}]
  lay::stack 1 4 $gate_x $ta(gate_stack_y)
  set ta(line,rst_gate) $gate_x
}

# PMOS mirrors in one well, XM98 along the top
proc lay::ta_pmos {} {
  variable ta
  set x0 $ta(well_x)
  set y0 $ta(well_y)
  set pair_y [expr {$y0 + 5.04}]
  set bias_y [expr {$y0 + 10.28}]

  # cascodes 61 63 63 61 and 65 67 67 65: name, drain, source
  # Islands stand 0.1 um apart: abutted, their pSD would leave a gap under the 0.31 um of pSD.b.
  set groups {
    0 {m61a ta_dw pw1 m63a o pw2 m63b o pw2 m61b ta_dw pw1}
    11.82 {m65a ta_dr pr1 m67a ta_nd pr2 m67b ta_nd pr2 m65b ta_dr pr1}
  }
  set cascode_level [dict create pw1 0.8 pr1 0.8 pw2 1.75 pr2 1.75 ta_dw 2.7 ta_dr 2.7 o 3.65 ta_nd 3.65]
  foreach net {pw1 pw2 pr1 pr2 ta_dw ta_dr o ta_nd} {
    set span($net) {}
  }
  foreach {offset pieces} $groups {
    set x [expr {$x0 + $offset}]
    foreach {name drain source} $pieces {
      lay::place sg13_lv_pmos $name $x $y0 w 4 l 0.5 nf 2 conn_gates 1 viagate 0
      foreach k {0 1 2} net [list $drain $source $drain] {
        set strip_x [expr {$x + 0.46 + $k * 0.88}]
        lay::cut 2 $strip_x [expr {$y0 + [dict get $cascode_level $net]}]
        lappend span($net) $strip_x
      }
      set x [expr {$x + 2.78}]
    }
    # gate bars of both rows joined
    lay::fill m1 [expr {$x0 + $offset + 0.46}] [expr {$y0 + 4.51}] [expr {$x - 0.56}] [expr {$pair_y + 0.23}]
  }
  foreach net {pw1 pw2 pr1 pr2 ta_dw ta_dr ta_nd} {
    lay::hwire m3 [expr {$y0 + [dict get $cascode_level $net]}] {*}[lay::ta_span $span($net)]
  }
  lay::hwire m3 [expr {$y0 + 3.65}] $ta(line,o) [lindex [lay::ta_span $span(o)] 1]
  lay::cut 3 $ta(line,o) [expr {$y0 + 3.65}]

  # mirror pairs, ABBA: 60 62 62 60 and 64 66 66 64
  set pairs {
    m60 0.29 {pw1 vdd pw2 vdd pw1}
    m64 12.11 {pr1 vdd pr2 vdd pr1}
  }
  set pair_level [dict create vdd 0.9 pw1 2.35 pr1 2.35 pw2 3.8 pr2 3.8]
  foreach net {vdd pw1 pw2 pr1 pr2} {
    set span($net) {}
  }
  foreach {name offset strips} $pairs {
    set x [expr {$x0 + $offset}]
    lay::place sg13_lv_pmos $name $x $pair_y w 4 l 2 nf 4 conn_gates 1 viagate 0
    foreach k {0 1 2 3 4} net $strips {
      set strip_x [expr {$x + 0.46 + $k * 2.38}]
      lay::cut 2 $strip_x [expr {$pair_y + [dict get $pair_level $net]}]
      lappend span($net) $strip_x
    }
  }
  foreach net {vdd pw1 pr1} {
    lay::hwire m3 [expr {$pair_y + [dict get $pair_level $net]}] {*}[lay::ta_span $span($net)]
  }
  foreach net {pw2 pr2} {
    lay::hwire m3 [expr {$pair_y + 3.8}] [expr {$span($net) - 0.8}] [expr {$span($net) + 0.8}]
  }

  # cascode sources to mirror drains
  foreach net {pw1 pw2 pr1 pr2} {
    set x $ta(line,$net)
    set y1 [expr {$y0 + [dict get $cascode_level $net]}]
    set y2 [expr {$pair_y + [dict get $pair_level $net]}]
    lay::vwire m4 $x $y1 $y2
    lay::cut 3 $x $y1
    lay::cut 3 $x $y2
  }

  # diode gates, from the input row
  set gate_y [expr {$y0 + 4.89}]
  foreach {net level} {ta_dw 2.35 ta_dr 3.7} {
    set x $ta(line,$net)
    lay::vwire m4 $x [expr {$ta(row_y) + $level}] $gate_y
    lay::cut 3 $x [expr {$y0 + 2.7}]
    lay::stack 1 4 $x $gate_y
  }

  # ta_nd to the NMOS mirror
  set x $ta(line,ta_nd_well)
  lay::vwire m4 $x $ta(nd_y) [expr {$y0 + 3.65}]
  lay::cut 3 $x [expr {$y0 + 3.65}]
  lay::cut 3 $x $ta(nd_y)
  lay::hwire m3 $ta(nd_y) $ta(line,ta_nd) $x

  # XM98: its gate contact is kept short so that the Metal1 clears the narrow source and drain
  set x98 [expr {$x0 + 0.74}]
  lay::place sg13_lv_pmos m98 $x98 $bias_y w 0.15 l 20 polycov 90 viagate 0 viasrc 0 viadrn 0
  set strip_y [expr {$bias_y + 0.46}]
  lay::fill m1 [expr {$x98 - 0.2}] [expr {$strip_y - 0.105}] [expr {$x98 + 0.61}] [expr {$strip_y + 0.105}]
  lay::stack 1 4 [expr {$x98 + 0.46}] $strip_y
  lay::hwire m1 $strip_y [expr {$x98 + 20.9}] [expr {$x0 + 23.34}] 0.21
  set gate_x $ta(line,dda_pb)
  set gate_y [expr {$bias_y + 0.765}]
  lay::cut 1 $gate_x $gate_y
  lay::fill m2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
  lay::stack 2 4 $gate_x $gate_y
  set ta(dda_pb_y) $gate_y

  # n-tap ring and well
  set x1 [expr {$x0 - 0.5}]
  set y1 [expr {$y0 - 0.5}]
  set x2 [expr {$x0 + 23.34}]
  set y2 [expr {$y0 + 11.7}]
  lay::area $x1 $y1 $x2 $y2
  sg13g2::guard_ring_draw nsc nsd
  lay::fill nwell [expr {$x1 - 0.46}] [expr {$y1 - 0.46}] [expr {$x2 + 0.46}] [expr {$y2 + 0.46}]
  foreach line {vdd vdd_right} {
    set x $ta(line,$line)
    lay::cut 3 $x [expr {$pair_y + 0.9}]
    lay::stack 1 4 $x $y2
    lay::vwire m4 $x [expr {$pair_y + 0.9}] [expr {$ta(height) - 0.5}]
  }
}

# integrating capacitor: top plate w, bottom plate o
proc lay::ta_cap {} {
  variable ta
  set x $ta(cap_x)
  set y $ta(cap_y)
  lay::place cap_cmim c30 $x $y w 13.5 l 13.5

  # w: TopMetal1 to the left, down through Metal5
  set line $ta(line,w)
  set w_y [expr {$y + 7.35}]
  lay::fill m6 [expr {$line - 0.82}] [expr {$w_y - 0.82}] [expr {$x + 4.5}] [expr {$w_y + 0.82}]
  lay::topvia $line $w_y
  lay::fill m5 [expr {$line - 0.31}] [expr {$w_y - 1.1}] [expr {$line + 0.31}] [expr {$w_y + 0.31}]
  lay::cut 4 $line [expr {$w_y - 0.8}]
  set ta(w_y) [expr {$w_y - 0.8}]

  # o: Via4 must keep 0.81 um from the MIM, so it sits on a Metal5 tab above the plate
  set line $ta(line,o)
  lay::fill m5 [expr {$line - 0.4}] [expr {$y + 14.5}] [expr {$line + 0.4}] [expr {$y + 15.4}]
  lay::cut 4 $line [expr {$y + 15.1}]
  set ta(o_y) [expr {$y + 15.1}]
}

proc lay::section_ta {} {
  variable ta
  array unset ta
  set ta(height) 67.15

  # tail mirror
  set ta(tail_left) 4.5
  set ta(tail_right) [expr {$ta(tail_left) + 12 * 5.06 + 2.68 + 12 * 0.3}]
  set ta(gate_link) 4.05
  set ta(tiers) {1.0 15.65 30.3}
  set ta(tracks) {vss 0.15 ta_rs 0.85 iset 1.55 ta_sa 2.25 ta_sb 2.95 ta_sc 3.65 ta_id 4.35 ta_ta 5.05 ta_tb 5.75 ta_tc 6.45}

  # input row
  set ta(row_x) 4.5
  set ta(row_y) 45.35

  # NMOS mirror and switch
  set ta(mirror_x) 8.0
  set ta(mirror_y) 53.45
  set ta(mirror_vss_y) 52.28
  set ta(nd_y) 51.55
  set ta(gate_stack_y) 58.55

  # PMOS well
  set ta(well_x) 41.0
  set ta(well_y) 53.45

  # capacitor
  set ta(cap_x) 3.0
  set ta(cap_y) 13.5

  # Metal4 lines
  set x0 $ta(well_x)
  array set ta [list \
    line,w 2.0 line,vss 3.4 line,vss_right [expr {$ta(tail_right) + 0.5}] \
    line,ta_id 20.0 line,ta_ta 30.0 line,ta_tb 50.0 line,ta_tc 57.0 line,ta_rs 62.0 line,iset 42.2 \
    line,ta_sa 24.0 line,ta_sb 36.0 line,ta_sc 66.0 \
    line,ta_nd 9.5 line,o 16.5 line,ref 25.5 \
    line,pw1 [expr {$x0 + 2.0}] line,pw2 [expr {$x0 + 5.36}] \
    line,pr1 [expr {$x0 + 13.72}] line,pr2 [expr {$x0 + 17.08}] \
    line,ta_dw [expr {$x0 + 8.0}] line,ta_dr [expr {$x0 + 19.72}] line,ta_nd_well [expr {$x0 + 16.0}] \
    line,vdd [expr {$x0 + 3.5}] line,vdd_right [expr {$x0 + 15.22}] line,dda_pb [expr {$x0 + 11.24}]]

  lay::ta_tail
  lay::ta_input
  lay::ta_nmos
  lay::ta_pmos
  lay::ta_cap

  # exits
  set top [expr {$ta(height) - 0.5}]
  set vss_y [expr {[lindex $ta(tiers) 0] + 0.15}]
  foreach {line net from} [list \
      w w $ta(w_y) \
      vss vss $vss_y \
      o o $ta(o_y) \
      rst_gate rst_gate $ta(gate_stack_y) \
      ref ref [expr {$ta(row_y) + 5.04}] \
      iset iset [expr {[lindex $ta(tiers) end] + 1.55}] \
      vdd vdd {} \
      dda_pb dda_pb $ta(dda_pb_y) \
      vdd_right vdd {} \
      vss_right vss $vss_y] {
    if {$from ne ""} {
      lay::vwire m4 $ta(line,$line) $from $top
    }
    lay::exit $net $ta(line,$line) $top
  }

  # outline: the input row's right dummy, the resistor's implant or the last exit, plus the 1 um clearance
  set right [expr {max($ta(row_right), [lindex [lay::outline r30] 2], $ta(line,vss_right) + 0.5)}]
  return [list [expr {$right + 1.0}] $ta(height)]
}
# section ta end

# section reset begin
# Channel tracks between the NMOS and PMOS rows, bottom up
proc lay::reset_tracks {} {
  return {rst_hold rst_gate rst_late vdd vss rst_go rst_ramp rst_n1 rst_p1 rst_n2 rst_p2 rst_pu ib rst dda_pb}
}

proc lay::reset_track {net} {
  set index [lsearch [lay::reset_tracks] $net]
  if {$index < 0} { error "reset: no track for $net" }
  return [expr {9.2 + 0.8 * $index}]
}

# Exit lines, left to right: Metal4 from each net's track up to the top edge. The caps above the
# channel land on these lines, so a cap's plates sit over lines of their own nets.
proc lay::reset_exits {} {
  return {ib vss vdd rst dda_pb vdd rst_go rst_gate vss rst_late}
}

proc lay::reset_exit_x {index} {
  return [expr {1.8 + 1.4 * $index}]
}

# an N-well tie strip: nsc with nsd 0.07 um round it and the well 0.43 um past the nsd
proc lay::reset_welltie {x1 y1 x2 y2} {
  lay::area $x1 $y1 $x2 $y2
  paint nsc
  lay::area [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
  paint nsd
  lay::area [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
  paint nwell
  lay::fill m1 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
}

# One row of single-finger devices, gap apart. Each entry: name w l drain gate source.
# NMOS take their channel nets up on Metal2 and vss down to the tie rail; PMOS go down to the
# channel on Metal4 and up to the vdd rail on Metal2. Gates leave past the device's right edge.
proc lay::reset_row {kind y0 x0 gap devices} {
  set x $x0
  foreach device $devices {
    lassign $device name w l drain gate source
    # Narrow devices get their gate contact on the channel side only, and a shorter one where the
    # gate is long, because the generator puts a full-length gate pad 0.1 um from the S/D metal.
    if {$kind eq "sg13_lv_nmos"} { set sides {topc 1 botc 0} } else { set sides {topc 0 botc 1} }
    if {$l >= 2} { lappend sides polycov 50 }
    lay::place $kind $name $x $y0 w $w l $l nf 1 viagate 0 {*}$sides
    lassign [lay::outline $name] left bottom right top
    foreach {label net} [list D $drain S $source] {
      lassign [lay::term $name $label] xs ys
      lay::reset_strip $kind $xs $ys $net
    }
    lassign [lay::term $name G] xg yg
    set xj [expr {$right + 0.45}]
    # a narrow device has its S/D metal 0.12 um from the gate pad, so leave the pad outwards first
    if {$kind eq "sg13_lv_nmos"} {
      lay::fill m1 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] [expr {$top + 0.6}]
      lay::fill m1 [expr {$xg - 0.15}] [expr {$top + 0.3}] [expr {$xj + 0.15}] [expr {$top + 0.6}]
      lay::cut 1 $xj [expr {$top + 0.45}]
      lay::reset_up m2 $xj [expr {$top + 0.45}] $gate
    } else {
      lay::fill m1 [expr {$xg - 0.15}] [expr {$bottom - 0.6}] [expr {$xg + 0.15}] $yg
      lay::fill m1 [expr {$xg - 0.15}] [expr {$bottom - 0.6}] [expr {$xj + 0.15}] [expr {$bottom - 0.3}]
      lay::stack 1 4 $xj [expr {$bottom - 0.45}]
      lay::reset_down $xj [expr {$bottom - 0.45}] $gate
    }
    set x [expr {$right + $gap}]
  }
  return $x
}

proc lay::reset_strip {kind xs ys net} {
  # S/D metal of a narrow device is under the Metal1 minimum area; grow it away from the gate
  if {$kind eq "sg13_lv_nmos"} {
    lay::fill m1 [expr {$xs - 0.15}] [expr {$ys - 0.35}] [expr {$xs + 0.15}] [expr {$ys + 0.1}]
  } else {
    lay::fill m1 [expr {$xs - 0.15}] [expr {$ys - 0.1}] [expr {$xs + 0.15}] [expr {$ys + 0.35}]
  }
  if {$kind eq "sg13_lv_nmos"} {
    if {$net eq "vss"} {
      lay::vwire m2 $xs 1.28 $ys 0.2
      lay::fill m1 [expr {$xs - 0.2}] 1.08 [expr {$xs + 0.2}] 1.48
      lay::cut 1 $xs 1.28
    } else {
      lay::reset_up m2 $xs $ys $net
    }
  } else {
    if {$net eq "vdd"} {
      lay::vwire m2 $xs $ys 26.5 0.2
      lay::cut 1 $xs 26.5
    } else {
      lay::fill m2 [expr {$xs - 0.15}] [expr {$ys - 0.25}] [expr {$xs + 0.15}] [expr {$ys + 0.25}]
      lay::stack 2 4 $xs $ys
      lay::reset_down $xs $ys $net
    }
  }
}

# Metal2 from an NMOS terminal up to its track
proc lay::reset_up {layer x y net} {
  set yt [lay::reset_track $net]
  lay::vwire m2 $x $y $yt 0.2
  lay::cut 2 $x $yt
}

# Metal4 from a PMOS terminal down to its track
proc lay::reset_down {x y net} {
  set yt [lay::reset_track $net]
  lay::vwire m4 $x $yt $y 0.2
  lay::cut 3 $x $yt
}

# A 0.15/20 device stood upright across the channel, wired on Metal2 only so that the exit lines
# pass over it. vss at the bottom goes to the tie rail and its track, vdd at the top to the well tie.
# The net of the bottom end must have the lower track, since both ends run along the device's axis.
proc lay::reset_long {kind name x y bottom gate top} {
  if {$kind eq "sg13_lv_nmos"} { set sides {topc 1 botc 0} } else { set sides {topc 0 botc 1} }
  lay::place_turned $kind $name $x $y w 0.15 l 20 nf 1 viagate 0 {*}$sides polycov 50
  lassign [lay::outline $name] left lower right upper
  lassign [lay::term $name D] xd yd
  lassign [lay::term $name S] xs ys
  if {$yd < $ys} {
    set ends [list $xd $yd $bottom $xs $ys $top]
  } else {
    set ends [list $xs $ys $bottom $xd $yd $top]
  }
  foreach {xe ye net} $ends {
    # turned, the gate pad faces right on an NMOS and left on a PMOS; grow the end metal the other way
    if {$kind eq "sg13_lv_nmos"} {
      lay::fill m1 [expr {$xe - 0.35}] [expr {$ye - 0.15}] [expr {$xe + 0.1}] [expr {$ye + 0.15}]
    } else {
      lay::fill m1 [expr {$xe - 0.1}] [expr {$ye - 0.15}] [expr {$xe + 0.35}] [expr {$ye + 0.15}]
    }
    if {$net eq "vss"} {
      set yt [lay::reset_track vss]
      lay::vwire m2 $xe 1.28 $yt 0.2
      lay::fill m1 [expr {$xe - 0.2}] 1.08 [expr {$xe + 0.2}] 1.48
      lay::cut 1 $xe 1.28
      lay::cut 2 $xe $yt
    } elseif {$net eq "vdd"} {
      lay::vwire m2 $xe $ye 26.5 0.2
      lay::cut 1 $xe 26.5
    } else {
      lay::reset_up m2 $xe $ye $net
    }
  }
  lassign [lay::term $name G] xg yg
  if {$kind eq "sg13_lv_nmos"} {
    set xv [expr {$right + 0.45}]
    lay::fill m1 $xg [expr {$yg - 0.15}] [expr {$right + 0.6}] [expr {$yg + 0.15}]
  } else {
    set xv [expr {$left - 0.45}]
    lay::fill m1 [expr {$left - 0.6}] [expr {$yg - 0.15}] $xg [expr {$yg + 0.15}]
  }
  lay::cut 1 $xv $yg
  lay::reset_up m2 $xv $yg $gate
}

# A 5.8 um cap over the exit lines: the bottom plate takes the line at x_bottom through its Metal5
# ring, the top plate a TopMetal1 tab whose via lands on Metal4 at x_top (outline 7 um, tab 1.6 past it).
proc lay::reset_cap {name x_top y x_bottom} {
  lay::place cap_cmim $name [expr {$x_top - 8.6}] $y w 5.8 l 5.8
  lassign [lay::outline $name] left lower right upper
  lay::cut 4 $x_bottom [expr {$lower + 0.3}]
  set yt [expr {($lower + $upper) / 2.0}]
  lay::fill m6 [expr {$right - 2.5}] [expr {$yt - 0.9}] [expr {$right + 2.4}] [expr {$yt + 0.9}]
  lay::fill m5 [expr {$right + 1.0}] [expr {$yt - 0.6}] [expr {$right + 2.2}] [expr {$yt + 0.6}]
  lay::topvia $x_top $yt
  lay::cut 4 $x_top $yt
  return $yt
}

proc lay::section_reset {} {
  set gap 1.0
  set height 59.0
  set nrow {
    {m30 0.3 1 rst_n1 rst_hold vss}
    {m31 0.3 1 rst_go rst_hold rst_n1}
    {m32 0.3 1 rst_n1 rst_go vdd}
    {m39 0.3 2 rst_gate rst_go vss}
    {m44 0.3 1 rst_n2 rst_ramp vss}
    {m48 0.3 1 rst_late rst_ramp rst_n2}
    {m49 0.3 1 rst_n2 rst_late vdd}
  }
  set prow {
    {m25 0.3 1 rst_p1 rst_hold vdd}
    {m27 0.3 1 rst_go rst_hold rst_p1}
    {m29 0.3 1 rst_p1 rst_go vss}
    {m40 0.6 0.13 rst_gate rst_go vdd}
    {m41 1 4 rst_ramp dda_pb vdd}
    {m18 0.3 1 rst_p2 rst_ramp vdd}
    {m19 0.3 1 rst_late rst_ramp rst_p2}
    {m43 0.3 1 rst_p2 rst_late vss}
  }

  # long devices upright under the exit lines: NMOS, then PMOS in the row's well
  lay::reset_long sg13_lv_nmos m94 1.5 2.5 vss ib rst_n1
  lay::reset_long sg13_lv_nmos m96 3.5 2.5 vss ib rst_n2
  set x 7.74
  foreach {name bottom gate top} {
    m46 rst_hold vss rst_pu
    m47 rst_pu vss vdd
    m95 rst_p1 dda_pb vdd
    m97 rst_p2 dda_pb vdd
  } {
    lay::reset_long sg13_lv_pmos $name $x 2.5 $bottom $gate $top
    set x [expr {$x + 1.6}]
  }

  # the smallest NMOS fits between the upright ones and the well
  lay::reset_row sg13_lv_nmos 2.5 5.2 $gap {{m42 0.3 0.13 rst_ramp rst_gate vss}}

  # reset input hold, two fingers: drains outside on rst_hold, source rst in the middle
  lay::place sg13_lv_nmos m45 14.9 2.5 w 4 l 4 nf 2 conn_gates 1 viagate 0
  lassign [lay::outline m45] left bottom right top
  lassign [lay::term m45 D0] xd yd
  lassign [lay::term m45 S1] xs ys
  lay::reset_up m2 $xd $yd rst_hold
  lay::reset_up m2 [expr {$xd + 8.76}] $yd rst_hold
  lay::reset_up m2 $xs $ys rst
  lassign [lay::term m45 G] xg yg
  lay::fill m1 $xg [expr {$yg - 0.08}] [expr {$right + 0.6}] [expr {$yg + 0.08}]
  lay::fill m1 [expr {$right + 0.15}] [expr {$yg - 0.08}] [expr {$right + 0.6}] [expr {$top + 0.6}]
  lay::cut 1 [expr {$right + 0.45}] [expr {$top + 0.4}]
  lay::reset_up m2 [expr {$right + 0.45}] [expr {$top + 0.4}] ib

  # rows
  set nend [lay::reset_row sg13_lv_nmos 2.5 [expr {$right + 1.5}] $gap $nrow]
  set pend [lay::reset_row sg13_lv_pmos 22.4 15.7 $gap $prow]
  set prow_right [expr {$pend - $gap}]
  set width [expr {ceil(max($nend, $pend) - $gap + 1.7)}]

  # tracks, rails and well
  foreach net [lay::reset_tracks] {
    lay::hwire m3 [lay::reset_track $net] 1.0 [expr {$width - 1.0}] 0.3
  }
  lay::tie 1.0 1.2 [expr {$width - 1.0}] 1.36
  lay::fill m1 1.0 1.08 [expr {$width - 1.0}] 1.48
  # The upright NMOS reach 21.7 um above that rail, beyond the 20 um of LU.b; a second tie caps them.
  lay::tie 1.0 24.0 5.0 24.16
  lay::stack 1 4 [lay::reset_exit_x 1] 24.08
  lay::reset_welltie 7.5 26.42 [expr {$prow_right + 0.5}] 26.58
  # The upright PMOS reach 21 um below that rail, beyond the 20 um of LU.a; a second strip runs up beside them.
  lay::reset_welltie 13.8 3.0 13.96 26.58
  lay::fill nwell 7.0 2.2 14.46 27.08
  lay::fill nwell 7.0 21.2 [expr {$prow_right + 1.0}] 27.08

  # ramp cap over the channel: bottom plate on a vss line, top plate down a tab below it to Metal4
  lay::place cap_cmim c9 1.0 8.7 w 16 l 16
  lassign [lay::outline c9] left lower right upper
  lay::cut 4 [lay::reset_exit_x 1] [expr {$upper - 0.3}]
  set xr [expr {([lay::reset_exit_x 4] + [lay::reset_exit_x 5]) / 2.0}]
  set yr [expr {$lower - 1.8}]
  lay::fill m6 [expr {$xr - 0.9}] [expr {$yr - 0.9}] [expr {$xr + 0.9}] [expr {$lower + 2.5}]
  lay::fill m5 [expr {$xr - 0.6}] [expr {$yr - 0.6}] [expr {$xr + 0.6}] [expr {$yr + 0.6}]
  lay::topvia $xr $yr
  lay::cut 4 $xr $yr
  lay::vwire m4 $xr $yr [lay::reset_track rst_ramp] 0.3
  lay::cut 3 $xr [lay::reset_track rst_ramp]

  # small caps stacked above it, each on the lines of its two nets
  foreach {name top_line bottom_line y} {c50 6 1 26.9 c51 7 2 34.9 c52 9 5 42.9} {
    lay::reset_cap $name [lay::reset_exit_x $top_line] $y [lay::reset_exit_x $bottom_line]
  }
  # rst_hold has no exit line; its cap drops a Metal4 strap between two lines to the track
  set xh [expr {([lay::reset_exit_x 6] + [lay::reset_exit_x 7]) / 2.0}]
  set yh [lay::reset_cap c49 $xh 50.9 [lay::reset_exit_x 2]]
  lay::vwire m4 $xh $yh [lay::reset_track rst_hold] 0.3
  lay::cut 3 $xh [lay::reset_track rst_hold]

  # exits, and the vdd rail to its track
  set index 0
  foreach net [lay::reset_exits] {
    set x [lay::reset_exit_x $index]
    set yt [lay::reset_track $net]
    lay::cut 3 $x $yt
    lay::vwire m4 $x $yt [expr {$height - 0.5}] 0.3
    lay::exit $net $x [expr {$height - 0.5}]
    incr index
  }
  lay::stack 1 4 [lay::reset_exit_x 5] 26.5
  return [list $width $height]
}
# section reset end

# The join: sections side by side on y = 0, a channel above them with one Metal3 track a net,
# and Metal4 from every exit up to its track. The pair gates run lowest, under the vss track,
# on the short span between the migd and dda sections.
proc lay::channel_order {} {
  return {dda_g1 dda_g2 vss vdd yp1 yp2 ref yn1 yn2 fb w o iset ib rst dda_pb rst_gate rst_go rst_late}
}

proc lay::join {top} {
  set y [expr {$top + 2.0}]
  set ports {yp1 yp2 yn1 yn2 fb ref w o iset ib rst vdd vss}
  set n 0
  foreach net [lay::channel_order] {
    set xs {}
    foreach e $lay::exits {
      lassign $e name x ye
      if {$name eq $net} { lappend xs $x }
    }
    if {[llength $xs] == 0} { error "join: no section hands over $net" }
    if {$net in {vdd vss}} { set width 2.0 } else { set width 0.3 }
    set y [expr {$y + $width / 2.0}]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {$net in $ports} { set left -4.0 }
    lay::hwire m3 $y $left $right $width
    foreach e $lay::exits {
      lassign $e name x ye
      if {$name ne $net} { continue }
      lay::vwire m4 $x [expr {$ye + 0.5}] $y 0.6
      lay::cut 3 $x $y
    }
    if {$net in $ports} {
      lay::pin $net m3 [expr {$left - $width / 2.0}] [expr {$y - $width / 2.0}] [expr {$left + 1.0}] [expr {$y + $width / 2.0}] [incr n]
    }
    set y [expr {$y + $width / 2.0 + 0.7}]
  }
}

proc lay::write {cell} {
  foreach c [cellname list allcells] {
    if {$c ne "(UNNAMED)"} { writeall force $c }
  }
  gds write $cell.gds
}

if {[catch {
  if {[info exists ::env(DDTA_SECTION)]} {
    set section $::env(DDTA_SECTION)
    cellname rename (UNNAMED) ddta_$section
    load ddta_$section
    lay::origin 0 0
    lay::section_$section
    set n 0
    foreach e $lay::exits {
      lassign $e net x y
      lay::pin $net m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] [incr n]
    }
    lay::write ddta_$section
  } else {
    cellname rename (UNNAMED) ddta
    load ddta
    set x 0.0
    set top 0.0
    foreach section {reset migd dda ta} {
      lay::origin $x 0
      lassign [lay::section_$section] width height
      set x [expr {$x + $width + 3.0}]
      set top [expr {max($top, $height)}]
    }
    lay::origin 0 0
    lay::join $top
    lay::write ddta
  }
} err]} {
  puts stderr "ddta.tcl: $err"
  exit 1
}
quit -noprompt
