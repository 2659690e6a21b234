# bf_strip: the slice's three leaves abutted, bf_tap | bf_pre | bf_latch (reads their .mag here)
# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bf_strip.tcl

# leaf width (um) from its fixed bounding box (internal units of 5 nm)
proc width {cell} {
    load $cell
    select top cell
    set b [property FIXED_BBOX]
    if {$b eq ""} { set b [box values] }
    return [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
}
set w1 [width bf_tap]
set w2 [width bf_pre]

file delete -force bf_strip.mag
load bf_strip
snap internal
set x 0
foreach {cell w} [list bf_tap $w1 bf_pre $w2 bf_latch 0] {
    box ${x}um 0 ${x}um 0
    getcell $cell child 0 0 parent ${x}um 0
    identify x$cell
    set x [expr {$x + $w}]
}
# ---- ports of the strip, drawn over the leaves' own pin shapes
proc pins {cell} {
    set f [open $cell.mag]
    set out [dict create]
    foreach ln [split [read $f] \n] {
        if {[lindex $ln 0] eq "flabel"} {dict set out [lindex $ln end] [lrange $ln 1 5]}
    }
    close $f
    return $out
}
set idx 0
foreach {cell x0 names} [list bf_tap 0 {LO LO HI HI VSS VSS} \
                             bf_pre $w1 {VDD VDD INP VIN VBN VBN VBP VBP VBS VBS} \
                             bf_latch [expr {$w1 + $w2}] {VDDD VDDD CLK CLK Q Q}] {
    set p [pins $cell]
    foreach {leaf name} $names {
        lassign [dict get $p $leaf] layer x1 y1 x2 y2
        box [expr {$x0 + $x1 * 0.005}]um [expr {$y1 * 0.005}]um [expr {$x0 + $x2 * 0.005}]um [expr {$y2 * 0.005}]um
        paint $layer
        label $name FreeSans 0.3 0 0 0 c $layer
        port make [incr idx]
    }
}

save bf_strip
quit -noprompt
