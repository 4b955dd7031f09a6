# ============================================================================
# kgf_core.tcl : layout of the transconductor core with its CMFB
# ============================================================================

snap internal
drc off
set out build/layout

# ============================================================================
# Sizes, as in the schematics
# ============================================================================

# name     model          gate     W    L    contact
set sizes {
    load   pfet_01v8      pfet     3    0.75 bottom
    diode  pfet_01v8      pfet     3    0.75 bottom
    input  nfet_01v8_lvt  nfetlvt  4.5  1    bottom
    triode nfet_01v8_lvt  nfetlvt  1.5  2    top
    tail   nfet_01v8      nfet     4    2    top
    senseA nfet_01v8_lvt  nfetlvt  1    2    top
    senseB nfet_01v8_lvt  nfetlvt  1    2    bottom
    sink   nfet_01v8      nfet     4    2    top
}
set loadFingers 9

# ============================================================================
# Drawing primitives
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.19
    square via2 $x $y 0.14
}

# m2 track ends, painted last
set spans [dict create]

proc reach {net y x} {
    global spans
    set key [list $net $y]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] lo hi
        set x1 [expr {min($lo, $x)}]
        set x2 [expr {max($hi, $x)}]
        dict set spans $key [list $x1 $x2]
    } else {
        dict set spans $key [list $x $x]
    }
}

proc column {net x args} {
    set lo [tcl::mathfunc::min {*}$args]
    set hi [tcl::mathfunc::max {*}$args]
    rect m3 [expr {$x - 0.2}] [expr {$lo - 0.19}] [expr {$x + 0.2}] [expr {$hi + 0.19}]
    foreach y $args {
        via2 $x $y
        reach $net $y $x
    }
}

proc ring {diff contact x1 y1 x2 y2} {
    set w 0.8
    set h [expr {$w / 2.0}]
    foreach {a b c d} [list \
        $x1 $y1 $x2 [expr {$y1 + $w}] \
        $x1 [expr {$y2 - $w}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $w}] $y2 \
        [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach {a b c d} [list \
        [expr {$x1 + 0.3}] [expr {$y1 + $h}] [expr {$x2 - 0.3}] [expr {$y1 + $h}] \
        [expr {$x1 + 0.3}] [expr {$y2 - $h}] [expr {$x2 - 0.3}] [expr {$y2 - $h}] \
        [expr {$x1 + $h}] [expr {$y1 + $w + 0.3}] [expr {$x1 + $h}] [expr {$y2 - $w - 0.3}] \
        [expr {$x2 - $h}] [expr {$y1 + $w + 0.3}] [expr {$x2 - $h}] [expr {$y2 - $w - 0.3}]] {
        foreach layer [list $contact mcon] {
            rect $layer [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        }
    }
}

proc pin {name layer x y} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $name c $layer
    port make
}

# ============================================================================
# Devices from the kit's generator, one finger a cell
# ============================================================================

# A device cell's origin is the centre of its bounding box, which lies off
# the channel when the gate is contacted on one side only, so the channel
# centre is measured and kept with the cell.
set devices [dict create]
foreach {name model gate w l side} $sizes {
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]
    load $cell
    select top cell
    select area $gate
    units microns
    lassign [select bbox] x1 y1 x2 y2
    units internal
    set stub [expr {$w / 2.0 + ($gate eq "pfet" ? 0.32 : 0.275)}]
    dict set devices $name [dict create cell $cell w [expr {double($w)}] l $l side $side \
        pitch [expr {$l + 0.29}] offset [expr {($y1 + $y2) / 2.0}] stub $stub]
}

proc size {name key} {
    global devices
    return [dict get $devices $name $key]
}

load kgf_core
select clear

# ============================================================================
# Rows of abutted fingers and their wiring
# ============================================================================

# y of every m2 track and m1 rail a net at x drops to, with the vias
proc drops {net x tracks rails} {
    set ends {}
    if {[dict exists $tracks $net]} {
        foreach ty [dict get $tracks $net] {
            via1 $x $ty
            reach $net $ty $x
            lappend ends $ty
        }
    }
    if {[dict exists $rails $net]} {
        lappend ends [dict get $rails $net]
    }
    return $ends
}

