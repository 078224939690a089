# eggtwin_colio: the drawn critical column of Eggtwin (sky130A), one Magic
# script run headless from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/eggtwin_colio.tcl
# It draws the bitcell eggtwin_bitcell once, tiles it 16 times (rows 2p and
# 2p+1 form pair p; the odd row is the leaf turned by 180 degrees), puts the
# precharge, the mux leg, the slice's write driver and the StrongARM sense
# amplifier below row 0, and writes build/layout/eggtwin_bitcell.gds and
# build/layout/eggtwin_colio.gds. Its schematic is netlist/eggtwin_colio.spice.
# Plain shapes only; units are um. Every size is a variable here, matched to
# the xschem sheets (build/xschem/*.spice); LVS reports any drift.

# ---- bitcell sizes (xschem/eggtwin_bitcell.sch) ----
set wa 1.0   ;# access MA1, MA2 (L la)
set la 0.15
set wd 1.12  ;# pull-down MD1, MD2 (L ld)
set ld 0.15
set wu 0.42  ;# pull-up MU1, MU2 (L lu): long, for standby leakage
set lu 1.5
set wk 1.68  ;# link ML (L lk), gate CL
set lk 0.15

# ---- periphery sizes {W L [lvt|hvt]} (xschem sheets of each block) ----
array set S {
  pre_p {0.84 0.15}  pre_eq {0.42 0.15}
  mux_n {1.0 0.15}   mux_p {1.0 0.15}
  wd_ip {0.84 0.15 hvt}  wd_in {0.42 0.15}  wd_ep {0.84 0.15}  wd_en {0.42 0.15}
  wd_w {2.0 0.15}    wd_d {2.0 0.15}    wd_u {2.0 0.15}    wd_v {2.0 0.15}
  sa_pd {0.84 0.15}  sa_pde {0.42 0.15} sa_t {2.0 0.15}    sa_i {6.0 0.3}
  sa_n {4.0 0.3}     sa_p {3.36 0.35 lvt}    sa_r {0.42 0.15}
  sa_ivp {8.0 0.15 hvt}  sa_ivn {0.42 0.15}
  sa_qp {8.0 0.15 hvt}   sa_qn {2.0 0.15}   sa_kfp {0.42 0.15 hvt} sa_kfn {0.42 0.15}
  sa_kbp {0.42 1.0}  sa_kbn {0.42 1.0}  sa_kgp {0.42 0.15} sa_kgn {0.42 0.15}
}

drc off
snap internal
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
# paint one rectangle (um)
proc P {layer x0 y0 x1 y1} {
  box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
  paint $layer
}
proc L {name layer x0 y0 x1 y1} {
  box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
  label $name c $layer
}

# =====================================================================
# eggtwin_bitcell. Coordinates about the cell's vertical axis xc; the cell
# is symmetric enough that the 180-degree turn keeps BL, BLB and CL on the
# same vertical lines (BL and BLB swap). From the bottom edge up: VDD rail
# and the pull-up row (in nwell, shared with the neighbouring pair), the
# cross-coupling gap with the VSS rail, the N row (BL | MA1 | Q | MD1 | VSS |
# MD2 | QB | MA2 | BLB), the cross-coupling poly contacts, the wordline poly,
# and the link ML at the top edge. At the top edge the link's far node X
# (left) meets the partner's QB (its right, turned to the left), and QB
# (right) meets the partner's X.
# =====================================================================
load eggtwin_bitcell -silent
set hw 2.35                      ;# half width
set W [expr {2 * $hw}]
set xc $hw
proc C {layer x0 y0 x1 y1} {
  global xc
  P $layer [expr {$xc + $x0}] $y0 [expr {$xc + $x1}] $y1
}
proc CL_ {name layer x0 y0 x1 y1} {
  global xc
  L $name $layer [expr {$xc + $x0}] $y0 [expr {$xc + $x1}] $y1
}

# pull-up row: pdiff from -xp to xp; VDD contact at the axis
set yp0 0.30
set yp1 [expr {$yp0 + $wu}]
set xg [expr {0.14}]                         ;# inner edge of the long gates
set xpq [expr {$xg + $lu + 0.055 + 0.085}]   ;# Q/QB contact centre
set xp [expr {$xpq + 0.085 + 0.06}]
C pdiff -$xp $yp0 $xp $yp1
foreach s {-1 1} {
  set a [expr {$s * $xg}]; set b [expr {$s * ($xg + $lu)}]
  C poly [expr {min($a,$b)}] [expr {$yp0 - 0.13}] [expr {max($a,$b)}] [expr {$yp1 + 0.13}]
  set c [expr {$s * $xpq}]
  C pdc [expr {$c - 0.085}] [expr {$yp0 + 0.06}] [expr {$c + 0.085}] [expr {$yp1 - 0.06}]
  C li [expr {$c - 0.085}] [expr {$yp0 - 0.02}] [expr {$c + 0.085}] 1.085
}
C pdc -0.085 [expr {$yp0 + 0.06}] 0.085 [expr {$yp1 - 0.06}]
C li -0.085 0.085 0.085 [expr {$yp1 + 0.02}]
C mcon -0.085 0.095 0.085 0.265
set ynw [expr {$yp1 + 0.18}]
C nwell -2.33 0 2.33 $ynw
# VDD rail, full width, on the bottom edge (shared with the neighbour)
C m1 -$hw 0 $hw 0.30
CL_ VDD m1 -0.5 0 -0.3 0.30

