# bf_pre: folded FRC preamplifier, one slice strip (30 um pitch)

# sizes of the schematic: W (total, um), L, nf; drawn with exactly this nf
# (finger W = W/nf: the models bin by finger width)
array set SZ {
  M7   {27.36 1.9 8}
  M3   {80   0.15 16}
  M1   {220  4    20}
  M5   {16   0.2  8}
  MF5  {4    1.2  2}
  MS5  {16   1    4}
  MS5N {1    2    1}
  MCT  {16   4    2}
  MC1A {4    0.35 4}
  MSD  {1    1    1}
  MD1  {2    1.6  1}
}
# res_high_po_0p35 lengths; RB1/RB2 drawn as a 7-segment snake; R5 0: none (SF5 = G5)
array set RL {R5 1.5 RB1 34}
# cap_mim_m3_1 W, L (CA6, CF6 as CA5, CF5); CF5 {}: none
array set CM {CA5 {4 4} CF5 {4 4}}

# slice contract
set H 30.0
set MIR 0

# tracks, lower half (upper half is the mirror about y = 15)
set T_VSS 2.8
set T_VDD 4.0
set T_VBN 4.75
set T_A   12.0
set T_X   13.6
set T_G   9.5
set T_OUT 13.0
set T_IN  14.79 ;# INN, INP at 30 - T_IN

proc g {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc R {lay x1 y1 x2 y2 {op paint}} {
  global MIR H
  if {$MIR} {set a [expr {$H-$y2}]; set y2 [expr {$H-$y1}]; set y1 $a}
  if {$x2 < $x1} {set t $x1; set x1 $x2; set x2 $t}
  if {$y2 < $y1} {set t $y1; set y1 $y2; set y2 $t}
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  $op $lay
}
proc v1 {x y} {
  R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  R metal1 [expr {$x-0.13}] [expr {$y-0.165}] [expr {$x+0.13}] [expr {$y+0.165}]
  R metal2 [expr {$x-0.165}] [expr {$y-0.13}] [expr {$x+0.165}] [expr {$y+0.13}]
}
proc v1j {x y} {
  R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  R metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  R metal2 [expr {$x-0.165}] [expr {$y-0.13}] [expr {$x+0.165}] [expr {$y+0.13}]
}
proc v2 {x y} {
  R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  R metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
}
proc m2h {y x1 x2 {w 0.3}} {R metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc m1v {x y1 y2} {R metal1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2}
proc bus {x} {
  global H
  set m $::MIR; set ::MIR 0
  R metal3 [expr {$x-0.4}] 0 [expr {$x+0.4}] $H
  set ::MIR $m
}

# one row of fingers; seg = {strips gates ?gap?} (gap: extra space before it), gate = {net side tl tr};
# strips of the nets in short {net y ...} are contacted only near y, where their via lands
proc row {id t x0 y0 L W segs {short {}}} {
  global SX SN NS BR RY SS
  if {$t eq "n"} {set dif ndiff; set dc ndc} else {set dif pdiff; set dc pdc}
  set RY($id) [list $y0 [expr {$y0+$W}]]
  set BR($id) {}
  set y1 [expr {$y0+$W}]
  set k 0; set x $x0; set gl {}
  foreach seg $segs {
    lassign $seg strips gates gap
    if {$gap ne ""} {set x [expr {$x+$gap}]}
    set c [expr {$x+0.145}]
    set cs {}
    set n [llength $gates]
    for {set i 0} {$i <= $n} {incr i} {
      set SS($id,$k) [dict exists $short [lindex $strips $i]]
      lappend cs [list $c [expr {$SS($id,$k) ? [dict get $short [lindex $strips $i]] : ""}]]
      set SX($id,$k) $c; set SN($id,$k) [lindex $strips $i]; incr k
      if {$i < $n} {
        set a [expr {$c+0.14}]
        lappend gl [concat $a [expr {$a+$L}] [lindex $gates $i]]
        set c [expr {$a+$L+0.14}]
      }
    }
    set xe [expr {$c+0.145}]
    R $dif $x $y0 $xe $y1
    foreach cc $cs {
      lassign $cc c yc
      if {$yc ne ""} {
        set a [expr {max($y0+0.06, $yc-0.5)}]; set b [expr {min($y1-0.06, $yc+0.5)}]
        R $dc [expr {$c-0.085}] $a [expr {$c+0.085}] $b
        R locali [expr {$c-0.085}] [expr {$a-0.08}] [expr {$c+0.085}] [expr {$b+0.08}]
        continue
      }
      R $dc [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y1-0.06}]
      R locali [expr {$c-0.085}] [expr {$y0-0.02}] [expr {$c+0.085}] [expr {$y1+0.02}]
      R mcon [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y1-0.06}]
      R metal1 [expr {$c-0.115}] $y0 [expr {$c+0.115}] $y1
    }
    set x [expr {$xe+0.27}]
  }
  set NS($id) $k
  foreach gd $gl {
    lassign $gd a b net side
    if {$side eq "hi"} {R poly $a [expr {$y0-0.13}] $b [expr {$y1+0.53}]} \
    else {R poly $a [expr {$y0-0.53}] $b [expr {$y1+0.13}]}
  }
  # bars: consecutive gates with one net, side and trim
  set grp {}
  foreach gd [concat $gl [list {0 0 END}]] {
    lassign $gd a b net side tl tr
    set key [list $net $side $tl $tr]
    if {[llength $grp] && $key eq [lindex $grp 2]} {lset grp 1 $b; continue}
    if {[llength $grp]} {
      lassign $grp ga gb gk
      lassign $gk gn gs gtl gtr
      if {$gtl eq ""} {set gtl 0.05}
      if {$gtr eq ""} {set gtr 0.05}
      if {$gb-$ga < 0.27} {set m [expr {($ga+$gb)/2}]; set ga [expr {$m-0.135}]; set gb [expr {$m+0.135}]}
      if {$gs eq "hi"} {set b1 [expr {$y1+0.2}]} else {set b1 [expr {$y0-0.53}]}
      set b2 [expr {$b1+0.33}]
      R poly $ga $b1 $gb $b2
      set p1 [expr {$ga+$gtl}]; set p2 [expr {$gb-$gtr}]
      R pc $p1 [expr {$b1+0.08}] $p2 [expr {$b2-0.08}]
      R locali [expr {$p1-0.08}] [expr {$b1+0.08}] [expr {$p2+0.08}] [expr {$b2-0.08}]
      R mcon $p1 [expr {$b1+0.08}] $p2 [expr {$b2-0.08}]
      R metal1 [expr {$p1-0.06}] [expr {$b1+0.05}] [expr {$p2+0.06}] [expr {$b2-0.05}]
      lappend BR($id) [list $p1 $p2 [expr {($b1+$b2)/2}] $gn $gs]
    }
    set grp [list $a $b $key]
  }
  return $x
}

