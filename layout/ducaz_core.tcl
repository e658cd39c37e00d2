# Ducaz core layout

# Output and top cell
# Another top cell takes only the procedures below, to try one block alone.
set target [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/ducaz_core.gds"}]
set top [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "ducaz_core"}]
drc off
snap internal
load $top -force

# Shapes
# Every edge is put on the 5 nm grid first. Magic cuts no via from a
# contact area that the grid has shrunk below one cut.
proc rect {layer x1 y1 x2 y2} {
    set edges {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend edges [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box {*}$edges
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Devices
# Every source and drain stripe is kept as {net x bottom top} so that the
# straps below drop a via only where their net meets it.
set stripes {}
set straps {}
set trunks {}
set holdnets {CM1 CM2 CN1 CN2}

proc mos {name model w l nf x y nets gate {side top} {vias 100}} {
    global stripes
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$model $name w [expr {$w / double($nf)}] l $l nf $nf conn_gates 1 viagate 0 viasrc $vias viadrn $vias
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / double($nf) / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        lappend stripes [list [lindex $nets $i] $sx [expr {$y - $half}] [expr {$y + $half}]]
    }
    set gx [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    foreach {where sign} {top 1 bottom -1} {
        if {$side eq $where || $side eq "both"} {
            set gy [expr {$y + $sign * ($half + 0.22)}]
            gatestack $gate $gx $gy
        }
    }
    return [expr {$half + 0.22}]
}

proc width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# Place a via stack on a gate bar up to Metal3, two cuts a level along the bar
proc gatestack {net x y} {
    rect m1 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}]
    foreach cut {v1 v2} {
        rect $cut [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}]
    }
    strap $net $y [expr {$x - 0.36}] [expr {$x + 0.36}]
}

# Metal3 strap along a row
proc strap {net y x1 x2} {
    global straps
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend straps [list $net $y $x1 $x2]
}

# Metal4 trunk across the rows
proc trunk {net x y1 y2} {
    global trunks
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend trunks [list $net $x $y1 $y2]
}

# Drop the vias where a strap meets a stripe or a trunk of its own net
# A hold net takes two Via3 cuts along its strap.
proc connect {} {
    global stripes straps trunks holdnets
    foreach strap $straps {
        lassign $strap net y x1 x2
        foreach stripe $stripes {
            lassign $stripe other sx bottom top
            if {$other eq $net && $sx >= $x1 && $sx <= $x2 && $y - 0.25 >= $bottom && $y + 0.25 <= $top} {
                square v2 $sx $y 0.1
            }
        }
        foreach trunk $trunks {
            lassign $trunk other tx y1 y2
            if {$other eq $net && $tx - 0.15 >= $x1 && $tx + 0.15 <= $x2 && $y >= $y1 + 0.15 && $y <= $y2 - 0.15} {
                if {$net in $holdnets} {
                    rect m4 [expr {$tx - 0.36}] [expr {$y - 0.15}] [expr {$tx + 0.36}] [expr {$y + 0.15}]
                    rect v3 [expr {$tx - 0.31}] [expr {$y - 0.1}] [expr {$tx + 0.31}] [expr {$y + 0.1}]
                } else {
                    square v3 $tx $y 0.1
                }
            }
        }
    }
}

# Guard ring of taps with Metal1 and Metal2 on top
# Its sides count as stripes, so a strap that ends on a side is tied to it.
proc ring {net kind x1 y1 x2 y2} {
    global stripes
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + 0.6}] \
        $x1 [expr {$y2 - 0.6}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.6}] $y2 \
        [expr {$x2 - 0.6}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect $kind $a $b $c $d
        rect ${kind}c [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect m1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
        rect v1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect m2 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
    }
    lappend stripes [list $net [expr {$x1 + 0.3}] $y1 $y2] [list $net [expr {$x2 - 0.3}] $y1 $y2]
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
}

# Well tie across a block, joined to its ring at both ends
proc tapstrip {x y length} {
    rect ntap $x $y [expr {$x + $length}] [expr {$y + 0.6}]
    rect ntapc [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + $length - 0.15}] [expr {$y + 0.45}]
    rect m1 [expr {$x + 0.05}] [expr {$y + 0.05}] [expr {$x + $length - 0.05}] [expr {$y + 0.55}]
}