# N row
set yn0 [expr {$ynw + 0.34}]
set ytop [expr {$yn0 + max($wa, $wd)}]
set xmd [expr {0.14 + $ld / 2.0}]               ;# pull-down gate centre
set wmin [expr {min($wa, $wd)}]
set xq [expr {0.14 + $ld + 0.19 + 0.085}]       ;# Q/QB contact centre
set xma [expr {$xq + 0.085 + 0.055 + $la / 2.0}] ;# access gate centre
set xbl [expr {$xma + $la / 2.0 + 0.055 + 0.085}] ;# BL/BLB contact centre
set xn [expr {$xbl + 0.085 + 0.06}]
# pull-down part: above the access parts' height, only the gates' overhang
set xpo [expr {$xmd + $ld / 2.0 + 0.25}]
set xpa [expr {$xma - $la / 2.0 - 0.075}]
if {$xpo > $xpa} { error "pull-down overhang meets the access gate" }
set xpo [expr {max($xpo, min($xpa, $xq + 0.085))}]
C ndiff [expr {-$xq - 0.085}] $yn0 [expr {$xq + 0.085}] [expr {$yn0 + $wmin}]
C ndiff -$xpo $yn0 $xpo [expr {$yn0 + $wd}]
# access parts: drain diffusion at least 0.25 past the gate
set xai [expr {min($xq - 0.085, $xma - $la / 2.0 - 0.25)}]
C ndiff -$xn $yn0 -$xai [expr {$yn0 + $wa}]
C ndiff $xai $yn0 $xn [expr {$yn0 + $wa}]
C ndc -0.085 [expr {$yn0 + 0.06}] 0.085 [expr {$yn0 + $wd - 0.06}]
foreach s {-1 1} {
  set c [expr {$s * $xq}]
  C ndc [expr {$c - 0.085}] [expr {$yn0 + 0.06}] [expr {$c + 0.085}] [expr {$yn0 + $wmin - 0.06}]
  set c [expr {$s * $xbl}]
  C ndc [expr {$c - 0.085}] [expr {$yn0 + 0.06}] [expr {$c + 0.085}] [expr {$yn0 + $wa - 0.06}]
  C li [expr {$c - 0.165}] [expr {$yn0 + 0.06}] [expr {$c + 0.165}] [expr {$yn0 + $wa - 0.06}]
  # BL / BLB: mcon, m1 pad, via to the m2 bitline
  set ym [expr {$yn0 + $wa / 2.0}]
  C mcon [expr {$c - 0.085}] [expr {$ym - 0.085}] [expr {$c + 0.085}] [expr {$ym + 0.085}]
  C m1 [expr {$c - 0.145}] [expr {$ym - 0.16}] [expr {$c + 0.145}] [expr {$ym + 0.16}]
  C via [expr {$c - 0.13}] [expr {$ym - 0.13}] [expr {$c + 0.13}] [expr {$ym + 0.13}]
}
# VSS: contact li down into the gap, VSS rail on m1 across the cell
C li -0.085 0.915 0.085 [expr {$yn0 + $wd - 0.06}]
C li -0.165 [expr {$yn0 + 0.06}] 0.165 [expr {$yn0 + $wd - 0.06}]
C mcon -0.085 0.915 0.085 1.085
C m1 -$hw 0.86 $hw 1.14
CL_ VSS m1 -0.5 0.86 -0.3 1.14

# gap: Q (left) and QB (right) from the N row down to the pull-up contacts
foreach s {-1 1} {
  set a [expr {$s * ($xq - 0.085)}]; set b [expr {$s * ($xpq + 0.085)}]
  C li [expr {min($a,$b)}] 0.915 [expr {max($a,$b)}] 1.085
  set c [expr {$s * $xq}]
  C li [expr {$c - 0.085}] 0.915 [expr {$c + 0.085}] [expr {$yn0 + $wmin + 0.02}]
}

# pull-down gates: stems from the long pull-up gates up through the N row
set y1 [expr {$ytop + 0.28}]     ;# Q pad on MD2's gate
set y2 [expr {$y1 + 0.47}]       ;# QB pad on MD1's gate
foreach {s yp} [list -1 $y2 1 $y1] {
  set c [expr {$s * $xmd}]
  C poly [expr {$c - $ld / 2.0}] [expr {$yp1 + 0.13 - 0.01}] [expr {$c + $ld / 2.0}] $yp
  C poly [expr {$c - 0.135}] [expr {$yp - 0.165}] [expr {$c + 0.135}] [expr {$yp + 0.165}]
  C pc [expr {$c - 0.085}] [expr {$yp - 0.085}] [expr {$c + 0.085}] [expr {$yp + 0.085}]
  C li [expr {$c - 0.085}] [expr {$yp - 0.165}] [expr {$c + 0.085}] [expr {$yp + 0.165}]
}
# Q: up from its N contact to y1, across to MD2's gate; QB the same way to y2
C li [expr {-$xq - 0.085}] $yn0 [expr {-$xq + 0.085}] $y1
C li [expr {-$xq - 0.085}] [expr {$y1 - 0.085}] [expr {$xmd + 0.085}] [expr {$y1 + 0.085}]
C li [expr {$xq - 0.085}] $yn0 [expr {$xq + 0.085}] $y2
C li [expr {-$xmd - 0.085}] [expr {$y2 - 0.085}] [expr {$xq + 0.085}] [expr {$y2 + 0.085}]