# strips: nets of the source and drain strips, left to right, one more
# than the gates. A gate on the net of its outer strip is a dummy.
# tracks: net -> y of its m2 tracks. Strips and gates reach them in m1,
# over the channel or beyond the diffusion. rails: net -> y of an m1 rail.
proc row {kind x0 y strips gates tracks {rails {}}} {
    global devices
    set d [dict get $devices $kind]
    dict with d {}
    set sign [expr {$side eq "top" ? 1 : -1}]
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]

    set i 0
    foreach net $gates {
        set x [expr {$x0 + $i * $pitch}]
        box values ${x}um [expr {$y - $offset}]um ${x}um [expr {$y - $offset}]um
        getcell $cell child 0 0
        set ystub [expr {$y + $sign * $stub}]
        foreach ty [drops $net $x $tracks $rails] {
            if {$ty != $ystub} {
                rect m1 [expr {$x - 0.16}] $ystub [expr {$x + 0.16}] $ty
            }
        }
        incr i
    }

    set j 0
    foreach net $strips {
        set x [expr {$x0 + ($j - 0.5) * $pitch}]
        foreach ty [drops $net $x $tracks $rails] {
            if {$ty < $bottom} {
                rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $ty
            } elseif {$ty > $top} {
                rect m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $ty
            }
        }
        incr j
    }
}

# ============================================================================
# Floorplan
# ============================================================================

# rows by channel centre, from the bottom rail up

# CMFB quad and its tails
set vcmB    1.5
set outnB   2.1
set yB      [expr {$outnB + 0.725 + [size senseB stub]}]
set vddB    [expr {$yB + [size senseB w] / 2 + 0.4}]
set tail2   [expr {$vddB + 0.6}]
set cmoQ    [expr {$vddB + 1.2}]
set tail1   [expr {$vddB + 1.8}]
set vddA    [expr {$vddB + 2.4}]
set yA      [expr {$vddA + 0.4 + [size senseA w] / 2}]
set vcmA    [expr {$yA + [size senseA stub] + 0.725}]
set outpA   [expr {$vcmA + 0.6}]
set ySink   [expr {($tail1 + $tail2) / 2}]
set vbias   [expr {$ySink + [size sink stub]}]

# tail sinks, over-device tracks
set yTail2  [expr {$outpA + 1.1 + [size tail w] / 2}]
set yTail1  [expr {$yTail2 + [size tail w] + 1.2}]
set vtail2  [expr {$yTail2 + [size tail stub]}]
set vtail1  [expr {$yTail1 + [size tail stub]}]

# source channel and triode row, its lowest track left free
set spare   [expr {$vtail1 + 0.825}]
set s2T     [expr {$spare + 0.6}]
set s1T     [expr {$spare + 1.2}]
set yTriode [expr {$s1T + 0.5 + [size triode w] / 2}]

# input channel and input pair, over-device tracks
set inp     [expr {$yTriode + [size triode stub] + 0.775}]
set inn     [expr {$inp + 0.6}]
set yInput  [expr {$inn + 0.625 + [size input stub]}]
set s2I     [expr {$yInput - 1.05}]
set s1I     [expr {$yInput - 0.35}]
set outpI   [expr {$yInput + 0.35}]
set outnI   [expr {$yInput + 1.05}]

# rings, n-well and loads
set ptapTop [expr {$yInput + [size input w] / 2 + 1.5}]
set wellBot [expr {$ptapTop + 0.52}]
set ntapBot [expr {$wellBot + 0.18}]
set cmi     [expr {$ntapBot + 1.28}]
set yLoad   [expr {$cmi + [size load stub]}]
set cmoL    [expr {$yLoad - 0.8}]
set outpL   [expr {$yLoad}]
set outnL   [expr {$yLoad + 0.8}]
set ntapTop [expr {$yLoad + [size load w] / 2 + 1.5}]
set wellTop [expr {$ntapTop + 0.18}]
set vssRail 0.4
set vddRail [expr {$ntapTop - 0.4}]
set vddTap  [expr {$ntapBot + 0.4}]