# Amplifier
# Rows run from the output row at the bottom to the input pair at the top.
# Metal3 straps run along the rows and Metal4 trunks across them, so each
# trunk below is placed where its straps are.
proc amplifier {p ox oy size map} {
    dict with size {}
    set n [dict merge {INP INP INN INN AUXP AUXP AUXN AUXN OUT OUT} $map]
    set inp [dict get $n INP]; set inn [dict get $n INN]
    set auxp [dict get $n AUXP]; set auxn [dict get $n AUXN]; set out [dict get $n OUT]
    set fl ${p}FOLDL; set fr ${p}FOLDR; set mirror ${p}MIRROR; set tail ${p}TAIL
    set auxtail ${p}AUXTAIL; set sink ${p}SINKBIAS; set ll ${p}LOADL; set lr ${p}LOADR

    # Output row widths
    set wp [width 1 2]
    set wn [width $casn_l 2]
    set wd [width $diode_l $diode_nf]
    set ws [width $sink_l 2]
    set island [expr {4.2 + 2 * $wp + 1.2}]
    set rowwidth [expr {max($sink_units * $ws + ($sink_units - 1) * 1.2, 2 * $wn + $wd + 2.4)}]
    set nx1 [expr {$island + 2}]
    set nx2 [expr {$nx1 + 4.2 + $rowwidth}]
    set total $nx2

    set xa [expr {2.1 + $wp / 2}]
    set xb [expr {$xa + $wp + 1.2}]
    set xc [expr {$nx1 + 2.1 + $wn / 2}]
    set xd [expr {$xc + $wn + 1.2}]
    set xe [expr {$xd + $wn / 2 + 1.2 + $wd / 2}]

    # Output row
    # Both output cascodes sit on the bottom edge, the PMOS pair in a well
    # island beside the NMOS block, so the output joins them in one short run.
    set hcasp [expr {$casp_w / 4.0}]
    set hcasn [expr {$casn_w / 4.0}]
    set hdiode [expr {$diode_w / double($diode_nf) / 2.0}]
    set h0 [expr {max($hcasn, $hdiode, $hcasp)}]
    set d [expr {max(0.3, min($hcasn, $hdiode, $hcasp) / 2)}]
    set y0 [expr {$oy + 1.8 + $h0 + 0.6}]
    set X [expr {$ox}]
    mos ${p}caspl sg13_hv_pmos $casp_w 1 2 [expr {$X + $xa}] $y0 [list $ll $mirror $ll] VCP
    set g0 [mos ${p}caspr sg13_hv_pmos $casp_w 1 2 [expr {$X + $xb}] $y0 [list $lr $out $lr] VCP]
    set ib [expr {$y0 - $hcasp - 2.4}]
    set it [expr {$y0 + $hcasp + 2.4}]
    ring VDD ntap $X $ib [expr {$X + $island}] $it
    strap $ll [expr {$y0 + $d}] [expr {$X + $xa - $wp / 2}] [expr {$X + $xa + $wp / 2}]
    strap $mirror [expr {$y0 - $d}] [expr {$X + $xa - $wp / 2}] [expr {$X + $xa + $wp / 2}]
    strap $lr [expr {$y0 + $d}] [expr {$X + $xb - $wp / 2}] [expr {$X + $xb + $wp / 2}]
    strap VCP [expr {$y0 + $g0}] [expr {$X + $xa - $wp / 2}] [expr {$X + $xb + $wp / 2}]
    strap VDD [expr {$it - 0.3}] [expr {$X + 0.15}] [expr {$X + $island - 0.15}]

    set gn [mos ${p}casnr sg13_hv_nmos $casn_w $casn_l 2 [expr {$X + $xc}] $y0 [list $fr $out $fr] VCN]
    mos ${p}casnl sg13_hv_nmos $casn_w $casn_l 2 [expr {$X + $xd}] $y0 [list $fl $mirror $fl] VCN
    if {$diode_nf == 1} {
        set nets [list $sink VSS]
    } else {
        set nets [list VSS $sink VSS]
    }
    set gd [mos ${p}sinkdiode sg13_hv_nmos $diode_w $diode_l $diode_nf [expr {$X + $xe}] $y0 $nets $sink]
    strap $fr [expr {$y0 + $d}] [expr {$X + $xc - $wn / 2}] [expr {$X + $xc + $wn / 2}]

    # Output on Metal4, one layer further from the stripes and rings below
    set yo [expr {$y0 - $d}]
    foreach x [list [expr {$X + $xb}] [expr {$X + $xc}]] {
        strap $out $yo [expr {$x - 0.3}] [expr {$x + 0.3}]
        square v3 $x $yo 0.1
    }
    rect m4 [expr {$X + $xb - 0.15}] [expr {$yo - 0.15}] [expr {$X + $xc + 0.15}] [expr {$yo + 0.15}]
    strap $fl [expr {$y0 + $d}] [expr {$X + $xd - $wn / 2}] [expr {$X + $xd + $wn / 2}]
    strap $mirror [expr {$y0 - $d}] [expr {$X + $xd - $wn / 2}] [expr {$X + $xd + $wn / 2}]
    strap VCN [expr {$y0 + $gn}] [expr {$X + $xc - $wn / 2}] [expr {$X + $xd + $wn / 2}]
    strap $sink [expr {$y0 + $d}] [expr {$X + $xe - $wd / 2}] [expr {$X + $xe + $wd / 2}]
    strap $sink [expr {$y0 + $gd}] [expr {$X + $xe - $wd / 2}] [expr {$X + $xe + $wd / 2}]
    strap VSS [expr {$y0 - $d}] [expr {$X + $xe - $wd / 2}] [expr {$X + $nx2 - 0.15}]

    # Fold sinks in common centroid
    # Four columns alternate ABBA and BAAB row by row, two columns cross.
    set hs [expr {$sink_w / 4.0}]
    set y [expr {$y0 + $h0 + 0.6 + 0.6 + $hs + 0.6}]
    set sinkbottom [expr {$y - $hs}]
    set sx [expr {$X + $nx1 + 2.1 + $ws / 2}]
    for {set r 0} {$r < $sink_rows} {incr r} {
        for {set u 0} {$u < $sink_units} {incr u} {
            set column [expr {$sink_units == 4 ? ($u == 1 || $u == 2) : $u}]
            set fold [expr {($column + $r) % 2 ? $fr : $fl}]
            set gs [mos ${p}sink$r$u sg13_hv_nmos $sink_w $sink_l 2 [expr {$sx + $u * ($ws + 1.2)}] $y [list VSS $fold VSS] $sink]
        }
        strap $fl [expr {$y + $hs / 2}] [expr {$X + $nx1 + 1}] [expr {$X + $nx2 - 1}]
        strap VSS $y [expr {$X + $nx1 + 0.15}] [expr {$X + $nx2 - 0.15}]
        strap $fr [expr {$y - $hs / 2}] [expr {$X + $nx1 + 1}] [expr {$X + $nx2 - 1}]
        strap $sink [expr {$y + $gs}] [expr {$X + $nx1 + 1}] [expr {$X + $nx2 - 1}]
        set top [expr {$y + $hs + 0.6}]
        set y [expr {$y + 2 * $hs + 1.8}]
    }
    set nt [expr {$top + 1.8}]
    ring VSS ptap [expr {$X + $nx1}] $oy [expr {$X + $nx2}] $nt

    # Tie the middle of the sinks
    # The null's sink rows reach more than 20 um from the ring (LU.b), so a
    # thick-oxide tap runs up the gap between the two middle columns, inside
    # the rows' ThickGateOx, and its Metal1 joins the ring at the top.
    set cx [expr {$sx + ($sink_units / 2 - 1) * ($ws + 1.2) + $ws / 2 + 0.6}]
    rect hvptap [expr {$cx - 0.3}] $sinkbottom [expr {$cx + 0.3}] [expr {$top - 0.6}]
    rect hvptapc [expr {$cx - 0.15}] [expr {$sinkbottom + 0.15}] [expr {$cx + 0.15}] [expr {$top - 0.75}]
    rect m1 [expr {$cx - 0.25}] [expr {$sinkbottom + 0.05}] [expr {$cx + 0.25}] [expr {$nt - 0.05}]
    strap VSS [expr {$oy + 0.3}] [expr {$X + $nx1 + 0.15}] [expr {$X + $nx2 - 0.15}]
    strap VSS [expr {$nt - 0.3}] [expr {$X + $nx1 + 0.15}] [expr {$X + $nx2 - 0.15}]

    # Mirror loads, interdigitated
    set pb [expr {$nt + 2.5}]
    set left [expr {$X + 1}]
    set right [expr {$X + $total - 1}]
    set hl [expr {$load_w / 2.0}]
    set wl [width $load_l 1]
    set y [expr {$pb + 1.8 + $hl + 0.6}]
    set lx [expr {$X + $total / 2 - 1.5 * ($wl + 1.2)}]
    foreach side {L R R L} u {0 1 2 3} {
        set gl [mos ${p}load$u sg13_hv_pmos $load_w $load_l 1 [expr {$lx + $u * ($wl + 1.2)}] $y [list ${p}LOAD$side VDD] $mirror]
    }
    strap $ll [expr {$y + $hl / 2}] $left $right
    strap VDD $y [expr {$X + 0.15}] [expr {$X + $total - 0.15}]
    strap $lr [expr {$y - $hl / 2}] $left $right
    strap $mirror [expr {$y + $gl}] $left $right
    set ytop [expr {$y + $hl + 0.6}]
    set loady $ytop

    # Tail sources
    set xt [expr {$xe - [width 4 1] / 2 - 1.2 - [width $tail_l $tail_nf] / 2}]
    set xat [expr {$xe + [width 4 1] / 2 + 1.2 + [width $auxtail_l $auxtail_nf] / 2}]
    set ht [expr {$tail_w / double($tail_nf) / 2.0}]
    set y [expr {$ytop + 0.6 + $ht + 0.6}]
    set tailrows {}
    for {set r 0} {$r < $tail_count} {incr r} {
        set nets {}
        for {set i 0} {$i <= $tail_nf} {incr i} {lappend nets [expr {$i % 2 ? "VDD" : $tail}]}
        set gt [mos ${p}tail$r sg13_hv_pmos $tail_w $tail_l $tail_nf [expr {$X + $xt}] $y $nets VBP]
        set wt [width $tail_l $tail_nf]
        strap $tail [expr {$y + 0.45}] [expr {$X + $xt - $wt / 2}] [expr {$X + $xt + $wt / 2}]
        if {$r == 0} {
            mos ${p}sinkfeed sg13_hv_pmos 2 4 1 [expr {$X + $xe}] $y [list $sink VDD] VBP
            set nets {}
            for {set i 0} {$i <= $auxtail_nf} {incr i} {lappend nets [expr {$i % 2 ? "VDD" : $auxtail}]}
            mos ${p}auxtail sg13_hv_pmos $auxtail_w $auxtail_l $auxtail_nf [expr {$X + $xat}] $y $nets VBP
            strap $sink [expr {$y + 0.45}] [expr {$X + $xe - [width 4 1] / 2}] [expr {$X + $xe + [width 4 1] / 2}]
            set wa [width $auxtail_l $auxtail_nf]
            strap $auxtail [expr {$y + 0.45}] [expr {$X + $xat - $wa / 2}] [expr {$X + $xat + $wa / 2}]
            set feedy $y
        }
        strap VDD [expr {$y - 0.45}] [expr {$X + 0.15}] [expr {$X + $total - 0.15}]
        strap VBP [expr {$y + $gt}] $left $right
        set vbpy [expr {$y + $gt}]
        set ytop [expr {$y + $ht + 0.6}]
        set y [expr {$y + 2 * $ht + 1.8}]
    }

    # Tie the middle of the well
    # The pairs sit more than 20 um from the ring (LU.a), so tap strips cross
    # the well below the pairs and between the two input rows.
    tapstrip $X [expr {$ytop + 0.6}] $total
    set ytop [expr {$ytop + 1.2}]

    # Pairs in common centroid with a dummy at each row end
    set ha [expr {$aux_w / 2.0}]
    set wa [width $aux_l 1]
    set y [expr {$ytop + 0.6 + $ha + 0.6}]
    set order {D A B B A D}
    set count [llength $order]
    set ax [expr {$X + 47.5 - ($count - 1) / 2.0 * ($wa + 1.2)}]
    pair ${p}aux $order $ax [expr {$wa + 1.2}] $y $aux_w $aux_l 1 \
        [list $fl $auxtail] [list $fr $auxtail] $auxp $auxn $ha [expr {$X + 0.15}] [expr {$X + $total - 0.15}]
    set auxy [expr {$y + $ha + 0.22}]
    set auxc $y
    set auxny [expr {$y - $ha - 0.22}]
    set ytop [expr {$y + $ha + 0.6}]

    # Shield the aux gate strap from the input gate strap above it
    strap VDD [expr {$ytop + 0.3}] [expr {$X + 0.15}] [expr {$X + $total - 0.15}]

    set hi [expr {$in_w / 4.0}]
    set wi [width $in_l 2]
    set ix [expr {$X + 44 - 2.5 * ($wi + 1.2)}]
    set y [expr {$ytop + 0.6 + $hi + 0.6}]
    pair ${p}inb {D B A A B D} $ix [expr {$wi + 1.2}] $y $in_w $in_l 2 \
        [list $fl $tail $fl] [list $fr $tail $fr] $inp $inn $hi [expr {$X + 0.15}] [expr {$X + $total - 0.15}]
    tapstrip $X [expr {$y + $hi + 1.25}] $total
    set y [expr {$y + 2 * $hi + 1.8 + 1.8}]
    pair ${p}ina {D A B B A D} $ix [expr {$wi + 1.2}] $y $in_w $in_l 2 \
        [list $fl $tail $fl] [list $fr $tail $fr] $inp $inn $hi [expr {$X + 0.15}] [expr {$X + $total - 0.15}]
    set inpy [expr {$y + $hi + 0.22}]
    set pt [expr {$y + $hi + 0.6 + 1.8}]
    ring VDD ntap $X $pb [expr {$X + $total}] $pt
    strap VDD [expr {$pb + 0.3}] [expr {$X + 0.15}] [expr {$X + $total - 0.15}]

    # Trunks
    set yb [expr {$oy - 1.5}]
    set ya [expr {$y + $hi / 2 + 0.3}]
    trunk VDD [expr {$X + 1}] $yb [expr {$pb + 0.6}]
    trunk $ll [expr {$X + $xa - 1}] [expr {$y0 - 1}] $loady
    trunk $mirror [expr {$X + $xa}] [expr {$y0 - 1}] $loady
    trunk VCP [expr {$X + $xa + 1}] $yb [expr {$y0 + $g0 + 0.15}]
    trunk $lr [expr {$X + $xb - 1}] [expr {$y0 - 1}] $loady
    trunk $out [expr {$X + $island + 1}] $yb [expr {$y0 - $d + 0.15}]
    trunk $fr [expr {$X + $xc + 2}] [expr {$y0 - 1}] $ya
    trunk VCN [expr {$X + $xc + 1}] $yb [expr {$y0 + $gn + 0.15}]
    trunk $fl [expr {$X + $xd - 1}] [expr {$y0 - 1}] $ya
    trunk $mirror [expr {$X + $xd + 1}] [expr {$y0 - 1}] $loady
    trunk $sink [expr {$X + $xe}] [expr {$y0 - 1}] [expr {$feedy + 1}]
    trunk $tail [expr {$X + $xt + $tail_shift}] [expr {$feedy - 1}] $ya
    trunk $auxtail [expr {$X + $xat}] [expr {$feedy - 1}] [expr {$auxc + 0.3}]
    trunk $inp [expr {$X + 43}] $yb [expr {$inpy + 0.15}]
    trunk $inn [expr {$X + 44}] $yb [expr {$inpy + 0.15}]
    trunk VBP [expr {$X + 45}] $yb [expr {$vbpy + 0.15}]
    trunk $auxp [expr {$X + 47}] $yb [expr {$auxy + 0.15}]
    trunk $auxn [expr {$X + 48}] $yb [expr {$auxy + 0.15}]
    trunk VSS [expr {$X + $total - 1}] $yb [expr {$nt - 0.15}]

    return [dict create width $total height [expr {$pt - $oy}] bottom $yb outy $yo \
        VDD [expr {$X + 1}] VCP [expr {$X + $xa + 1}] OUT [expr {$X + $island + 1}] VCN [expr {$X + $xc + 1}] \
        INP [expr {$X + 43}] INN [expr {$X + 44}] VBP [expr {$X + 45}] AUXP [expr {$X + 47}] AUXN [expr {$X + 48}] \
        VSS [expr {$X + $total - 1}]]
}