# wordline: access gates up to one poly line, contacted left of MA1
set ywl [expr {$y2 + 0.45}]
set xwp [expr {$xma + 0.485}]
foreach s {-1 1} {
  set c [expr {$s * $xma}]
  C poly [expr {$c - $la / 2.0}] [expr {$yn0 - 0.13}] [expr {$c + $la / 2.0}] [expr {$ywl + 0.075}]
}
C poly [expr {-$xwp - 0.135}] [expr {$ywl - 0.075}] [expr {$xma + $la / 2.0}] [expr {$ywl + 0.075}]
C poly [expr {-$xwp - 0.135}] [expr {$ywl - 0.165}] [expr {-$xwp + 0.135}] [expr {$ywl + 0.165}]
C pc [expr {-$xwp - 0.085}] [expr {$ywl - 0.085}] [expr {-$xwp + 0.085}] [expr {$ywl + 0.085}]
C li [expr {-$xwp - 0.085}] [expr {$ywl - 0.165}] [expr {-$xwp + 0.085}] [expr {$ywl + 0.165}]
C mcon [expr {-$xwp - 0.085}] [expr {$ywl - 0.085}] [expr {-$xwp + 0.085}] [expr {$ywl + 0.085}]
C m1 [expr {-$xwp - 0.15}] [expr {$ywl - 0.15}] [expr {-$xwp + 0.15}] [expr {$ywl + 0.15}]
CL_ WL m1 [expr {-$xwp - 0.1}] [expr {$ywl - 0.1}] [expr {-$xwp + 0.1}] [expr {$ywl + 0.1}]

# link ML: Q contact, CL gate, X contact; W along x, left of the axis
set ym0 [expr {$ywl + 0.28}]
set xk1 -0.30
set xk0 [expr {$xk1 - $wk}]
C ndiff $xk0 $ym0 $xk1 [expr {$ym0 + 0.285 + $lk + 0.285}]
set H [expr {$ym0 + 0.285 + $lk + 0.285}]
C ndc [expr {$xk0 + 0.06}] [expr {$ym0 + 0.06}] [expr {$xk1 - 0.06}] [expr {$ym0 + 0.23}]
C li [expr {$xk0 - 0.02}] [expr {$ym0 + 0.06}] [expr {$xk1 + 0.02}] [expr {$ym0 + 0.23}]
C li [expr {-$xq - 0.085}] $y1 [expr {-$xq + 0.085}] [expr {$ym0 + 0.23}]
set ycl [expr {$ym0 + 0.285 + $lk / 2.0}]
C poly [expr {$xk0 - 0.13}] [expr {$ycl - $lk / 2.0}] 0.135 [expr {$ycl + $lk / 2.0}]
C poly -0.135 [expr {$ycl - 0.165}] 0.135 [expr {$ycl + 0.165}]
C pc -0.085 [expr {$ycl - 0.085}] 0.085 [expr {$ycl + 0.085}]
C li -0.085 [expr {$ycl - 0.165}] 0.085 [expr {$ycl + 0.165}]
C mcon -0.085 [expr {$ycl - 0.085}] 0.085 [expr {$ycl + 0.085}]
C m1 -0.15 [expr {$ycl - 0.16}] 0.15 [expr {$ycl + 0.16}]
C via -0.13 [expr {$ycl - 0.13}] 0.13 [expr {$ycl + 0.13}]
set yx [expr {$ym0 + 0.285 + $lk + 0.055}]
C ndc [expr {$xk0 + 0.06}] $yx [expr {$xk1 - 0.06}] [expr {$yx + 0.17}]
C li [expr {$xk0 - 0.02}] $yx [expr {$xk1 + 0.02}] [expr {$yx + 0.17}]
# X stub (left) and QB stub (right) to the top edge
C li [expr {-$xq - 0.085}] $yx [expr {-$xq + 0.085}] $H
C li [expr {$xq - 0.085}] $y2 [expr {$xq + 0.085}] $H

# bitlines and CL on m2, full height
foreach c [list [expr {-$xbl}] $xbl] { C m2 [expr {$c - 0.13}] 0 [expr {$c + 0.13}] $H }
C m2 -0.13 0 0.13 $H
CL_ BL m2 [expr {-$xbl - 0.1}] 0.4 [expr {-$xbl + 0.1}] 0.6
CL_ BLB m2 [expr {$xbl - 0.1}] 0.4 [expr {$xbl + 0.1}] 0.6
CL_ CL m2 -0.1 0.4 0.1 0.6