# strip k of row id: met1 out to y (and a via there)
proc sext {id k y} {
  global SX RY
  lassign $RY($id) y0 y1
  set c $SX($id,$k)
  if {$y < $y0} {R metal1 [expr {$c-0.115}] [expr {$y-0.165}] [expr {$c+0.115}] $y0}
  if {$y > $y1} {R metal1 [expr {$c-0.115}] $y1 [expr {$c+0.115}] [expr {$y+0.165}]}
  return $c
}
proc sv {id k y} {
  if {$::SS($id,$k)} {mc $::SX($id,$k) $y}
  v1 [sext $id $k $y] $y; return $::SX($id,$k)
}
# every strip of a net: via at y; returns {xmin xmax}
proc conn {id net y {via 1} {tap 0}} {
  global NS SN SX
  set xs {}
  for {set k 0} {$k < $NS($id)} {incr k} {
    if {$SN($id,$k) ne $net} continue
    if {$via} {lappend xs [sv $id $k $y]} else {lappend xs [sext $id $k $y]}
    if {$tap} {mc [lindex $xs end] $y}
  }
  return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
# bar i of row id tied in met1 to strip k
proc tie {id i k} {
  global BR SX
  lassign [lindex $BR($id) $i] p1 p2 ym
  set c $SX($id,$k)
  sext $id $k $ym
  set a [expr {min($c-0.115,$p1-0.06)}]; set b [expr {max($c+0.115,$p2+0.06)}]
  R metal1 $a [expr {$ym-0.115}] $b [expr {$ym+0.115}]
}
# bar i of row id: met1 jog at x (default centre) to y, via there
proc jog {id i y {x ""}} {
  global BR
  lassign [lindex $BR($id) $i] p1 p2 ym
  if {$x eq ""} {set x [expr {($p1+$p2)/2}]}
  if {$y > $ym} {m1v $x [expr {$ym-0.115}] [expr {$y+0.13}]} else {m1v $x [expr {$y-0.13}] [expr {$ym+0.115}]}
  v1j $x $y
  return $x
}
proc barx {id i} {lassign [lindex $::BR($id) $i] p1 p2; return [expr {($p1+$p2)/2}]}

# a tap strip (ptap in substrate, ntap in nwell) along x at y, li only
proc tapx {t x1 x2 y} {
  if {$t eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
  R $d $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
  R $c [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
  R locali [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
}
proc mc {x y} {R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]}
# vertical tap strip (0.29 wide) with met1
proc tapy {t x y1 y2} {
  if {$t eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
  R $d $x $y1 [expr {$x+0.29}] $y2
  R $c [expr {$x+0.06}] [expr {$y1+0.12}] [expr {$x+0.23}] [expr {$y2-0.12}]
  R locali [expr {$x+0.06}] [expr {$y1+0.04}] [expr {$x+0.23}] [expr {$y2-0.04}]
  R mcon [expr {$x+0.06}] [expr {$y1+0.12}] [expr {$x+0.23}] [expr {$y2-0.12}]
  R metal1 [expr {$x+0.03}] [expr {$y1+0.06}] [expr {$x+0.26}] [expr {$y2-0.06}]
  return [expr {$x+0.145}]
}

# res_high_po_0p35, lower-left at (x, y): l, or a snake of nx segments of length l
set RN 0
proc res {l x y {nx 1}} {
  global RN MIR H
  set cell bf_pre_r[incr RN]
  load $cell
  set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
  dict set p l $l
  dict set p guard 0
  if {$nx > 1} {dict set p nx $nx; dict set p snake 1}
  sky130::sky130_fd_pr__res_high_po_0p35_draw $p
  load bf_pre
  set hh [expr {$nx > 1 ? $l : $l-0.16+4.32}]
  set yy [expr {$MIR ? $H-$y-$hh : $y}]
  box [g $x]um [g $yy]um [g $x]um [g $yy]um
  flatten -doinplace [getcell $cell [expr {$MIR ? "v" : "0"}]]
  cellname delete $cell
  return [list [expr {$x+0.175}] [expr {$y+1.08}] [expr {$y+$hh-1.08}] $hh]
}
# met1 on a snake's end contact (0.35 x 2.16, lower-left at x, y)
proc xpad {x y} {
  R mcon [expr {$x+0.08}] [expr {$y+0.085}] [expr {$x+0.27}] [expr {$y+2.075}]
  R metal1 [expr {$x+0.05}] [expr {$y+0.025}] [expr {$x+0.30}] [expr {$y+2.135}]
}

# finger split: {nf_per_piece Wf L} for a device cut in n pieces
proc cut {dev n maxw} {
  lassign $::SZ($dev) w l nf
  if {$nf % $n} {error "$dev: nf $nf is no multiple of $n (pieces)"}
  set wf [expr {round(double($w)/$nf*200.0)/200.0}]
  if {$wf > $maxw} {error "$dev: fingers of $wf um, $maxw um at most"}
  return [list [expr {$nf/$n}] $wf $l]
}
# drains/gates of pieces sharing source net s
proc pieces {order k s} {
  lassign [lindex $order 0] d0
  set cur [expr {$k % 2 ? $d0 : $s}]
  set strips [list $cur]; set gates {}
  foreach p $order {
    lassign $p d gn side
    for {set i 0} {$i < $k} {incr i} {
      set cur [expr {$cur eq $s ? $d : $s}]
      lappend strips $cur; lappend gates [list $gn $side]
    }
  }
  return [list $strips $gates]
}
proc dummy {r side} {return [list [list $r $r] [list [list $r $side]]]}

file delete -force bf_pre.mag
load bf_pre

##### x plan
set xVIN 1.2
set xVBN 3.2
set xTJ  4.1
set xQ   4.6

##### input quad M3/M4 (lower row BAAB; upper row the mirror, ABBA) with tail M7 halves
lassign [cut M3 4 5.3] kq wq lq
set qorder [list {AB GN hi} {A GF hi} {A GF hi} {AB GN hi}]
lassign [pieces $qorder $kq TAIL] qs qg
set qsegs [list [dummy VSS lo] [list $qs $qg] [dummy VSS lo]]
lassign $SZ(M7) w l nf
if {$nf % 4} {error "M7: nf $nf is no multiple of 4 (two halves, even)"}
set k7 [expr {$nf/2}]
set w7 [expr {round(double($w)/$nf*200.0)/200.0}]
set l7 $l
if {14.0-$wq-1.4-$w7 < 3.3} {error "input quad and tail do not fit the strip"}
set y7 [expr {14.0-$wq-1.4-$w7}]
set m7s [list VSS]; set m7g {}
for {set i 0} {$i < $k7} {incr i} {lappend m7s [expr {$i % 2 ? "VSS" : "TAIL"}]; lappend m7g {GB hi 0.25 0.25}}
if {[lindex $m7s end] ne "VSS"} {error "M7 half needs an even finger count"}

foreach MIR {0 1} {
  set xe [row Q n $xQ [expr {14.0-$wq}] $lq $wq $qsegs [list A $T_A AB $T_X]]
  if {$MIR == 0} {set xQE $xe}
  # drains and tail
  set ax [conn Q A $T_A]; set bx [conn Q AB $T_X]
  set tx [conn Q TAIL [expr {14.0-$wq+0.5}]]
  m2h [expr {14.0-$wq+0.5}] $xTJ [lindex $tx 1]
  # dummies: bars lo tied to strips, outer strips to the VSS track over M7's outer strips
  tie Q 0 0; tie Q 0 1
  set nb [llength $BR(Q)]
  tie Q [expr {$nb-1}] [expr {$NS(Q)-1}]; tie Q [expr {$nb-1}] [expr {$NS(Q)-2}]
  set qouter [list 0 [expr {$NS(Q)-1}]]
  foreach k $qouter {sv Q $k $T_VSS; mc $SX(Q,$k) $T_VSS}
  # gates: near pieces to the near input track, far pieces across
  for {set i 1} {$i < $nb-1} {incr i} {
    lassign [lindex $BR(Q) $i] p1 p2 ym gn
    if {$gn eq "GN"} {jog Q $i $T_IN [expr {($p1+$p2)/2+($MIR ? 0.25 : -0.25)}]} else {
      set x [expr {$MIR ? $p2-0.3 : $p1+0.3}]
      jog Q $i [expr {30.0-$T_IN}] $x
    }
  }
  # tail half M7, centred on the quad
  set w7r [expr {0.29+$k7*($l7+0.28)}]
  # the quad's diffusion ends 0.27 before xQE
  if {$w7r > $xQE-0.27-$xQ} {error "M7 half is wider than the input quad"}
  set x7 [expr {($xQ+$xQE-0.27)/2-$w7r/2}]
  row T n $x7 $y7 $l7 $w7 [list [list $m7s $m7g]]
  conn T VSS $T_VSS 1 1
  set t7 [conn T TAIL [expr {$y7+$w7/2}]]
  m2h [expr {$y7+$w7/2}] $xTJ [lindex $t7 1]
  lassign [lindex $BR(T) 0] p1 p2 ym
  v1 [expr {$p1+0.2}] $ym
  m2h $ym $xVBN [expr {$p1+0.2}]
  v2 $xVBN $ym
  if {$MIR == 0} {foreach k [list 0 $k7] {sext T $k 1.5}}
  if {$MIR == 0} {foreach k $qouter {sext Q $k 1.5}}
  set xA [expr {$xQE+0.4}]
  set xB [expr {$xQE+1.0}]
}
set MIR 0
# tail jumper
m1v $xTJ [expr {$y7+$w7/2-0.165}] [expr {30-$y7-$w7/2+0.165}]
foreach y [list [expr {$y7+$w7/2}] [expr {14.0-$wq+0.5}]] {v1 $xTJ $y; v1 $xTJ [expr {30-$y}]}
# inputs: INN from the left edge, INP from the VIN bus
R metal2 0 14.7 0.5 15.3
m2h $T_IN 0 [expr {$xQE-0.3}] 0.26
m2h [expr {30-$T_IN}] 0.9 [expr {$xQE-0.3}] 0.26
v2 $xVIN [expr {30-$T_IN}]
# A and AB jumpers
m1v $xA [expr {$T_A-0.165}] [expr {30-$T_X+0.165}]
v1 $xA $T_A; v1 $xA [expr {30-$T_X}]
m1v $xB [expr {$T_X-0.165}] [expr {30-$T_A+0.165}]
v1 $xB $T_X; v1 $xB [expr {30-$T_A}]

##### fold sources M1/M2: two rows, ABBA over BAAB in pieces, dummies at the ends
lassign [cut M1 4 12.05] km wm lm
# fingers over 11.5 um leave no room for the n-tap under the row: taps at its ends
set ftap [expr {$wm > 11.5 ? 0.56 : 0}]
set xNL [expr {$xB+0.8}]                    ;# fold nwell, left edge
set xM [expr {$xNL+0.4+$ftap}]
set forder [list {AB VBP hi} {A VBP hi} {A VBP hi} {AB VBP hi}]
lassign [pieces $forder $km VDD] fs fg
set fsegs [list [dummy VDD hi] [list $fs $fg] [dummy VDD hi]]
if {$ftap} {
  # split in the middle for a third n-tap (LU.3: p-diff within 15 um of one)
  lassign [pieces [lrange $forder 0 1] $km VDD] fs1 fg1
  lassign [pieces [lrange $forder 2 3] $km VDD] fs2 fg2
  set fsegs [list [dummy VDD hi] [list $fs1 $fg1] [list $fs2 $fg2 $ftap] [dummy VDD hi]]
  set kmid [expr {1+[llength $fs1]}]
}
set yM [expr {14.25-$wm}]
if {$yM > $T_A-0.5} {error "M1: fingers of $wm um, 2.75 um at least"}
foreach MIR {0 1} {
  set xe [row F p $xM $yM $lm $wm $fsegs [list A $T_A AB $T_X]]
  set xME $xe
  conn F A $T_A; conn F AB $T_X
  conn F VDD $T_VDD
  set nb [llength $BR(F)]
  tie F 0 0; tie F 0 1
  tie F [expr {$nb-1}] [expr {$NS(F)-1}]; tie F [expr {$nb-1}] [expr {$NS(F)-2}]
  if {$ftap} {
    # ntaps at the row's ends, met1 to the dummies' VDD strips
    foreach xt [list [expr {$xM-0.56}] $xe] k [list 0 [expr {$NS(F)-1}]] {
      set c [tapy n $xt $yM [expr {$yM+$wm}]]
      R metal1 [expr {min($c,$SX(F,$k))}] [expr {$T_VDD-0.165}] [expr {max($c,$SX(F,$k))}] [expr {$T_VDD+0.165}]
    }
    v1 [tapy n [expr {$SX(F,$kmid)+0.415}] $yM [expr {$yM+$wm}]] $T_VDD
  } else {
    # ntap under the row, tied through the dummies
    set xn1 [expr {$xM}]; set xn2 [expr {$xe-0.27}]
    tapx n $xn1 $xn2 [expr {$yM-0.42}]
    foreach k [list 0 1 [expr {$NS(F)-2}] [expr {$NS(F)-1}]] {sext F $k [expr {$yM-0.42}]; mc $SX(F,$k) [expr {$yM-0.42}]}
  }
  # VBP bar
  lassign [lindex $BR(F) 1] p1 p2 ym
  for {set x [expr {$p1+0.3}]} {$x < $p2-0.2} {set x [expr {$x+2.0}]} {
    v1 $x $ym
    R metal2 [expr {$x-0.165}] $ym [expr {$x+0.165}] 15.0
  }
  m2h 15.0 $p1 $p2
}
set MIR 0
set xFE [expr {$xME-0.27+$ftap}]
# upper sources to the VDD rail
for {set k 0} {$k < $NS(F)} {incr k} {if {$SN(F,$k) eq "VDD"} {set MIR 1; sext F $k 2.1; set MIR 0}}
tapx n $xM $xFE 28.75
for {set x [expr {$xM+0.3}]} {$x < $xFE-0.2} {set x [expr {$x+1.0}]} {mc $x 28.75}
set xVDD [expr {$xM+0.3*($xFE-$xM)}]
set xVBP [expr {$xM+0.7*($xFE-$xM)}]
v2 $xVBP 15.0


##### halves: follower MF5 in its own p-well (deep nwell, body on SF), R5, sinks MS5/MS5N,
##### common-mode loop (MCT in the fold's nwell, MC1/MC2 in an nwell on CS, MSD on the axis),
##### cascode M5 (own nwell, body on A), MIM capacitors over them
proc nfin {dev maxw {even 0}} {
  lassign $::SZ($dev) w l nf
  if {$even && $nf % 2} {error "$dev: nf $nf, drawn with an even nf only"}
  set wf [expr {round(double($w)/$nf*200.0)/200.0}]
  if {$wf > $maxw} {error "$dev: fingers of $wf um, $maxw um at most"}
  return [list $nf $wf $l]
}
proc alt {n a b} {set s [list $a]; for {set i 0} {$i < $n} {incr i} {lappend s [expr {$i % 2 ? $a : $b}]}; return $s}
proc rep {n g} {set s {}; for {set i 0} {$i < $n} {incr i} {lappend s $g}; return $s}
# met4 onto a met3 pad (via3), 0.6 um square
proc v3 {x y} {
  R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  R metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  R metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}
# cap_mim_m3_1 of capm w x l, lower-left (x, y): met3 plate 0.2 around it, top contact 0.2 inside
proc mim {name x y} {
  lassign $::CM($name) w l
  R metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$w+0.2}] [expr {$y+$l+0.2}]
  R mimcap $x $y [expr {$x+$w}] [expr {$y+$l}]
  R metal4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$w-0.195}] [expr {$y+$l-0.195}]
  R mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$l-0.2}]
  return [list [expr {$x+$w}] [expr {$y+$l}]]
}
lassign [nfin MF5 7.0 1] nF wF lF
lassign [nfin M5 3.35] n5 w5 l5                  ;# its bars above T_G
lassign [nfin MS5 6.15 1] nS wS lS               ;# T_SK clear of T_VSS
lassign [nfin MS5N 3.0] nN wN lN
lassign $SZ(MCT) wC lC nC
set wC [expr {double($wC)/$nC}]
lassign $SZ(MC1A) wL lL nL
set wL [expr {double($wL)/$nL}]
lassign $SZ(MSD) wK lK
if {$nC != 2} {error "MCT is drawn as one finger a half"}
set wFr [expr {0.29+$nF*($lF+0.28)}]
set wSr [expr {0.29+$nS*($lS+0.28)}]
set wNr [expr {0.29+$nN*($lN+0.28)}]
set wLr [expr {0.29+2*$nL*($lL+0.28)}]
set wKr [expr {0.29+$lK+0.28}]
# pair strips: MC1A's fingers end on CS, MC2A's start there
if {$nL % 2} {set lstrips [alt $nL VSS CS]} else {set lstrips [alt $nL CS VSS]}
set kCS $nL
set lstrips [concat $lstrips [lrange [alt $nL CS SK] 1 end]]
# x plan: MCT | ring, deep nwell, isolated p-well | R5 | MS5 | MS5N | loop pair | MSD | M5
set xC  [expr {$xFE+0.6}]
set dx0 [expr {$xC+0.29+$lC+0.28+0.3}]     ;# deep nwell: p+ diff may not straddle it
set xPT [expr {$dx0+1.03+0.3}]              ;# ring reaches 1.03 into the deep nwell
set xF5 [expr {$xPT+0.29+0.3}]
set dx1 [expr {$xF5+$wFr+0.4+1.03}]
set xNW [expr {$dx0+0.5}]                   ;# fold nwell merges with the ring (same VDD)
set xR5 [expr {$dx1+0.4+1.0}]               ;# ring 0.4 outside the deep nwell
set xS  [expr {$xR5+0.35+1.0}]
set xSN [expr {$xS+$wSr+0.6}]
set xLN [expr {$xSN+$wNr+0.5}]              ;# CS nwell, 4.5 um and more from the deep nwell
set xL  [expr {$xLN+0.4}]
set xLNE [expr {$xL+$wLr+0.4}]
set xSK [expr {$xL+$wLr+0.35}]
set xK  [expr {$xSK-0.145}]
set xVBS [expr {$xS+0.005}]                 ;# met3 buses over MS5 and MSD
set xVSS [expr {$xK-0.025}]
set xCJ [expr {$xR5+0.85}]                  ;# CS jumper between R5 and MS5
set xn5 [expr {max($xLNE+1.27, $xK+$wKr+0.34)+0.18}]
set x5 [expr {$xn5+0.56}]
set x5E [expr {$x5+0.29+$n5*($l5+0.28)}]
# y plan (lower half)
set yF 5.34
set T_SF [expr {$yF+$wF/2}]
set dy0 [expr {$yF-0.59-1.03}]              ;# p-well 0.59 below MF5, 0.53 beyond its gate bar
set pT [expr {$yF+$wF+1.06}]
set dy1 [expr {$pT+1.03}]
set dnS [expr {$dy1 > 15.0-3.15}]           ;# one deep nwell, both p-wells in it
if {$dnS} {set dy1 [expr {30.0-$dy0}]}
set yC [expr {14.25-$wC}]
set T_CS 6.3
set T_CSH 11.3
set T_VBS 10.75
set yL 7.3
set y5 [expr {min(13.6-$w5, 11.6)}]
# SK track (the sinks' bars) clear of the VBN and CS tracks: at 5.435 or under 4.3
set yS [expr {min($T_G+0.3-$wS, 5.8)}]
if {$yS-0.365 > $T_VBN-0.45 && $yS-0.365 < $T_VBN+0.45} {set yS [expr {$T_VBN-0.45+0.365}]}
set T_SK [expr {$yS-0.365}]
set hh [expr {$RL(R5)-0.16+4.32}]
set yr [expr {($T_SF+$T_G)/2-$hh/2}]
if {$RL(R5) > 0 && $RL(R5) < 0.51} {error "R5: L 0.51 um at least (the kit's cell at 0.5 draws a 0.34 um body, P+poly.1a)"}
if {$pT > 15.0-0.42} {error "MF5: fingers of $wF um, p-wells closer than 0.84 um"}
if {$T_SF > $T_G-0.45} {error "MF5: fingers of $wF um, SF track on T_G"}
if {$xLN-$dx1 < 4.5 || $xn5-0.18-$dx1 < 4.5} {error "nwell within 4.5 um of the deep nwell"}

