# guash_core: the drawn core of GUASH (guash_amp, guash_cmfb, the sampling capacitors in halves XCSA1/XCSA2 and
# XCSB1/XCSB2, and the two neutralising capacitors XCNA/XCNB).
# Kit device generators only (magic::gencell), placed and wired by hand; no router.
# Run from the project's root:  make layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/guash_core.tcl
# Writes build/layout/guash_core.mag (+ generated device cells) and build/layout/guash_core.gds.
#
# Floorplan (y up):
#   left   : CMFB: clock lines P1 P1B P2 P2B (they enter from the left only), the five TGs (n | p per row),
#            CCMP/CCMN below them as one 2x2 common-centroid quad of 3.5 um units (A B / B A, mirror-symmetric
#            about its vertical axis); the vertical net lines BP OUTP OUTN BN VCMI VCTRL beside the TGs, the
#            first four running on down the quad's middle gap (BP, BN on metal5 there).
#   middle : the amplifier stack VDD-MVP-VP-(MP1/MP2)-OUT-(MN1/MN2)-VN-MVN-VSS, the VCRs at the ends of the stack;
#            each inverter pair finger by finger in ABBA order with a shorted dummy finger at both ends;
#            the gate channel (AIN, AIP) between the n and p rows, away from the clocks.
#   right  : the AIN/AIP metal4 verticals down to the Cs array, and beside them, below the amplifier's right end,
#            XCNA (AIN/OUTN, left, mirrored) and XCNB (AIP/OUTP, right): mirror images, top plates on
#            0.9 um metal4 stubs from the verticals, bottom plates up to their own n-side output bus.
#   bottom : the Cs array, one row of 2*CS_N unit MIMs in common-centroid order A1 B1 A2 B2 B2 A2 B1 A1
#            (A1 = XCSA1: AIN/TA1, A2 = XCSA2: AIN/TA2, B1 = XCSB1: AIP/TB1, B2 = XCSB2: AIP/TB2), with a ring of
#            shorted dummy MIMs tied to VSS; all taps go up, the summing nodes on metal5 lines, the switched
#            plates on four metal3 lines TA1 TA2 TB2 TB1 under a VSS shield.

# ---------------------------------------------------------------- sizes
# Devices: the schematics' sizes (their reasons are beside the devices in xschem/guash_amp.sch and guash_cmfb.sch);
# a resize is a change of these numbers. The kit generator's w is the width of ONE finger.
set MN_W 56;  set MN_L 0.27; set MN_NF 8   ;# MN1, MN2: drawn as 2*NF single fingers W/NF (7/0.27), ABBA, so NF must be even
set MP_W 48;  set MP_L 0.85; set MP_NF 8   ;# MP1, MP2: the same (fingers 6/0.85); body VP in their own n-well
set MVN_W 11; set MVN_L 0.3;  set MVN_NF 2 ;# NMOS VCR, one kit device (2 fingers of 5.5/0.3)
set MVP_W 40; set MVP_L 0.38; set MVP_NF 5 ;# PMOS VCR, one kit device (5 fingers of 8/0.38)
set TGN_W 1;  set TGN_L 0.15; set TGP_W 1;  set TGP_L 0.35   ;# TG1-TG4 (guash_cmfb): p kept small (hold CM)
set TG5N_W 2; set TG5P_W 4                                 ;# TG5, the output equaliser
set CCM_W 3.5; set CCM_L 3.5   ;# CCMP, CCMN: two units each (MF=2), one 2x2 common-centroid quad A B / B A
set QG 5.2                     ;# quad: gap between the columns' capm (the two metal5 top-plate lines and the
                               ;# two metal3 output lines run in it; capm to unrelated metal3 >= 1.34 um)
set QV 1.6                     ;# quad: gap between the rows' capm (capm to the other row's plate >= 1.34 um)
set CN_W 3.4; set CN_L 3.4     ;# XCNA, XCNB: neutralising MIMs, right of the amplifier beside the AIN/AIP verticals
set CS_U 8;   set CS_N 4   ;# Cs unit MIM 8x8 um, 4 units a side in two halves of 2 (the schematic's W=8 L=8
                           ;# MF=2, four times): a half of 2 is a mirror pair, the fewest with a common centroid
set DUM_L 2.5              ;# height of the dummy strips above and below the Cs row
set DGAP 1.2               ;# plate gap between the Cs row and the dummy strips (2.0 saved only 0.2 fF on AIN)
set PITCH 1.9              ;# finger pitch of both inverter rows: the p finger (L 0.85: 1.43 um of diffusion) + 0.47
set BUS 1.0                ;# pitch of the VN/VP and output buses: 0.7 um between them keeps OUTP-OUTN coupling low

if {$MN_NF != $MP_NF} { error "the n and p inverter rows share their gate stubs: MN_NF must equal MP_NF" }
if {$MN_NF % 2} { error "ABBA over 2*NF fingers is common-centroid only for an even NF" }

