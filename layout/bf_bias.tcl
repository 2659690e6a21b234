# bf_bias: beta multiplier with start-up, VBN/VBP mirrors, target divider, replica half-slice,
# VBS servo, decoupling MIMs, power-down switches and the wake-up boost on VBP
# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bf_bias.tcl

# sizes of the schematic: W (total, um), L, nf; drawn with exactly this nf
# (finger W = W/nf: the models bin by finger width)
array set SZ {
  MB1  {4    1    1}   MB2  {16   1    4}   MB3  {32   1    8}
  MP1  {26.2 4    2}   MP2  {26.2 4    2}   MP3  {242  4    22}
  MSU1 {0.42 8    1}   MSU2 {2    1    1}   MSU3 {1    0.5  1}
  MR7  {54.72 1.9  16}  MR3  {320  0.15 64}  MR1  {880  4    80}
  MR5  {64   0.2  32}  MRF  {16   1.2  8}   MRS  {64   1    16}
  MRSN {4    2    4}   MRD  {8    1.6  4}   MTF  {16   1.2  8}
  MTS  {64   1    16}  MTSN {4    2    4}   MRCT {32   4    4}
  MRC1 {16   0.35 16}  MRC2 {16   0.35 16}  MRSD {2    1    2}
  MA7  {28   4    1}   MA1  {64   1    1}   MA2  {64   1    1}
  MA3  {4    2    1}   MA4  {4    2    1}
  MPI  {1    0.15 1}   MNI  {0.5  0.15 1}   MSN  {2    0.15 1}
  MSP  {4    0.15 1}   MSB  {1    0.15 1}   MSS  {1    0.15 1}
  MSU  {0.5  0.15 1}   MSD  {4    0.15 1}   MSV  {1    0.15 1}
  MBK  {128  0.5  16}  MBE  {8    0.15 1}   MPK  {44   4    4}
  MNK  {4    1    1}   MKP  {1    0.15 1}   MPB  {1    0.15 1}
  MNB  {0.5  0.15 1}
}
# res_high_po: L (um) and the segments it is drawn in (an odd count, a snake of equal
# segments); RB on 0p69, the rest on 0p35
array set RL {RB {17 1} RD1 {72.05 3} RD2 {23.6 1} RD3 {203.4 9} RRB {34 3} RR {1.5 1} RT {1.5 1}}
# cap_mim_m3_1 arrays: unit W = L (um), units a side
array set CM {CDN {16 2} CDP {16 2} CC {22 1}}

# nets with a met3 bus on the left edge; every other net lies on one met2 track
set BUSES {VDD VSS VBN VBP VBS PD_BIAS PDB PB RS SU VTOP VT VMID AR OR SKR XA GR GT SR ST CSR BK BST}
set PORTS {VDD VSS VBN VBP VBS PD_BIAS}