# One row of a matched pair, units A and B, dummies D tied to VDD
# A takes its gate on the top bar and B on the bottom bar, so the two gate
# straps never meet.
proc pair {name order x pitch y w l nf anets bnets agate bgate h left right} {
    # Keep the dummies' strap between the two upper straps at M3.b on short units
    set d [expr {max($h / 2, 1.04)}]
    set first [expr {$x + $pitch}]
    set last [expr {$x + ([llength $order] - 2) * $pitch}]
    set half [expr {[width $l $nf] / 2}]
    set u 0
    foreach kind $order {
        set ux [expr {$x + $u * $pitch}]
        switch $kind {
            A {mos $name$u sg13_hv_pmos $w $l $nf $ux $y $anets $agate top}
            B {mos $name$u sg13_hv_pmos $w $l $nf $ux $y $bnets $bgate bottom}
            D {
                mos $name$u sg13_hv_pmos $w $l $nf $ux $y [lrepeat [expr {$nf + 1}] VDD] VDD top
                set gx [expr {$ux + (0.5 - $nf / 2.0) * ($l + 0.38)}]
                if {$u == 0} {
                    strap VDD [expr {$y + $d / 2}] $left [expr {$ux + $half}]
                    strap VDD [expr {$y + $h + 0.22}] $left [expr {$gx + 0.25}]
                } else {
                    strap VDD [expr {$y + $d / 2}] [expr {$ux - $half}] $right
                    strap VDD [expr {$y + $h + 0.22}] [expr {$gx - 0.25}] $right
                }
            }
        }
        incr u
    }
    strap [lindex $anets 0] [expr {$y + $d}] [expr {$left + 0.85}] [expr {$right - 0.85}]
    strap [lindex $anets 1] $y [expr {$left + 0.85}] [expr {$right - 0.85}]
    strap [lindex $bnets 0] [expr {$y - $d}] [expr {$left + 0.85}] [expr {$right - 0.85}]
    strap $agate [expr {$y + $h + 0.22}] [expr {$first - $half}] [expr {$last + $half}]
    strap $bgate [expr {$y - $h - 0.22}] [expr {$first - $half}] [expr {$last + $half}]
}