set pF2 $p2                                 ;# right end of the fold's VBP bar
# nwell of the fold sources and MCT, reaching into the followers' rings
R nwell $xNL 2.0 $xNW 29.4
foreach MIR {0 1} {
  # MCT: one 8/4 finger a half, gate bar on the VBP track of the fold
  row C p $xC $yC $lC $wC [list [list {VDD CS} {{VBP hi 0.05 0.4}}]]
  conn C VDD $T_VDD
  sext C 1 15.0
  lassign [lindex $BR(C) 0] p1 p2 ym
  set xv [expr {$p1+0.3}]
  v1 $xv $ym
  R metal2 [expr {$xv-0.165}] $ym [expr {$xv+0.165}] 15.0
  m2h 15.0 $pF2 [expr {$xv+0.165}]
  # MF5 in its isolated p-well: deep nwell, nwell ring (VDD), p-tap on SF
  if {!$dnS || !$MIR} {
    R dnwell $dx0 $dy0 $dx1 $dy1
    R nwell [expr {$dx0-0.4}] [expr {$dy0-0.4}] [expr {$dx1+0.4}] [expr {$dy1+0.4}]
  }
  R nwell [expr {$dx0+1.03}] [expr {$dy0+1.03}] [expr {$dx1-1.03}] $pT erase
  tapx n $dx0 $dx1 $T_VDD
  set xpt [tapy p $xPT $yF [expr {$yF+$wF}]]
  row F5 n $xF5 $yF $lF $wF [list [list [alt $nF SF VDD] [rep $nF {HX hi}]]]
  conn F5 SF $T_SF
  set xvd [conn F5 VDD $T_VDD]
  foreach x $xvd {mc $x $T_VDD}
  v1 $xpt $T_SF
  set xx [jog F5 0 $T_X]
  m2h $T_X $xQ $xx
  m2h $T_VDD $xM [lindex $xvd 1]
  # R5 from SF to G
  if {$RL(R5) > 0} {
    lassign [res $RL(R5) $xR5 $yr] xr pb pt
    m1v $xr [expr {min($pb,$T_SF)-0.165}] [expr {max($pb,$T_SF)+0.165}]
    m1v $xr [expr {min($pt,$T_G)-0.165}] [expr {max($pt,$T_G)+0.165}]
  } else {
    # no R5: SF shorted to G
    set xr [expr {$xR5+0.175}]
    m1v $xr [expr {$T_SF-0.165}] [expr {$T_G+0.165}]
  }
  v1 $xr $T_SF
  v1 $xr $T_G
  m2h $T_SF $xpt $xr
  # MS5 (gate SK) and MS5N (VBN)
  set sg {}
  for {set i 0} {$i < $nS} {incr i} {lappend sg [expr {$i % 2 ? {SK lo 0.05 0.35} : {SK lo 0.35 0.05}}]}
  row S n $xS $yS $lS $wS [list [list [alt $nS VSS G] $sg]]
  conn S VSS $T_VSS 1 1
  conn S G $T_G
  set bl {}
  for {set i 0} {$i < $nS} {incr i} {lappend bl [barx S $i]; v1 [barx S $i] [lindex [lindex $BR(S) $i] 2]}
  set yN [expr {$T_VBN+0.365}]
  row N n $xSN $yN $lN $wN [list [list [alt $nN VSS G] [rep $nN {GB lo 0.35 0.05}]]]
  conn N VSS $T_VSS 1 1
  conn N G $T_G
  set xb [jog N 0 $T_VBN]
  m2h $T_VBN $xVBN $xb
  v2 $xVBN $T_VBN
  # loop pair MC1A (G5, drain VSS) and MC2A (VBS, drain SK) on a shared source CS, nwell on CS;
  # both bars on top, so that every strip leaves downwards
  row L p $xL $yL $lL $wL [list [list $lstrips [concat [rep $nL {G hi}] [rep $nL {VBS hi}]]]]
  R nwell $xLN [expr {$T_CS-0.05}] $xLNE [expr {$yL+$wL+0.4}]
  tapx n [expr {$SX(L,$kCS)-0.4}] [expr {$SX(L,$kCS)+0.4}] [expr {$yL-0.55}]
  conn L VSS $T_VSS 1 1
  set xcs [conn L CS $T_CS]
  mc $SX(L,$kCS) [expr {$yL-0.55}]
  conn L SK $T_SK
  jog L 0 $T_G
  set xj [jog L 1 $T_VBS]
  m2h $T_VBS [expr {$xVBS-0.185}] $xj
  v2 $xVBS $T_VBS
  # SK: the sinks' gates, the pair's drain and up to MSD on the axis
  m2h $T_SK [lindex $bl 0] $xSK
  v1 $xSK $T_SK
  m1v $xSK [expr {$T_SK-0.165}] 14.5
  # CS: from MCT's drain over the follower, down beside R5, to the pair
  v1 $SX(C,1) $T_CSH
  m2h $T_CSH $SX(C,1) $xCJ
  v1 $xCJ $T_CSH; v1 $xCJ $T_CS
  m1v $xCJ [expr {$T_CS-0.165}] [expr {$T_CSH+0.165}]
  m2h $T_CS $xCJ [lindex $xcs 1]
  # M5 cascode, drains straight onto the output track
  set xt [tapy n $xn5 $y5 [expr {$y5+$w5}]]
  v1 $xt $T_A
  row M p $x5 $y5 $l5 $w5 [list [list [alt $n5 HA D] [rep $n5 {G lo}]]]
  set xa [conn M HA $T_A]
  set xd [conn M D $T_OUT]
  R nwell [expr {$xn5-0.18}] [expr {$y5-0.18}] [expr {$x5E+0.18}] [expr {$y5+$w5+0.18}]
  set xg5 [jog M 0 $T_G]
  m2h $T_A $xQ [lindex $xa 1]
  if {$MIR == 0} {foreach id {S N} {conn $id VSS 1.5 0}; set xOUT0 [lindex $xd 0]}
}
set MIR 0
# MSD on the axis: SK diode joining both halves' SK, source to the VSS bus
row K n $xK [expr {15.0-$wK/2.0}] $lK $wK [list [list {SK VSS} {{SK lo 0.05 0.35}}]]
tie K 0 0
v1 $SX(K,1) 15.0
m2h 15.0 $SX(K,1) [expr {$xVSS+0.185}]
v2 $xVSS 15.0
set xCE [expr {$x5E+0.18}]

