drc off
locking disable
set out $env(CORE_OUT)
load avelyn_core
units microns

# HELPERS

proc g {v} { expr {round($v * 200.0) / 200.0} }

proc r {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc place {cell x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell child 0 0 parent [g $x] [g $y]
}

proc generated {kind args} {
    global cache
    set key "$kind $args"
    if {![info exists cache($key)]} {
        set cache($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
        load avelyn_core
    }
    return $cache($key)
}

# A net's trunk is a Metal4 column in its branch's field; every track ends on it with a via3.
# The trunk runs up only to its net's highest track (reach).
proc track {net y1 y2 xend} {
    global column reach
    set x $column($net)
    if {![info exists reach($net)] || $y2 > $reach($net)} { set reach($net) $y2 }
    r metal3 [expr {$x - 0.1}] $y1 $xend $y2
    r via3 $x $y1 [expr {$x + 0.6}] $y2
}

# Magic's tap contact is the cut area: the diffusion around it is painted first.
proc tap {diffusion contact x1 y1 x2 y2} {
    r $diffusion $x1 $y1 $x2 $y2
    r $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc stack {x y} {
    r via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# TRANSISTOR ROWS

# Each instance is {nf D G S}; strips alternate D S D ... from the left. The first gate net
# is contacted at the top, a second one at the bottom. Sources on VSS go down in Metal1 to a
# substrate strip under the row, so VSS needs no track. An all-VSS instance is an end dummy,
# contacted at the bottom and tied there.
proc row {model y0 w l instances {gap 0.6} {well ""}} {
    global xrow column
    set p [expr {$l + 0.38}]
    set pad [expr {max(0.2, $l - 0.22)}]
    set x $xrow
    set strips {}
    set gates {}
    set nets {}
    set gatenets {}
    foreach instance $instances {
        lassign $instance nf drain gate source
        set half [expr {$nf * $p / 2.0 + 0.15}]
        set xc [expr {$x + $half}]
        set dummy [expr {$drain eq "VSS" && $gate eq "VSS" && $source eq "VSS"}]
        if {!$dummy && [lsearch $gatenets $gate] < 0} { lappend gatenets $gate }
        set bottom [expr {$dummy || [lsearch $gatenets $gate] == 1}]
        set cell [generated $model w $w l $l nf $nf topc [expr {!$bottom}] botc $bottom guard 0]
        place $cell $xc [expr {$y0 + $w / 2.0}]
        set tie ""
        if {$source eq "VSS"} { set tie VSS }
        if {$well ne ""} { set tie $drain }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$xc + ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 ? $source : $drain}]
            if {$net eq $tie} {
                r metal1 [expr {$sx - 0.13}] [expr {$y0 - 0.9}] [expr {$sx + 0.13}] [expr {$y0 + 0.2}]
            }
            if {$net ne "VSS"} {
                lappend strips $sx $net
                if {[lsearch $nets $net] < 0} { lappend nets $net }
            }
        }
        # The generator leaves 80 nm between the gate pads of short fingers and each pad's
        # Metal2 under its minimum area: bridge the pads in Metal1, and join their Metal2 by a
        # bar beyond them, clear of the strips.
        set first [expr {$xc + (0.5 - $nf / 2.0) * $p}]
        set last [expr {$xc + ($nf / 2.0 - 0.5) * $p}]
        set side [expr {$bottom ? -1 : 1}]
        set py [expr {$bottom ? $y0 - 0.125 : $y0 + $w + 0.125}]
        if {$l < 0.2} {
            r metal1 [expr {$first - 0.2}] [expr {$py - 0.105}] [expr {$last + 0.2}] [expr {$py + 0.105}]
        }
        set bar1 [expr {$py + $side * 0.225}]
        set bar2 [expr {$py + $side * 0.515}]
        r metal2 [expr {$first - max(0.3, $pad / 2)}] [expr {min($bar1, $bar2)}] [expr {$last + max(0.3, $pad / 2)}] [expr {max($bar1, $bar2)}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$first + $k * $p}]
            r metal2 [expr {$gx - $pad / 2}] [expr {min($py, $bar1)}] [expr {$gx + $pad / 2}] [expr {max($py, $bar1)}]
        }
        if {$dummy} {
            r metal1 [expr {$xc - $half + 0.05}] [expr {$y0 - 0.9}] [expr {$xc + $half - 0.05}] [expr {$y0 + 0.1}]
        } else {
            for {set k 0} {$k < $nf} {incr k} {
                lappend gates [expr {$xc + ($k + 0.5 - $nf / 2.0) * $p}] $gate
            }
        }
        if {$tie eq "VSS" && ![info exists tapstart]} { set tapstart [expr {$xc - $half - 0.3}] }
        if {$well ne ""} {
            tap nsd nsc [expr {$xc - $half - 0.3}] [expr {$y0 - 1.1}] [expr {$xc + $half + 0.3}] [expr {$y0 - 0.6}]
        }
        if {$well ne ""} {
            r nwell [expr {$xc - $half - 0.8}] [expr {$y0 - 1.4}] [expr {$xc + $half + 0.8}] [expr {$y0 + $w + 0.6}]
        }
        if {$tie eq "VSS"} { set tapend [expr {$xc + $half + 0.3}] }
        set x [expr {$xc + $half + $gap}]
    }

    # one substrate strip, joined in Metal1 to the VSS trunk
    if {[info exists tapend]} {
        set y1 [expr {$y0 - 1.1}]
        set y2 [expr {$y0 - 0.6}]
        tap psd psc $tapstart $y1 $tapend $y2
        set xv $column(VSS)
        r metal1 $xv $y1 $tapend $y2
        foreach via {via1 via2 via3} { r $via $xv $y1 [expr {$xv + 0.6}] $y2 }
    }

    # source and drain tracks
    # Tracks wider than 0.39 um need 0.24 um between them over a run of more than 1 um (M3.e).
    set n [llength $nets]
    set width [expr {floor(min(0.6, ($w - 0.6 - ($n - 1) * 0.24) / $n) * 200) / 200.0}]
    if {$width <= 0.39} {
        set width [expr {floor(min(0.39, ($w - 0.6 - ($n - 1) * 0.22) / $n) * 200) / 200.0}]
    }
    if {$width < 0.2} { error "row at $y0: $n tracks do not fit in w = $w" }
    set pitch [expr {$n > 1 ? ($w - 0.6 - $width) / ($n - 1) : 0}]
    foreach net $nets {
        set i [lsearch $nets $net]
        set y1 [expr {$y0 + 0.3 + $i * $pitch}]
        set y2 [expr {$y1 + $width}]
        set xend 0
        foreach {sx on} $strips {
            if {$on ne $net} continue
            r metal2 [expr {$sx - 0.1}] [expr {$y1 - 0.06}] [expr {$sx + 0.1}] $y2
            r via2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
            set xend [expr {max($xend, $sx + 0.3)}]
        }
        track $net $y1 $y2 $xend
    }

    # gate buses on the pads, above and below the row
    if {[llength $gatenets] > 2} { error "row at $y0: more than two gate nets" }
    foreach net $gatenets level {0 1} {
        if {$net eq ""} continue
        set y1 [expr {$level ? $y0 - 0.27 : $y0 + $w - 0.02}]
        set y2 [expr {$y1 + 0.29}]
        set xend 0
        foreach {gx on} $gates {
            if {$on ne $net} continue
            r via2 [expr {$gx - $pad / 2}] $y1 [expr {$gx + $pad / 2}] $y2
            set xend [expr {max($xend, $gx + 0.4)}]
        }
        track $net $y1 $y2 $xend
    }
    return [expr {$x - $gap}]
}