# labels for the storage nodes and X (small m1 pads on their li)
foreach {name x y} [list Q [expr {-$xq}] [expr {($y2 + $ywl) / 2.0}] \
                         QB $xq [expr {($y2 + $ywl) / 2.0 + 0.2}] \
                         X -1.2 [expr {$yx + 0.085}]] {
  C mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  C m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
  CL_ $name m1 [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
}

# substrate tie (left of the N row) on the VSS rail
C psd -1.82 $yn0 -1.41 [expr {$yn0 + 0.41}]
C psc -1.70 [expr {$yn0 + 0.12}] -1.53 [expr {$yn0 + 0.29}]
C li -1.70 [expr {$yn0 + 0.04}] -1.53 [expr {$yn0 + 0.37}]
C mcon -1.70 [expr {$yn0 + 0.12}] -1.53 [expr {$yn0 + 0.29}]
C m1 -1.765 0.86 -1.465 [expr {$yn0 + 0.35}]
# well tie (right of the N row, in a well spur) on the VDD rail through li
C nwell 1.48 [expr {$ynw - 0.01}] 2.33 [expr {$yn0 + 0.41 + 0.18}]
C nsd 1.66 $yn0 2.07 [expr {$yn0 + 0.41}]
C nsc 1.78 [expr {$yn0 + 0.12}] 1.95 [expr {$yn0 + 0.29}]
C li 1.78 [expr {$yn0 + 0.04}] 1.95 [expr {$yn0 + 0.37}]
C li 1.78 [expr {$yn0 + 0.04}] 2.205 [expr {$yn0 + 0.37}]
C li 2.035 0.085 2.205 [expr {$yn0 + 0.37}]
C mcon 2.035 0.095 2.205 0.265
set Hc $H
puts "bitcell: W $W H $Hc area [expr {$W * $Hc}]"

# =====================================================================
# eggtwin_colio: 16 cells, rows 2p (as drawn) and 2p+1 (turned by 180
# degrees) form pair p. Row 0 sits on the periphery, so pair 7 (rows 14 and
# 15) is the farthest from the sense amplifier: the worst address of the
# benches. The array stands on the periphery's axis of symmetry xa (the
# amplifier's), so that BL and BLB come down mirror images of each other.
# Each side has a VDD (VDDA) strap next to the cells and a VSS strap
# outside it, mirror images about xa, so that BL and BLB see the same
# supplies; under row 0 the VDDA straps drop on metal 3, and the VSS straps
# run out on metal 2 to their metal-3 drops.
# =====================================================================
set xa 7.91                    ;# the periphery's axis
set x0 [expr {$xa - $hw}]      ;# the array's left edge
load eggtwin_colio -silent
for {set r 0} {$r < 16} {incr r} {
  box [g $x0]um [g [expr {$r * $Hc}]]um [g $x0]um [g [expr {$r * $Hc}]]um
  if {$r % 2 == 0} { getcell eggtwin_bitcell } else { getcell eggtwin_bitcell 180 }
  identify XC$r
}
set ytopa [expr {16 * $Hc}]
# rail heights in each row, and the wordline pads
for {set r 0} {$r < 16} {incr r} {
  set y0 [expr {$r * $Hc}]
  if {$r % 2 == 0} {
    set yv [expr {$y0 + 0.14}]; set ys [expr {$y0 + 1.0}]
    set xw [expr {$xa - $xwp}]; set yw [expr {$y0 + $ywl}]
  } else {
    set yv [expr {$y0 + $Hc - 0.14}]; set ys [expr {$y0 + $Hc - 1.0}]
    set xw [expr {$xa + $xwp}]; set yw [expr {$y0 + $Hc - $ywl}]
  }
  P m1 [expr {$x0 - 1.05}] [expr {$ys - 0.14}] $x0 [expr {$ys + 0.14}]
  P via [expr {$x0 - 0.98}] [expr {$ys - 0.13}] [expr {$x0 - 0.72}] [expr {$ys + 0.13}]
  P m1 [expr {$x0 + $W}] [expr {$ys - 0.14}] [expr {$x0 + $W + 1.05}] [expr {$ys + 0.14}]
  P via [expr {$x0 + $W + 0.72}] [expr {$ys - 0.13}] [expr {$x0 + $W + 0.98}] [expr {$ys + 0.13}]
  P m1 [expr {$xw - 0.15}] [expr {$yw - 0.15}] [expr {$xw + 0.15}] [expr {$yw + 0.15}]
  L WL$r m1 [expr {$xw - 0.1}] [expr {$yw - 0.1}] [expr {$xw + 0.1}] [expr {$yw + 0.1}]
}
# VDD rails: one at each pair boundary and at both ends of the column
set x1 [expr {$x0 + $W}]
for {set p 0} {$p <= 8} {incr p} {
  set yb [expr {2 * $p * $Hc}]
  set ya [expr {max(0, $yb - 0.3)}]; set yc [expr {min($ytopa, $yb + 0.3)}]
  set ym [expr {($ya + $yc) / 2.0}]
  P m1 $x1 $ya [expr {$x1 + 0.55}] $yc
  P via [expr {$x1 + 0.22}] [expr {$ym - 0.13}] [expr {$x1 + 0.48}] [expr {$ym + 0.13}]
  P m1 [expr {$x0 - 0.55}] $ya $x0 $yc
  P via [expr {$x0 - 0.48}] [expr {$ym - 0.13}] [expr {$x0 - 0.22}] [expr {$ym + 0.13}]
}
# VDDA straps (inner) and VSS straps (outer)
foreach {a b} [list [expr {$x0 - 0.51}] [expr {$x0 - 0.19}] [expr {$x1 + 0.19}] [expr {$x1 + 0.51}]] {
  P m2 $a -0.6 $b $ytopa
}
foreach {a b} [list [expr {$x0 - 1.01}] [expr {$x0 - 0.69}] [expr {$x1 + 0.69}] [expr {$x1 + 1.01}]] {
  P m2 $a -0.6 $b [expr {$ytopa - 0.5}]
}
# the VSS straps' runs under row 0 to the VSS drops, mirror images
set xVSS -0.35
set xVSSr [expr {2 * $xa - $xVSS}]
P m2 [expr {$xVSS - 0.185}] -0.6 [expr {$x0 - 0.69}] -0.3
P m2 [expr {$x1 + 0.69}] -0.6 [expr {$xVSSr + 0.185}] -0.3
L CL m2 [expr {$xa - 0.1}] 0.4 [expr {$xa + 0.1}] 0.6
# bitlines continue below row 0 to their metal-3 drops
set xBL [expr {$xa - $xbl}]
set xBLB [expr {$xa + $xbl}]
foreach x [list $xBL $xBLB] { P m2 [expr {$x - 0.13}] -0.6 [expr {$x + 0.13}] 0 }

# =====================================================================
# Periphery, below row 0: rows of devices, each with its gate and
# source/drain contacts brought down on metal 1 to a channel of metal-2
# tracks (one a net) under it; nets shared by rows drop on metal 3. Every
# device is drawn with gate contacts below its diffusion.
# =====================================================================
set sd 0.48   ;# contact to edge: 0.06 + 0.17 + 0.25 to the gate
set tp 0.42   ;# track pitch: 0.28 wide, 0.14 apart
proc mos {type x yr w l nets {vt ""}} {
  global sd
  set df [expr {$type eq "n" ? "ndiff" : "pdiff"}]
  set ct [expr {$type eq "n" ? "ndc" : "pdc"}]
  set x1 [expr {$x + 2 * $sd + $l}]
  P $df $x $yr $x1 [expr {$yr + $w}]
  set xg [expr {$x + $sd + $l / 2.0}]
  set ypc [expr {$yr - 0.32}]
  set hp [expr {max(0.135, $l / 2.0)}]
  P poly [expr {$xg - $l / 2.0}] [expr {$ypc}] [expr {$xg + $l / 2.0}] [expr {$yr + $w + 0.13}]
  # a low- or high-threshold PMOS: its gate area painted as the kit's LVT or
  # HVT device (Magic adds the LVTN or HVTP implant 0.18 around the gate)
  if {$vt eq "lvt"} { P pfetlvt [expr {$xg - $l / 2.0}] $yr [expr {$xg + $l / 2.0}] [expr {$yr + $w}] }
  if {$vt eq "hvt"} { P pfethvt [expr {$xg - $l / 2.0}] $yr [expr {$xg + $l / 2.0}] [expr {$yr + $w}] }
  P poly [expr {$xg - $hp}] [expr {$ypc - 0.165}] [expr {$xg + $hp}] [expr {$ypc + 0.165}]
  P pc [expr {$xg - 0.085}] [expr {$ypc - 0.085}] [expr {$xg + 0.085}] [expr {$ypc + 0.085}]
  P li [expr {$xg - 0.085}] [expr {$ypc - 0.165}] [expr {$xg + 0.085}] [expr {$ypc + 0.165}]
  P mcon [expr {$xg - 0.085}] [expr {$ypc - 0.085}] [expr {$xg + 0.085}] [expr {$ypc + 0.085}]
  set pins {}
  foreach c [list [expr {$x + 0.145}] [expr {$x1 - 0.145}]] {
    P $ct [expr {$c - 0.085}] [expr {$yr + 0.06}] [expr {$c + 0.085}] [expr {$yr + $w - 0.06}]
    P li [expr {$c - 0.085}] [expr {$yr - 0.02}] [expr {$c + 0.085}] [expr {$yr + $w + 0.02}]
    P mcon [expr {$c - 0.085}] [expr {$yr + 0.06}] [expr {$c + 0.085}] [expr {$yr + 0.23}]
    lappend pins $c [expr {$yr + 0.29}]
  }
  lassign $nets n0 ng n1
  return [list [list $n0 [lindex $pins 0] [lindex $pins 1]] [list $ng $xg [expr {$ypc + 0.145}]] \
               [list $n1 [lindex $pins 2] [lindex $pins 3]]]
}
proc tap {type x yr net} {
  set df [expr {$type eq "n" ? "nsd" : "psd"}]
  set ct [expr {$type eq "n" ? "nsc" : "psc"}]
  P $df $x $yr [expr {$x + 0.41}] [expr {$yr + 0.41}]
  P $ct [expr {$x + 0.12}] [expr {$yr + 0.12}] [expr {$x + 0.29}] [expr {$yr + 0.29}]
  P li [expr {$x + 0.12}] [expr {$yr + 0.04}] [expr {$x + 0.29}] [expr {$yr + 0.37}]
  P mcon [expr {$x + 0.12}] [expr {$yr + 0.12}] [expr {$x + 0.29}] [expr {$yr + 0.29}]
  return [list [list $net [expr {$x + 0.205}] [expr {$yr + 0.35}]]]
}
# One row: items {p|n SIZE left gate right} or {ptap|ntap NET}; returns its
# pins {net x ytop}. nwell around each run of p devices and n taps.
proc row {x yr items} {
  global S
  set pins {}; set last ""; set nw {}
  set wmax 0.41
  foreach it $items {
    set k [lindex $it 0]
    if {$k in {p n}} { set wmax [expr {max($wmax, [lindex $S([lindex $it 1]) 0])}] }
  }
  foreach it $items {
    set k [lindex $it 0]
    set well [expr {$k in {p ntap} ? "p" : "n"}]
    if {$last ne ""} { set x [expr {$x + ($well eq $last ? 0.3 : 0.62)}] }
    set x0 $x
    if {$k in {p n}} {
      lassign $S([lindex $it 1]) w l vt
      set pins [concat $pins [mos $k $x $yr $w $l [lrange $it 2 4] $vt]]
      set x [expr {$x + 0.96 + $l}]
    } else {
      set pins [concat $pins [tap [expr {$k eq "ntap" ? "n" : "p"}] $x $yr [lindex $it 1]]]
      set x [expr {$x + 0.41}]
    }
    if {$well eq "p"} {
      if {$last eq "p"} { lset nw end 1 $x } else { lappend nw [list $x0 $x] }
    }
    set last $well
  }
  foreach run $nw {
    P nwell [expr {[lindex $run 0] - 0.18}] [expr {$yr - 0.18}] [expr {[lindex $run 1] + 0.18}] [expr {$yr + $wmax + 0.18}]
  }
  return $pins
}
# The channel under a row: one metal-2 track a net, in the order listed; an
# entry of two nets (a net and its mirror image, whose spans do not overlap)
# puts both on one track. Each pin drops to its track on metal 1; a pin of
# a net in mates whose mirror image has the deeper track in this channel runs
# on down to that depth, so that both carry the same metal 1 past the same
# tracks, or as many tracks past its own as ext gives for it. Returns {net
# ytrack} pairs.
proc channel {yr pins order reach {ext {}}} {
  global tp mates
  set tracks {}
  set depth {}
  set k 0
  foreach entry $order { foreach net $entry { dict set depth $net [expr {$yr - 0.6 - $tp * $k}] }; incr k }
  set k 0
  foreach entry $order {
    set yt [expr {$yr - 0.6 - $tp * $k}]
    foreach net $entry {
      set yd $yt
      if {[dict exists $mates $net] && [dict exists $depth [dict get $mates $net]]} {
        set yd [expr {min($yt, [dict get $depth [dict get $mates $net]])}]
      }
      if {[dict exists $ext $net]} { set yd [expr {$yt - $tp * [dict get $ext $net]}] }
      set xs {}
      foreach pin $pins {
        lassign $pin n x ytop
        if {$n ne $net} continue
        lappend xs $x
        P m1 [expr {$x - 0.13}] [expr {$yd - 0.16}] [expr {$x + 0.13}] $ytop
        P via [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
      }
      if {[dict exists $reach $net]} { lappend xs {*}[dict get $reach $net] }
      if {[llength $xs] == 0} { error "net $net has no pin in this row" }
      set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]; set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
      P m2 $xa [expr {$yt - 0.14}] $xb [expr {$yt + 0.14}]
      puts "track $net [g $xa] [g $xb] [g $yt]"
      global ports
      if {$net in $ports} {
        L $net m2 [expr {$xa + 0.1}] [expr {$yt - 0.1}] [expr {$xa + 0.3}] [expr {$yt + 0.1}]
        set ports [lsearch -all -inline -not -exact $ports $net]
      }
      lappend tracks $net $yt
    }
    incr k
  }
  set nets [concat {*}$order]
  foreach pin $pins {
    if {[lindex $pin 0] ni $nets} { error "pin net [lindex $pin 0] has no track" }
  }
  return $tracks
}
# A row's width as row draws it (to centre a row on the axis)
proc rowwidth {items} {
  global S
  set x 0.0; set last ""
  foreach it $items {
    set k [lindex $it 0]
    set well [expr {$k in {p ntap} ? "p" : "n"}]
    if {$last ne ""} { set x [expr {$x + ($well eq $last ? 0.3 : 0.62)}] }
    if {$k in {p n}} { set x [expr {$x + 0.96 + [lindex $S([lindex $it 1]) 1]}] } else { set x [expr {$x + 0.41}] }
    set last $well
  }
  return $x
}

# rows (nets in the column's own names; the blocks' inner nets prefixed).
# Rows A and B are mirrored about the axis xa, the BL and DL half on the
# left, the BLB and DLB half on the right, so that each data line and each
# bitline has the same devices, pins and tracks as its mirror image.
# Row A: the mux legs outermost, then the precharge, the equaliser on the
# axis; a well tap each side.
set rowA {
  {ptap VSS} {n mux_n DL CSEL BL} {ntap VDDA}
  {p mux_p DL CSELB BL} {p pre_p VDDA PREB BL}
  {p pre_eq BL PREB BLB}
  {p pre_p BLB PREB VDDA} {p mux_p BLB CSELB DLB}
  {ntap VDDA} {n mux_n BLB CSEL DLB} {ptap VSS}
}
# Row B: the write driver's two legs mirror images (DL's gates on WD_DB,
# DLB's on D), the data inverter's devices on the left and the write-enable
# inverter's on the right, the amplifier's DL-DLB equaliser on the axis.
set rowB {
  {ptap VSS} {n wd_in VSS D WD_DB} {n wd_d VSS WD_DB WD_N0} {n wd_w WD_N0 WEN DL}
  {ntap VDDS} {p wd_ip VDDS D WD_DB} {p wd_v VDDS WD_DB WD_P0} {p wd_u WD_P0 WD_WENB DL}
  {p sa_pde DL PREB DLB}
  {p wd_u DLB WD_WENB WD_P1} {p wd_v WD_P1 D VDDS} {p wd_ep WD_WENB WEN VDDS} {ntap VDDS}
  {n wd_w DLB WEN WD_N1} {n wd_d WD_N1 D VSS} {n wd_en WD_WENB WEN VSS} {ptap VSS}
}
# sense amplifier, PMOS: the whole row mirrored about its middle: DL
# precharge, resets, latch pair MP1 | MP2 each with a dummy on its outer
# side, resets, DLB precharge. (The amplifier's DL-DLB equaliser sits in row
# B, on the data lines' tracks there, so that no data-line track of this
# channel runs under the other half.)
set rowC {
  {ntap VDDS}
  {p sa_pd VDDS PREB DL}
  {p sa_r VDDS SAE SA_A} {p sa_r VDDS SAE SA_ON1}
  {p sa_p VDDS VDDS VDDS} {p sa_p VDDS SA_ON2 SA_ON1} {p sa_p SA_ON2 SA_ON1 VDDS} {p sa_p VDDS VDDS VDDS}
  {p sa_r SA_ON2 SAE VDDS} {p sa_r SA_B SAE VDDS}
  {p sa_pd DLB PREB VDDS}
  {ntap VDDS}
}
# sense amplifier, NMOS: the tail, then MN1 MI1 | MI2 MN2 mirrored about the
# middle of the pairs (each latch device beside its input device, on the
# shared node A or B), with a dummy at each outer end
set rowD {
  {ptap VSS}
  {n sa_t VSS SAE SA_T}
  {n sa_n VSS VSS VSS} {n sa_n SA_ON1 SA_ON2 SA_A} {n sa_i SA_A DL SA_T}
  {n sa_i SA_T DLB SA_B} {n sa_n SA_B SA_ON1 SA_ON2} {n sa_n VSS VSS VSS}
  {ptap VSS}
}
# the amplifier's loads, mirrored about xc like the amplifier (ON1's left,
# ON2's right), the same devices on each: ON1 drives Q's pull-up MQP and the
# keeper's cut MKGN, ON2 the inverter MIV2P, MIV2N (O2); then Q's pull-down
# and Q's keeper (its back inverter long, cut by MKGP and MKGN while a read
# drives Q): PMOS in row E1 and NMOS in row E2; O2's gates (MKGP, MQN) next
# to its inverter, so that its tracks stay short
set rowE1 {
  {ntap VDDS}
  {p sa_qp VDDS SA_ON1 Q} {p sa_ivp SA_O2 SA_ON2 VDDS}
  {p sa_kgp VDDS SA_O2 SA_KP} {p sa_kbp SA_KP SA_QK Q} {p sa_kfp SA_QK Q VDDS}
}
set rowE2 {
  {ptap VSS}
  {n sa_kgn VSS SA_ON1 SA_KN} {n sa_ivn SA_O2 SA_ON2 VSS}
  {n sa_qn VSS SA_O2 Q} {n sa_kfn VSS Q SA_QK} {n sa_kbn SA_KN SA_QK Q}
}
# The amplifier's rows share one axis of symmetry xc (the array's xa), and
# rows A and B are centred on it: row C (precharges,
# resets, dummies, MP1 | MP2) is centred on it as drawn from x 0; row D
# (dummies, MN1 MI1 | MI2 MN2) is moved under it (its mirrored part is centred
# 6.65 from its start), and rows E1 and E2 start at xe, so that the two
# devices that load ON1 and ON2 (the first two of each, gates 1.265 and
# 2.675 from xe) sit either side of xc.
set xc $xa
if {![info exists trimA]} { set trimA 0.0 }
if {![info exists trimON1]} { set trimON1 2.0 }
set xe [expr {$xc - 1.97}]
set rowx [dict create A [expr {$xc - [rowwidth $rowA] / 2.0}] B [expr {$xc - [rowwidth $rowB] / 2.0}] \
  C 0 D [expr {$xc - 6.65}] E1 $xe E2 $xe]
# metal-3 drops: x of each net shared by channels (and the array's); the
# output stage's at a gate or drain of its own (device k at xe + 0.71 + 1.41 k)
proc xk {k off} { global xe; return [expr {$xe + 0.71 + 1.41 * $k + $off}] }
# The amplifier's drops mirror each other about xc, 0.705 apart: ON1 | ON2
# (straight down to their buffers' gates), then A | B, DL | DLB, and VDDS
# outside each data line (a net may drop at more than one x); PREB outside
# VDDS on both sides, and SAE outside PREB on the left: an edge of either
# beside one data line alone kicks that line (PREB there gave the data lines
# 20 mV apart at SAE). BL | BLB and the supplies' drops mirror each other
# about xc as well.
proc xs {k} { global xc; return [expr {$xc + 0.705 * $k}] }
set spine [dict create VSS $xVSS VDDA [list [expr {$x0 - 0.35}] [expr {$x1 + 0.35}]] BL $xBL BLB $xBLB \
  SAE [xs -6] VDDS [list [xs -4] [xs 4]] DL [xs -3] SA_A [xs -2] SA_ON1 [xk 0 0.555] \
  SA_ON2 [xk 1 0.555] SA_B [xs 2] DLB [xs 3] PREB [list [xs -5] [xs 5]] \
  SA_O2 [expr {$xc - 1.41}] Q [expr {$xc + 1.41}] SA_QK [xk 3 0.965]]
# track orders: no two nets that swing apart (ON1 and ON2, L1 and L2, a net
# and its inverse) on neighbouring tracks of the amplifier's channels; in
# the amplifier's own channels (C, D) each half's nets have the same kind of
# neighbour as the other half's (DL | A | ON1 and ON2 | B | DLB between
# supply tracks), and SAE lies beside neither half, whose rise would kick
# one input or one drain node only. In the mirrored rows' channels (A, B)
# a net and its mirror image share a track (BL | BLB, DL | DLB, the write
# driver's inner nodes), and DL | DLB runs between two supply tracks that
# span both halves alike.
set orders [dict create \
  A {{BL BLB} VDDA CSELB CSEL PREB VSS {DL DLB} VSS} \
  B {VDDS {WD_P0 WD_P1} WD_DB WD_WENB D WEN {WD_N0 WD_N1} VDDS {DL DLB} VSS PREB} \
  C {PREB SAE VDDS DL SA_A SA_ON1 VDDS SA_ON2 SA_B DLB VDDS} \
  D {SAE SA_T VSS DL SA_A SA_ON1 VSS SA_ON2 SA_B DLB VSS} \
  E1 {VDDS SA_O2 SA_ON1 SA_ON2 Q SA_QK SA_KP} \
  E2 {SA_O2 SA_ON1 SA_ON2 Q VSS SA_QK SA_KN}]
# Matching trims: a track carried on past its last pin to x, where the
# extraction shows one half of the amplifier lighter than its mirror image;
# VSS's tracks in channel A carried to the right-hand VSS strap's drop
set trim [dict create A [dict create VSS $xVSSr] C [dict create SA_A $trimA SA_ON1 $trimON1]]
# In channel D, DL's gate stub carried to DLB's depth (6 tracks past its
# own) gave DL 0.23 fF more than DLB in the C-only extraction, and no
# extension 0.29 fF less: three tracks past its own match the two (15.16 fF
# each).
set stubext [dict create D [dict create DL 3]]
set yr -2.5
# mirror images whose pins' stubs and drops reach the same depth
set mates [dict create DL DLB DLB DL]
# ports labelled on the first track of their net
set ports {PREB CSEL CSELB DL DLB D WEN SAE Q VDDA VDDS VSS}
set drops {}
foreach name {A B C D E1 E2} {
  set items [set row$name]
  set wmax 0.41
  foreach it $items { if {[lindex $it 0] in {p n}} { set wmax [expr {max($wmax, [lindex $S([lindex $it 1]) 0])}] } }
  # a row's top (its gates' ends 0.13 past its widest device) 0.21 clear of
  # the gate pads under the row above (0.485 under its diffusion)
  if {$name ne "A"} { set yr [expr {min($ylast - 0.6, $yrprev - 0.83 - $wmax)}] }
  set pins [row [dict get $rowx $name] $yr $items]
  set order [dict get $orders $name]
  set reach {}
  foreach n [concat {*}$order] { if {[dict exists $spine $n]} { foreach x [dict get $spine $n] { dict lappend reach $n $x } } }
  if {[dict exists $trim $name]} { dict for {n x} [dict get $trim $name] { dict lappend reach $n $x } }
  set ext {}
  if {[dict exists $stubext $name]} { set ext [dict get $stubext $name] }
  set tr [channel $yr $pins $order $reach $ext]
  foreach {n yt} $tr { if {[dict exists $spine $n]} { dict lappend drops $n $yt } }
  set T$name $tr
  set ylast [expr {$yr - 0.6 - $tp * ([llength $order] - 1) - 0.14}]
  set yrprev $yr
}
dict lappend drops VSS -0.45
dict lappend drops VDDA -0.45
# the right-hand VSS strap's drop, to channel A's VSS tracks only
dict set spine VSS_R $xVSSr
dict set drops VSS_R [list -0.45]
foreach {n yt} $TA { if {$n eq "VSS"} { dict lappend drops VSS_R $yt } }
dict lappend drops BL -0.45
dict lappend drops BLB -0.45
# DL's and DLB's drops span the same height (the lower track's), so that
# each carries the same length of metal 3 past the same channels
set spans {}
dict for {n ys} $drops {
 set yall $ys
 if {[dict exists $mates $n]} { lappend yall {*}[dict get $drops [dict get $mates $n]] }
 foreach x [dict get $spine $n] {
  if {[llength $ys] < 2} { error "net $n drops to one channel only" }
  set ya [tcl::mathfunc::min {*}$yall]; set yb [tcl::mathfunc::max {*}$yall]
  foreach {m xm ma mb} $spans {
    if {abs($x - $xm) < 0.63 && $ya < $mb + 0.63 && $yb > $ma - 0.63} { error "drops $n and $m meet" }
  }
  lappend spans $n $x $ya $yb
  P m3 [expr {$x - 0.165}] [expr {$ya - 0.165}] [expr {$x + 0.165}] [expr {$yb + 0.165}]
  foreach y $ys {
    P m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    P via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
  }
 }
}
if {[llength $ports]} { error "ports not labelled: $ports" }

# =====================================================================
# Output: GDS of the bitcell alone and of the column (it holds the bitcell)
# =====================================================================
file mkdir build/layout
load eggtwin_bitcell
gds write build/layout/eggtwin_bitcell.gds
load eggtwin_colio
gds write build/layout/eggtwin_colio.gds
quit -noprompt