# loads across, the diode island right of them
set loadPitch [size load pitch]
set loadLeft  [expr {-($loadFingers + 0.5) * $loadPitch}]
set diodeLeft [expr {-$loadLeft + 0.9 + [size diode pitch]}]
set xRight    [expr {$diodeLeft + 2.5 * [size diode pitch] + 1.5}]

# m3 columns and edges
set xVdd   10.5
set xCmo   11.85
set xOutn  12.6
set xOutp  13.35
set xVcm   6.5
set xTail  -12.6
set xLeft  -13.0

# ============================================================================
# Loads and CMFB diode
# ============================================================================

# ML1 (outn) and ML2 (outp) alternate drain by drain, which keeps their
# centroids within one finger pitch. The end dummies are tied to the drains
# beside them, because the row ends on drains.
set strips {}
for {set s 0} {$s <= 2 * $loadFingers} {incr s} {
    lappend strips [expr {$s % 2 ? "vdd" : ($s % 4 ? "outp" : "outn")}]
}
set strips [concat [lindex $strips 0] $strips [lindex $strips end]]
set gates [concat [lindex $strips 0] [lrepeat [expr {2 * $loadFingers}] cmi] [lindex $strips end]]
set loadTracks [dict create cmi $cmi cmo $cmoL outp $outpL outn $outnL]
row load $loadLeft $yLoad $strips $gates $loadTracks [dict create vdd $vddRail]
row diode $diodeLeft $yLoad {vdd vdd cmo cmo} {vdd cmo cmo} $loadTracks \
    [dict create vdd $vddRail]

# ============================================================================
# Input pair
# ============================================================================

# Four islands, A B B A, each with a dummy at both ends tied to its strips.
set inputTracks [dict create outn $outnI outp $outpI s1 $s1I s2 $s2I inp $inp inn $inn]
set island [expr {3 * [size input pitch] + 0.93}]
foreach {place strips gates} {
    -1.5 {outn outn s1 s1} {outn inp s1}
    -0.5 {outp outp s2 s2} {outp inn s2}
     0.5 {s2 s2 outp outp} {s2 inn outp}
     1.5 {s1 s1 outn outn} {s1 inp outn}
} {
    set x0 [expr {$place * $island - [size input pitch]}]
    row input $x0 $yInput $strips $gates $inputTracks
}

# ============================================================================
# Triode devices
# ============================================================================

# M3A, M4A, M4B, M3B in parallel between the sources, gates on the inputs.
set triodeStrips {s1 s1 s2 s1 s2 s1 s1}
set triodeGates  {s1 inp inn inn inp s1}
set triodeTracks [dict create s1 $s1T s2 $s2T inp $inp inn $inn]
row triode [expr {-2.5 * [size triode pitch]}] $yTriode $triodeStrips $triodeGates $triodeTracks

# ============================================================================
# Tail sinks
# ============================================================================

# MT1 (s1) and MT2 (s2) as pairs ABBA in the upper row and BAAB in the lower.
set tailLeft [expr {-4.5 * [size tail pitch]}]
set tailGates [concat vss [lrepeat 8 vtail] vss]
row tail $tailLeft $yTail1 {vss vss s1 vss s2 vss s2 vss s1 vss vss} $tailGates \
    [dict create vss [list [expr {$yTail1 - 1.4}] [expr {$yTail1 + 1.4}]] \
        s2 [expr {$yTail1 - 0.5}] s1 [expr {$yTail1 + 0.5}] vtail $vtail1]
row tail $tailLeft $yTail2 {vss vss s2 vss s1 vss s1 vss s2 vss vss} $tailGates \
    [dict create vss [list [expr {$yTail2 - 1.4}] [expr {$yTail2 + 1.4}]] \
        s2 [expr {$yTail2 - 0.5}] s1 [expr {$yTail2 + 0.5}] vtail $vtail2]

