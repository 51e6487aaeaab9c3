load vbr_start -silent

proc r {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
  box values [r $x1]um [r $y1]um [r $x2]um [r $y2]um
  paint $layer
}
# via1, metal 0.03 longer along y
proc v1 {x y} {
  rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
  rect m2 [expr {$x-0.19}] [expr {$y-0.25}] [expr {$x+0.19}] [expr {$y+0.25}]
  rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
  rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc abut {name} {
  return [lmap v [instance list abutment $name] {expr {$v * 0.005}}]
}

# columns: {pfets} {nfets}; a device: name w l d g s [nf]
set cols {
  {{XS1 0.84 0.5 s1p en vdd}}      {{XS4 0.42 0.5 s1n en vss}}
  {{XS2 0.84 0.5 e1 en s1p}}       {{XS3 0.42 0.5 e1 en s1n}}
  {{XS5 0.42 0.5 s1p e1 vss}}      {{XS6 0.42 0.5 s1n e1 vdd}}
  {{XB2P 1.68 0.5 pdb e1 vdd}}     {{XB2N 0.84 0.5 pdb e1 vss}}
  {{XB3P 1.68 0.5 pd pdb vdd}}     {{XB3N 0.84 0.5 pd pdb vss}}
  {{XG1P 0.84 0.5 g1 pd vdd}}      {{XG1N 0.42 0.5 kgb pd vss}}
  {{XG2P 0.84 0.5 kgb crs g1}}     {{XG2N 0.42 0.5 kgb crs vss}}
  {{XG3P 0.84 0.5 kg kgb vdd}}     {{XG3N 0.42 0.5 kg kgb vss}}
  {{XMR 2 1 re vo vdd 2} {XRBS 0.84 0.5 rb0 kg vdd}}
                                   {{XBR 0.42 1 boost kg vss} {XBD 2 2 boost boost vss}
                                    {XRSD 4 2 rsd rsd vss 16} {XRS 2 0.5 boost re rsd}
                                    {XIR 0.42 2 re boost vss} {XRE 0.42 1 re pd vss}}
  {{XIPU 0.84 0.5 kr kg vdd} XCK}  {{XKR 0.42 1 kick kg vss} {XKS 2 1 kick nd vss 4}
                                    {XKD 2 2 kick kick vss} {XINJ 1 2 vg kick vss}
                                    {XFL 2 1 isense kick vss 5} {XRG 1.5 2 isense nd vss}
                                    {XSR 0.42 1 isense pd vss}}
  {{XT1 0.42 1 t1p isense vdd}}    {{XT4 0.42 1 t1n isense vss}}
  {{XT2 0.42 1 n1 isense t1p}}     {{XT3 0.42 1 n1 isense t1n}}
  {{XT5 0.42 1 t1p n1 vss}}        {{XT6 0.42 1 t1n n1 vdd}}
  {{XR1P 0.84 0.5 run n1 vdd}}     {{XR1N 0.42 0.5 run n1 vss}}
  {{XR2P 1.68 0.5 nrun run vdd}}   {{XR2N 0.42 0.5 nrun run r2n}}
  {}                               {{XR2M 0.42 0.5 r2n run vss}}
  {{XR3P 0.84 0.5 pk1 run vdd}}    {{XR3N 0.84 0.5 park run vss}}
  {{XA1P 0.84 0.5 a1 pd vdd}}      {{XA1N 0.42 0.5 ran pd vss}}
  {{XA2P 0.84 0.5 ran ranb a1}}    {{XA2N 0.42 0.5 ran ranb vss}}
  {{XA3P 0.84 0.5 a3 run vdd}}     {{XA3N 0.42 0.5 ranb run vss}}
  {{XA4P 0.84 0.5 ranb ran a3}}    {{XA4N 0.42 0.5 ranb ran vss}}
  {{XH1P 0.84 0.5 h1 pd vdd}}      {{XH1N 0.42 0.5 cvs pd vss}}
  {{XH2P 0.84 0.5 cvs ran h1}}     {{XH2N 0.42 0.5 cvs ran vss}}
  {{XB4P 0.42 2 e4 pd vdd}}        {{XB4N 0.42 2 e4 pd vss}}
  {{XB5P 1.68 0.5 xk e4 vdd}}      {{XB5N 0.84 0.5 xk e4 vss}}
  {{XCP 0.42 1 cv cvs vdd}}        {{XCS 0.84 0.5 cv cvs vg}}
}
# channel tracks, top to bottom (nets on one track never overlap); a pfet's stub must
# end above an nfet's stub in the same place: kick over nd, s1p over s1n, vss over vdd
# a1 over ran and a3 over ranb; kr and pk1 rise from the resistors over the rows; vg between vss and vdd, no switching net beside it; isense
# and kick beside short nets only
set tracks {{kr pk1 rb0} {vo e4 cv} {a1 a3 h1} {kg s1p run g1 t1p} park {nrun xk} pdb {rsd ran} pd
  {kgb t1n ranb} {s1n re} {kick crs} {boost e1} vss vg vdd {nd r2n cvs} {en n1} isense}
set ports {vdd vss en vg nd vo isense pd pdb nrun park kick boost crs}
set lvt {XMR}
# kick, boost and isense pinned at their own devices: short tracks, less load
set inner {kick boost isense}
set pitch 0.6
set gap 0.6
set xl -2.6
set i 0
foreach t $tracks {
  foreach n $t { set ty($n) [expr {-$i * $pitch}] }
  incr i
}
set yp 1.0
set yn [expr {-($i - 1) * $pitch - 1.0}]
set ckw 5.9

proc devw {w l nf} { return [expr {$nf * ($l + 0.29) + 1.14}] }
proc grpw {grp} {
  global gap ckw
  set t 0
  foreach d $grp {
    if {$d eq "XCK"} { set t [expr {$t + $ckw + 2.5}]; continue }
    lassign $d name w l dn g s nf
    if {$nf eq ""} { set nf 1 }
    set t [expr {$t + [devw $w $l $nf] + $gap}]
  }
  return [expr {$t > 0 ? $t - $gap : 0}]
}

# place a device with its abutment box's left at x, against the channel; draw its pins
set stubs {}
set rings {}
proc place {kind d x} {
  global stubs rings yp yn lvt
  lassign $d name w l dn g s nf
  if {$nf eq ""} { set nf 1 }
  box values ${x}um 0um ${x}um 0um
  if {$kind eq "pfet"} {
    set type pfet_01v8[expr {$name in $lvt ? "_lvt" : ""}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf viagt 100
    set sup vdd; set up 1
  } else {
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf viagb 100
    set sup vss; set up 0
  }
  lassign [abut $name] x1 y1 x2 y2
  select cell $name
  if {$up} { move n [r [expr {$yp - $y1}]]um } else { move s [r [expr {$y2 - $yn}]]um }
  select clear
  lassign [abut $name] x1 y1 x2 y2
  set cx [expr {($x1 + $x2) / 2}]
  set cy [expr {($y1 + $y2) / 2}]
  if {$up} { set yfar $y2; set ynear $y1; set sg -1 } else { set yfar $y1; set ynear $y2; set sg 1 }
  lappend rings $kind $cx $yfar
  # diffusion contacts: even stripes source, odd drain (one finger: drain, source)
  set p [expr {$l + 0.29}]
  for {set k 0} {$k <= $nf} {incr k} {
    set sx [expr {$cx + ($k - $nf / 2.0) * $p}]
    if {$nf == 1} { set net [expr {$k == 0 ? $dn : $s}] } else { set net [expr {$k % 2 ? $dn : $s}] }
    # the outer stripes' vias sit 0.03 outward, clear of the gate's stub
    if {$k == 0} { set sx [expr {$sx - 0.03}] } elseif {$k == $nf} { set sx [expr {$sx + 0.03}] }
    v1 $sx $cy
    if {$net eq $sup} {
      rect m1 [expr {$sx-0.16}] [expr {$yfar-0.13}] [expr {$sx+0.16}] [expr {$yfar+0.13}]
      rect m2 [expr {$sx-0.13}] [expr {min($cy,$yfar)-0.16}] [expr {$sx+0.13}] [expr {max($cy,$yfar)+0.16}]
      rect via1 [expr {$sx-0.13}] [expr {$yfar-0.13}] [expr {$sx+0.13}] [expr {$yfar+0.13}]
    } else {
      lappend stubs $net $sx $cy $up
    }
  }
  # gate: the fingers' near contacts joined, then metal1 out of the ring to a via
  set gx [expr {$cx - ($nf / 2.0 - 0.5) * $p}]
  if {$nf > 1} {
    set yb [expr {$cy + $sg * ($w / 2 + 0.275)}]
    rect m1 [expr {$gx-0.1}] [expr {$yb-0.115}] [expr {$cx + ($nf / 2.0 - 0.5) * $p + 0.1}] [expr {$yb+0.115}]
  }
  set yg [expr {$ynear + $sg * 0.45}]
  rect m1 [expr {$gx-0.07}] [expr {min($cy,$yg)}] [expr {$gx+0.07}] [expr {max($cy,$yg)}]
  v1 $gx $yg
  lappend stubs $g $gx $yg $up
  return [list $x1 $y1 $x2 $y2]
}

set x 0.0
foreach {pg ng} $cols {
  set cw [expr {max([grpw $pg], [grpw $ng])}]
  set colx([lindex [lindex $ng 0] 0]) [list $x [expr {$x + $cw}]]
  foreach kind {pfet nfet} grp [list $pg $ng] {
    set xx [expr {$x + ($cw - [grpw $grp]) / 2}]
    foreach d $grp {
      if {$d eq "XCK"} {
        set xck [expr {$xx + 2.5}]
        set xx [expr {$xx + $ckw + 2.5 + $gap}]
        continue
      }
      lassign [place $kind $d $xx] x1 y1 x2 y2
      set xx [expr {$x2 + $gap}]
      if {$kind eq "pfet"} { lappend pbox $x1 $y1 $x2 $y2 }
    }
  }
  set x [expr {$x + $cw + $gap}]
}
set xend [expr {$x - $gap}]

# XCK, bottom plate e4 (metal3 tab down), top plate kick (metal4 out to the left)
box values [r $xck]um [r $yp]um [r $xck]um [r $yp]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCK w 4 l 4
lassign [abut XCK] ckx1 cky1 ckx2 cky2

# the pfet row's n-well, one piece each side of XCK
set ptop -1e9
foreach {x1 y1 x2 y2} $pbox {
  set ptop [expr {max($ptop,$y2)}]
  set g [expr {$x2 < $ckx1}]
  set wl($g) [expr {[info exists wl($g)] ? min($wl($g),$x1) : $x1}]
  set wr($g) [expr {[info exists wr($g)] ? max($wr($g),$x2) : $x2}]
}
foreach g {0 1} { rect nwell [expr {$wl($g)-0.3}] [expr {$yp-0.3}] [expr {$wr($g)+0.3}] [expr {$ptop+0.3}] }

# rails: vdd over the pfets (broken at XCK), vss under the nfets; ring ties
set nbot 1e9
foreach {kind cx yy} $rings { if {$kind eq "nfet"} { set nbot [expr {min($nbot,$yy)}] } }
set yvdd [expr {$ptop + 0.8}]
set yvss [expr {$nbot - 0.8}]
rect m1 $xl [expr {$yvdd-0.3}] [expr {$ckx1-1.0}] [expr {$yvdd+0.3}]
rect m1 [expr {$ckx2+2.5}] [expr {$yvdd-0.3}] [expr {$xend+1.0}] [expr {$yvdd+0.3}]
rect m1 $xl [expr {$yvss-0.3}] [expr {$xend+1.0}] [expr {$yvss+0.3}]
foreach {kind cx yy} $rings {
  if {$kind eq "pfet"} {
    rect m1 [expr {$cx-0.07}] [expr {$yy-0.1}] [expr {$cx+0.07}] $yvdd
  } else {
    rect m1 [expr {$cx-0.07}] $yvss [expr {$cx+0.07}] [expr {$yy+0.1}]
  }
}
# straps on metal2: rails to the vdd and vss tracks at both ends
foreach {xs net y} [list [expr {$xl+0.5}] vdd $yvdd [expr {$xl+1.3}] vss $yvss \
                         [expr {$xend+0.5}] vdd $yvdd] {
  v1 $xs $y
  v1 $xs $ty($net)
  rect m2 [expr {$xs-0.13}] [expr {min($y,$ty($net))}] [expr {$xs+0.13}] [expr {max($y,$ty($net))}]
  set xe($net,$xs) $xs
}

# e4 and kick up to XCK on metal2
set xs [expr {$ckx1 + 1.0}]
set ys [expr {$cky1 - 0.45}]
lappend stubs e4 $xs $ys 1
v2 $xs $ys
rect m3 [expr {$xs-0.25}] $ys [expr {$xs+0.25}] [expr {$cky1+0.1}]
set xs [expr {$ckx1 - 2.0}]
set ys [expr {$cky1 + 2.2}]
lappend stubs kick $xs $ys 1
v2 $xs $ys
v3 $xs $ys
rect m4 [expr {$xs-0.25}] [expr {$ys-0.5}] [expr {$ckx1+2.0}] [expr {$ys+0.5}]

# XCV right of the rows: bottom plate xk (metal3 tab), top plate cv (metal4)
set xm [expr {$xend + 3.5}]
box values [r $xm]um [r [expr {$yvss-0.3}]]um [r $xm]um [r [expr {$yvss-0.3}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCV w 22 l 22
lassign [abut XCV] cvx1 cvy1 cvx2 cvy2
set xs [expr {$cvx1 - 0.9}]
v1 $xs $ty(xk)
v2 $xs $ty(xk)
rect m3 [expr {$xs-0.25}] [expr {$ty(xk)-0.25}] [expr {$cvx1+0.1}] [expr {$ty(xk)+0.25}]
set xe(xk) $xs
set xs [expr {$cvx1 - 2.0}]
v1 $xs $ty(cv)
v2 $xs $ty(cv)
v3 $xs $ty(cv)
rect m4 [expr {$xs-0.25}] [expr {$ty(cv)-0.5}] [expr {$cvx1+2.0}] [expr {$ty(cv)+0.5}]
set xe(cv) $xs

# resistors over the vdd rail, no guard ring (the body is the substrate): the kick
# resistor's twenty segments over the kick column, its ends down past XIPU on metal2; the
# boost resistor's over the boost column;
# park's two over XR2M's empty pfet place, XCPK beside them
proc rx {x0 k} { return [expr {$x0 + 0.175 + 0.83 * $k}] }
proc resrow {name nx x0 y0} {
  box values [r $x0]um [r $y0]um [r $x0]um [r $y0]um
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l 50 nx $nx guard 0
  lassign [abut $name] a1 b1 a2 b2
  return [list $a1 $b1 $a2 $b2]
}
proc reslink {x0 yb0 a b top} {
  if {$top} { set y1 [expr {$yb0 + 52.4}] } else { set y1 [expr {$yb0 + 1.3}] }
  rect m1 [expr {[rx $x0 $a] - 0.125}] $y1 [expr {[rx $x0 $b] + 0.125}] [expr {$y1 + 0.5}]
}
# a series chain: segments linked top and bottom in turn, its two ends down onto their tracks
proc reschain {name nx x0 y0 na nb} {
  global stubs
  lassign [resrow $name $nx $x0 $y0] a1 b1 a2 b2
  for {set k 0} {$k < $nx - 1} {incr k} { reslink $a1 $b1 $k [expr {$k + 1}] [expr {$k % 2 == 0}] }
  foreach {net k} [list $na 0 $nb [expr {$nx - 1}]] {
    set xs [rx $a1 $k]
    set ys [expr {$b1 + 1.0}]
    v1 $xs $ys
    lappend stubs $net $xs $ys 1
  }
  return [list $a1 $b1 $a2 $b2]
}
set yr [expr {max($yvdd, $cky2) + 1.5}]
# kr's end 1 um left of XIPU, kick's end right of XCK
reschain XRK 20 [expr {$ckx1 - 5.03 - 1.0 - 0.175}] $yr kr kick
# the boost resistor's twenty over the left of the boost column, clear of XRBS and XMR
lassign $colx(XBR) bx1 bx2
reschain XRB 20 [expr {$bx1 + 1.0}] $yr rb0 boost
lassign $colx(XR2M) px1 px2
set pc [expr {($px1 + $px2) / 2}]
lassign [reschain XRP 2 [expr {$pc - 0.175 - 0.415}] $yr pk1 park] pa1 pb1 pa2 pb2
# XCPK: top plate park (metal4 from a via stack on park's pad), bottom plate vdd
set xm [expr {$pa2 + 3.0}]
box values [r $xm]um [r $yr]um [r $xm]um [r $yr]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCPK w 13 l 13
lassign [abut XCPK] cpx1 cpy1 cpx2 cpy2
set xs [rx $pa1 1]
set ys [expr {$yr - 1.0}]
v2 $xs $ys
v3 $xs $ys
rect m4 [expr {$xs-0.25}] [expr {$ys-0.5}] [expr {$cpx1+2.0}] [expr {$ys+0.5}]
rect m4 [expr {$cpx1+1.0}] [expr {$ys-0.5}] [expr {$cpx1+2.0}] [expr {$cpy1+2.0}]
set xs [expr {($cpx1 + $cpx2) / 2}]
v1 $xs $yvdd
v2 $xs $yvdd
rect m3 [expr {$xs-0.25}] $yvdd [expr {$xs+0.25}] [expr {$cpy1+0.1}]

# stubs onto the tracks, then the tracks from end to end
foreach {net x y up} $stubs {
  lappend sx($net) $x
  set yt $ty($net)
  rect m2 [expr {$x-0.13}] [expr {min($y,$yt)-0.16}] [expr {$x+0.13}] [expr {max($y,$yt)+0.16}]
  v1 $x $yt
}
foreach k [array names xe] { lappend sx([lindex [split $k ,] 0]) $xe($k) }
foreach p $ports { if {$p ni $inner} { lappend sx($p) [expr {$xl + 0.13}] } }
foreach net [array names sx] {
  set x1 [expr {[tcl::mathfunc::min {*}$sx($net)] - 0.13}]
  set x2 [expr {[tcl::mathfunc::max {*}$sx($net)] + 0.13}]
  set span($net) [list $x1 $x2]
  rect m1 $x1 [expr {$ty($net)-0.16}] $x2 [expr {$ty($net)+0.16}]
}

# checks: nets sharing a track, and pfet and nfet stubs that would meet
set bad {}
foreach t $tracks {
  foreach a $t { foreach b $t {
    if {$a < $b} {
      lassign $span($a) a1 a2; lassign $span($b) b1 b2
      if {$a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} { lappend bad "track $a/$b" }
    }
  } }
}
foreach {na xa ya ua} $stubs {
  if {!$ua} continue
  foreach {nb xb yb ub} $stubs {
    if {$ub} continue
    if {$na eq $nb} {
      # one net from both rows, close: bridge the two stubs at their track
      if {abs($xa - $xb) < 0.4} {
        rect m2 [expr {min($xa,$xb)-0.13}] [expr {$ty($na)-0.16}] [expr {max($xa,$xb)+0.13}] [expr {$ty($na)+0.16}]
      }
      continue
    }
    if {abs($xa - $xb) < 0.4 && $ty($na) < $ty($nb) + 0.5} { lappend bad "stub $na/$nb at $xa" }
  }
}
if {[llength $bad]} { error "vbr_start: $bad" }

# ports, in the order of the .subckt: supplies on their rails, the rest on their tracks
set i 1
foreach p $ports {
  if {$p eq "vdd"} { set y $yvdd } elseif {$p eq "vss"} { set y $yvss } else { set y $ty($p) }
  set x [expr {$p in $inner ? [lindex $span($p) 0] + 0.13 : $xl + 0.1}]
  box values [r $x]um [r $y]um [r $x]um [r $y]um
  label $p c metal1
  port make $i
  incr i
}
select top cell
puts "vbr_start: [lmap v [box values] {expr {$v * 0.005}}]"
gds write build/layout/vbr_start.gds
quit -noprompt