##### MIM capacitors (met3 plate, capm, met4 top), 1.2 um and more from the met3 buses
# CF5: AB (top) to G5 (plate); CA5: A (top) to SK (plate); upper half mirrored (CF6, CA6)
set xCF [expr {$xC+3.17}]
set xCA [expr {$xVBS+2.945}]
set xG [expr {$xr-0.165}]                  ;# G5 track's left end
if {[llength $CM(CF5)]} {
  lassign $CM(CF5) wf lf
  if {$wf > 6.0 || $lf > 6.0 || $lf < 1.6} {error "CF5: 6 x 6 um at most, L 1.6 um at least (plate on T_G)"}
  set xG [expr {$xC-1.73}]
}
foreach MIR {0 1} {
  if {[llength $CM(CF5)]} {
    lassign [mim CF5 [expr {$xCF+3.0-$wf/2.0}] [expr {11.5-$lf}]] xe ye
    v3 [expr {$xCF+3.0}] $T_X
    R metal4 [expr {$xCF+2.7}] [expr {$ye-0.2}] [expr {$xCF+3.3}] $T_X
    R metal3 [expr {$xCF+2.7}] [expr {$T_X-0.3}] [expr {$xCF+3.9}] [expr {$T_X+0.3}]
    v2 [expr {$xCF+3.6}] $T_X
    R metal3 [expr {$xCF-0.9}] [expr {$T_G-0.3}] [expr {$xCF+3.0-$wf/2.0}] [expr {$T_G+0.3}]
    v2 [expr {$xCF-0.6}] $T_G
  }
  lassign [mim CA5 $xCA 6.0] xe ye
  v3 [expr {$xCA+2.0}] $T_A
  R metal4 [expr {$xCA+1.7}] [expr {$ye-0.2}] [expr {$xCA+2.3}] $T_A
  R metal3 [expr {$xCA+1.7}] [expr {$T_A-0.3}] [expr {$xCA+2.9}] [expr {$T_A+0.3}]
  v2 [expr {$xCA+2.6}] $T_A
  R metal3 [expr {$xCA+1.7}] [expr {$T_SK-0.35}] [expr {$xCA+2.3}] 5.8
  v2 [expr {$xCA+2.0}] $T_SK
  m2h $T_G $xG $xg5
}
set MIR 0