# CAPACITORS

proc mim {x y w l} {
    place [generated cap_cmim w $w l $l] $x $y
}

proc mim_bottom {x plate net ytrack} {
    r metal5 [expr {$x - 0.5}] [expr {$ytrack - 0.5}] [expr {$x + 0.5}] [expr {$plate + 0.1}]
    stack $x $ytrack
    track $net [expr {$ytrack - 0.3}] [expr {$ytrack + 0.3}] [expr {$x + 0.3}]
}

proc mim_top {x contact ytrack net} {
    r metal6 [expr {$x - 1.0}] [expr {$contact - 1.0}] [expr {$x + 1.0}] [expr {$ytrack + 0.9}]
    r metal5 [expr {$x - 0.8}] [expr {$ytrack - 0.8}] [expr {$x + 0.8}] [expr {$ytrack + 0.8}]
    r via5 [expr {$x - 0.5}] [expr {$ytrack - 0.5}] [expr {$x + 0.5}] [expr {$ytrack + 0.5}]
    stack $x $ytrack
    track $net [expr {$ytrack - 0.3}] [expr {$ytrack + 0.3}] [expr {$x + 0.3}]
}

# Binary weights interleaved: slot s of 1..31 belongs to bit 4 - (trailing zeros of s), so
# every bit's units are spread symmetrically about the middle slot.
proc bit_of {slot} {
    set zeros 0
    while {$slot % 2 == 0} { incr zeros; set slot [expr {$slot / 2}] }
    return [expr {4 - $zeros}]
}