# Complementary switch with its half-size dummies on side B
# Every switch is the same drawing in the same orientation. The gates leave
# on Metal2 below the cell, where the phase straps pick them up, and A and B
# leave on Metal4 above it.
proc passgate {name x y a b ck ckb exit} {
    global stripes
    set c1 [expr {$x + 1.0}]
    set c2 [expr {$x + 2.8}]
    set yn [expr {$y + 2.6}]
    set yp [expr {$y + 6.6}]
    mos ${name}n sg13_hv_nmos 0.6 0.45 1 $c1 $yn [list $a $b] $ck none
    mos ${name}nd sg13_hv_nmos 0.3 0.45 1 $c2 $yn [list $b $b] $ckb none
    mos ${name}p sg13_hv_pmos 1.2 0.4 1 $c1 $yp [list $a $b] $ckb none
    mos ${name}pd sg13_hv_pmos 0.6 0.4 1 $c2 $yp [list $b $b] $ck none
    rect nwell [expr {$x - 0.2}] [expr {$y + 5.0}] [expr {$x + 5.4}] [expr {$y + 9.5}]

    # Side A and side B
    # Side B reaches the main devices by Metal1 and leaves by the dummy
    # column, so the A and B wires stay 2.6 um apart.
    rect m2 [expr {$c1 - 0.525}] [expr {$yn - 0.3}] [expr {$c1 - 0.275}] [expr {$y + 10.1}]
    rect m2 [expr {$c2 - 0.525}] [expr {$yn - 0.3}] [expr {$c2 - 0.275}] [expr {$yp + 0.4}]
    rect m2 [expr {$c2 + 0.275}] [expr {$yn - 0.3}] [expr {$c2 + 0.525}] [expr {$y + 10.1}]
    rect m2 [expr {$c2 - 0.525}] [expr {$y + 4.15}] [expr {$c2 + 0.525}] [expr {$y + 4.45}]
    rect m2 [expr {$c1 + 0.275}] [expr {$yn - 0.3}] [expr {$c1 + 0.525}] [expr {$yn + 0.3}]
    rect m1 [expr {$c1 + 0.39}] [expr {$yp - 0.105}] [expr {$c2 - 0.39}] [expr {$yp + 0.105}]

    # Add a second Via1 to the NMOS side A stripe, beside the device
    # The stripe is too short for two cuts, and side A has no other path to it.
    rect m1 [expr {$x + 0.02}] [expr {$yn - 0.15}] [expr {$c1 - 0.5}] [expr {$yn + 0.15}]
    rect m2 [expr {$x + 0.02}] [expr {$yn - 0.15}] [expr {$c1 - 0.4}] [expr {$yn + 0.15}]
    square v1 [expr {$x + 0.175}] $yn 0.1
    # Two cuts a level, one above the other on the rail
    foreach px [list [expr {$c1 - 0.4}] [expr {$c2 + 0.4}]] {
        set py [expr {$y + 9.9}]
        foreach layer {m2 m3 m4} {
            rect $layer [expr {$px - 0.2}] [expr {$py - 0.45}] [expr {$px + 0.2}] [expr {$py + 0.45}]
        }
        foreach cut {v2 v3} {
            rect $cut [expr {$px - 0.1}] [expr {$py - 0.31}] [expr {$px + 0.1}] [expr {$py + 0.31}]
        }
    }

    # Gate CKB through the middle, gate CK around the right side
    rect m1 [expr {$c1 - 0.1}] [expr {$y + 4.15}] [expr {$c1 + 0.1}] [expr {$yp - 0.82}]
    rect m1 [expr {$c1 - 0.1}] [expr {$y + 4.15}] [expr {$c2 + 1.15}] [expr {$y + 4.45}]
    rect m1 [expr {$c2 - 0.1}] [expr {$yn + 0.37}] [expr {$c2 + 0.1}] [expr {$y + 4.45}]
    rect m1 [expr {$c1 - 0.1}] [expr {$y + 1.25}] [expr {$c1 + 0.1}] [expr {$yn - 0.52}]
    rect m1 [expr {$c1 - 0.1}] [expr {$y + 1.25}] [expr {$x + 4.55}] [expr {$y + 1.55}]
    rect m1 [expr {$x + 4.25}] [expr {$y + 1.25}] [expr {$x + 4.55}] [expr {$y + 7.95}]
    rect m1 [expr {$c2 - 0.1}] [expr {$yp + 0.52}] [expr {$c2 + 0.1}] [expr {$y + 7.95}]
    rect m1 [expr {$c2 - 0.1}] [expr {$y + 7.65}] [expr {$x + 4.55}] [expr {$y + 7.95}]

    # Unused gate contacts
    rect m1 [expr {$c1 - 0.1}] [expr {$yn + 0.52}] [expr {$c1 + 0.1}] [expr {$yn + 1.0}]
    rect m1 [expr {$c2 - 0.1}] [expr {$yn - 0.8}] [expr {$c2 + 0.1}] [expr {$yn - 0.37}]
    rect m1 [expr {$c1 - 0.1}] [expr {$yp + 0.82}] [expr {$c1 + 0.1}] [expr {$yp + 1.2}]
    rect m1 [expr {$c2 - 0.1}] [expr {$yp - 0.9}] [expr {$c2 + 0.1}] [expr {$yp - 0.52}]

    # Widen the stripes of the small dummy (M1.d)
    rect m1 [expr {$c1 + 0.415}] [expr {$yn - 0.105}] [expr {$c2 - 0.415}] [expr {$yn + 0.105}]
    rect m1 [expr {$c2 + 0.265}] [expr {$yn - 0.105}] [expr {$c2 + 0.75}] [expr {$yn + 0.105}]

    # Gates down to the phase straps
    square v1 [expr {$c2 + 1.0}] [expr {$y + 4.3}] 0.1
    rect m2 [expr {$c2 + 0.85}] $exit [expr {$c2 + 1.15}] [expr {$y + 4.45}]
    square v1 [expr {$x + 4.4}] [expr {$y + 1.4}] 0.1
    rect m2 [expr {$x + 4.25}] $exit [expr {$x + 4.55}] [expr {$y + 1.55}]
    lappend stripes [list $ckb [expr {$c2 + 1.0}] $exit [expr {$y + 1.0}]] [list $ck [expr {$x + 4.4}] $exit [expr {$y + 1.0}]]

    return [list [expr {$c1 - 0.4}] [expr {$c2 + 0.4}] [expr {$y + 9.9}]]
}