proc g {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc R {lay x1 y1 x2 y2 {op paint}} {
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
proc v2 {x y} {
  R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  R metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
}
proc v3 {x y} {
  R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  R metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  R metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}
proc m2h {y x1 x2 {w 0.3}} {R metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc m1v {x y1 y2} {R metal1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2}
# vertical tap strip (0.29 wide) with met1; returns its centre
proc tapy {t x y1 y2} {
  if {$t eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
  R $d $x $y1 [expr {$x+0.29}] $y2
  R $c [expr {$x+0.06}] [expr {$y1+0.12}] [expr {$x+0.23}] [expr {$y2-0.12}]
  R locali [expr {$x+0.06}] [expr {$y1+0.04}] [expr {$x+0.23}] [expr {$y2-0.04}]
  R mcon [expr {$x+0.06}] [expr {$y1+0.12}] [expr {$x+0.23}] [expr {$y2-0.12}]
  R metal1 [expr {$x+0.03}] [expr {$y1+0.06}] [expr {$x+0.26}] [expr {$y2-0.06}]
  return [expr {$x+0.145}]
}
# met1 pad on a snake's end contact (0.35 x 2.16, lower-left at x, y)
proc xpad {x y} {
  R mcon [expr {$x+0.08}] [expr {$y+0.085}] [expr {$x+0.27}] [expr {$y+2.075}]
  R metal1 [expr {$x+0.05}] [expr {$y+0.025}] [expr {$x+0.30}] [expr {$y+2.135}]
}

# ---- hooks and tracks
# A hook is a point on met1 that a vertical met1 line joins to its net's met2 track,
# above the band (up) or below it (dn). Each band gives every net one track a side; a
# bus net's tracks run to its met3 bus, whose extent is kept in BY. WIDE(net) makes the
# band's up track of net that wide (um, from 0.9), with two via1 cuts at each hook and two
# rows of via2 cuts into its bus: for a current past one cut's (kit: via1 0.29 mA, via2
# 0.48 mA; met1 and met2 2.8 mA/um).
set HK {}
proc hook {net x y dir} {lappend ::HK [list $net $x $y $dir]}
proc top {y} {if {$y > $::YT} {set ::YT $y}}
# a new band above the last: nd tracks below its devices, which start at y = Y0
proc band {nd {gap 0.0}} {
  global Y Y0 YT HK ND
  array unset ::WIDE
  set ND $nd
  set Y0 [expr {$Y+$gap+0.3+0.5*($nd-1)+0.98}]
  set YT $Y0
  set HK {}
  return $Y0
}
proc band_end {} {
  global Y Y0 YT HK ND BX BY BW BUSES
  foreach dir {up dn} {
    set nets {}
    foreach h $HK {lassign $h n x y d; if {$d eq $dir && [lsearch $nets $n] < 0} {lappend nets $n}}
    if {$dir eq "dn" && [llength $nets] > $ND} {error "band at $Y0: [llength $nets] nets below ($nets), $ND tracks"}
    set i 0
    set ye [expr {$YT+0.4}]
    foreach n $nets {
      set w [expr {$dir eq "up" && [info exists ::WIDE($n)] ? $::WIDE($n) : 0.3}]
      if {$dir eq "up"} {
        set yt [expr {$ye+($i ? 0.2 : 0.0)+$w/2}]
        set ye [expr {$yt+$w/2}]
      } else {
        set yt [expr {$Y0-0.98-0.5*$i}]
      }
      set xs {}
      foreach h $HK {
        lassign $h hn x y d
        if {$hn ne $n || $d ne $dir} continue
        if {$w > 0.3} {
          set e [expr {$w/2-0.025}]
          m1v $x [expr {min($y-0.165,$yt-$e)}] [expr {max($y+0.165,$yt+$e)}]
          R via1 [expr {$x-0.13}] [expr {$yt-$w/2+0.06}] [expr {$x+0.13}] [expr {$yt+$w/2-0.06}]
        } else {
          m1v $x [expr {min($y,$yt)-0.165}] [expr {max($y,$yt)+0.165}]
          v1 $x $yt
        }
        lappend xs $x
      }
      set x1 [expr {[tcl::mathfunc::min {*}$xs]-0.165}]
      set x2 [expr {[tcl::mathfunc::max {*}$xs]+0.165}]
      if {[lsearch $BUSES $n] >= 0} {
        if {$w > 0.3} {
          set hb [expr {$BW($n)/2-0.05}]
          R via2 [expr {$BX($n)-$hb}] [expr {$yt-$w/2+0.09}] [expr {$BX($n)+$hb}] [expr {$yt+$w/2-0.09}]
          set x1 [expr {$BX($n)-$hb-0.1}]
          lappend BY($n) [expr {$yt-$w/2+0.15}] [expr {$yt+$w/2-0.15}]
        } else {
          set x1 [expr {$BX($n)-0.185}]
          v2 $BX($n) $yt
          lappend BY($n) $yt
        }
      } else {
        if {[info exists ::LOCAL($n)]} {error "net $n: tracks in two places, and no bus"}
        set ::LOCAL($n) $yt
      }
      m2h $yt $x1 $x2 $w
      incr i
    }
    if {$dir eq "up"} {set Y [expr {$ye+0.15}]}
  }
}

# ---- transistor rows
# One row of fingers at (x0, y0), all of length L and width W, body net b. Each seg is
# TAP (a body tap) or {strips gates}: gate nets of each finger, TIE for a dummy whose
# gate is tied to its strips. Gate bars lie below the row, strips leave upwards.
set PW {}
proc row {t x0 y0 L W b segs} {
  global PW
  if {$t eq "n"} {set dif ndiff; set dc ndc} else {set dif pdiff; set dc pdc}
  set y1 [expr {$y0+$W}]
  set x $x0; set gl {}
  foreach seg $segs {
    if {$seg eq "TAP"} {
      hook $b [tapy [expr {$t eq "n" ? "p" : "n"}] $x $y0 $y1] [expr {$y1-0.06}] up
      set x [expr {$x+0.56}]
      continue
    }
    lassign $seg strips gates
    if {[llength $strips] != [llength $gates]+1} {error "row at $x0 $y0: [llength $strips] strips, [llength $gates] gates"}
    set c [expr {$x+0.145}]
    set i 0
    foreach net $strips {
      R $dc [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y1-0.06}]
      R locali [expr {$c-0.085}] [expr {$y0-0.02}] [expr {$c+0.085}] [expr {$y1+0.02}]
      R mcon [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y1-0.06}]
      R metal1 [expr {$c-0.115}] $y0 [expr {$c+0.115}] $y1
      hook $net $c [expr {$y1-0.165}] up
      set left $c
      if {$i < [llength $gates]} {
        set a [expr {$c+0.14}]
        lappend gl [list $a [expr {$a+$L}] [lindex $gates $i] $left]
        set c [expr {$a+$L+0.14}]
      }
      incr i
    }
    set xe [expr {$c+0.145}]
    R $dif $x $y0 $xe $y1
    set x [expr {$xe+0.27}]
  }
  foreach gd $gl {lassign $gd a e; R poly $a [expr {$y0-0.53}] $e [expr {$y1+0.13}]}
  # bars: consecutive gates of one net
  set grp {}
  foreach gd [concat $gl [list {0 0 END 0}]] {
    lassign $gd a bb net left
    if {[llength $grp] && $net eq [lindex $grp 2] && $net ne "TIE"} {lset grp 1 $bb; continue}
    if {[llength $grp]} {
      lassign $grp ga gb gn gleft
      if {$gb-$ga < 0.27} {set m [expr {($ga+$gb)/2}]; set ga [expr {$m-0.135}]; set gb [expr {$m+0.135}]}
      set b1 [expr {$y0-0.53}]; set b2 [expr {$b1+0.33}]; set ym [expr {($b1+$b2)/2}]
      R poly $ga $b1 $gb $b2
      set p1 [expr {$ga+0.05}]; set p2 [expr {$gb-0.05}]
      R pc $p1 [expr {$b1+0.08}] $p2 [expr {$b2-0.08}]
      R locali [expr {$p1-0.08}] [expr {$b1+0.08}] [expr {$p2+0.08}] [expr {$b2-0.08}]
      R mcon $p1 [expr {$b1+0.08}] $p2 [expr {$b2-0.08}]
      R metal1 [expr {$p1-0.06}] [expr {$b1+0.05}] [expr {$p2+0.06}] [expr {$b2-0.05}]
      if {$gn eq "TIE"} {
        # dummy: bar to the strip on its left
        R metal1 [expr {$gleft-0.115}] [expr {$ym-0.165}] [expr {$gleft+0.115}] $y0
        R metal1 [expr {$gleft-0.115}] [expr {$ym-0.115}] [expr {$p2+0.06}] [expr {$ym+0.115}]
      } else {
        hook $gn [expr {($p1+$p2)/2}] $ym dn
      }
    }
    set grp [list $a $bb $net $left]
  }
  if {$t eq "p"} {lappend PW [list $b $x0 [expr {$x-0.27}] $y0 $y1]}
  top $y1
  return [expr {$x-0.27}]
}
# width of a row of fingers of length L
proc roww {L segs} {
  set w 0.0
  foreach seg $segs {
    if {$seg eq "TAP"} {set w [expr {$w+0.56}]} else {set w [expr {$w+0.56+[llength [lindex $seg 1]]*($L+0.28)}]}
  }
  return [expr {$w-0.27}]
}
# nwells of the band's pfet rows: one for each run of rows with one body
proc wells {} {
  global PW
  set runs {}
  foreach w $PW {
    lassign $w b x0 x1 y0 y1
    if {[llength $runs] && [lindex $runs end 0] eq $b} {
      lassign [lindex $runs end] rb rx0 rx1 ry0 ry1
      lset runs end [list $b $rx0 $x1 [expr {min($ry0,$y0)}] [expr {max($ry1,$y1)}]]
    } else {lappend runs $w}
  }
  set last ""
  set ::NWTOP 0
  foreach r $runs {
    lassign $r b x0 x1 y0 y1
    if {$last ne "" && $x0-0.2-$last < 1.27} {error "nwell of $b within 1.27 um of the last one"}
    R nwell [expr {$x0-0.2}] [expr {$y0-0.4}] [expr {$x1+0.2}] [expr {$y1+0.4}]
    set last [expr {$x1+0.2}]
    set ::NWTOP [expr {max($::NWTOP,$y1+0.4)}]
  }
  set PW {}
}

# finger geometry {wf L nf} of a device; devices drawn in one row must agree
proc fg {args} {
  set r ""
  foreach dev $args {
    lassign $::SZ($dev) w l nf
    set q [list [expr {round(double($w)/$nf*200.0)/200.0}] $l]
    if {$r ne "" && $q ne $r} {error "$args: fingers differ ($r, $q), but share a row"}
    set r $q
  }
  return [concat $r [lindex $::SZ([lindex $args 0]) 2]]
}
proc rep {n g} {set s {}; for {set i 0} {$i < $n} {incr i} {lappend s $g}; return $s}
# n fingers, strips alternating from s: s d s d ...
proc alt {n s d} {set r [list $s]; for {set i 0} {$i < $n} {incr i} {lappend r [expr {$i % 2 ? $s : $d}]}; return $r}
proc fingers {n s d g} {list [alt $n $s $d] [rep $n $g]}
proc dummy {net} {list [list $net $net] {TIE}}
# a row's segments mirrored, right to left
proc mirror {segs} {
  set out {}
  foreach seg [lreverse $segs] {
    if {$seg eq "TAP"} {lappend out TAP; continue}
    lappend out [list [lreverse [lindex $seg 0]] [lreverse [lindex $seg 1]]]
  }
  return $out
}
# nf fingers of one device in segments of at most `most` fingers, with a body tap between
proc segments {nf most s d g} {
  set k [expr {($nf+$most-1)/$most}]
  set out {}
  for {set i 0} {$i < $k} {incr i} {
    set n [expr {($nf*($i+1))/$k - ($nf*$i)/$k}]
    if {$i} {lappend out TAP}
    lappend out [fingers $n $s $d $g]
  }
  return $out
}
# interdigitated pieces of k fingers on a shared source s: order is a list of {drain gate}
proc pieces {order k s} {
  set strips [list $s]; set gates {}
  foreach p $order {
    lassign $p d gn
    for {set i 0} {$i < $k} {incr i} {
      lappend strips [expr {[lindex $strips end] eq $s ? $d : $s}]
      lappend gates $gn
    }
  }
  if {[lindex $strips end] ne $s} {error "pieces of $k fingers do not end on $s"}
  return [list $strips $gates]
}

# ---- resistors: res_high_po (0p35, or 0p69), lower-left at (x, y); a snake of n segments
# for n > 1. Hooks: the first end (lower left) to net a below, the other (top) to net b above.
set RN 0
proc res {name x y a b {kind 0p35}} {
  global RN
  lassign $::RL($name) l n
  if {$n % 2 == 0} {error "$name: $n segments; odd counts end at the top"}
  set w [expr {$kind eq "0p35" ? 0.35 : 0.69}]
  set cell bf_bias_r[incr RN]
  load $cell
  set p [sky130::sky130_fd_pr__res_high_po_${kind}_defaults]
  dict set p guard 0
  if {$n > 1} {
    # Magic extracts a snake of n segments s long as l = n s - 4.16 + 0.13 (n - 1)
    set s [expr {round(($l+4.16-0.13*($n-1))/$n*100)/100.0}]
    dict set p l $s; dict set p nx $n; dict set p snake 1
    set hh $s
    set wd [expr {$w+($n-1)*0.83}]
  } else {
    dict set p l $l
    set hh [expr {$l-0.16+4.32}]
    set wd $w
  }
  sky130::sky130_fd_pr__res_high_po_${kind}_draw $p
  load bf_bias
  box [g $x]um [g $y]um [g $x]um [g $y]um
  flatten -doinplace [getcell $cell 0]
  cellname delete $cell
  if {$n > 1} {
    xpad $x $y
    xpad [expr {$x+$wd-0.35}] [expr {$y+$hh-2.16}]
  }
  hook $a [expr {$x+$w/2}] [expr {$y+1.08}] dn
  hook $b [expr {$x+$wd-$w/2}] [expr {$y+$hh-1.08}] up
  top [expr {$y+$hh}]
  return [expr {$x+$wd}]
}

# ---- MIM arrays: the kit's cap_mim_m3_1 in n x n units of u x u, lower-left at (x, y);
# top plate net t, bottom plate net b. The kit's units sit at a pitch of u + 3.06 um across
# (met3 plates u + 1.86 wide) and u + 1.6 um up (u + 0.4 high); in an array the kit joins
# each column, and the columns are joined here: bottom plates on met3, top plates by a met4
# bar over the array from the kit's stubs. With bus = 1 the plates reach their met3
# buses on met4 (top plate from the bar above, bottom plate from a bar below the array
# on the kit's bottom-plate stubs), so that the array can lie over other devices; the
# bars of array k lie 1.2 k um further out, clear of the arrays to their left.
proc mim {name x y t b {bus 0} {k 0}} {
  lassign $::CM($name) u n
  set cell bf_bias_$name
  load $cell
  set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
  dict set p w $u; dict set p l $u; dict set p nx $n; dict set p ny $n
  sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
  load bf_bias
  set px [expr {$u+3.06}]; set py [expr {$u+1.6}]
  set hw [expr {($n*$px-1.2)/2}]; set hh [expr {($n*$py-1.2)/2}]
  set xc [expr {$x+$hw}]; set yc [expr {$y+$hh+($n > 1 ? 0.6 : 0)}]
  getcell $cell child 0 0 parent [g $xc]um [g $yc]um
  identify x$name
  flatten -doinplace x$name
  cellname delete $cell
  set x3 [expr {$xc-$hw}]
  if {$n > 1} {
    set ys [expr {$yc+$n*$py/2}]
    for {set i 1} {$i < $n} {incr i} {
      R metal3 [expr {$x3+$i*$px-1.2}] [expr {$yc-$hh}] [expr {$x3+$i*$px}] [expr {$yc+$hh}]
    }
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
      set xt [expr {$x3+$i*$px+0.2+$u/2}]
      lappend xs $xt
      R metal4 [expr {$xt-0.26}] [expr {$ys-0.1}] [expr {$xt+0.26}] [expr {$ys+0.9}]
    }
    if {$bus} {
      set d [expr {1.2*$k}]
      foreach xt $xs {R metal4 [expr {$xt-0.26}] [expr {$ys-0.1}] [expr {$xt+0.26}] [expr {$ys+0.9+$d}]}
      R metal4 [expr {$::BX($t)-0.3}] [expr {$ys+0.3+$d}] [expr {[lindex $xs end]+0.26}] [expr {$ys+0.9+$d}]
      set yb [expr {$yc-$n*$py/2}]
      set xb {}
      for {set i 0} {$i < $n} {incr i} {
        set xt [expr {$x3+($i+1)*$px-1.46}]
        lappend xb $xt
        R metal4 [expr {$xt-0.26}] [expr {$yb-0.9-$d}] [expr {$xt+0.26}] [expr {$yb+0.1}]
      }
      R metal4 [expr {$::BX($b)-0.3}] [expr {$yb-0.9-$d}] [expr {[lindex $xb end]+0.26}] [expr {$yb-0.3-$d}]
      v3 $::BX($b) [expr {$yb-0.6-$d}]; lappend ::BY($b) [expr {$yb-0.6-$d}]
      v3 $::BX($t) [expr {$ys+0.6+$d}]; lappend ::BY($t) [expr {$ys+0.6+$d}]
      return [expr {$xc+$hw}]
    }
    R metal4 [expr {[lindex $xs 0]-0.26}] [expr {$ys+0.3}] [expr {[lindex $xs end]+0.26}] [expr {$ys+0.9}]
    # unrelated met3 1.34 um from the capm and 1.2 um from the plates (capm.11, capm.2b)
    set xtop [lindex $xs 0]; set ytop [expr {$ys+1.8}]
    R metal4 [expr {$xtop-0.3}] [expr {$ys+0.3}] [expr {$xtop+0.3}] [expr {$ytop+0.3}]
    set xbot [expr {$xc+$hw-4.0}]; set ybot [expr {$ys+2.0}]
  } else {
    set xtop [expr {$xc-$u/4}]; set ytop [expr {$yc+$hh+1.8}]
    R metal4 [expr {$xtop-0.5}] [expr {$yc+$u/2-1.0}] [expr {$xtop+0.5}] [expr {$ytop+0.3}]
    set xbot [expr {$xc+$u/4}]; set ybot [expr {$yc+$hh+2.0}]
  }
  R metal3 [expr {$xbot-0.5}] [expr {$yc+$hh-0.6}] [expr {$xbot+0.5}] [expr {$ybot+0.4}]
  v3 $xtop $ytop; v2 $xtop $ytop; v1 $xtop $ytop
  v2 $xbot $ybot; v1 $xbot $ybot
  hook $t $xtop $ytop up
  hook $b $xbot $ybot up
  top [expr {$ybot+0.4}]
  return [expr {$xc+$hw}]
}
# devices drawn with one finger (or two) where the drawing below assumes it
proc nfis {n args} {foreach dev $args {if {[lindex $::SZ($dev) 2] != $n} {error "$dev: drawn with nf = $n"}}}

file delete -force bf_bias.mag
load bf_bias

##### bus bar: met3 buses on the left, VDD and VSS wider
set x 0.6
foreach n $BUSES {
  set BW($n) [expr {$n eq "VDD" || $n eq "VSS" ? 2.0 : 0.6}]
  set BX($n) [expr {$x+$BW($n)/2}]
  set BY($n) {}
  set x [expr {$x+$BW($n)+0.5}]
}
set XD [expr {$x+1.0}]                    ;# devices start here
set Y 0.0

##### servo pair MA1/MA2 (one finger each, mirrored about SA) and its tail MA7; resistors:
##### divider RD1-RD3 (VTOP, VT, VMID), RB, RRB, RR/RT interleaved; CC; the wake-up boost
##### MBK/MBE at the band's top right
set y0 [band 10]
nfis 1 MA1 MA2 MA7 MA3 MA4 MSU1 MSU2 MSU3 MPI MNI MSN MSP MSB MSS MSU MSD MSV MB1 MBE MNK MKP MPB MNB
nfis 2 MP1 MP2
lassign [fg MA1 MA2] wf l
set x [row p $XD $y0 $l $wf SA [list TAP [dummy SA] [list {XA SA VBS} {GT GR}] [dummy SA] TAP]]
lassign [fg MA7] wf l
set x [row p [expr {$x+2.2}] $y0 $l $wf VDD [list TAP [list {SA VDD} {VBP}] TAP]]
wells
set x [expr {$x+2.0}]
set x [expr {[res RD1 $x $y0 VT VTOP]+1.0}]
set x [expr {[res RD2 $x $y0 VMID VT]+1.0}]
set x [expr {[res RD3 $x $y0 VSS VMID]+1.0}]
set x [expr {[res RB $x $y0 VSS RS 0p69]+1.0}]
foreach i {1 2 3 4} {set x [expr {[res RRB $x $y0 VSS OR]+1.0}]}
foreach nm {RR RT RT RR RR RT RT RR} {
  if {$nm eq "RR"} {set x [expr {[res RR $x $y0 SR GR]+1.0}]} else {set x [expr {[res RT $x $y0 ST GT]+1.0}]}
}
set x [mim CC [expr {$x+1.0}] $y0 VBS VSS]
# MBK sinks the boost's 0.35 mA (tt) from VBP through MBE while BST is high; its 16 fingers
# share VSS and BKS strips, and the rows sit at the band's top (beside CC, under the band's
# tracks), so the straps that carry the current are short: only the gate lines run down.
# BKS, VBP and VSS take wide tracks with two via1 cuts a strip: MBE's two strips carry the
# whole current, over one cut's 0.29 mA.
lassign [fg MBK] wf l nf
set yb [expr {$YT-$wf}]
set x [row n [expr {$x+1.0}] $yb $l $wf VSS [list TAP [dummy VSS] [fingers $nf VSS BKS VBN] [dummy VSS] TAP]]
lassign [fg MBE] wf l
set x [row n [expr {$x+0.5}] $yb $l $wf VSS [list [list {BKS VBP} {BST}] TAP]]
foreach n {BKS VBP VSS} {set WIDE($n) 0.9}
band_end

##### replica cascode MR5 (own nwell on AR); the replica's loop pair MRC1/MRC2 interdigitated
set y0 [band 2]
lassign [fg MR5] wf l nf
set x [row p $XD $y0 $l $wf AR [list TAP [dummy AR] [fingers $nf AR OR GR] [dummy AR] TAP]]
lassign [fg MRC1 MRC2] wf l nf
set lp [pieces [list {VSS GR} {SKR VBS} {SKR VBS} {VSS GR} {VSS GR} {SKR VBS} {SKR VBS} {VSS GR}] [expr {$nf/4}] CSR]
set x [row p [expr {$x+2.2}] $y0 $l $wf CSR [list TAP [dummy CSR] $lp [dummy CSR] TAP]]
wells
band_end

##### replica fold source MR1: four rows of 20 fingers, dummies at the ends; CDN and CDP
##### over them
lassign [fg MR1] wf l nf
set per [expr {$nf/4}]
set ym0 $Y
for {set r 0} {$r < 4} {incr r} {
  set y0 [band 1]
  set segs [concat TAP [list [dummy VDD]] [segments $per 5 VDD AR VBP] [list [dummy VDD]] TAP]
  row p $XD $y0 $l $wf VDD $segs
  wells
  band_end
}
set yc [expr {($ym0+$Y)/2-18.0}]
set x [mim CDN [expr {$XD+1.0}] $yc VBN VSS 1]
mim CDP [expr {$x+2.0}] $yc VDD VBP 1 1

##### VBP output diode MP3 and the boost's sense MPK (four of MP3's fingers, compared with
##### MP3): two rows, each P5 | P K K P | P4 with the second mirrored, so that MPK and MP3
##### share a centroid in x and y; beside them the core's pfet mirror MP1/MP2 (A B | B A)
##### and MRCT
nfis 22 MP3
nfis 4 MPK
lassign [fg MP3 MPK] wf l
set pk [list [list VBP VDD BK VDD VBP] [rep 4 VBP]]
set ra [list TAP [dummy VDD] [fingers 5 VDD VBP VBP] TAP $pk TAP [fingers 4 VDD VBP VBP] [dummy VDD] TAP]
set y0 [band 1]
set x [row p $XD $y0 $l $wf VDD [mirror $ra]]
lassign [fg MRCT] wf2 l2 nf
row p [expr {$x+1.0}] $y0 $l2 $wf2 VDD [list TAP [fingers $nf VDD CSR VBP] TAP]
wells
band_end
set y0 [band 2]
set x [row p $XD $y0 $l $wf VDD $ra]
lassign [fg MP1 MP2] wf2 l2
row p [expr {$x+1.0}] $y0 $l2 $wf2 VDD [list TAP [dummy VDD] [list {VBN VDD PB} {PB PB}] TAP \
  [list {PB VDD VBN} {PB PB}] [dummy VDD] TAP]
wells
band_end

##### replica follower MRF and target follower MTF in isolated p-wells: SR | ST | SR
##### (the deep nwell, at Y + gap - 0.15, 4.5 um from the pfets' nwell below)
set y0 [band 2 [expr {max(1.5, $NWTOP+4.5+0.15+0.01-$Y)}]]
lassign [fg MRF MTF] wf l nf
set h [expr {$nf/2}]
set isl [list SR [list TAP [dummy SR] [fingers $h SR VDD AR] [dummy SR] TAP] \
              ST [list TAP [dummy ST] [fingers $nf ST VDD VT] [dummy ST] TAP] \
              SR [list TAP [dummy SR] [fingers $h SR VDD AR] [dummy SR] TAP]]
# wells first: nwell painted over a drawn row would change its diffusion
set xi [expr {$XD+1.43+0.6}]
set ix {}
foreach {b segs} $isl {
  set xe [expr {$xi+0.6+[roww $l $segs]}]
  lappend ix [list $xi [expr {$xe+0.6}]]
  set xi [expr {$xe+0.6+1.5}]
}
set iy0 [expr {$y0-0.9}]; set iy1 [expr {$y0+$wf+0.6}]
set dx0 [expr {[lindex $ix 0 0]-1.03}]; set dx1 [expr {[lindex $ix end 1]+1.03}]
R dnwell $dx0 [expr {$iy0-1.03}] $dx1 [expr {$iy1+1.03}]
R nwell [expr {$dx0-0.4}] [expr {$iy0-1.43}] [expr {$dx1+0.4}] [expr {$iy1+1.43}]
foreach i $ix {lassign $i a e; R nwell $a $iy0 $e $iy1 erase}
foreach {b segs} $isl i $ix {row n [expr {[lindex $i 0]+0.6}] $y0 $l $wf $b $segs}
hook VDD [tapy n [expr {$dx0+0.3}] $iy0 $iy1] [expr {$iy1-0.06}] up
top [expr {$iy1+1.43}]
band_end

##### matched sinks: MRS/MTS and MRSN/MTSN interdigitated, A B B A
set y0 [band 2 3.0]
lassign [fg MRS MTS] wf l nf
set q [expr {$nf/4}]
set ab [pieces [list {GR SKR} {GT SKR} {GT SKR} {GR SKR}] $q VSS]
set x [row n $XD $y0 $l $wf VSS [list TAP [dummy VSS] $ab TAP $ab [dummy VSS] TAP]]
lassign [fg MRSN MTSN] wf l nf
set ab [pieces [list {GR VBN} {GT VBN} {GT VBN} {GR VBN}] [expr {$nf/2}] VSS]
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list TAP [dummy VSS] $ab [dummy VSS] TAP]]
band_end