proc bank {x0 y0 side} {
    set pitch_x 14.4
    set pitch_y 21.0
    for {set slot 1} {$slot < 32} {incr slot} {
        set rowindex [expr {$slot / 8}]
        set col [expr {$slot % 8}]
        if {$rowindex % 2} { set col [expr {7 - $col}] }
        set x [expr {$x0 + 6.7 + $col * $pitch_x}]
        set y [expr {$y0 + 7.5 + 6.7 + $rowindex * $pitch_y}]
        mim $x $y 12.2 12.2
        set bit [bit_of $slot]
        mim_bottom $x [expr {$y - 6.7}] N$bit$side [expr {$y - 6.7 - 1.2 - $bit * 1.2}]
    }

    # top plates: one TopMetal1 sheet, taken down in the empty first slot to the source node
    set ytop [expr {$y0 + 7.5 + 6.7 + 3 * $pitch_y + 5.9}]
    r metal6 [expr {$x0 + 0.8}] [expr {$y0 + 7.5 + 0.8}] [expr {$x0 + 6.7 + 7 * $pitch_x + 5.9}] $ytop
    set ytrack [expr {$y0 + 7.5 + 6.7}]
    set x [expr {$x0 + 6.0}]
    r metal5 [expr {$x - 0.8}] [expr {$ytrack - 0.8}] [expr {$x + 0.8}] [expr {$ytrack + 0.8}]
    r via5 [expr {$x - 0.5}] [expr {$ytrack - 0.5}] [expr {$x + 0.5}] [expr {$ytrack + 0.5}]
    stack $x $ytrack
    track S$side [expr {$ytrack - 0.3}] [expr {$ytrack + 0.3}] [expr {$x + 0.3}]
    return [expr {$y0 + 7.5 + 3 * $pitch_y + 13.4}]
}

# ONE BRANCH