##### loads: MD1/MD2 on the axis with dummies, bleed resistors RB1/RB2 (snakes, one a half)
lassign $SZ(MD1) wD lD
set xD [expr {max($xVSS, $xCE)+0.9}]
set xe [row D n $xD [expr {15.0-$wD/2}] $lD $wD [list [dummy VSS lo] \
  [list {OUTN VSS OUTP} {{OUTN lo 0.05 0.35} {OUTP hi 0.35 0.05}}] [dummy VSS lo]]]
tie D 1 2; tie D 2 4
sv D 2 $T_OUT; sv D 4 [expr {30-$T_OUT}]
tie D 0 0; tie D 0 1; tie D 3 5; tie D 3 6
set xRB [expr {$xe+0.6}]
# 7 segments: extracted l = 7 lsn - 3.38; the snake is 5.33 um wide
set lsn [expr {round(($RL(RB1)+3.38)/7*100)/100.0}]
set yRB [expr {$T_OUT+0.3-$lsn}]
foreach MIR {0 1} {
  foreach k {0 1 3 5 6} {sv D $k $T_VSS; mc $SX(D,$k) $T_VSS}
  res $lsn $xRB $yRB 7
  xpad $xRB $yRB
  xpad [expr {$xRB+5.33-0.35}] [expr {$yRB+$lsn-2.16}]
  v1 [expr {$xRB+5.33-0.175}] $T_OUT
  m1v [expr {$xRB+0.175}] [expr {$T_VSS-0.165}] [expr {$yRB+1.0}]
  v1 [expr {$xRB+0.175}] $T_VSS
}
set MIR 0
foreach k {0 1 3 5 6} {sext D $k 1.5}
m1v [expr {$xRB+0.175}] 1.5 $T_VSS
set W [g [expr {$xRB+5.33+0.6}]]