##### replica tail MR7 and input MR3, bleed MRD, MRSD, servo mirror MA3/MA4
set y0 [band 5]
lassign [fg MR7] wf l nf
set x [row n $XD $y0 $l $wf VSS [concat TAP [list [dummy VSS]] [segments $nf 8 VSS RT VBN] [list [dummy VSS]] TAP]]
lassign [fg MR3] wf l nf
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [concat TAP [list [dummy VSS]] [segments $nf 32 RT AR VMID] [list [dummy VSS]] TAP]]
lassign [fg MRD] wf l nf
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list TAP [fingers $nf VSS OR OR] TAP]]
lassign [fg MRSD] wf l nf
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [fingers $nf VSS SKR SKR] TAP]]
lassign [fg MA3 MA4] wf l
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [dummy VSS] [list {XA VSS VBS} {XA XA}] [dummy VSS] TAP]]
band_end

##### beta multiplier's nfets (MB2 | MB1 | MB2), the boost's comparator MNK (MB1's size,
##### compared with it) beside them, MB3, start-up MSU2/MSU3, nfet switches, BK's inverter
##### MPB/MNB; then the pfets: start-up pull-up MSU1 and its supply switch MSS, the
##### power-down switches, the PD_BIAS inverter MPI/MNI and MKP
set y0 [band 6]
lassign [fg MB1 MB2 MB3 MNK] wf l
set h [expr {[lindex $SZ(MB2) 2]/2}]
set x [row n $XD $y0 $l $wf VSS [list TAP [dummy VSS] [fingers $h RS PB VBN] [list {VBN VSS} {VBN}] \
  [fingers $h RS PB VBN] [list {VSS BK} {VBN}] [dummy VSS] TAP [fingers [lindex $SZ(MB3) 2] VSS VBP VBN] \
  [dummy VSS] TAP]]