# Trunk order: the swinging nets (DP, DN, CP, CN, GP, GN, SP, SN, OUTP, OUTN) each between
# two quiet ones (VSS, the code lines, the bias rails and the gate lines), so no two of them
# run side by side. OUTP and OUTN also have an empty column (_) on each side: the tank reaches
# them through the select switch's on-resistance, so their capacitance costs amplitude.
proc branch {bx by tag} {
    global column xrow reach
    array unset reach
    set nets {VSS DP D0 DN D1 CP D2 CN D3 GP D4 GN VBB SP VBH SN HP HN BP BN SEL _ OUTP _ BST
              _ OUTN _ SELB VBD N0P N1P N2P N3P N4P N0N N1N N2N N3N N4N}
    set i 0
    foreach net $nets {
        set column($net) [expr {$bx + 1.5 + $i * 1.2}]
        incr i
    }
    set xrow [expr {$bx + 1.5 + $i * 1.2 + 2.0}]
    set right $xrow

    # select switch first, at the foot of the branch beside the shared links, so that the
    # OUTP and OUTN trunks are short
    set y [expr {$by + 3.0}]
    row sg13_lv_nmos $y 2 0.13 {{1 DP SEL OUTP}}
    set y [expr {$y + 2 + 3.0}]
    row sg13_lv_nmos $y 2 0.13 {{1 DN SEL OUTN}}
    set y [expr {$y + 2 + 4.0}]
    row sg13_lv_pmos $y 8 0.13 {{8 DP SELB OUTP} {8 DN SELB OUTN}} 4.0 well
    set y [expr {$y + 8 + 3.5}]

    # tails: boost, hold, keep-alive and their switches, P and N interleaved
    for {set k 0} {$k < 4} {incr k} {
        set right [expr {max($right, [row sg13_lv_nmos $y 3 1 {
            {10 BP VBB VSS} {10 BN VBB VSS} {10 BN VBB VSS}
            {10 BP VBB VSS} {10 BP VBB VSS} {10 BN VBB VSS}}])}]
        set y [expr {$y + 3 + 3.0}]
    }
    set right [expr {max($right, [row sg13_lv_nmos $y 2 0.5 {
        {8 HP VBH VSS} {8 HN VBH VSS} {8 HN VBH VSS} {8 HP VBH VSS}
        {8 HP VBH VSS} {8 HN VBH VSS} {7 HN VBH VSS} {7 HP VBH VSS}}])}]
    set y [expr {$y + 2 + 3.0}]
    row sg13_lv_nmos $y 2 0.5 {{1 SP VBH VSS} {1 SN VBH VSS}}
    set y [expr {$y + 2 + 3.0}]
    row sg13_lv_nmos $y 5 0.13 {
        {2 SP SEL HP} {2 SN SEL HN} {2 SN SEL HN} {2 SP SEL HP}
        {2 SP SEL HP} {2 SN SEL HN} {2 SN SEL HN} {2 SP SEL HP}}
    set y [expr {$y + 5 + 3.0}]
    row sg13_lv_nmos $y 7.5 0.13 {
        {2 SP BST BP} {2 SN BST BN} {2 SN BST BN} {2 SP BST BP}
        {2 SP BST BP} {2 SN BST BN} {2 SN BST BN} {2 SP BST BP}}
    set y [expr {$y + 7.5 + 3.0}]

    # cross-coupled pair: common centroid, a dummy at each end
    set pair {{2 VSS VSS VSS}}
    foreach unit {A B B A A B B A A B B A A B B A} {
        lappend pair [expr {$unit eq "A" ? {2 DP GP SP} : {2 DN GN SN}}]
    }
    lappend pair {2 VSS VSS VSS}
    row sg13_lv_nmos $y 8 0.13 $pair
    set y [expr {$y + 8 + 3.0}]

    # bank switches
    row sg13_lv_nmos $y 3 0.13 {{1 N0P D0 VSS} {1 N0N D0 VSS}}
    set y [expr {$y + 3 + 3.0}]
    row sg13_lv_nmos $y 6 0.13 {{1 N1P D1 VSS} {1 N1N D1 VSS}}
    set y [expr {$y + 6 + 3.0}]
    row sg13_lv_nmos $y 6 0.13 {{1 N2P D2 VSS} {1 N2N D2 VSS} {1 N2N D2 VSS} {1 N2P D2 VSS}}
    set y [expr {$y + 6 + 3.0}]
    row sg13_lv_nmos $y 6 0.13 {{2 N3P D3 VSS} {2 N3N D3 VSS} {2 N3N D3 VSS} {2 N3P D3 VSS}}
    set y [expr {$y + 6 + 3.0}]
    row sg13_lv_nmos $y 6 0.13 {{4 N4P D4 VSS} {4 N4N D4 VSS} {4 N4N D4 VSS} {4 N4P D4 VSS}}
    set y [expr {$y + 6 + 3.0}]

    # coupling resistors, mirrored; h is half the body, the end contacts just beyond it
    set rl 10.0
    set h [expr {$rl / 2.0}]
    set yc [expr {$y + 9.0}]
    foreach x [list [expr {$xrow + 2.0}] [expr {$xrow + 7.0}]] top {CP CN} {
        place [generated rppd w 0.5 l $rl bar 0 guard 0] $x $yc
        r metal2 [expr {$x - 0.25}] [expr {$yc + $h + 0.055}] [expr {$x + 0.25}] [expr {$yc + $h + 0.425}]
        r metal2 [expr {$x - 0.25}] [expr {$yc - $h - 0.425}] [expr {$x + 0.25}] [expr {$yc - $h - 0.055}]
        if {$top eq "CN"} {
            r metal2 [expr {$x - 0.18}] [expr {$yc + $h + 0.1}] [expr {$x + 0.18}] [expr {$yc + $h + 1.6}]
            r via2 [expr {$x - 0.18}] [expr {$yc + $h + 1.3}] [expr {$x + 0.18}] [expr {$yc + $h + 1.6}]
            track CN [expr {$yc + $h + 1.3}] [expr {$yc + $h + 1.6}] [expr {$x + 0.3}]
        } else {
            r via2 [expr {$x - 0.18}] [expr {$yc + $h + 0.09}] [expr {$x + 0.18}] [expr {$yc + $h + 0.39}]
            track CP [expr {$yc + $h + 0.09}] [expr {$yc + $h + 0.39}] [expr {$x + 0.3}]
        }
        r via2 [expr {$x - 0.18}] [expr {$yc - $h - 0.39}] [expr {$x + 0.18}] [expr {$yc - $h - 0.09}]
    }
    track VBD [expr {$yc - $h - 0.39}] [expr {$yc - $h - 0.09}] [expr {$xrow + 7.3}]
    set y [expr {$yc + $h + 4.5}]

    # coupling capacitors, mirrored, and the bank's fixed part
    set side 40.0
    set plate [expr {$side / 2.0 + 0.65}]
    set yc [expr {$y + 4.0 + $plate}]
    set x1 [expr {$xrow + $plate}]
    set x2 [expr {$x1 + 2 * $plate + 3.0}]
    mim $x1 $yc $side $side
    mim $x2 $yc $side $side
    mim_bottom $x1 [expr {$yc - $plate}] CN [expr {$yc - $plate - 1.5}]
    mim_bottom $x2 [expr {$yc - $plate}] CP [expr {$yc - $plate - 2.7}]
    mim_top $x1 [expr {$yc + $side / 2.0 - 0.3}] [expr {$yc + $plate + 1.5}] DP
    mim_top $x2 [expr {$yc + $side / 2.0 - 0.3}] [expr {$yc + $plate + 2.7}] DN
    set x3 [expr {$x2 + $plate + 3.0 + 13.45}]
    set yf [expr {$yc - $plate + 13.45}]
    mim $x3 $yf 25.7 25.7
    mim_bottom $x3 [expr {$yf - 13.45}] SN [expr {$yc - $plate - 3.9}]
    mim_top $x3 [expr {$yf + 12.55}] [expr {$yc + $plate + 3.9}] SP
    set y [expr {$yc + $plate + 5.5}]

    # degeneration bank: P half, then N half above it
    set y [bank $xrow $y P]
    set y [bank $xrow [expr {$y + 1.0}] N]
    set top [expr {$y + 2.0}]
    set right [expr {max($right, $x3 + 13.45, $xrow + 7 * 14.4 + 13.4)}]

    # trunks, VSS full height and also to the ring
    foreach net $nets {
        if {$net eq "_"} continue
        set x $column($net)
        set end [expr {$net eq "VSS" ? $top : max($by + 3.5, $reach($net) + 0.3)}]
        r metal4 $x [expr {$by + 1.0}] [expr {$x + 0.6}] $end
    }
    set x $column(VSS)
    r metal4 $x [expr {$by - 0.5}] [expr {$x + 0.6}] [expr {$by + 1.0}]
    foreach via {via1 via2 via3} { r $via $x [expr {$by - 0.5}] [expr {$x + 0.6}] $by }

    # substrate ring
    set x1 [expr {$bx - 1.0}]
    set x2 [expr {$right + 2.0}]
    tap psd psc $x1 [expr {$by - 0.5}] $x2 $by
    tap psd psc $x1 [expr {$top + 0.5}] $x2 [expr {$top + 1.0}]
    tap psd psc $x1 [expr {$by - 0.5}] [expr {$x1 + 0.5}] [expr {$top + 1.0}]
    tap psd psc [expr {$x2 - 0.5}] [expr {$by - 0.5}] $x2 [expr {$top + 1.0}]
    return [list $x2 [expr {$top + 1.0}]]
}