##### outputs to the right edge (OUTN below the axis, OUTP above)
R metal2 $xOUT0 [expr {$T_OUT-0.3}] $W [expr {$T_OUT+0.3}]
R metal2 $xOUT0 [expr {30-$T_OUT-0.3}] $W [expr {30-$T_OUT+0.3}]

##### rails, taps, supply tracks
R metal1 0 0.5 $W 2.0
R metal1 0 28.0 $W 29.5
foreach {a b} [list 0.3 [expr {$xNL-0.2}] [expr {$xNW+0.2}] [expr {$W-0.3}]] {
  tapx p $a $b 1.25
  for {set x [expr {$a+0.3}]} {$x < $b-0.2} {set x [expr {$x+1.0}]} {mc $x 1.25}
}
foreach MIR {0 1} {
  m2h $T_VSS $xQ [expr {$W-0.3}]
  tapx p $xQ [expr {$xQE-0.27}] $T_VSS
  tapx p [expr {$dx1+0.7}] [expr {$xn5-0.5}] $T_VSS
  tapx p [expr {$xD-0.1}] [expr {$W-0.3}] $T_VSS
  v2 $xVSS $T_VSS
  v2 $xVDD $T_VDD
}
set MIR 0
v1 $xVDD 28.75; v2 $xVDD 28.75
v1 $xVSS 1.25; v2 $xVSS 1.25