# Via stack from a Metal1 tap strip up to a Metal3 pad
proc stack {net x y} {
    square m1 $x $y 0.2
    square v1 $x $y 0.1
    square m2 $x $y 0.2
    square v2 $x $y 0.1
    strap $net $y [expr {$x - 0.3}] [expr {$x + 0.3}]
}

# Two Via4 cuts side by side from a Metal4 wire to a Metal5 line
# The pad may be shifted along the line, away from a wire of another net.
proc tap {x y {shift 0}} {
    set x [expr {$x + $shift}]
    rect m4 [expr {$x - 0.41}] [expr {$y - 0.2}] [expr {$x + 0.41}] [expr {$y + 0.2}]
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.2}] [expr {$x + 0.41}] [expr {$y + 0.2}]
    rect v4 [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}]
}

# Hold-node line on Metal5, tied to the Metal4 wires that end on it
proc hold {y taps {shifts {}}} {
    set x1 [tcl::mathfunc::min {*}$taps]
    set x2 [tcl::mathfunc::max {*}$taps]
    rect m5 [expr {$x1 - 0.45}] [expr {$y - 0.2}] [expr {$x2 + 0.45}] [expr {$y + 0.2}]
    foreach x $taps {
        tap $x $y [expr {[dict exists $shifts $x] ? [dict get $shifts $x] : 0}]
    }
}