# CORE

set shared {VSS _ _ OUTP _ _ D0 _ _ OUTN _ _ D1 VBH D2 VBB D3 VBD D4}
set corner [branch 0 0 A]
array set columnsA [array get column]
set xb [expr {[lindex $corner 0] + 20.0}]
set corner [branch $xb 0 B]
array set columnsB [array get column]

# shared nets join under the rings
set i 0
foreach net $shared {
    set y [expr {-2.0 - $i * 1.2}]
    if {$net eq "_"} { incr i; continue }
    set xa $columnsA($net)
    set xbb $columnsB($net)
    r metal4 $xa $y [expr {$xa + 0.6}] 1.0
    r metal4 $xbb $y [expr {$xbb + 0.6}] 1.0
    r metal3 $xa [expr {$y - 0.3}] [expr {$xbb + 0.6}] [expr {$y + 0.3}]
    r via3 $xa [expr {$y - 0.3}] [expr {$xa + 0.6}] [expr {$y + 0.3}]
    r via3 $xbb [expr {$y - 0.3}] [expr {$xbb + 0.6}] [expr {$y + 0.3}]
    box values [g $xa] [g [expr {$y - 0.3}]] [g [expr {$xa + 0.6}]] [g [expr {$y + 0.3}]]
    label $net c metal3
    incr i
}

# PORTS
foreach tag {A B} {
    array set cols [array get columns$tag]
    foreach {net name} [list DP R${tag}_P DN R${tag}_N CP CP$tag CN CN$tag GP GP$tag GN GN$tag \
                            SEL S$tag SELB SN$tag BST B$tag] {
        set x $cols($net)
        box values [g $x] 2.0 [g [expr {$x + 0.6}]] 3.0
        label $name c metal4
    }
}

# OUTPUT
select top cell
puts "CORE_BBOX [box values]"
gds write $out/avelyn_core.gds
quit -noprompt
