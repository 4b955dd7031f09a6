# ============================================================================
# kgf_core.tcl : layout of the core and its two scaled terminations
# ============================================================================

snap internal
drc off
set out build/layout

# ============================================================================
# Sizes, as in the schematics
# ============================================================================

# Each cell's entry is fingers x finger width / length, in um. Loads and
# tails count fingers a side, the CMFB diode its fingers, the input pair two
# fingers a side in A B B A, the triode devices one or two fingers for each
# input, and every other group one finger a device.
#   group   model          gate     contact  kgf_core   kgf_core_t1  kgf_core_t3
set sizes {
    load    pfet_01v8_lvt  pfetlvt  bottom   27x1.5/1.5 36x1.47/1.5  11x1.52/1.5
    diode   pfet_01v8_lvt  pfetlvt  bottom   3x1.5/1.5  4x1.47/1.5   1x1.86/1.5
    input   nfet_01v8_lvt  nfetlvt  bottom   2x3.5/1    2x4.57/1     2x1.45/1
    triode  nfet_01v8_lvt  nfetlvt  top      2x1.93/4   2x2.51/4     1x1.45/4
    tail    nfet_01v8      nfet     top      9x16/4     12x15.68/4   4x14.94/4
    senseA  nfet_01v8_lvt  nfetlvt  top      1x1/2      1x1.31/2     1x0.42/2
    senseB  nfet_01v8_lvt  nfetlvt  bottom   1x1/2      1x1.31/2     1x0.42/2
    sink    nfet_01v8      nfet     top      1x4/2      1x5.22/2     1x1.66/2
}
set cells {kgf_core kgf_core_t1 kgf_core_t3}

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