# ============================================================================
# CMFB
# ============================================================================

# Cross-coupled quad: M1 (outp) and M2 (vcm) above, M4 (vcm) and M3 (outn)
# below, with their channel between the two rows.
set quadLeft [expr {$xVcm - 1.5 * [size senseA pitch]}]
set quadTracks [dict create tail2 $tail2 cmo $cmoQ tail1 $tail1]
row senseA $quadLeft $yA {vdd vdd tail1 cmo cmo} {vdd outp vcm cmo} \
    [dict merge $quadTracks [dict create vcm $vcmA outp $outpA vdd $vddA]]
row senseB $quadLeft $yB {cmo cmo tail2 vdd vdd} {cmo vcm outn vdd} \
    [dict merge $quadTracks [dict create vcm $vcmB outn $outnB vdd $vddB]]

# M5 (tail1) and M6 (tail2) share the source strip.
row sink [expr {-6.0 - 1.5 * [size sink pitch]}] $ySink \
    {tail1 tail1 vss tail2 tail2} {tail1 vbias vbias tail2} \
    [dict create tail1 $tail1 tail2 $tail2 vbias $vbias] [dict create vss $vssRail]

# ============================================================================
# Columns between rows
# ============================================================================

foreach side {-1 1} {
    column outn [expr {$side * 6.0}] $outnI $outnL
    column outp [expr {$side * 1.6}] $outpI $outpL
    column s1   [expr {$side * 3.9}] [expr {$yTail2 + 0.5}] [expr {$yTail1 + 0.5}] $s1T $s1I
    column s2   [expr {$side * 3.1}] [expr {$yTail2 - 0.5}] [expr {$yTail1 - 0.5}] $s2T $s2I
}
column vdd   $xVdd  $vddTap $vddA $vddB
column cmo   $xCmo  $cmoL $cmoQ
column outn  $xOutn $outnL $outnB
column outp  $xOutp $outpL $outpA
column vcm   $xVcm  $vcmB $vcmA
column vtail $xTail $vtail2 $vtail1
via1 $xVdd $vddTap

# tail sources to the ring
foreach y [list [expr {$yTail2 - 1.4}] [expr {$yTail2 + 1.4}] \
               [expr {$yTail1 - 1.4}] [expr {$yTail1 + 1.4}]] {
    foreach x {-12.6 12.6} {
        via1 $x $y
        reach vss $y $x
    }
}

# ============================================================================
# Tracks, wells, rings
# ============================================================================

set xPinL [expr {$xLeft + 0.2}]
set xPinR [expr {$xRight - 0.2}]
foreach {net y x} [list inp $inp $xPinL inn $inn $xPinL cmi $cmi $xPinL \
        vbias $vbias $xPinL outn $outnL $xPinR outp $outpL $xPinR \
        cmo $cmoL $xPinR vcm $vcmB $xPinR] {
    reach $net $y $x
}
dict for {key ends} $spans {
    lassign $key net y
    lassign $ends lo hi
    rect m2 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
}

rect nwell [expr {$xLeft + 0.02}] $wellBot [expr {$xRight + 0.18}] $wellTop
ring psd psc $xLeft 0 13.0 $ptapTop
ring nsd nsc [expr {$xLeft + 0.2}] $ntapBot $xRight $ntapTop

# ============================================================================
# Ports
# ============================================================================

pin inp   m2 $xPinL $inp
pin inn   m2 $xPinL $inn
pin cmi   m2 $xPinL $cmi
pin vbias m2 $xPinL $vbias
pin vtail m3 $xTail [expr {($vtail1 + $vtail2) / 2}]
pin outn  m2 $xPinR $outnL
pin outp  m2 $xPinR $outpL
pin cmo   m2 $xPinR $cmoL
pin vcm   m2 $xPinR $vcmB
pin vdd   m1 0 $vddRail
pin vss   m1 0 $vssRail

# ============================================================================
# Output
# ============================================================================

file mkdir $out
select top cell
gds write $out/kgf_core.gds
quit -noprompt