##### buses (met3, full height) and ports
foreach x [list $xVIN $xVBN $xVDD $xVBP $xVBS $xVSS] {bus $x}
set i 0
foreach {name lay x1 y1 x2 y2} [list \
  VDD metal3 [expr {$xVDD-0.4}] 20.0 [expr {$xVDD+0.4}] 22.0 \
  VSS metal3 [expr {$xVSS-0.4}] 20.0 [expr {$xVSS+0.4}] 22.0 \
  INP metal3 [expr {$xVIN-0.4}] 20.0 [expr {$xVIN+0.4}] 22.0 \
  INN metal2 0 14.7 0.5 15.3 \
  OUTP metal2 [expr {$W-0.5}] 16.7 $W 17.3 \
  OUTN metal2 [expr {$W-0.5}] 12.7 $W 13.3 \
  VBN metal3 [expr {$xVBN-0.4}] 20.0 [expr {$xVBN+0.4}] 22.0 \
  VBP metal3 [expr {$xVBP-0.4}] 20.0 [expr {$xVBP+0.4}] 22.0 \
  VBS metal3 [expr {$xVBS-0.4}] 20.0 [expr {$xVBS+0.4}] 22.0] {
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  label $name FreeSans 0.3 0 0 0 c $lay
  port make [incr i]
}
puts [format "bf_pre: W = %.2f um; quad %.2f-%.2f, fold %.2f-%.2f, halves -%.2f, loads %.2f-%.2f; buses VIN %.2f VBN %.2f VDD %.2f VBP %.2f VBS %.2f VSS %.2f" $W $xQ $xQE $xM $xFE $xCE $xD $W $xVIN $xVBN $xVDD $xVBP $xVBS $xVSS]
property FIXED_BBOX [list 0 0 [expr {round($W*200)}] [expr {round($H*200)}]]
save bf_pre
quit -noprompt
