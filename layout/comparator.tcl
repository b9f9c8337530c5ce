# ============================================================================
# comparator.tcl  Layout of the auto-zeroed comparator
# ============================================================================
#
# Every transistor is drawn as single-finger units from the kit's generator.
# Each unit terminal rises on its own metal2 strap to its net's metal3 track
# in the channel above the devices. Capacitor plates drop on metal4 straps
# from the row above the channel. Series resistor segments are joined
# locally on metal1.

set grid 0.005
set out  [file normalize build/layout]
file mkdir $out
foreach stale [glob -nocomplain $out/*.mag $out/*.gds] { file delete $stale }
cd $out

drc off
snap internal
load comparator -silent

# ---------------------------------------------------------------- devices
# name    type  w     l     units  drain      gate       source
# Units are fingers times multiplier, and w is the width of one unit.
# Type pl is the low-threshold pfet.
set devices {
    MCK1P   p   0.84  0.15  1  clk_n      CLK        VDD
    MCK1N   n   0.42  0.15  1  clk_n      CLK        VSS
    MCK2P   p   0.84  0.15  1  clk_d      clk_n      VDD
    MCK2N   n   0.42  0.15  1  clk_d      clk_n      VSS
    MCK3P   p   0.84  0.15  1  clk_b      clk_d      VDD
    MCK3N   n   0.42  0.15  1  clk_b      clk_d      VSS
    MEN1P   p   0.84  0.15  1  en_n       STROBE_EN  VDD
    MEN1N   n   0.42  0.15  1  en_n       STROBE_EN  VSS
    MEN2P   p   0.84  0.15  1  en_d       en_n       VDD
    MEN2N   n   0.42  0.15  1  en_d       en_n       VSS
    MSTPA   p   0.84  0.15  1  strobe_n   en_d       VDD
    MSTPB   p   0.84  0.15  1  strobe_n   clk_b      VDD
    MSTNA   n   0.84  0.15  1  strobe_n   en_d       mst_m
    MSTNB   n   0.84  0.15  1  mst_m      clk_b      VSS
    MST3P   p   2     0.15  1  strobe     strobe_n   VDD
    MST3N   n   1     0.15  1  strobe     strobe_n   VSS
    MAZ1P   p   0.84  0.15  1  az_n       AZ         VDD
    MAZ1N   n   0.42  0.15  1  az_n       AZ         VSS
    MAZ2P   p   0.84  0.15  1  az1        az_n       VDD
    MAZ2N   n   0.42  0.15  1  az1        az_n       VSS
    MAZ3P   p   0.84  0.15  1  az1_b      az1        VDD
    MAZ3N   n   0.42  0.15  1  az1_b      az1        VSS
    MAZ4P   p   0.84  0.15  1  az2        az1_b      VDD
    MAZ4N   n   0.42  0.15  1  az2        az1_b      VSS
    MAZ5P   p   0.84  0.15  1  az2_b      az2        VDD
    MAZ5N   n   0.42  0.15  1  az2_b      az2        VSS
    MEQ0P   p   0.84  0.15  1  eq_in_n    EQ         VDD
    MEQ0N   n   0.42  0.15  1  eq_in_n    EQ         VSS
    MEQ1P   p   0.84  0.15  1  eq_a       strobe     VDD
    MEQ1N   n   0.42  0.15  1  eq_a       strobe     VSS
    MEQ2P   p   0.84  0.15  1  eq_d       eq_rc      VDD
    MEQ2N   n   0.42  0.15  1  eq_d       eq_rc      eq_s
    MEQ4P   p   0.84  0.15  1  eq_d       eq_late_n  eq_m
    MEQ7P   p   0.84  0.15  1  eq_m       eq_in_n    VDD
    MEQ4N   n   0.42  0.15  1  eq_s       eq_late_n  VSS
    MEQ7N   n   0.42  0.15  1  eq_s       eq_in_n    VSS
    MEQ5P   p   1     1     1  eq_slow    eq_in_n    VDD
    MEQ5N   n   0.5   1     1  eq_slow    eq_in_n    VSS
    MEQ6P   p   1     1     1  eq_late_n  eq_slow    VDD
    MEQ6N   n   0.5   1     1  eq_late_n  eq_slow    VSS
    MEQ3P   p   0.84  0.15  1  eq_n       eq_d       VDD
    MEQ3N   n   0.42  0.15  1  eq_n       eq_d       VSS
    M1P     n   8     0.5   8  o1n        INP        s1
    M1N     n   8     0.5   8  o1p        INN        s1
    M1T     n   4     1     9  s1         NB         VSS
    MEQA    p   2     0.15  1  o1p        eq_n       o1n
    MCL1P   n   1     0.15  1  o1p        o1p        o1n
    MCL1N   n   1     0.15  1  o1n        o1n        o1p
    MZ1PN   n   1.68  0.15  1  x2p        az1        vr
    MZ1NN   n   1.68  0.15  1  x2n        az1        vr
    MZ1PP   pl  10.08 0.35  1  x2p        az1_b      vr
    MZ1NP   pl  10.08 0.35  1  x2n        az1_b      vr
    M2P     n   6     0.3   2  o2n        x2p        s2
    M2N     n   6     0.3   2  o2p        x2n        s2
    M2T     n   4     1     4  s2         NB         VSS
    MEQB    p   1     0.15  1  o2p        eq_n       o2n
    MCL2P   n   0.42  0.15  1  o2p        o2p        o2n
    MCL2N   n   0.42  0.15  1  o2n        o2n        o2p
    MZ2PN   n   1.68  0.15  1  x3p        az2        vr
    MZ2NN   n   1.68  0.15  1  x3n        az2        vr
    MZ2PP   pl  3.36  0.35  1  x3p        az2_b      vr
    MZ2NP   pl  3.36  0.35  1  x3n        az2_b      vr
    MLIP    n   2     0.3   2  fp         x3p        tail
    MLIN    n   2     0.3   2  fn         x3n        tail
    MLT     n   4     0.15  1  tail       strobe     VSS
    MLXP    n   1     0.15  1  lp         ln         fp
    MLXN    n   1     0.15  1  ln         lp         fn
    MLRP    p   0.84  0.15  1  lp         strobe     VDD
    MLRN    p   0.84  0.15  1  ln         strobe     VDD
    MLPP    p   1     0.15  1  lp         ln         VDD
    MLPN    p   1     0.15  1  ln         lp         VDD
    MLFP    p   0.42  0.15  1  fp         strobe     VDD
    MLFN    p   0.42  0.15  1  fn         strobe     VDD
    MBPP    p   0.84  0.15  1  set        lp         VDD
    MBPN    n   0.42  0.15  1  set        lp         VSS
    MBNP    p   0.84  0.15  1  reset      ln         VDD
    MBNN    n   0.42  0.15  1  reset      ln         VSS
    MSQPA   p   1.68  0.15  1  msq_m      reset      VDD
    MSQPB   p   1.68  0.15  1  q          q_b        msq_m
    MSQNA   n   0.42  0.15  1  q          reset      VSS
    MSQNB   n   0.42  0.15  1  q          q_b        VSS
    MSBPA   p   1.68  0.15  1  msb_m      set        VDD
    MSBPB   p   1.68  0.15  1  q_b        q          msb_m
    MSBNA   n   0.42  0.15  1  q_b        set        VSS
    MSBNB   n   0.42  0.15  1  q_b        q          VSS
    MOD1P   p   0.84  0.15  1  dout_n     q          VDD
    MOD1N   n   0.42  0.15  1  dout_n     q          VSS
    MOD2P   p   1.68  0.15  1  DOUT       dout_n     VDD
    MOD2N   n   0.84  0.15  1  DOUT       dout_n     VSS
    MOBP    p   0.84  0.15  1  q_b_load   q_b        VDD
    MOBN    n   0.42  0.15  1  q_b_load   q_b        VSS
    DN1     n   8     0.5   2  VSS        VSS        VSS
    DN2     n   6     0.3   2  VSS        VSS        VSS
    DN3     n   2     0.3   2  VSS        VSS        VSS
}

# ---------------------------------------------------------------- resistors
# name    w     segments  length  first  last
# Long resistors are series segments, joined end to end on metal1.
set resistors {
    R1P   0.69  1   25    o1p    VDD
    R1N   0.69  1   25    o1n    VDD
    R2P   0.69  2   28.5  o2p    VDD
    R2N   0.69  2   28.5  o2n    VDD
    RV1   0.35  6   25    vr     VDD
    RV2   0.35  10  28    VSS    vr
    REQ   0.35  2   27.5  eq_rc  eq_a
}

# ---------------------------------------------------------------- capacitors
# name    w     top    bottom
# Top plate first. The bottom plate rises on the right edge, so each
# plate of a matched pair has a dummy on its left and a quiet plate on
# its right, and both halves face the same neighbours.
set capacitors {
    CD1A  31.5  VSS    VSS
    C1P   31.5  x2p    o1p
    CD1B  31.5  VSS    VSS
    C1N   31.5  x2n    o1n
    CD2A  12.1  VSS    VSS
    C2P   12.1  x3p    o2p
    CD2B  12.1  VSS    VSS
    C2N   12.1  x3n    o2n
    CD2C  12.1  VSS    VSS
    CB1   4.5   o1p    o1n
    CB2   2     o2p    o2n
    CNP   3.9   INP    o1p
    CNN   3.9   INN    o1n
    CVR   16    vr     VSS
    CEQ   7     eq_rc  VSS
}

# ---------------------------------------------------------------- row order
# Each group sits in its own guard ring: a substrate tie round n groups and
# resistors, an n-well tie round p groups. Units are device:index, listed
# left to right, and device:index:m swaps the unit's source and drain.
# Every pair is drawn so that its group reads the same from the right with
# the halves exchanged, which gives each strap of one half a twin of the
# other half with the same neighbours. The stage-1 pair is ABBA in four
# groups of four, and its right half is mirrored.
set groups {
    r  {R1P R1N}
    n  {DN1:0 M1P:0 M1N:0 M1N:1 M1P:1 M1P:2 M1N:2 M1N:3 M1P:3
        M1N:4:m M1P:4:m M1P:5:m M1N:5:m M1N:6:m M1P:6:m M1P:7:m M1N:7:m DN1:1}
    n  {M1T:0 M1T:1 M1T:2 M1T:3 M1T:4 M1T:5 M1T:6 M1T:7 M1T:8}
    p  {MZ1PP:0 MEQA:0 MZ1NP:0:m}
    n  {MZ1PN:0 MZ1NN:0:m MZ2PN:0 MZ2NN:0:m}
    n  {MCL1P:0 MCL1N:0:m}
    n  {DN2:0 M2P:0 M2N:0 M2P:1:m M2N:1:m DN2:1 M2T:0 M2T:1 M2T:2 M2T:3}
    r  {R2P R2N}
    n  {MCL2P:0 MCL2N:0:m}
    p  {MZ2PP:0 MEQB:0 MZ2NP:0:m}
    n  {DN3:0 MLIP:0 MLIN:0 MLIP:1:m MLIN:1:m DN3:1 MLT:0}
    n  {MLXP:0 MLXN:0:m}
    p  {MLFP:0 MLRP:0 MLPP:0 MLPN:0:m MLRN:0:m MLFN:0:m}
    p  {MBPP:0 MBNP:0 MSQPA:0 MSQPB:0 MSBPB:0 MSBPA:0 MOD1P:0 MOD2P:0 MOBP:0}
    n  {MBPN:0 MBNN:0 MSQNA:0 MSQNB:0 MSBNB:0 MSBNA:0 MOD1N:0 MOD2N:0 MOBN:0}
    n  {MCK1N:0 MCK2N:0 MCK3N:0 MEN1N:0 MEN2N:0 MSTNA:0 MSTNB:0 MST3N:0
        MAZ1N:0 MAZ2N:0 MAZ3N:0 MAZ4N:0 MAZ5N:0}
    p  {MCK1P:0 MCK2P:0 MCK3P:0 MEN1P:0 MEN2P:0 MSTPA:0 MSTPB:0 MST3P:0
        MAZ1P:0 MAZ2P:0 MAZ3P:0 MAZ4P:0 MAZ5P:0}
    n  {MEQ0N:0 MEQ5N:0 MEQ6N:0 MEQ1N:0 MEQ2N:0 MEQ4N:0 MEQ7N:0 MEQ3N:0}
    p  {MEQ0P:0 MEQ5P:0 MEQ6P:0 MEQ1P:0 MEQ2P:0 MEQ4P:0 MEQ7P:0 MEQ3P:0}
    r  {REQ RV1 RV2}
}

# ---------------------------------------------------------------- geometry
set unit_gap     1.0
set res_pitch    2.0
set ring_margin  1.2
set ring_width   0.6
set group_gap    2.5
set track_pitch  1.0
set track_width  0.4
set power_width  1.6
set channel_gap  2.0
set cap_gap      3.0

proc um {value} {
    global grid
    return [format "%.3fum" [expr {round($value/$grid)*$grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Rectangles of one generated cell, in um, by Magic layer
proc read_cell {def} {
    writeall force $def
    set file [open $def.mag]
    set layer ""
    set shapes [dict create]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1*0.005}] [expr {$y1*0.005}] \
                [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
    }
    close $file
    return $shapes
}

proc bounds {shapes layers} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach layer $layers {
        if {![dict exists $shapes $layer]} { continue }
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            lassign $box a b c d
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] \
                [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    return $box
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
}

# One generated cell per size, remembered with its terminal places
set prototypes [dict create]
set serial 0
proc prototype {kind args} {
    global prototypes serial
    set key [list $kind {*}$args]
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set params [sky130::${kind}_defaults]
    foreach {name value} $args { dict set params $name $value }
    box values 0 0 0 0
    incr serial
    magic::gencell sky130::$kind proto$serial {*}$params
    set def [instance list celldef proto$serial]
    select cell proto$serial
    delete
    set shapes [read_cell $def]
    dict set info def $def
    dict set info shapes $shapes
    dict set prototypes $key $info
    return $info
}

# The generator's check clamps a MIM at 30 um, so the kit's drawing
# procedure is called directly for the 31.5 um stage-1 capacitors.
proc mim {w} {
    global prototypes
    set key [list mim $w]
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set def [format "comparator_mim_%04d" [expr {round($w*100)}]]
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $w
    load $def -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    load comparator
    set shapes [read_cell $def]
    dict set info def $def
    dict set info shapes $shapes
    dict set prototypes $key $info
    return $info
}

proc place {def x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
}

# ---------------------------------------------------------------- pins
# pins: net -> list of {x y layer}; a strap rises (metal2) or falls (metal4)
set pins [dict create]
proc pin {net x y layer} {
    global pins
    dict lappend pins $net [list $x $y $layer]
}

# Tall via pads keep 0.14 um to the next strip at the 0.44 um finger pitch
proc via1 {x y} {
    rect m2contact [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

# ---------------------------------------------------------------- unit transistor
proc mos_unit {type w l x0 y0 drain gate source mirror} {
    global unit_gap
    set kind [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
                        pl sky130_fd_pr__pfet_01v8_lvt} $type]
    set info [prototype $kind w $w l $l nf 1 guard 0 botc 0]
    set shapes [dict get $info shapes]
    set body [bounds $shapes {ndiff pdiff nmos pmos pmoslvt poly}]
    lassign $body bx1 by1 bx2 by2
    set contacts [lsort -real -index 0 [dict get $shapes [string index $type 0]diffc]]
    set poly_contact [lindex [dict get $shapes polycont] 0]

    set x [expr {$x0 - $bx1 + 0.7}]
    set y [expr {$y0 - $by1}]
    place [dict get $info def] $x $y

    lassign [centre [lindex $contacts 0]] sx sy
    lassign [centre [lindex $contacts end]] dx dy
    lassign [centre $poly_contact] gx gy
    set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]
    set dx [expr {$dx+$x}]; set dy [expr {$dy+$y}]
    set gx [expr {$gx+$x}]; set gy [expr {$gy+$y}]

    # The gate rises from its own contact, and source and drain jog out
    # by the same distance, so a unit couples alike to both sides.
    rect m2contact [expr {$gx-0.16}] [expr {$gy-0.13}] [expr {$gx+0.16}] [expr {$gy+0.13}]
    pin $gate $gx $gy m2
    if {$mirror} { lassign [list $drain $source] source drain }
    foreach {net cx cy side} [list $source $sx $sy -1 $drain $dx $dy 1] {
        set jog [expr {$cx + $side*0.5}]
        via1 $cx $cy
        rect metal2 [expr {min($cx,$jog)-0.07}] [expr {$cy-0.07}] [expr {max($cx,$jog)+0.07}] [expr {$cy+0.07}]
        pin $net $jog $cy m2
    }
    return [list $x0 $y0 [expr {$bx2+$x+0.6}] [expr {$by2+$y}]]
}

# ---------------------------------------------------------------- resistor chain
proc resistor {w segments length x0 y0 first last} {
    global res_pitch
    set kind [expr {$w < 0.5 ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_0p69"}]
    set info [prototype $kind l $length guard 0]
    set shapes [dict get $info shapes]
    lassign [bounds $shapes {xpolycontact ppolyres}] bx1 by1 bx2 by2
    set ends [lsort -real -index 1 [dict get $shapes xpolycontact]]
    lassign [centre [lindex $ends 0]] - lower
    lassign [centre [lindex $ends end]] - upper
    set y [expr {$y0 - $by1}]
    set lower [expr {$lower+$y}]
    set upper [expr {$upper+$y}]
    set pitch [expr {$bx2 - $bx1 + $res_pitch}]
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x0 + 0.6 - $bx1 + $k*$pitch}]
        place [dict get $info def] $x $y
        lappend columns $x
    }

    # alternate metal1 joints at the lower and upper ends
    for {set k 0} {$k < $segments-1} {incr k} {
        set joint [expr {$k % 2 == 0 ? $lower : $upper}]
        rect metal1 [expr {[lindex $columns $k]-0.125}] [expr {$joint-0.2}] \
            [expr {[lindex $columns $k+1]+0.125}] [expr {$joint+0.2}]
    }
    set tail [expr {$segments % 2 == 1 ? $lower : $upper}]
    set xa [lindex $columns 0]
    set xb [lindex $columns end]
    via1 $xa $upper
    pin $first $xa $upper m2

    # a lower end leaves on a jog, clear of the strap from the upper end
    if {$tail == $upper} {
        via1 $xb $upper
        pin $last $xb $upper m2
    } else {
        set xs [expr {$xb + 0.7}]
        rect metal1 [expr {$xb-0.125}] [expr {$lower-0.2}] [expr {$xs+0.16}] [expr {$lower+0.2}]
        via1 $xs $lower
        pin $last $xs $lower m2
    }
    return [list $x0 $y0 [expr {$xb + $bx2 + 1.0}] [expr {$by2 - $by1 + $y0}]]
}

# ---------------------------------------------------------------- guard rings
proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set w $ring_width
    if {$kind eq "p"} {
        set diff nsubstratendiff; set cont nsubstratencontact; set net VDD
        rect nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}]
    } else {
        set diff psubstratepdiff; set cont psubstratepcontact; set net VSS
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}] $x1 [expr {$y2-$w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1+$w}] $y2 [expr {$x2-$w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
    }
    set h [expr {$w/2.0}]
    set m 0.165
    foreach {a b c d} [list \
            [expr {$x1+$h-$m}] [expr {$y1+$h-$m}] [expr {$x2-$h+$m}] [expr {$y1+$h+$m}] \
            [expr {$x1+$h-$m}] [expr {$y2-$h-$m}] [expr {$x2-$h+$m}] [expr {$y2-$h+$m}] \
            [expr {$x1+$h-$m}] [expr {$y1+$h-$m}] [expr {$x1+$h+$m}] [expr {$y2-$h+$m}] \
            [expr {$x2-$h-$m}] [expr {$y1+$h-$m}] [expr {$x2-$h+$m}] [expr {$y2-$h+$m}]] {
        rect $cont $a $b $c $d
    }

    # tie at the upper left corner, outside the ring
    set tx [expr {$x1+$h}]
    set ty [expr {$y2+0.35}]
    rect locali [expr {$tx-0.085}] [expr {$y2-$h}] [expr {$tx+0.085}] [expr {$ty+0.2}]
    pad viali $tx $ty 0.085
    rect metal1 [expr {$tx-0.16}] [expr {$ty-0.16}] [expr {$tx+0.16}] [expr {$ty+0.16}]
    via1 $tx $ty
    pin $net $tx $ty m2
    if {$net eq "VSS"} { lappend ::ties $tx }
}

# ---------------------------------------------------------------- device row
foreach {name type w l units drain gate source} $devices {
    dict set device $name [list $type $w $l $drain $gate $source]
}
foreach {name w segments length first last} $resistors {
    dict set chain $name [list $w $segments $length $first $last]
}

set ties {}
set x 0.0
set row_top 0.0
foreach {kind members} $groups {
    set gx1 $x
    set x [expr {$x + $ring_width + $ring_margin}]
    set y0 [expr {$ring_width + $ring_margin}]
    set top $y0
    foreach member $members {
        if {$kind eq "r"} {
            lassign [dict get $chain $member] w segments length first last
            lassign [resistor $w $segments $length $x $y0 $first $last] - - x2 y2
        } else {
            lassign [split $member :] name index flip
            lassign [dict get $device $name] type w l drain gate source
            set mirror [expr {$flip eq "m"}]
            lassign [mos_unit $type $w $l $x $y0 $drain $gate $source $mirror] - - x2 y2
        }
        set x [expr {$x2 + $unit_gap}]
        set top [expr {max($top, $y2)}]
    }
    set gx2 [expr {$x + $ring_margin - $unit_gap + $ring_width}]
    set gy2 [expr {$top + 0.8 + $ring_width}]
    ring $kind $gx1 0 $gx2 $gy2
    set row_top [expr {max($row_top, $gy2)}]
    set x [expr {$gx2 + $group_gap}]
}

# ---------------------------------------------------------------- capacitor row
# Top plate and bottom plate drop on metal4 straps. The row is laid out
# here and placed once the height of the channel is known.
set x [expr {$ring_width}]
foreach {name w top bottom} $capacitors {
    set info [mim $w]
    set shapes [dict get $info shapes]
    lassign [bounds $shapes {metal3 metal4}] bx1 by1 bx2 by2
    set px [expr {$x - $bx1}]
    lassign [lindex [dict get $shapes mimcapcontact] 0] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $shapes via3] 0] vx1 vy1 vx2 vy2
    set tcx [expr {$px + ($tx1+$tx2)/2.0}]
    set bcx [expr {$px + ($vx1+$vx2)/2.0}]
    lappend cap_rows [list $info $px $by1 $top $tcx $ty1 $bottom $bcx $vy1]
    set x [expr {$x + $bx2 - $bx1 + $cap_gap}]
}

# ---------------------------------------------------------------- channel
# One metal3 track for each net. A track reaches 1.5 um past its outer
# straps, so that a strap beside the end of another net's track crosses it
# or misses it by a clear margin.
set power  {VDD VSS}
set pairs  {INP INN o1p o1n x2p x2n o2p o2n x3p x3n fp fn lp ln}
set track_end 1.5
set track_gap 1.0

foreach net [dict keys $pins] {
    dict set places $net [lmap p [dict get $pins $net] {lindex $p 0}]
}
foreach row $cap_rows {
    lassign $row - - - top tcx - bottom bcx -
    dict lappend places $top $tcx
    dict lappend places $bottom $bcx
}
dict for {net xs} $places {
    dict set reach $net [list [expr {[tcl::mathfunc::min {*}$xs] - $track_end}] \
                              [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]]
}

# The clocks and controls take the lowest tracks, packed from the left,
# where the straps of both halves of a pair rise through them side by side
# and the capacitor straps never reach them.
set others {}
dict for {net range} $reach {
    if {[lsearch $pairs $net] < 0 && [lsearch $power $net] < 0} {
        lappend others [list $net {*}$range]
    }
}
set level_ends {}
foreach entry [lsort -real -index 1 $others] {
    lassign $entry net x1 x2
    set level 0
    while {$level < [llength $level_ends] && [lindex $level_ends $level] + $track_gap > $x1} {
        incr level
    }
    if {$level == [llength $level_ends]} { lappend level_ends $x2 } else { lset level_ends $level $x2 }
    dict set track $net [list [expr {$row_top + $channel_gap + $level*$track_pitch + $track_width/2.0}] $track_width]
}

# Above them the two halves of each pair take adjacent tracks of the same
# length, with a VSS shield the full width between pairs, so each half sees
# the other, one shield and the same crossings. The supplies are widest
# and highest.
set y [expr {$row_top + $channel_gap + [llength $level_ends]*$track_pitch}]
set shield {}
foreach {positive negative} $pairs {
    lassign [dict get $reach $positive] a1 a2
    lassign [dict get $reach $negative] b1 b2
    set both [list [expr {min($a1,$b1)}] [expr {max($a2,$b2)}]]
    dict set reach $positive $both
    dict set reach $negative $both
    lappend shield [expr {$y + $track_width/2.0}]
    dict set track $positive [list [expr {$y + $track_pitch + $track_width/2.0}] $track_width]
    dict set track $negative [list [expr {$y + 2*$track_pitch + $track_width/2.0}] $track_width]
    set y [expr {$y + 3*$track_pitch}]
}
lappend shield [expr {$y + $track_width/2.0}]
set y [expr {$y + $track_pitch}]
foreach net $power {
    dict set track $net [list [expr {$y + $power_width/2.0}] $power_width]
    set y [expr {$y + $power_width + $track_pitch - $track_width}]
}
set channel_top $y

# Capacitors above the channel
set cy [expr {$channel_top + $cap_gap}]
foreach row $cap_rows {
    lassign $row info px by1 top tcx ty1 bottom bcx vy1
    set py [expr {$cy - $by1}]
    place [dict get $info def] $px $py
    pin $top $tcx [expr {$py + $ty1 + 0.3}] m4
    pin $bottom $bcx [expr {$py + $vy1 + 0.3}] m4
}

# ---------------------------------------------------------------- straps
set left 1e9
set right -1e9
foreach net [dict keys $pins] {
    lassign [dict get $track $net] ty width
    lassign [dict get $reach $net] xmin xmax
    foreach p [dict get $pins $net] {
        lassign $p px py layer
        if {$layer eq "m2"} {
            rect metal2 [expr {$px-0.07}] $py [expr {$px+0.07}] $ty
            pad m3contact $px $ty 0.2
        } else {
            rect metal4 [expr {$px-0.25}] $ty [expr {$px+0.25}] $py
            pad via3 $px $ty 0.2
        }
    }
    set half [expr {$width/2.0}]
    rect metal3 $xmin [expr {$ty-$half}] $xmax [expr {$ty+$half}]
    dict set span $net [list $xmin $ty]
    set left  [expr {min($left, $xmin)}]
    set right [expr {max($right, $xmax)}]
}

# Shields, tied down to VSS on every guard ring's tie strap
set half [expr {$track_width/2.0}]
foreach ty $shield {
    rect metal3 $left [expr {$ty-$half}] $right [expr {$ty+$half}]
    foreach tx $ties { pad m3contact $tx $ty 0.2 }
}

# ---------------------------------------------------------------- ports
foreach net {INP INN NB AZ EQ STROBE_EN CLK DOUT VDD VSS} {
    lassign [dict get $span $net] xmin ty
    box values [um $xmin] [um [expr {$ty-0.2}]] [um [expr {$xmin+0.4}]] [um [expr {$ty+0.2}]]
    label $net c metal3
    port make
}

# ---------------------------------------------------------------- write
select top cell
puts "comparator bounding box: [box values]"
save comparator
writeall force
gds write comparator.gds
quit -noprompt