lassign [fg MSU2] wf l
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [list {SU VSS} {VBN}] TAP]]
lassign [fg MSU3] wf l
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [list {PB VSS} {SU}] TAP]]
lassign [fg MSN] wf l
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [list {VBN VSS} {PD_BIAS}] TAP]]
lassign [fg MSV] wf l
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [list {VBS VSS} {PD_BIAS}] TAP]]
lassign [fg MSU MNI MNB] wf l
set x [row n [expr {$x+1.0}] $y0 $l $wf VSS [list [list {SU VSS} {PD_BIAS}] [list {VSS PDB} {PD_BIAS}] \
  [list {VSS BST} {BK}] TAP]]
lassign [fg MSU1] wf l
set x [row p [expr {$x+1.5}] $y0 $l $wf VDD [list TAP [list {SUS SU} {VSS}] TAP]]
lassign [fg MSP MSD] wf l
set x [row p [expr {$x+1.0}] $y0 $l $wf VDD [list TAP [list {VBP VDD} {PDB}] [list {VDD VTOP} {PD_BIAS}] TAP]]
lassign [fg MSB MSS MPI MKP MPB] wf l
set x [row p [expr {$x+1.0}] $y0 $l $wf VDD [list TAP [list {PB VDD} {PDB}] [list {VDD SUS} {PD_BIAS}] \
  [list {PDB VDD} {PD_BIAS}] [list {BK VDD} {PDB}] [list {VDD BST} {BK}] TAP]]