# diffusion, li and m1 over one box, contacts along its long axis
proc tap {diff contact x1 y1 x2 y2} {
    foreach layer [list $diff li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        lassign [list [expr {$x1 + 0.3}] $yc [expr {$x2 - 0.3}] $yc] a b c d
    } else {
        lassign [list $xc [expr {$y1 + 0.3}] $xc [expr {$y2 - 0.3}]] a b c d
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

proc ring {diff contact x1 y1 x2 y2} {
    set w 0.8
    tap $diff $contact $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $diff $contact $x1 [expr {$y2 - $w}] $x2 $y2
    tap $diff $contact $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    tap $diff $contact [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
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
proc makeDevices {column} {
    global sizes devices
    set devices [dict create]
    foreach {name model gate side core t1 t3} $sizes {
        set entry [lindex [list $core $t1 $t3] $column]
        if {![regexp {^(\d+)x([0-9.]+)/([0-9.]+)$} $entry -> fingers w l]} {
            error "size of $name unreadable: $entry"
        }
        switch $name {
            load - tail { set drawn [expr {$fingers >= 2}] }
            diode       { set drawn [expr {$fingers >= 1}] }
            input       { set drawn [expr {$fingers == 2}] }
            triode      { set drawn [expr {$fingers in {1 2}}] }
            default     { set drawn [expr {$fingers == 1}] }
        }
        if {!$drawn} {
            error "$name: $fingers fingers cannot be drawn"
        }
        set top [expr {$side eq "top"}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]
        load $cell
        select top cell
        select area $gate
        units microns
        lassign [select bbox] x1 y1 x2 y2
        units internal
        set stub [expr {$w / 2.0 + ([string match pfet* $gate] ? 0.32 : 0.275)}]
        dict set devices $name [dict create cell $cell w [expr {double($w)}] l $l \
            side $side fingers $fingers pitch [expr {$l + 0.29}] \
            offset [expr {($y1 + $y2) / 2.0}] stub $stub]
    }
}

proc size {name key} {
    global devices
    return [dict get $devices $name $key]
}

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

# Strips and gates of two devices, first and second, with the given fingers
# a side on a common source. An odd count ends on drains, which alternate
# first and second. An even count ends on sources, with the drains in
# A B B A order. The end dummies take the net of the strip beside them.
proc interdigitate {fingers first second source gate} {
    if {$fingers % 2} {
        set strips {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend strips [expr {$i % 2 ? $second : $first}]
            if {$i < $fingers} {
                lappend strips $source
            }
        }
    } else {
        set strips [list $source]
        for {set i 0} {$i < $fingers} {incr i} {
            lappend strips [expr {($i + 1) / 2 % 2 ? $second : $first}] $source
        }
    }
    set strips [concat [lindex $strips 0] $strips [lindex $strips end]]
    set gates [concat [lindex $strips 0] [lrepeat [expr {2 * $fingers}] $gate] \
        [lindex $strips end]]
    return [list $strips $gates]
}

# Diode-connected fingers between vdd and a drain net, vdd on the left, with
# a dummy at both ends.
proc diodeFingers {fingers drain} {
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$i % 2 ? $drain : "vdd"}]
    }
    set strips [concat [lindex $strips 0] $strips [lindex $strips end]]
    set gates [concat [lindex $strips 0] [lrepeat $fingers $drain] [lindex $strips end]]
    return [list $strips $gates]
}

# Summed finger offset of the first device less the second's, in pitches,
# for a row drawn by interdigitate
proc skew {fingers} {
    lassign [interdigitate $fingers a b s g] strips gates
    set centre [expr {([llength $gates] - 1) / 2.0}]
    set total 0.0
    for {set i 0} {$i < [llength $gates]} {incr i} {
        set pair [lrange $strips $i [expr {$i + 1}]]
        if {"s" ni $pair} {
            continue
        }
        set sign [expr {"a" in $pair ? 1 : ("b" in $pair ? -1 : 0)}]
        set total [expr {$total + $sign * ($i - $centre)}]
    }
    return $total
}

# The loads are folded into two rows, the diode at the end of the upper one.
# The lower row takes the count a side that leaves the cell narrowest, given
# the half width that the other rows need, and of those the one whose
# centroid error the flipped upper row cancels best. Returns that count and
# the strip-to-strip span of each row.
proc loadSplit {halfWidth} {
    set loads   [size load fingers]
    set pitch   [size load pitch]
    set diode   [size diode fingers]
    set best {}
    for {set lower [expr {($loads + 1) / 2}]} {$lower < $loads} {incr lower} {
        set upper [expr {$loads - $lower}]
        set spanLower [expr {(2 * $lower + 2) * $pitch}]
        set spanUpper [expr {(2 * $upper + 1.5) * $pitch + 0.9 +
                             ($diode + 2.5) * [size diode pitch]}]
        set half  [expr {max($halfWidth, max($spanLower, $spanUpper) / 2 + 2.0)}]
        set error [expr {abs([skew $lower] - [skew $upper])}]
        if {$best eq "" || $half < [lindex $best 0] - 1e-6 ||
                ($half < [lindex $best 0] + 1e-6 && $error < [lindex $best 1])} {
            set best [list $half $error $lower $spanLower $spanUpper]
        }
    }
    return [lrange $best 2 end]
}

# ============================================================================
# One cell
# ============================================================================

proc drawCore {name} {
    global spans
    set spans [dict create]
    load $name
    select clear

    # ---- floorplan, rows by channel centre from the bottom rail up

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
    set vbias   [expr {max($ySink + [size sink stub], $tail1 + 0.6)}]

    # tail rows, over-device tracks, a p-tap bar above each
    set yTail2  [expr {$outpA + 1.1 + [size tail w] / 2}]
    set yTail1  [expr {$yTail2 + [size tail w] + 2.0}]
    set vtail2  [expr {$yTail2 + [size tail stub]}]
    set vtail1  [expr {$yTail1 + [size tail stub]}]
    set tapBar2 [expr {$yTail2 + [size tail w] / 2 + 0.8}]
    set tapBar1 [expr {$vtail1 + 0.5}]

    # source channel and triode row, its lowest track left free
    set spare   [expr {$tapBar1 + 1.2}]
    set s2T     [expr {$spare + 0.6}]
    set s1T     [expr {$spare + 1.2}]
    set yTriode [expr {$s1T + 0.5 + [size triode w] / 2}]

    # Input channel and input pair. Its four tracks run over the channel
    # where it is wide enough, and step up over its top edge where it is
    # not, because the gate contacts take the space below.
    set inp     [expr {$yTriode + [size triode stub] + 0.775}]
    set inn     [expr {$inp + 0.6}]
    set yInput  [expr {$inn + 0.625 + [size input stub]}]
    set s2I     [expr {$yInput + max(-1.05, 0.3 - [size input w] / 2)}]
    set s1I     [expr {$s2I + 0.7}]
    set outpI   [expr {$s2I + 1.4}]
    set outnI   [expr {$s2I + 2.1}]

    # Rings, n-well and the two load rows with an n-tap bar between them.
    # The output tracks swap places in the upper row, so that outp and outn
    # each have one track beside the cmi gate track.
    set ptapTop [expr {max($yInput + [size input w] / 2 + 1.5, $outnI + 1.3)}]
    set wellBot [expr {$ptapTop + 0.52}]
    set ntapBot [expr {$wellBot + 0.18}]
    set stub    [expr {max([size load stub], [size diode stub])}]
    set wide    [expr {max([size load w], [size diode w])}]
    set over    [expr {max(-0.4, 0.3 - [size load w] / 2)}]
    set cmi1    [expr {$ntapBot + 1.28}]
    set yLoad1  [expr {$cmi1 + $stub}]
    set outpL1  [expr {$yLoad1 + $over}]
    set outnL1  [expr {$outpL1 + 0.8}]
    set tapBar  [expr {max($yLoad1 + $wide / 2 + 0.45, $outnL1 + 0.8) + 0.5}]
    set vddBar  [expr {$tapBar + 0.4}]
    set cmi2    [expr {$tapBar + 1.28}]
    set yLoad2  [expr {$cmi2 + $stub}]
    set outnL2  [expr {$yLoad2 + $over}]
    set outpL2  [expr {$outnL2 + 0.8}]
    set cmoL    [expr {max($yLoad2 + $wide / 2 + 0.45, $outpL2 + 0.8)}]
    set ntapTop [expr {$cmoL + 1.3}]
    set wellTop [expr {$ntapTop + 0.18}]
    set vssRail 0.4
    set vddRail [expr {$ntapTop - 0.4}]
    set vddTap  [expr {$ntapBot + 0.4}]

    # fingers a side of the two tail rows and the two load rows
    set tails   [size tail fingers]
    set lower   [expr {($tails + 1) / 2}]
    set upper   [expr {$tails / 2}]
    set triodes [size triode fingers]
    set island  [expr {3 * [size input pitch] + 0.93}]

    # Edges from the widest row, and no nearer than the right-hand m3
    # columns allow.
    set xRight [expr {max(($lower + 1) * [size tail pitch] + 1.55,
                          1.5 * $island + 1.5 * [size input pitch] + 1.6,
                          ($triodes + 1) * [size triode pitch] + 1.6,
                          16.6)}]
    lassign [loadSplit $xRight] loadsLower spanLower spanUpper
    set loadsUpper [expr {[size load fingers] - $loadsLower}]
    set xRight [expr {max($xRight, max($spanLower, $spanUpper) / 2 + 2.0)}]

    # The upper load row is centred with its diode island, so its loads sit
    # left of the centre line by half the island. Both loads move alike.
    set loadPitch  [size load pitch]
    set loadLeft1  [expr {-($loadsLower + 0.5) * $loadPitch}]
    set loadLeft2  [expr {-$spanUpper / 2 + 0.5 * $loadPitch}]
    set diodeLeft  [expr {$loadLeft2 + (2 * $loadsUpper + 1) * $loadPitch + 0.9 +
                          [size diode pitch]}]
    puts "$name: loads $loadsLower and $loadsUpper fingers a side, width [expr {2 * $xRight}] um"

    set xLeft  [expr {-$xRight}]
    set xRing  [expr {$xRight - 0.4}]
    set xVdd   10.5
    set xOutn  12.6
    set xCmo   14.1
    set xOutp  15.6
    set xVcm   6.5
    set xTail  [expr {-$xRing}]

    # ---- loads and CMFB diode

    # ML1 (outn) and ML2 (outp) share the drain strips in turn over two rows.
    # The upper row starts on outp, so that its centroid error cancels the
    # lower's. The diode's fingers have their own island at the end of the
    # upper row, with a dummy at each end.
    lassign [interdigitate $loadsLower outn outp vdd cmi] strips gates
    row load $loadLeft1 $yLoad1 $strips $gates \
        [dict create cmi $cmi1 outp $outpL1 outn $outnL1] [dict create vdd $vddBar]
    set upperTracks [dict create cmi $cmi2 cmo $cmoL outp $outpL2 outn $outnL2]
    lassign [interdigitate $loadsUpper outp outn vdd cmi] strips gates
    row load $loadLeft2 $yLoad2 $strips $gates $upperTracks [dict create vdd $vddRail]
    lassign [diodeFingers [size diode fingers] cmo] strips gates
    row diode $diodeLeft $yLoad2 $strips $gates $upperTracks [dict create vdd $vddRail]

    # ---- input pair

    # Four islands, A B B A, each with a dummy at both ends tied to its strips.
    set inputTracks [dict create outn $outnI outp $outpI s1 $s1I s2 $s2I inp $inp inn $inn]
    foreach {place strips gates} {
        -1.5 {outn outn s1 s1} {outn inp s1}
        -0.5 {outp outp s2 s2} {outp inn s2}
         0.5 {s2 s2 outp outp} {s2 inn outp}
         1.5 {s1 s1 outn outn} {s1 inp outn}
    } {
        set x0 [expr {$place * $island - [size input pitch]}]
        row input $x0 $yInput $strips $gates $inputTracks
    }

    # ---- triode devices

    # M3A, M4A, M4B, M3B in parallel between the sources, gates on the
    # inputs. With one finger for each input, M3A and M4A alone, mirrored
    # about the centre line on a shared s2 strip.
    if {$triodes == 2} {
        set triodeStrips {s1 s1 s2 s1 s2 s1 s1}
        set triodeGates  {s1 inp inn inn inp s1}
    } else {
        set triodeStrips {s1 s1 s2 s1 s1}
        set triodeGates  {s1 inp inn s1}
    }
    set triodeTracks [dict create s1 $s1T s2 $s2T inp $inp inn $inn]
    row triode [expr {-($triodes + 0.5) * [size triode pitch]}] $yTriode \
        $triodeStrips $triodeGates $triodeTracks

    # ---- tail sinks

    # MT1 (s1) and MT2 (s2) share the drain strips in turn over two rows. The
    # upper row starts on s2, so that its centroid error cancels the lower's.
    set tailTracks2 [dict create vss [list [expr {$yTail2 - 1.4}] [expr {$yTail2 + 1.4}]] \
        s2 [expr {$yTail2 - 0.5}] s1 [expr {$yTail2 + 0.5}] vtail $vtail2]
    set tailTracks1 [dict create vss [list [expr {$yTail1 - 1.4}] [expr {$yTail1 + 1.4}]] \
        s2 [expr {$yTail1 - 0.5}] s1 [expr {$yTail1 + 0.5}] vtail $vtail1]
    lassign [interdigitate $lower s1 s2 vss vtail] strips gates
    row tail [expr {-($lower + 0.5) * [size tail pitch]}] $yTail2 $strips $gates $tailTracks2
    lassign [interdigitate $upper s2 s1 vss vtail] strips gates
    row tail [expr {-($upper + 0.5) * [size tail pitch]}] $yTail1 $strips $gates $tailTracks1

    # ---- CMFB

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

    # ---- columns between rows

    foreach side {-1 1} {
        column outn [expr {$side * 6.0}] $outnI $outnL1 $outnL2
        column outp [expr {$side * 1.6}] $outpI $outpL1 $outpL2
        column cmi  [expr {$side * 8.4}] $cmi1 $cmi2
        column s1   [expr {$side * 3.9}] [expr {$yTail2 + 0.5}] [expr {$yTail1 + 0.5}] $s1T $s1I
        column s2   [expr {$side * 3.1}] [expr {$yTail2 - 0.5}] [expr {$yTail1 - 0.5}] $s2T $s2I
    }
    column vdd   $xVdd  $vddTap $vddA $vddB
    column cmo   $xCmo  $cmoL $cmoQ
    column outn  $xOutn $outnL1 $outnB
    column outp  $xOutp $outpL1 $outpA
    column vcm   $xVcm  $vcmB $vcmA
    column vtail $xTail $vtail2 $vtail1
    via1 $xVdd $vddTap

    # tail sources to the ring
    foreach y [list [expr {$yTail2 - 1.4}] [expr {$yTail2 + 1.4}] \
                   [expr {$yTail1 - 1.4}] [expr {$yTail1 + 1.4}]] {
        foreach x [list [expr {-$xRing}] $xRing] {
            via1 $x $y
            reach vss $y $x
        }
    }

    # ---- tracks, wells, rings

    set xPinL [expr {$xLeft + 0.2}]
    set xPinR [expr {$xRight - 0.2}]
    foreach {net y x} [list inp $inp $xPinL inn $inn $xPinL cmi $cmi2 $xPinL \
            vbias $vbias $xPinL outn $outnL2 $xPinR outp $outpL2 $xPinR \
            cmo $cmoL $xPinR vcm $vcmB $xPinR] {
        reach $net $y $x
    }

    # Each s2 track takes the span of the s1 track beside it, so the two
    # sources carry the same wire and cross the same columns.
    foreach {y1 y2} [list [expr {$yTail2 + 0.5}] [expr {$yTail2 - 0.5}] \
            [expr {$yTail1 + 0.5}] [expr {$yTail1 - 0.5}] $s1T $s2T $s1I $s2I] {
        set ends [concat [dict get $spans [list s1 $y1]] [dict get $spans [list s2 $y2]]]
        foreach x $ends {
            reach s1 $y1 $x
            reach s2 $y2 $x
        }
    }

    dict for {key ends} $spans {
        lassign $key net y
        lassign $ends lo hi
        rect m2 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
    }

    rect nwell [expr {$xLeft + 0.02}] $wellBot [expr {$xRight - 0.02}] $wellTop
    ring psd psc $xLeft 0 $xRight $ptapTop
    ring nsd nsc [expr {$xLeft + 0.2}] $ntapBot [expr {$xRight - 0.2}] $ntapTop
    tap nsd nsc [expr {$xLeft + 1.0}] $tapBar [expr {$xRight - 1.0}] [expr {$tapBar + 0.8}]

    # The ring alone leaves the middle of the tail rows more than 15 um from
    # a p-tap, which Magic's LU.2 refuses, so a bar joins its sides above
    # each row.
    foreach y [list $tapBar2 $tapBar1] {
        tap psd psc [expr {$xLeft + 0.8}] $y [expr {$xRight - 0.8}] [expr {$y + 0.8}]
    }

    # ---- ports

    pin inp   m2 $xPinL $inp
    pin inn   m2 $xPinL $inn
    pin cmi   m2 $xPinL $cmi2
    pin vbias m2 $xPinL $vbias
    pin vtail m3 $xTail [expr {($vtail1 + $vtail2) / 2}]
    pin outn  m2 $xPinR $outnL2
    pin outp  m2 $xPinR $outpL2
    pin cmo   m2 $xPinR $cmoL
    pin vcm   m2 $xPinR $vcmB
    pin vdd   m1 0 $vddRail
    pin vss   m1 0 $vssRail
}

# ============================================================================
# Output
# ============================================================================

file mkdir $out
set column 0
foreach name $cells {
    makeDevices $column
    drawCore $name
    select top cell
    gds write $out/$name.gds
    incr column
}
quit -noprompt