# ---------------------------------------------------------------- helpers (um)
proc g {v} { return [expr {round($v*200.0)/200.0}] }
proc um {v} { return "[g $v]um" }
proc R {layer x1 y1 x2 y2} {
  if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
  if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
  box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer
}
proc C {layer x y hx hy} { R $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
proc HW {layer x1 x2 y w} { R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc VW {layer x y1 y2 w} { R $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# vias with the enclosures of both metals
proc Vmcon {x y} { C li $x $y 0.085 0.165; C m1 $x $y 0.145 0.115; C mcon $x $y 0.085 0.085 }
proc Vv1 {x y} { C m1 $x $y 0.13 0.16; C m2 $x $y 0.16 0.13; C via1 $x $y 0.13 0.13 }
proc Vv1h {x y} { C m1 $x $y 0.16 0.13; C m2 $x $y 0.16 0.13; C via1 $x $y 0.13 0.13 }
proc Vv2 {x y} { C m2 $x $y 0.185 0.14; C m3 $x $y 0.205 0.205; C via2 $x $y 0.14 0.14 }
proc Vv3 {x y} { C m3 $x $y 0.16 0.19; C m4 $x $y 0.17 0.17; C via3 $x $y 0.16 0.16 }
proc Vv4 {x y} { C m4 $x $y 0.6 0.6; C m5 $x $y 0.8 0.8; C via4 $x $y 0.59 0.59 }
proc V12 {x y} { Vv1 $x $y; Vv2 $x $y }
proc V23 {x y} { Vv2 $x $y; Vv3 $x $y; C m3 $x $y 0.25 0.3 }
set ORDER {VDD VSS AIP AIN TA1 TA2 TB1 TB2 OUTP OUTN VCMI VCTRL VCTRLG VP VN P1 P1B P2 P2B}   ;# the schematic's port order
proc plabel {net layer x y} {
  box [um $x] [um $y] [um $x] [um $y]; label $net FreeSans 0.3 0 0 0 c $layer
  port make [expr {[lsearch $::ORDER $net] + 1}]
}

# A kit device (w is the width of one finger): generated once per parameter set; its rectangles are read back from its .mag (5 nm units).
proc mkdev {type args} {
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$type tmpdev {*}$args
  select cell tmpdev
  set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
  delete
  select clear
  if {![info exists ::geo($cell,parsed)]} {
    writeall force $cell
    set f [open $cell.mag]; set sec ""
    foreach line [split [read $f] "\n"] {
      if {[regexp {^<< (\S+) >>} $line -> sec]} continue
      if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
        lappend ::geo($cell,$sec) [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
      }
    }
    close $f
    set ::geo($cell,parsed) 1
  }
  return $cell
}
proc rects {cell layer} { if {[info exists ::geo($cell,$layer)]} { return $::geo($cell,$layer) }; return {} }
# source/drain contact strips {xc y1 y2}, left to right; gate contacts {xc yc}
# (told apart by the contact under each via, not by its height: a 0.42 um finger's strip is as short as a gate's)
proc over {cell layers x y} {
  foreach l $layers { foreach r [rects $cell $l] { lassign $r a b c d
    if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { return 1 } } }
  return 0
}
proc strips {cell} {
  set s {}
  foreach r [rects $cell viali] { lassign $r a b c d
    if {[over $cell {pdiffc ndiffc} [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]} { lappend s [list [expr {($a+$c)/2.0}] $b $d] } }
  return [lsort -real -index 0 $s]
}
proc gates {cell} {
  set s {}
  foreach r [rects $cell viali] { lassign $r a b c d
    if {[over $cell polycont [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]} { lappend s [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]] } }
  return [lsort -real -index 0 $s]
}
proc ext {cell layers} {
  set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
  foreach l $layers { foreach r [rects $cell $l] { lassign $r a b c d
    set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] } }
  return [list $x1 $y1 $x2 $y2]
}
# the guard ring's left local-interconnect side {xc y1 y2}
proc ringleft {cell} {
  set best {}; set bx 1e9
  foreach r [rects $cell locali] { lassign $r a b c d
    if {$a < $bx - 0.001 || ($a < $bx + 0.001 && $d-$b > [lindex $best 2]-[lindex $best 1])} {
      set bx $a; set best [list [expr {($a+$c)/2.0}] $b $d] } }
  return $best
}
proc place {cell inst x y {orient 0}} {
  select clear
  box 0 0 0 0
  getcell $cell $orient child 0 0 parent [um $x] [um $y]
  identify $inst
  select clear
}
# mirrored left to right about its origin: a child x maps to x_origin - x
proc placeh {cell inst x y} { place $cell $inst $x $y h }

# ---------------------------------------------------------------- start
file mkdir build/layout
cd build/layout
load guash_core
box 0 0 0 0

# ================================================================ amplifier
set cN  [mkdev nfet_01v8_lvt w [expr {double($MN_W)/$MN_NF}] l $MN_L nf 1 m 1 guard 0 topc 1 botc 0]
set cP  [mkdev pfet_01v8_lvt w [expr {double($MP_W)/$MP_NF}] l $MP_L nf 1 m 1 guard 0 topc 0 botc 1]
set cVN [mkdev nfet_01v8_lvt w [expr {double($MVN_W)/$MVN_NF}] l $MVN_L nf $MVN_NF m 1 guard 1 topc 0 botc 1]
set cVP [mkdev pfet_01v8_lvt w [expr {double($MVP_W)/$MVP_NF}] l $MVP_L nf $MVP_NF m 1 guard 1 topc 1 botc 0]

set NCOL [expr {2*$MN_NF + 2}]        ;# fingers of both devices plus one dummy at each end
set XA 0.0
proc colx {c} { return [expr {$::XA + $c*$::PITCH}] }
# ABBA order: column 0 and the last are dummies; A = MN1/MP1 (AIN -> OUTP), B = MN2/MP2 (AIP -> OUTN)
proc coltype {c} {
  if {$c == 0 || $c == $::NCOL-1} { return D }
  if {[lsearch {0 3} [expr {($c-1)%4}]] >= 0} { return A }
  return B
}
set XL [expr {[colx 0] - 1.2}]
set XR [expr {[colx [expr {$NCOL-1}]] + 1.2}]

# --- n row (origin y = 0), gate contacts on top
set yN 0.0
lassign [lindex [strips $cN] 0] nsx0 nsy1 nsy2
set nsx1 [lindex [lindex [strips $cN] 1] 0]
lassign [lindex [gates $cN] 0] ngx ngy
set yVN  [expr {$yN + $nsy1 - 0.6}]
set yOP1 [expr {$yVN - $BUS}]
set yON1 [expr {$yOP1 - $BUS}]
set yVSS [expr {$yON1 - 1.1}]
set yAIN [expr {$yN + $ngy + 0.85}]
set yAIP [expr {$yAIN + 0.8}]
# --- p row, gate contacts at the bottom
lassign [lindex [strips $cP] 0] psx0 psy1 psy2
set psx1 [lindex [lindex [strips $cP] 1] 0]
lassign [lindex [gates $cP] 0] pgx pgy
set yP [expr {$yAIP + 0.85 - $pgy}]
set yVP  [expr {$yP + $psy2 + 0.6}]
set yOP2 [expr {$yVP + $BUS}]
set yON2 [expr {$yOP2 + $BUS}]
set yNT  [expr {$yON2 + 1.1}]

for {set c 0} {$c < $NCOL} {incr c} {
  set x [colx $c]; set t [coltype $c]
  place $cN xmn_$c $x $yN
  place $cP xmp_$c $x $yP
  set xs [expr {$x + $nsx0}]; set xd [expr {$x + $nsx1}]
  set pxs [expr {$x + $psx0}]; set pxd [expr {$x + $psx1}]
  if {$t == "D"} {
    # shorted dummies: n to VSS (tap rail below), p to VP (tap rail above)
    VW m1 $xs [expr {$yVSS}] [expr {$yN + $nsy2}] 0.23
    VW m1 $xd [expr {$yVSS}] [expr {$yN + $nsy2}] 0.23
    R m1 [expr {$xs-0.115}] [expr {$yN+$nsy2-0.1}] [expr {$xd+0.115}] [expr {$yN+$ngy+0.115}]
    VW m1 $pxs [expr {$yP + $psy1}] $yNT 0.23
    VW m1 $pxd [expr {$yP + $psy1}] $yNT 0.23
    R m1 [expr {$pxs-0.115}] [expr {$yP+$pgy-0.115}] [expr {$pxd+0.115}] [expr {$yP+$psy1+0.1}]
    Vv1 $pxs $yVP
    continue
  }
  set yo1 [expr {$t == "A" ? $yOP1 : $yON1}]
  set yo2 [expr {$t == "A" ? $yOP2 : $yON2}]
  set yg  [expr {$t == "A" ? $yAIN : $yAIP}]
  # n finger: source VN, drain OUTP/OUTN
  VW m1 $xs $yVN [expr {$yN + $nsy1 + 0.2}] 0.23;  Vv1 $xs $yVN
  VW m1 $xd $yo1 [expr {$yN + $nsy1 + 0.2}] 0.23;  Vv1 $xd $yo1
  # p finger: source VP, drain OUTP/OUTN
  VW m1 $pxs [expr {$yP + $psy2 - 0.2}] $yVP 0.23; Vv1 $pxs $yVP
  VW m1 $pxd [expr {$yP + $psy2 - 0.2}] $yo2 0.23; Vv1 $pxd $yo2
  # one gate stub joins the n and p gates of the column; one via to its input bus
  VW m1 $x [expr {$yN + $ngy}] [expr {$yP + $pgy}] 0.26
  Vv1 $x $yg
}
set xb1 [expr {[colx 1] - 0.5}]
set xb2 [expr {[colx [expr {$NCOL-2}]] + 0.5}]
# buses (metal2)
HW m2 $xb1 $xb2 $yVN 0.3
HW m2 [colx 0] [colx [expr {$NCOL-1}]] $yVP 0.3   ;# VP reaches the dummy columns, tied to the n-tap rail
# tap rails: VSS (p tap) under the n row, VP (n tap) over the p row, inside the p row's own n-well
proc taprail {diff cont x1 x2 y} {
  R $diff $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
  R $cont [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  R li    [expr {$x1+0.12}] [expr {$y-0.17}] [expr {$x2-0.12}] [expr {$y+0.17}]
  R mcon  [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  R m1    [expr {$x1+0.1}] [expr {$y-0.2}] [expr {$x2-0.1}] [expr {$y+0.2}]
}
taprail psd psc $XL $XR $yVSS
taprail nsd nsc $XL $XR $yNT
lassign [ext $cP nwell] pnx1 pny1 pnx2 pny2
set nwTop [expr {$yNT + 0.55}]
R nwell [expr {$XL - 0.3}] [expr {$yP + $pny1}] [expr {$XR + 0.3}] $nwTop

# outputs: metal3 verticals at the right end join the n-side and p-side buses
set xOP [expr {$XR + 0.8}]
set xON [expr {$xOP + 0.9}]
set xIN [expr {$xON + 1.2}]   ;# AIN, AIP leave to the right, to the Cs array
set xIP [expr {$xIN + 2.5}]
HW m2 $xb1 $xOP $yOP1 0.3;  HW m2 $xb1 $xOP $yOP2 0.3
HW m2 $xb1 $xON $yON1 0.3;  HW m2 $xb1 $xON $yON2 0.3
Vv2 $xOP $yOP1; Vv2 $xOP $yOP2; VW m3 $xOP $yOP1 $yOP2 0.4
Vv2 $xON $yON1; Vv2 $xON $yON2; VW m3 $xON $yON1 $yON2 0.4
HW m2 $xb1 $xIN $yAIN 0.3
HW m2 $xb1 $xIP $yAIP 0.3

# --- NMOS VCR MVN under the VSS rail: S (even strips) to VSS, D (odd) to VN, gates VCTRLG
set vnS [strips $cVN]; set vnG [gates $cVN]
lassign [ext $cVN {psubdiff locali}] q1 q2 q3 q4
set xMVN [expr {([colx 0] + [colx [expr {$NCOL-1}]])/2.0}]
set yMVN [expr {$yVSS - 0.25 - 0.6 - $q4}]
place $cVN xmvn $xMVN $yMVN
set i 0
foreach s $vnS {
  lassign $s sx sy1 sy2; set sx [expr {$xMVN + $sx}]
  if {$i % 2 == 0} { VW m1 $sx [expr {$yMVN + $sy2 - 0.2}] $yVSS 0.23 } else {
    set yv [expr {$yMVN + $sy2 - 0.25}]
    V12 $sx $yv; VW m3 $sx $yv $yVN 0.4; Vv2 $sx $yVN
  }
  incr i
}
lassign [lindex $vnG 0] xgn0 gy0; lassign [lindex $vnG end] xgn1
set yVGn [expr {$yMVN + $gy0}]
HW m1 [expr {$xMVN + $xgn0 - 0.1}] [expr {$xMVN + $xgn1 + 0.1}] $yVGn 0.23
lassign [ringleft $cVN] rx ry1 ry2
Vmcon [expr {$xMVN + $rx}] [expr {$yMVN + $ry2 - 0.3}]
VW m1 [expr {$xMVN + $rx}] [expr {$yMVN + $ry2 - 0.4}] $yVSS 0.29

# --- PMOS VCR MVP over the VP well: S (even strips) to VDD (metal2 bus below it), D (odd) to VP
set vpS [strips $cVP]; set vpG [gates $cVP]
lassign [ext $cVP {nwell}] q1 q2 q3 q4
set yMVP [expr {$nwTop + 1.4 - $q2}]
set yVDD [expr {$nwTop + 0.7}]
place $cVP xmvp $xMVN $yMVP
set i 0
foreach s $vpS {
  lassign $s sx sy1 sy2; set sx [expr {$xMVN + $sx}]
  if {$i % 2 == 0} { VW m1 $sx [expr {$yMVP + $sy1 + 0.2}] $yVDD 0.23; Vv1 $sx $yVDD } else {
    set yv [expr {$yMVP + $sy1 + 0.25}]
    V12 $sx $yv; VW m3 $sx $yv $yVP 0.4; Vv2 $sx $yVP
  }
  incr i
}
lassign [lindex $vpG 0] xgp0 gy0; lassign [lindex $vpG end] xgp1
set yVGp [expr {$yMVP + $gy0}]
HW m1 [expr {$xMVN + $xgp0 - 0.1}] [expr {$xMVN + $xgp1 + 0.1}] $yVGp 0.23
lassign [ringleft $cVP] rx ry1 ry2
Vmcon [expr {$xMVN + $rx}] [expr {$yMVP + $ry1 + 0.3}]
VW m1 [expr {$xMVN + $rx}] [expr {$yMVP + $ry1 + 0.4}] $yVDD 0.29
Vv1 [expr {$xMVN + $rx}] $yVDD

# VCTRLG: both VCR gates, a metal3 vertical left of the amplifier
set xVG [expr {$XL - 1.2}]
Vv1h [expr {$xMVN + $xgn0}] $yVGn; HW m2 $xVG [expr {$xMVN + $xgn0}] $yVGn 0.3; Vv2 $xVG $yVGn
Vv1h [expr {$xMVN + $xgp0}] $yVGp; HW m2 $xVG [expr {$xMVN + $xgp0}] $yVGp 0.3; Vv2 $xVG $yVGp
VW m3 $xVG $yVGn $yVGp 0.4

# ================================================================ CMFB (left of the amplifier)
set cTN  [mkdev nfet_01v8_lvt w $TGN_W  l $TGN_L nf 1 m 1 guard 1 topc 0 botc 1]
set cTP  [mkdev pfet_01v8_lvt w $TGP_W  l $TGP_L nf 1 m 1 guard 1 topc 1 botc 0]
set cT5N [mkdev nfet_01v8_lvt w $TG5N_W l $TGN_L nf 1 m 1 guard 1 topc 0 botc 1]
set cT5P [mkdev pfet_01v8_lvt w $TG5P_W l $TGP_L nf 1 m 1 guard 1 topc 1 botc 0]
set cCM  [mkdev cap_mim_m3_1 w $CCM_W l $CCM_L nx 1 ny 1]

# CCMP, CCMN: one 2x2 common-centroid quad under the TGs, A B / B A (A = CCMP: BP/OUTP, B = CCMN: BN/OUTN).
# The left column is mirrored, so that the quad is symmetric about its vertical axis: the units' via3 strips
# (bottom plate) face outwards, their top plates inwards. In the middle gap, left to right: BP (metal5),
# OUTP (metal3), OUTN (metal3), BN (metal5). Each top plate joins its metal5 line through a metal4 tap; the
# bottom row's taps cross the gap (under the other metal5 line). Each bottom plate joins its metal3 line; the
# bottom row crosses the other line on metal2.
lassign [ext $cCM metal3] m3x1 m3y1 m3x2 m3y2
lassign [ext $cCM mimcap] qc1 qc2 qc3 qc4
lassign [lindex [rects $cCM mimcapcontact] 0] tcx1 tcy1 tcx2 tcy2
set xBUN [expr {$xVG - 1.0}]               ;# the net lines, right to left: VCTRL VCMI, then the quad's lines
set xVCTRL $xBUN
set xVCMI  [expr {$xBUN - 0.9}]
set xQR0 [expr {$xVCMI - 1.2 - $m3x2}]      ;# right column origin (its plate 1.2 um left of the VCMI line)
set xQ   [expr {$xQR0 + $qc1 - $QG/2.0}]    ;# the quad's axis
set xQL0 [expr {$xQ - $QG/2.0 + $qc1}]      ;# left column origin (mirrored)
set qcy  [expr {($qc2 + $qc4)/2.0}]
set qh   [expr {$qc4 - $qc2}]
set yQT  [expr {$yVSS - 0.6 - ($m3y2 - $qcy)}]         ;# top row: capm centre (plate top 0.6 um under the VSS rail)
set yQB  [expr {$yQT - $qh - $QV}]                      ;# bottom row
placeh $cCM xccmp_0 $xQL0 [expr {$yQT - $qcy}]
place  $cCM xccmn_0 $xQR0 [expr {$yQT - $qcy}]
placeh $cCM xccmn_1 $xQL0 [expr {$yQB - $qcy}]
place  $cCM xccmp_1 $xQR0 [expr {$yQB - $qcy}]
set xBP [expr {$xQ - 1.6}];  set xOPl [expr {$xQ - 0.7}]
set xBN [expr {$xQ + 1.6}];  set xONl [expr {$xQ + 0.7}]
set yCMtop [expr {$yQT + $qh/2.0}]          ;# the quad's top capm edge
set yCMbot [expr {$yQB - $qh/2.0 - ($qc2 - $m3y1)}]   ;# the quad's bottom plate edge
set xTL [expr {$xQL0 - $tcx1}]              ;# inner edges of the top-plate contacts (left and right columns)
set xTR [expr {$xQR0 + $tcx1}]
# the TG column
lassign [ext $cTN {psubdiff locali}] a1 a2 a3 a4
lassign [ext $cTP {nwell}] b1 b2 b3 b4
set xVDDl [expr {$xBP - 1.2}]                 ;# the TG column sits left of every net line
set xTGP [expr {$xVDDl - 0.6 - $b3}]
set xTGN [expr {$xTGP + $b1 - 0.8 - $a3}]
set xVSSl [expr {$xTGN + $a1 - 0.6}]
set xCK(P2B) [expr {$xVSSl - 0.9}]
set xCK(P2)  [expr {$xCK(P2B) - 0.8}]
set xCK(P1B) [expr {$xCK(P2) - 0.8}]
set xCK(P1)  [expr {$xCK(P1B) - 0.8}]
set xNET(BP) $xBP; set xNET(OUTP) $xOPl; set xNET(BN) $xBN; set xNET(OUTN) $xONl
set xNET(VCMI) $xVCMI; set xNET(VCTRL) $xVCTRL

set yTG [expr {$yOP1 + 1.4}]
proc tgrow {name cn cp y netL netR ckn ckp} {
  global xTGN xTGP xNET xCK xVSSl xVDDl
  # align both devices' contact strips on y (their centres)
  lassign [lindex [strips $cn] 0] nx0 ny1 ny2; set nx1 [lindex [lindex [strips $cn] 1] 0]
  lassign [lindex [strips $cp] 0] px0 py1 py2; set px1 [lindex [lindex [strips $cp] 1] 0]
  set yn [expr {$y - ($ny1+$ny2)/2.0}]; set yp [expr {$y - ($py1+$py2)/2.0}]
  place $cn x${name}n $xTGN $yn
  place $cp x${name}p $xTGP $yp
  set yL [expr {$y - 0.21}]; set yR [expr {$y + 0.21}]
  foreach {xo yo xs} [list $xTGN $yn $nx0 $xTGP $yp $px0] { Vv1 [expr {$xo+$xs}] $yL }
  foreach {xo yo xs} [list $xTGN $yn $nx1 $xTGP $yp $px1] { Vv1 [expr {$xo+$xs}] $yR }
  lappend ::span($netL) $yL; lappend ::span($netR) $yR
  HW m2 [expr {$xTGN+$nx0}] $xNET($netL) $yL 0.26; Vv2 $xNET($netL) $yL
  HW m2 [expr {$xTGN+$nx1}] $xNET($netR) $yR 0.26; Vv2 $xNET($netR) $yR
  if {$xNET($netL) < $xTGP || $xNET($netR) < $xTGP} { error "tgrow $name: the net lines must lie right of the TG column" }
  # gates to the clock lines
  lassign [lindex [gates $cn] 0] gx gy; set gx [expr {$xTGN+$gx}]; set gy [expr {$yn+$gy}]
  Vv1h $gx $gy; HW m2 $xCK($ckn) $gx $gy 0.26; Vv2 $xCK($ckn) $gy; lappend ::span($ckn) $gy
  lassign [lindex [gates $cp] 0] gx gy; set gx [expr {$xTGP+$gx}]; set gy [expr {$yp+$gy}]
  Vv1h $gx $gy; HW m2 $xCK($ckp) $gx $gy 0.26; Vv2 $xCK($ckp) $gy; lappend ::span($ckp) $gy
  # guard rings: n to the VSS line on the left, p to the VDD line on the right
  lassign [ringleft $cn] rx ry1 ry2; set ry [expr {$yn + ($ry1+$ry2)/2.0}]
  Vmcon [expr {$xTGN+$rx}] $ry; HW m1 $xVSSl [expr {$xTGN+$rx}] $ry 0.23
  set rr [lindex [ext $cp locali] 2]
  Vmcon [expr {$xTGP+$rr-0.085}] $y; HW m1 [expr {$xTGP+$rr-0.085}] $xVDDl $y 0.23
  # the row's height: the p device's n-well
  lassign [ext $cp nwell] b1 b2 b3 b4
  return [list [expr {$yp+$b2}] [expr {$yp+$b4}]]
}
# rows bottom to top; TG1/TG2 (to VCTRL) in the middle, beside the VCTRL line
set rows {
  tg5 cT5N cT5P OUTP OUTN P2B P2
  tg4 cTN  cTP  BN   VCMI P2 P2B
  tg2 cTN  cTP  BN   VCTRL P1 P1B
  tg1 cTN  cTP  BP   VCTRL P1 P1B
  tg3 cTN  cTP  BP   VCMI P2 P2B
}
set ytop $yTG
foreach {nm cn cp nl nr ckn ckp} $rows {
  set cn [set $cn]; set cp [set $cp]
  lassign [ext $cp nwell] b1 b2 b3 b4
  lassign [lindex [strips $cp] 0] px0 py1 py2
  set yc [expr {$ytop + 0.2 + (($py1+$py2)/2.0 - $b2)}]
  lassign [tgrow $nm $cn $cp $yc $nl $nr $ckn $ckp] r1 r2
  if {![info exists nwb]} { set nwb $r1 }
  set ytop [expr {$r2 + 0.6}]
}
# one n-well (VDD) for the whole p column
set nwx1 1e9; set nwx2 -1e9
foreach c [list $cTP $cT5P] { lassign [ext $c nwell] b1 b2 b3 b4
  set nwx1 [expr {min($nwx1, $xTGP + $b1)}]; set nwx2 [expr {max($nwx2, $xTGP + $b3)}] }
R nwell $nwx1 $nwb $nwx2 $r2
set yTGtop $ytop
# the net lines (metal3) and the supply lines of the TG column
# each line only as long as the rows it serves (short VCTRL: its wiring loads the loop's state)
proc top {n} { return [expr {[tcl::mathfunc::max {*}$::span($n)] + 0.6}] }
proc bot {n} { return [expr {[tcl::mathfunc::min {*}$::span($n)] - 0.6}] }
foreach n {VCMI VCTRL} { VW m3 $xNET($n) [bot $n] [top $n] 0.4 }
set yQS [expr {$yCMtop + 1.6}]             ;# BP, BN: metal3 down to here, then metal5 down the quad's gap
foreach n {BP BN} { VW m3 $xNET($n) $yQS [top $n] 0.4 }
foreach n {OUTP OUTN} { VW m3 $xNET($n) [expr {$yQB - 0.85}] [top $n] 0.4 }
foreach k {P1 P1B P2 P2B} { VW m3 $xCK($k) [bot $k] [expr {$yTGtop}] 0.4 }
# the quad's top plates: metal4 taps to the metal5 lines BP (left) and BN (right)
foreach n {BP BN} { Vv3 $xNET($n) $yQS; Vv4 $xNET($n) $yQS; VW m5 $xNET($n) [expr {$yQB - 1.7}] [expr {$yQS + 0.8}] 1.6 }
HW m4 [expr {$xTL - 0.3}] $xBP $yQT 0.6;                 Vv4 $xBP $yQT                    ;# CCMP, top left
HW m4 [expr {$xTR + 0.3}] $xBN $yQT 0.6;                 Vv4 $xBN $yQT                    ;# CCMN, top right
HW m4 [expr {$xTL - 0.3}] $xBN [expr {$yQB + 0.9}] 0.6;  Vv4 $xBN [expr {$yQB + 0.9}]     ;# CCMN, bottom left
HW m4 [expr {$xTR + 0.3}] $xBP [expr {$yQB - 0.9}] 0.6;  Vv4 $xBP [expr {$yQB - 0.9}]     ;# CCMP, bottom right
# the quad's bottom plates: metal3 stubs to the lines OUTP, OUTN; the bottom row crosses on metal2
set xPl [expr {$xQ - $QG/2.0 + 0.1}];  set xPr [expr {$xQ + $QG/2.0 - 0.1}]   ;# just inside the inner plate edges
R m3 $xPl [expr {$yQT - 0.4}] [expr {$xOPl + 0.2}] [expr {$yQT + 0.4}]          ;# CCMP, top left
R m3 $xPr [expr {$yQT - 0.4}] [expr {$xONl - 0.2}] [expr {$yQT + 0.4}]          ;# CCMN, top right
foreach {xp xv xl yv} [list $xPl [expr {$xQ - 1.6}] $xONl [expr {$yQB + 0.5}] $xPr [expr {$xQ + 1.6}] $xOPl [expr {$yQB - 0.5}]] {
  R m3 $xp [expr {$yv - 0.3}] [expr {$xv + ($xv < $xQ ? 0.205 : -0.205)}] [expr {$yv + 0.3}]
  Vv2 $xv $yv; HW m2 $xv $xl $yv 0.3; Vv2 $xl $yv
}
# OUTP/OUTN from the amplifier's n-side buses
HW m2 $xNET(OUTP) $xb1 $yOP1 0.3; Vv2 $xNET(OUTP) $yOP1
HW m2 $xNET(OUTN) $xb1 $yON1 0.3; Vv2 $xNET(OUTN) $yON1
# supplies: VSS (metal1 rail of the amplifier, extended), VDD (metal2 bus of MVP, extended)
VW m1 $xVSSl $yVSS $yTGtop 0.3
HW m1 $xVSSl [expr {$XL + 0.5}] $yVSS 0.4
VW m1 $xVDDl $yTG $yVDD 0.3
set xVDDr [expr {$xMVN + [lindex [ext $cVP nwell] 2]}]
HW m2 $xVDDl $xVDDr $yVDD 0.3
Vv1 $xVDDl $yVDD

# ================================================================ neutralising caps XCNA, XCNB
# Below the amplifier's right end, one each side of the summing-node verticals, mirror images of each other:
# XCNA (AIN/OUTN) left of the AIN vertical, mirrored; XCNB (AIP/OUTP) right of the AIP vertical. Each top plate
# (capm, metal4) joins its vertical through a 0.9 um metal4 stub; the via3 strips (bottom plate) face outwards,
# and each bottom plate rises on metal3 beside its outer edge to its own n-side output bus.
set cCN [mkdev cap_mim_m3_1 w $CN_W l $CN_L nx 1 ny 1]
lassign [ext $cCN metal3] k1 k2 k3 k4
lassign [ext $cCN mimcap] kc1 kc2 kc3 kc4
lassign [lindex [rects $cCN mimcapcontact] 0] kt1 kt2 kt3 kt4
set yCNtop [expr {$yON1 - 0.205 - 1.6}]     ;# capm top: 1.6 um below the output lines' lowest metal3
set yCN [expr {$yCNtop - ($kc4 - $kc2)/2.0}]
set yCNo [expr {$yCN - ($kc2 + $kc4)/2.0}]
set xCNA [expr {$xIN - 0.9 + $kt1}]         ;# mirrored: its contact's right edge 0.9 um left of the AIN vertical
set xCNB [expr {$xIP + 0.9 - $kt1}]         ;# its contact's left edge 0.9 um right of the AIP vertical
placeh $cCN xcna $xCNA $yCNo
place  $cCN xcnb $xCNB $yCNo
HW m4 $xIN [expr {$xCNA - $kt1 - 0.3}] $yCN 1.0
HW m4 [expr {$xCNB + $kt1 + 0.3}] $xIP $yCN 1.0
set yCNbot [expr {$yCNo + $k2}]
set yj [expr {$yCNo + $k4}]                 ;# plate top
foreach {xe dir yb} [list [expr {$xCNA - $k3}] -1 $yON1 [expr {$xCNB + $k3}] 1 $yOP1] {
  set xd [expr {$xe + $dir*0.9}]
  R m3 [expr {$xd - $dir*0.25}] [expr {$yj - 1.2}] [expr {$xe - $dir*0.3}] [expr {$yj - 0.4}]
  VW m3 $xd [expr {$yj - 1.2}] $yb 0.5; Vv2 $xd $yb
  set xdCN($dir) $xd
}
HW m2 $xOP $xdCN(1) $yOP1 0.3               ;# OUTP's n-side bus on to XCNB (OUTN's bus already passes XCNA)

# ================================================================ Cs array (below everything)
set cU  [mkdev cap_mim_m3_1 w $CS_U l $CS_U nx 1 ny 1]
set cUD [mkdev cap_mim_m3_1 w $CS_U l $DUM_L nx 1 ny 1]
lassign [ext $cU metal3] u1 u2 u3 u4
lassign [lindex [rects $cU mimcapcontact] 0] t1 t2 t3 t4
lassign [ext $cUD metal3] d1 d2 d3 d4
lassign [lindex [rects $cUD mimcapcontact] 0] e1 e2 e3 e4
set UG 3.0                                   ;# gap between unit plates: one metal3 and one metal4 tap, ~1 um apart
set UP [expr {$u3 - $u1 + $UG}]
set NU [expr {2*$CS_N}]
# Order A1 B1 A2 B2 B2 A2 B1 A1 (A1 = XCSA1: AIN/TA1, A2 = XCSA2: AIN/TA2, B1 = XCSB1: AIP/TB1, B2 = XCSB2: AIP/TB2).
# Each half is a mirror pair about the row's middle, so all four share one centroid and a linear gradient cancels
# in Cd/Cf and in A/B; the sides alternate (ABAB BABA), so no side owns an end. Every unit is drawn alike (plate
# taps in the same gaps), which gives each side three gaps where its switched plate runs beside the other side's
# summing-node tap (A: gaps 0 2 5, B: 1 4 6). A quadratic gradient is not cancelled (no order of four mirror
# pairs in one row does): A1 takes the ends, B2 the middle. With A1 at the ends the AIN line spans the whole row
# and the AIP line two pitches less (AIN about 1.7 fF more to VSS, extracted; a tail on AIP would add it there too).
set CC {A1 B1 A2 B2 B2 A2 B1 A1}
if {$NU != 8} { error "the common-centroid order is written for 4 units a side, two halves of 2" }
set yLow [expr {min($yCMbot, $yCNbot, $yMVN + [lindex [ext $cVN psubdiff] 1]) - 3.0}]
# lines above the array (under everything else), top to bottom: AIP, AIN (metal5), a VSS shield, TB1, TB2, TA2,
# TA1 (metal3, 1.1 um pitch, all over the array's full width).
# The line order keeps the outputs' plates apart: in the track-and-hold, TA1 and TA2 (both on OUTP) are
# neighbours, as are TB1 and TB2, and the only A-B neighbours are TA2 and TB2 (the DAC's plates in the residue
# mode). It is symmetric A <-> B end for end: the VSS shield above TB1 stands for the dummy row's plates below TA1,
# 1.35 um from either (the plates' rule: capm 1.34 um from other metal3), and it keeps the AIN line off TB1.
set yIP5 [expr {$yLow - 1.0}]
set yIN5 [expr {$yIP5 - 8.0}]                                  ;# AIN, AIP lines 6.4 um apart: low coupling
set yTS  [expr {$yIN5 - 2.0}]                                  ;# VSS shield
set yT(TB1) [expr {$yTS - 1.85}]
set yT(TB2) [expr {$yT(TB1) - 1.1}]
set yT(TA2) [expr {$yT(TB2) - 1.1}]
set yT(TA1) [expr {$yT(TA2) - 1.1}]
set yJog [expr {$yT(TA1) - 0.8}]                               ;# each bottom-plate tap goes from metal3 to metal2 here
set yDT [expr {$yT(TA1) - 1.6 - $d4}]                          ;# top dummy row origin (its plates 1.35 um under TA1)
set yU  [expr {$yDT + $d2 - $DGAP - $u4}]                        ;# active row origin
set yDB [expr {$yU + $u2 - $DGAP - $d4}]                         ;# bottom dummy row origin
set xU0 [expr {($xIN + $xIP)/2.0 - 4*$UP}]   ;# the summing-node verticals land on unit 4's middle, clear of the taps
set xDV [expr {([lindex [ext $cU mimcap] 2] + [lindex [ext $cU via3] 0]) / 2.0}]   ;# a dummy's via2: clear of capm and via3
proc ux {i} { return [expr {$::xU0 + $i*$::UP}] }
# dummies: top plate joined to the bottom plate's metal4 strip, metal3 plate to the VSS metal2 lines
proc dummy {cell name x y e3 d3} {
  place $cell $name $x $y
  R m4 [expr {$x + $e3 - 0.1}] [expr {$y - 0.4}] [expr {$x + $d3 - 0.1}] [expr {$y + 0.4}]
}
for {set i -1} {$i <= $NU} {incr i} {
  dummy $cUD xcsd_t$i [ux $i] $yDT $e3 $d3
  dummy $cUD xcsd_b$i [ux $i] $yDB $e3 $d3
  Vv2 [expr {[ux $i] + $xDV}] $yDT
  Vv2 [expr {[ux $i] + $xDV}] $yDB
}
foreach i [list -1 $NU] {
  dummy $cU xcsd_e$i [ux $i] $yU $t3 $u3
  Vv2 [expr {[ux $i] + $xDV}] $yU
}
set xAL [expr {[ux -1] + $xDV}]
set xAR [expr {[ux $NU] + $xDV}]
HW m2 $xAL $xAR $yDT 0.4
HW m2 $xAL $xAR $yDB 0.4
VW m2 $xAL $yDB $yDT 0.4
VW m2 $xAR $yDB $yTS 0.4                       ;# the right one on up to the shield
set xLa [expr {[ux 0] + $u1 - 1.5}]
set xLb [expr {[ux [expr {$NU-1}]] + $u3 + 1.5}]
foreach n {TA1 TA2 TB2 TB1} { HW m3 $xLa $xLb $yT($n) 0.5 }
HW m3 $xAL $xAR $yTS 0.5; Vv2 $xAL $yTS; Vv2 $xAR $yTS
# the summing-node lines span only their own taps and the vertical from the amplifier
set xa {}; set xb {}
for {set i 0} {$i < $NU} {incr i} { set xt [expr {[ux $i] + $u1 - 1.0}]; if {[string index [lindex $CC $i] 0] == "A"} { lappend xa $xt } else { lappend xb $xt } }
lappend xa $xIN; lappend xb $xIP
HW m5 [expr {[tcl::mathfunc::min {*}$xa] - 0.8}] [expr {[tcl::mathfunc::max {*}$xa] + 0.8}] $yIN5 1.6
HW m5 [expr {[tcl::mathfunc::min {*}$xb] - 0.8}] [expr {[tcl::mathfunc::max {*}$xb] + 0.8}] $yIP5 1.6
for {set i 0} {$i < $NU} {incr i} {
  set t [lindex $CC $i]; set x [ux $i]
  place $cU xcs_$i $x $yU
  # bottom plate (metal3) out of its right side, up the gap; every unit alike: to metal2 under the lowest line,
  # then metal2 up to the highest (so that each tap crosses the other three lines once), via2 on its own line
  set xm3 [expr {$x + $u3 + 0.9}]
  R m3 [expr {$x + $u3 - 0.2}] [expr {$yU + $u4 - 1.5}] [expr {$xm3 + 0.25}] [expr {$yU + $u4 - 0.7}]
  VW m3 $xm3 [expr {$yU + $u4 - 1.5}] $yJog 0.5
  Vv2 $xm3 $yJog; VW m2 $xm3 $yJog $yT(TB1) 0.4; Vv2 $xm3 $yT(T$t)
  # top plate (metal4) out of its left side, up the gap to its summing-node line
  set xm4 [expr {$x + $u1 - 1.0}]
  R m4 [expr {$xm4 - 0.25}] [expr {$yU + $u4 - 1.5}] [expr {$x + $t1 + 0.5}] [expr {$yU + $u4 - 0.7}]
  set y5 [expr {[string index $t 0] == "A" ? $yIN5 : $yIP5}]
  VW m4 $xm4 [expr {$yU + $u4 - 1.5}] $y5 0.5; Vv4 $xm4 $y5
}
# the summing nodes up to the amplifier's gate channel (metal4 verticals at the right)
VW m4 $xIN $yIN5 $yAIN 0.5; Vv4 $xIN $yIN5; V23 $xIN $yAIN
VW m4 $xIP $yIP5 $yAIP 0.5; Vv4 $xIP $yIP5; V23 $xIP $yAIP
# the dummies' VSS: the array's left metal2 line up to the VSS rail
VW m2 $xAL $yDT $yVSS 0.4
HW m1 $xAL $xVSSl $yVSS 0.4
Vv1 $xAL $yVSS

# ================================================================ ports and labelled inner nets
plabel VDD  m2 $xVDDl $yVDD
plabel VSS  m1 [expr {$XL + 0.5}] $yVSS
plabel AIP  m2 [expr {$xb2 - 0.2}] $yAIP
plabel AIN  m2 [expr {$xb2 - 0.2}] $yAIN
foreach n {TA1 TA2 TB1 TB2} { plabel $n m3 $xLa $yT($n) }
plabel OUTP m3 $xOP [expr {($yOP1+$yOP2)/2.0}]
plabel OUTN m3 $xON [expr {($yON1+$yON2)/2.0}]
plabel VCMI m3 $xNET(VCMI) [expr {[top VCMI] - 0.3}]
plabel VCTRL m3 $xNET(VCTRL) [expr {[top VCTRL] - 0.3}]
plabel VCTRLG m3 $xVG [expr {($yVGn+$yVGp)/2.0}]
plabel VP   m2 $xb2 $yVP
plabel VN   m2 $xb2 $yVN
foreach k {P1 P1B P2 P2B} { plabel $k m3 $xCK($k) [expr {$yTGtop - 0.3}] }


select top cell
writeall force
gds write guash_core.gds
puts "guash_core: [box values] (internal units, 5 nm)"
quit -noprompt