# Label a port on the end of a strap
proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name FreeSans 0.2 0 0 0 center $layer
    port make
}

if {$top ne "ducaz_core"} return

# Amplifier sizes
# The units split each schematic device into its fingers: a main input
# device of 25 um and two fingers is one unit, and the null fold sink of
# 48 um and eight fingers is four units of two.
set main {in_w 25 in_l 1 aux_w 10 aux_l 1 tail_w 10 tail_l 4 tail_nf 5 tail_count 2
    tail_shift -5 auxtail_w 4 auxtail_l 4 auxtail_nf 2 load_w 6.5 load_l 4 casp_w 6.5
    sink_w 12 sink_l 6 sink_units 4 sink_rows 3 diode_w 6 diode_l 6 diode_nf 1 casn_w 14 casn_l 2}
set null {in_w 20 in_l 1.25 aux_w 4 aux_l 1.25 tail_w 6 tail_l 4 tail_nf 3 tail_count 1
    tail_shift 0 auxtail_w 2 auxtail_l 12.5 auxtail_nf 1 load_w 5 load_l 8 casp_w 2.5
    sink_w 12 sink_l 12 sink_units 2 sink_rows 4 diode_w 12 diode_l 12 diode_nf 2 casn_w 5 casn_l 2}

# Floorplan
# From the bottom: hold capacitors, phase lines, supply, bias and signal
# straps with the hold-node lines, the switch row and the amplifiers. The switch row sits right under
# the amplifiers, so NOUT drops only a few micrometres onto S3 and S5.
set right 152.6
set oy 168.5
set yb 167.0
set ysw 155.0
set exit 135.8
set xm 4.0
set xn 81.56

# Amplifiers
# The main amplifier sees the loop inverted, so its INP terminal takes INN.
set pm [amplifier m $xm $oy $main {INP INN INN INP AUXP CM2 AUXN CM1 OUT MOUT}]
set pn [amplifier n $xn $oy $null {INP NP INN INN AUXP CN2 AUXN CN1 OUT NOUT}]