wells
band_end

##### buses, ports
set H [expr {$Y+0.5}]
select top cell
set W [expr {[lindex [box values] 2]/200.0+0.6}]
foreach n $BUSES {
  if {![llength $BY($n)]} {error "bus $n: no track reaches it"}
  set y1 [expr {[tcl::mathfunc::min {*}$BY($n)]-0.3}]
  set y2 [expr {[tcl::mathfunc::max {*}$BY($n)]+0.3}]
  if {[lsearch $PORTS $n] >= 0} {set y2 $H}
  R metal3 [expr {$BX($n)-$BW($n)/2}] $y1 [expr {$BX($n)+$BW($n)/2}] $y2
}
set i 0
foreach n $PORTS {
  box [g [expr {$BX($n)-$BW($n)/2}]]um [g [expr {$H-1.0}]]um [g [expr {$BX($n)+$BW($n)/2}]]um [g $H]um
  label $n FreeSans 0.3 0 0 0 c metal3
  port make [incr i]
}
puts [format "bf_bias: %.2f x %.2f um (area %.0f um2); devices from x = %.2f" $W $H [expr {$W*$H}] $XD]
property FIXED_BBOX [list 0 0 [expr {round($W*200)}] [expr {round($H*200)}]]
save bf_bias
quit -noprompt