# Switch row
# S3, S4, S5 and S6 sit in one cluster under the null output.
set switches {
    s7 64.0 CM2 CM1 RST RSTB
    s4 86.5 VAZ CN2 PHI1R PHI1RB
    s3 91.7 NOUT CN1 PHI1 PHI1B
    s5 96.9 NOUT CM1 PHI2 PHI2B
    s6 102.1 VAZ CM2 PHI2R PHI2RB
    s8 110.9 CN2 CN1 RST RSTB
    s1 116.1 INP NP PHI2 PHI2B
    s2 121.56 INN NP PHI1 PHI1B
}
foreach {name x a b ck ckb} $switches {
    set ends($name) [passgate $name $x $ysw $a $b $ck $ckb $exit]
}
rect ptap 61.5 $ysw 128.0 [expr {$ysw + 0.6}]
rect ptapc 61.65 [expr {$ysw + 0.15}] 127.85 [expr {$ysw + 0.45}]
rect m1 61.55 [expr {$ysw + 0.05}] 127.95 [expr {$ysw + 0.55}]
tapstrip 61.5 [expr {$ysw + 8.4}] 66.5
rect nwell 61.0 [expr {$ysw + 5.0}] 128.5 [expr {$ysw + 9.5}]
stack VSS 62.0 [expr {$ysw + 0.3}]
stack VDD 62.8 [expr {$ysw + 8.7}]

# Phase lines, shielded by VSS on both sides
set y 136.0
strap VSS $y 0 127.5
foreach phase {PHI1 PHI1B PHI2 PHI2B PHI1R PHI1RB PHI2R PHI2RB RST RSTB} {
    set y [expr {$y + 0.8}]
    strap $phase $y 0 127.5
    pin $phase m3 0.1 $y
}
strap VSS [expr {$y + 0.8}] 0 127.5

# Supply, bias and signal straps
set lines {
    VAZ 145.6 86.8 right
    INN 146.4 46.7 right
    INP 147.2 47.7 right
    NP 148.0 119.0 125.06
    VBP 148.8 0 126.86
    VCP 149.6 0 86.49
    VCN 150.4 0 101.01
    VDD 151.2 0 82.86
    MOUT 152.0 0 16.82
    VSS 152.8 0 149.9
}
foreach {net y x1 x2} $lines {
    if {$x2 eq "right"} {
        strap $net $y $x1 $right
        pin $net m3 [expr {$right - 0.1}] $y
    } else {
        strap $net $y $x1 $x2
        if {$x1 == 0} {pin $net m3 0.1 $y}
    }
    set level($net) $y
}
rect m3 0 153.45 2.0 153.75
pin VBN m3 0.1 153.6

# Amplifier pins down to the straps
foreach {pins map} [list $pm {INP INN INN INP VBP VBP VCP VCP VCN VCN VDD VDD VSS VSS OUT MOUT} \
                         $pn {INP NP INN INN VBP VBP VCP VCP VCN VCN VDD VDD VSS VSS}] {
    foreach {pin net} $map {
        trunk $net [dict get $pins $pin] [expr {$level($net) - 0.3}] $yb
    }
}

# Switch pins down to the straps
foreach {name net side} {s4 VAZ 0 s6 VAZ 0 s1 INP 0 s2 INN 0 s1 NP 1 s2 NP 1} {
    lassign $ends($name) xa xb ypin
    set x [expr {$side ? $xb : $xa}]
    trunk $net $x [expr {$level($net) - 0.3}] [expr {$ypin + 0.2}]
}
trunk VSS 62.0 131.6 [expr {$ysw + 0.6}]
trunk VDD 62.8 [expr {$level(VDD) - 0.3}] [expr {$ysw + 9.0}]

# Null output
# NOUT stays on Metal4, where no phase line runs. VSS runs on both sides of
# its drop and joins over it on Metal5.
lassign $ends(s3) n3 h3 ypin
lassign $ends(s5) n5 h5
set nout [dict get $pn OUT]
rect m4 [expr {$n3 - 0.15}] [expr {$ypin - 0.2}] [expr {$n3 + 0.15}] 166.15
rect m4 [expr {$n5 - 0.15}] [expr {$ypin - 0.2}] [expr {$n5 + 0.15}] 166.15
rect m4 [expr {$n3 - 0.15}] 165.85 [expr {$n5 + 0.15}] 166.15
rect m4 [expr {$nout - 0.15}] 165.85 [expr {$nout + 0.15}] $yb
set shields [list [expr {$nout - 1.3}] [expr {$nout + 1.52}]]
set reach [expr {[dict get $pn outy] - 0.5}]
rect m4 [expr {[lindex $shields 0] - 0.15}] 166.6 [expr {[lindex $shields 0] + 0.15}] $reach
trunk VSS [lindex $shields 1] 166.6 $reach
rect m5 [expr {[lindex $shields 0] - 0.2}] 166.7 [expr {[lindex $shields 1] + 0.2}] 167.1
foreach x $shields {
    square m4 $x 166.9 0.2
    square v4 $x 166.9 0.1
}

# Hold nodes
# Each hold node is one Metal5 line with Metal4 wires from its switches, its
# amplifier's aux input and its capacitor landing. The lines run over the
# supply straps, not over the switches, whose gate wiring they would pick up.
# VSS lines run between the Cm and Cn lines and outside them, so the two
# lines of each pair see the same neighbours.
set land {CM1 69.8 CN1 74.35 CN2 79.25 CM2 83.8}
set rise 151.0
set holds [list \
    CM1 152.45 [list [dict get $land CM1] [dict get $pm AUXN] [lindex $ends(s7) 1] [lindex $ends(s5) 1]] \
    CM2 153.25 [list [dict get $pm AUXP] [lindex $ends(s7) 0] [lindex $ends(s6) 1] [dict get $land CM2]] \
    CN1 154.85 [list [dict get $land CN1] [lindex $ends(s3) 1] [lindex $ends(s8) 1] [dict get $pn AUXN]] \
    CN2 155.65 [list [dict get $land CN2] [lindex $ends(s4) 1] [lindex $ends(s8) 0] [dict get $pn AUXP]]]

# Shift the S5 tap off the null amplifier's VCN trunk
set shifts [dict create [lindex $ends(s5) 1] -0.26]
foreach {net y taps} $holds {
    hold $y $taps $shifts
    foreach x $taps {
        if {$x == [dict get $land $net]} {
            rect m4 [expr {$x - 0.15}] [expr {$rise - 0.2}] [expr {$x + 0.15}] $y
        } elseif {$x == [dict get $pm AUXN] || $x == [dict get $pm AUXP] || $x == [dict get $pn AUXN] || $x == [dict get $pn AUXP]} {
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yb
        } else {
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ypin + 0.2}]
        }
    }
}

# Shield the hold lines from the switch gate wires below them
# A VSS sheet on Metal3 fills the band under the lines and takes in the VSS
# strap. Each VSS line is tied to it at both ends.
rect m3 50.0 151.6 131.0 157.3
lappend straps [list VSS 153.25 50.0 131.0]
foreach y {151.65 154.05 156.45} {
    rect m5 50.0 [expr {$y - 0.2}] 131.0 [expr {$y + 0.2}]
    foreach x {56.0 121.0} {
        tap $x $y
        rect m4 [expr {$x - 0.41}] $y [expr {$x + 0.41}] [expr {$y + 0.6}]
        rect v3 [expr {$x - 0.31}] [expr {$y + 0.3}] [expr {$x + 0.31}] [expr {$y + 0.5}]
    }
}

# Shield the S8 wire of CN1 from the S1 wire of INP beside it
trunk VSS [expr {([lindex $ends(s8) 1] + [lindex $ends(s1) 0]) / 2}] [expr {$level(VSS) - 0.3}] [expr {$ypin - 0.4}]

# Hold capacitors
# The four share one Metal5 bottom plate on VSS. Cm1 and Cm2 form the top
# row and Cn1 and Cn2 the bottom row. The Cn landings come up the gap between
# the columns on Metal5, each in a slot of the plate with VSS on both sides.
set gap 76.8
set slots {72.4 76.3 77.3 81.2}
rect m5 8.0 0.0 145.6 28.5
rect m5 8.0 28.5 [lindex $slots 0] 132.4
rect m5 [lindex $slots 3] 28.5 145.6 132.4
rect m5 [lindex $slots 1] 28.5 [lindex $slots 2] 150.5
foreach {net x y} {CN1 8.6 0.6 CN2 81.8 0.6 CM1 8.6 68.0 CM2 81.8 68.0} {
    rect mimcap $x $y [expr {$x + 63.2}] [expr {$y + 63.2}]
    rect mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 62.8}] [expr {$y + 62.8}]
    rect m6 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 62.8}] [expr {$y + 62.8}]
}

# Tie the plate along its top edge
rect m4 8.1 131.6 145.5 132.4
foreach {x1 x2} [list 8.3 [expr {[lindex $slots 0] - 0.3}] \
                      [expr {[lindex $slots 1] + 0.2}] [expr {[lindex $slots 2] - 0.2}] \
                      [expr {[lindex $slots 3] + 0.3}] 145.3] {
    rect v4 $x1 131.8 $x2 132.2
}

# Shield the rows and the columns from each other
# A TopMetal1 cross on VSS lies between the top plates, tied down to the
# bottom plate outside the capacitors.
rect m6 8.6 65.05 145.0 66.75
rect m6 [expr {$gap - 0.85}] 33.0 [expr {$gap + 0.85}] 130.0
foreach {x y} [list 20.0 65.9 50.0 65.9 103.6 65.9 133.6 65.9 $gap 50.0 $gap 100.0] {
    square v5 $x $y 0.31
}

# Landings
# Each landing is a TopVia1 array onto a Metal5 pad, a Metal5 rise to just
# under the hold lines and two Via4 cuts onto the Metal4 tail. The four rise
# side by side, mirrored about the gap, so each crosses the same straps.
proc topvias {x y} {
    rect m5 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect v5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
}
foreach {net x} $land {
    if {[string match CM* $net]} {
        set y0 133.6
        topvias $x $y0
        rect m6 [expr {$x - 1.2}] 130.0 [expr {$x + 1.2}] [expr {$y0 + 1.15}]
    } else {
        set y0 30.0
        topvias $x $y0
        if {$x < $gap} {
            rect m6 70.8 [expr {$y0 - 1.2}] [expr {$x + 1.1}] [expr {$y0 + 1.2}]
        } else {
            rect m6 [expr {$x - 1.1}] [expr {$y0 - 1.2}] 82.8 [expr {$y0 + 1.2}]
        }
    }
    rect m5 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {$rise + 0.15}]
    tap $x $rise
}

# Shield the landings
# VSS fingers of the plate run up between and beside the landings on Metal5,
# and a VSS sheet on Metal4 lies under them, tied to the VSS straps of the
# phase lines.
foreach x [list [expr {$gap - 10.0}] [expr {$gap - 4.8}] [expr {$gap + 4.8}] [expr {$gap + 10.0}]] {
    rect m5 [expr {$x - 0.4}] 132.4 [expr {$x + 0.4}] 150.5
}
rect m4 65.9 131.6 85.7 [expr {$rise - 0.42}]
foreach x {66.4 85.2} {
    lappend trunks [list VSS $x 131.6 [expr {$rise - 0.42}]]
}

# Write the layout
connect
select top cell
puts "ducaz_core: [llength $stripes] stripes, [llength $straps] straps, [llength $trunks] trunks"
file mkdir [file dirname $target]
gds write $target
puts "wrote $target"
quit -noprompt
