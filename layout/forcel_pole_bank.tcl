# forcel_pole_bank: the I and Q banks of one pole, with their trim arrays

namespace eval forcel_bank_lay {
    # unit pitch: x leaves 5.8 um between bottom plates of two columns; y
    # leaves room for each unit's tab, 1.58 um from the next plate
    variable px 27.0
    variable py 22.0
    # y of the bottom dummy row's centre: the join lines run under it
    variable y0 98.0
    variable nrow 22
    # unit sizes (um, square) and their net class
    variable wu
    array set wu {CA 16.52 BB 16.79 BC 19.44 A 14.99 B 16.84 C 15.58
                  A0 5.2 A1 7.42 A2 10.56 B0 5.86 B1 8.35 B2 11.87
                  C0 5.41 C1 7.72 C2 10.97 D 19.81}
    # rows of the L and R columns (bottom up); CA's plate is VSS
    variable rowsL {A0 C0 B1 A2 C2 B3 A4 B4 C4 A5 B5 C5 C5 B5 A5 CA BC BB BB BB BC CA}
    variable rowsR {B0 A1 C1 B2 A3 C3 C4 B4 A4 A5 B5 C5 C5 B5 A5 CA BC BB BB BB BC CA}
    # tracks, x - column centre = -7 .. 7: nets in order
    variable trL {VSS BC A5 BB B5 C0 A0 B1 A2 C2 B3 A4 C4 C5 B4}
    variable trR {VSS BB B5 BC A5 B0 A1 C1 B2 A3 C3 C5 B4 A4 C4}
    # nets switched under the column (the rest join through their line)
    variable hostL {BB B5 A4 C4 C0 A0 B1 A2 C2 B3}
    variable hostR {BC A5 C5 B4 B0 A1 C1 B2 A3 C3}
    # nets in both columns: one join line each a side
    variable split {BB BC A5 B5 C5 A4 B4 C4}
    # NMOS width (um) of each net's switch: 5.25 um a pF, A twice
    variable wn
    array set wn {BB 18.4 BC 15.76 A0 0.6 A1 1.2 A2 2.4 A3 4.82 A4 9.64 A5 19.28
                  B0 0.42 B1 0.76 B2 1.52 B3 3.04 B4 6.08 B5 12.14
                  C0 0.42 C1 0.65 C2 1.3 C3 2.6 C4 5.2 C5 10.4}
    # gate lines, bottom up: PMOS (complements) then NMOS
    variable glines {EN_BB EN_CB TAB0 TAB1 TAB2 TAB3 TAB4 TAB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
                     TCB0 TCB1 TCB2 TCB3 TCB4 TCB5
                     EN_B EN_C TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5
                     TC0 TC1 TC2 TC3 TC4 TC5}
    # switch region (y): gate lines, NMOS diffusion top, PMOS centre, jogs
    variable yl0 1.0
    variable ynt 54.5
    variable yp 57.8
    variable yj0 61.65
}

# um to Magic's internal units (5 nm here; read from Magic at the start)
proc forcel_bank_lay::g {v} {
    variable step
    return [expr {round($v / $step)}]
}

# set the box in um (quietly, in internal units)
proc forcel_bank_lay::at {x1 y1 x2 y2} {
    box values [g $x1]i [g $y1]i [g $x2]i [g $y2]i
}

proc forcel_bank_lay::rect {layer x1 y1 x2 y2} {
    at [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc forcel_bank_lay::cx {c} {
    variable px
    return [expr {10.105 + ($c + 1) * $px}]
}

proc forcel_bank_lay::cy {r} {
    variable py
    variable y0
    return [expr {$y0 + ($r + 1) * $py}]
}

# the unit class of a net: its size key
proc forcel_bank_lay::ukey {n} {
    if {[lsearch {CA BB BC A0 A1 A2 B0 B1 B2 C0 C1 C2} $n] >= 0} { return $n }
    return [string index $n 0]
}

# one MIM unit with its capm centred on (x, y)
proc forcel_bank_lay::mim {name w x y} {
    set h [expr {$w / 2.0}]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    at [expr {$x - $h - 0.2}] [expr {$y - $h - 0.2}] [expr {$x - $h - 0.2}] [expr {$y - $h - 0.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

# a unit's bottom-plate tab, dropping through via2 onto the track at xt
proc forcel_bank_lay::tab {w x y xt} {
    variable vias2
    set h [expr {$w / 2.0}]
    if {abs($xt - $x) > $h - 0.065} { error "bank: track at [expr {$xt - $x}] is out of reach of a $w um unit" }
    rect metal3 [expr {$x - $h - 0.2}] [expr {$y - $h - 0.7}] [expr {$x + $h + 0.2}] [expr {$y - $h - 0.2}]
    rect metal2 [expr {$xt - 0.3}] [expr {$y - $h - 0.65}] [expr {$xt + 0.3}] [expr {$y - $h - 0.15}]
    lappend vias2 [list [expr {$xt - 0.2}] [expr {$y - $h - 0.55}] [expr {$xt + 0.2}] [expr {$y - $h - 0.25}]]
}

# switch NMOS, one finger of width w, diffusion x centred on x, its top at
# yt: source left, drain right, gate contact below
proc forcel_bank_lay::nsw {name w x yt} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p nf 1
    dict set p guard 0
    dict set p topc 0
    at [expr {$x - 0.365}] [expr {$yt - $w - 0.44}] [expr {$x - 0.365}] [expr {$yt - $w - 0.44}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$p
}

# transmission-gate PMOS, minimum size, diffusion centred on (x, y), gate
# contact below
proc forcel_bank_lay::psw {name x y} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p guard 0
    dict set p topc 0
    at [expr {$x - 0.545}] [expr {$y - 0.21 - 0.5}] [expr {$x - 0.545}] [expr {$y - 0.21 - 0.5}]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p
}

# substrate or well tap strip, 0.5 um tall, diffusion + li + met1, with
# contacts only in the listed x windows (so vias can land elsewhere)
proc forcel_bank_lay::tapstrip {diff cont x1 x2 y windows} {
    rect $diff $x1 $y $x2 [expr {$y + 0.5}]
    rect locali $x1 $y $x2 [expr {$y + 0.5}]
    rect metal1 $x1 $y $x2 [expr {$y + 0.5}]
    foreach w $windows {
        lassign $w a b
        for {set xi $a} {$xi + 1.6 <= $b} {set xi [expr {$xi + 2.0}]} {
            rect $cont $xi [expr {$y + 0.165}] [expr {$xi + 0.6}] [expr {$y + 0.335}]
            rect mcon [expr {$xi + 1.0}] [expr {$y + 0.165}] [expr {$xi + 1.6}] [expr {$y + 0.335}]
        }
    }
}

# via1 (0.26 um, Magic's contact) with met1 and met2 0.05 um past it in y
proc forcel_bank_lay::v1 {x1 y1 x2 y2} {
    variable vias1
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect metal2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    lappend vias1 [list $x1 $y1 $x2 $y2]
}

proc forcel_bank_lay::pin {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

proc draw_forcel_pole_bank {} {
    namespace eval forcel_bank_lay {
    load forcel_pole_bank -silent
    select top cell
    set step [cif scale out]
    set vias1 {}
    set vias2 {}
    set vias3 {}
    set vias4 {}
    set R1 [expr {$nrow - 1}]
    set ytop [expr {[cy $nrow] + 10.105 + 3.0}]

    # ---- node assignment --------------------------------------------------
    set side {0 IP 1 QP 2 IN 3 QN 4 QN 5 IN 6 QP 7 IP}
    set isL  {0 1 1 1 2 0 3 0 4 1 5 1 6 0 7 0}
    set node {IP OIP QP OQP IN OIN QN OQN}
    set sidx {IP 0 QP 1 IN 2 QN 3}

    # ---- MIM array and bottom-plate tracks --------------------------------
    for {set c -1} {$c <= 8} {incr c} {
        for {set r -1} {$r <= $nrow} {incr r} {
            set x [cx $c]
            set y [cy $r]
            if {$c < 0 || $c > 7 || $r < 0 || $r > $R1} {
                # dummy: full unit, plates shorted by a met4 patch from the top
                # plate to the generator's bottom-plate contact strip
                mim D_${c}_${r} $wu(D) $x $y
                rect metal4 [expr {$x + 9.5}] [expr {$y - 8.0}] [expr {$x + 11.3}] [expr {$y + 8.0}]
                continue
            }
        }
    }
    for {set c 0} {$c <= 7} {incr c} {
        set x [cx $c]
        set L [dict get $isL $c]
        set rows [expr {$L ? $rowsL : $rowsR}]
        set tr [expr {$L ? $trL : $trR}]
        # the lowest and highest y each track must reach
        foreach n $tr { set lo($n) 1e9; set hi($n) -1e9 }
        for {set r 0} {$r <= $R1} {incr r} {
            set n [lindex $rows $r]
            set w $wu([ukey $n])
            set y [cy $r]
            mim U_${c}_${r} $w $x $y
            set tn [expr {$n eq "CA" ? "VSS" : $n}]
            set xt [expr {$x + [lsearch $tr $tn] - 7}]
            tab $w $x $y $xt
            set hi($tn) [expr {max($hi($tn), $y - $w/2.0 - 0.15)}]
        }
        # VSS: down to the bottom dummy's tab
        set xt [expr {$x + [lsearch $tr VSS] - 7}]
        tab $wu(D) $x [cy -1] $xt
        set lo(VSS) [expr {[cy -1] - $wu(D)/2.0 - 0.65}]
        foreach n $tr {
            set xt [expr {$x + [lsearch $tr $n] - 7}]
            set trx($c,$n) $xt
            if {$n ne "VSS" && $lo($n) > 1e8} { set lo($n) [expr {$yj0 + 4 * 0.9 + 0.3}] }
            set top($c,$n) $hi($n)
            set bot($c,$n) $lo($n)
        }
    }

    # ---- join lines (met1) under the bottom dummy row: a net in both columns.
    # The Q side's line is drawn as its I side's: it spans the x range of the
    # I line of the same net and polarity (IP's columns 0 and 7 for QP, IN's 2
    # and 5 for QN), its part past its own columns an open stub, so both
    # bottom plates carry the same length of met1; and the two lie next to
    # each other (IP QP for each net, then IN QN), so they see the same
    # tracks crossing and the same dummy plate above.
    foreach s {IP QP IN QN} {
        set cl($s) -1; set cr($s) -1
        foreach {c sd} $side {
            if {$sd ne $s} continue
            if {[dict get $isL $c]} { set cl($s) $c } else { set cr($s) $c }
        }
    }
    set k 0
    foreach s {IP QP IN QN} {
        set si I[string index $s 1]
        foreach n $split {
            set yj [expr {67.0 + $k * 1.28}]
            set xa $trx($cl($si),$n)
            set xb $trx($cr($si),$n)
            rect metal1 [expr {min($xa,$xb) - 0.25}] [expr {$yj - 0.17}] [expr {max($xa,$xb) + 0.25}] [expr {$yj + 0.17}]
            foreach c [list $cl($s) $cr($s)] {
                set xt $trx($c,$n)
                v1 [expr {$xt - 0.13}] [expr {$yj - 0.13}] [expr {$xt + 0.13}] [expr {$yj + 0.13}]
                set hostc [expr {[dict get $isL $c] ? $hostL : $hostR}]
                if {[lsearch $hostc $n] < 0} { set bot($c,$n) [expr {$yj - 0.2}] }
            }
            incr k
        }
    }

    # ---- switch region ----------------------------------------------------
    set xa 0.5
    set X [cx 8]
    set xz [expr {$X + 11.1}]
    # tap contacts only in the gaps between columns' slots
    set win [list {4.0 22.0}]
    for {set c 0} {$c <= 7} {incr c} {
        lappend win [list [expr {[cx $c] + 12.6}] [expr {[cx $c] + 14.6}]]
    }
    lappend win [list [expr {$X + 3.1}] [expr {$X + 7.1}]]
    set ytb 33.4
    set ytn [expr {$ynt + 0.8}]
    set ypt [expr {$yp + 2.45}]
    tapstrip psd psc $xa $xz $ytb $win
    tapstrip psd psc $xa $xz $ytn $win
    tapstrip psd psc $xa $xz $ypt $win
    # n-well strip for the PMOS, its tap is VDD
    rect nwell $xa [expr {$yp - 1.0}] $xz [expr {$yp + 2.0}]
    tapstrip nsd nsc [expr {$xa + 0.5}] [expr {$xz - 0.5}] [expr {$yp + 1.3}] $win
    # gate lines: 0.4 um on a 0.8 um pitch, out to the left edge
    set xle [expr {[cx 7] + 13.5}]
    set i 0
    foreach n $glines {
        set yl($n) [expr {$yl0 + $i * 0.8}]
        rect metal1 0.0 [expr {$yl($n) - 0.2}] $xle [expr {$yl($n) + 0.2}]
        incr i
    }

    for {set c 0} {$c <= 7} {incr c} {
        set x [cx $c]
        set L [dict get $isL $c]
        set hostc [expr {$L ? $hostL : $hostR}]
        # hosted tracks in x order go to the slots in order
        set ht {}
        foreach n $hostc { lappend ht [list $n $trx($c,$n)] }
        set ht [lsort -real -index 1 $ht]
        set nh [llength $ht]
        for {set kk 0} {$kk < $nh} {incr kk} {
            lassign [lindex $ht $kk] n xt
            set xs [expr {$x + ($kk - ($nh - 1) / 2.0) * 2.5}]
            set xf [expr {$xs + 0.8}]
            # jog level: the outermost tracks step first, so no feed meets a jog
            if {$xf < $xt} { set j [expr {$nh / 2 - 1 - $kk}] } else { set j [expr {$kk - $nh / 2}] }
            if {$j < 0} { error "bank: jog level for $n" }
            set yj [expr {$yj0 + $j * 0.9}]
            set bot($c,$n) [expr {$yj - 0.3}]
            rect metal2 [expr {$xt - 0.3}] [expr {$yj - 0.3}] [expr {$xt + 0.3}] [expr {$yj + 0.3}]
            lappend vias2 [list [expr {$xt - 0.2}] [expr {$yj - 0.2}] [expr {$xt + 0.2}] [expr {$yj + 0.2}]]
            rect metal3 [expr {min($xt,$xf) - 0.3}] [expr {$yj - 0.3}] [expr {max($xt,$xf) + 0.3}] [expr {$yj + 0.3}]
            # the feed (met3) down past the PMOS to the NMOS
            rect metal3 [expr {$xs + 0.5}] [expr {$ynt - 0.25}] [expr {$xs + 1.1}] [expr {$yj + 0.3}]
            set w $wn($n)
            # PMOS: source up to the tap strip over the well, drain to the feed
            psw P_${c}_$n $xs $yp
            v1 [expr {$xs - 0.35}] [expr {$yp - 0.13}] [expr {$xs - 0.09}] [expr {$yp + 0.13}]
            rect metal1 [expr {$xs - 0.35}] [expr {$yp - 0.21}] [expr {$xs - 0.09}] [expr {$yp + 0.21}]
            rect metal2 [expr {$xs - 0.35}] [expr {$yp - 0.2}] [expr {$xs - 0.09}] [expr {$ypt + 0.45}]
            v1 [expr {$xs - 0.35}] [expr {$ypt + 0.12}] [expr {$xs - 0.09}] [expr {$ypt + 0.38}]
            v1 [expr {$xs + 0.09}] [expr {$yp - 0.13}] [expr {$xs + 0.35}] [expr {$yp + 0.13}]
            rect metal1 [expr {$xs + 0.09}] [expr {$yp - 0.21}] [expr {$xs + 0.35}] [expr {$yp + 0.21}]
            rect metal2 [expr {$xs + 0.09}] [expr {$yp - 0.3}] [expr {$xs + 1.1}] [expr {$yp + 0.3}]
            lappend vias2 [list [expr {$xs + 0.6}] [expr {$yp - 0.2}] [expr {$xs + 1.0}] [expr {$yp + 0.2}]]
            # PMOS gate: met1 left to a met2 stub down to its line
            switch -glob $n {
                BB { set gp EN_BB; set gn EN_B }
                BC { set gp EN_CB; set gn EN_C }
                A? { set gp TAB[string index $n 1]; set gn TA[string index $n 1] }
                B? { set gp TBB[string index $n 1]; set gn TB[string index $n 1] }
                C? { set gp TCB[string index $n 1]; set gn TC[string index $n 1] }
            }
            rect metal1 [expr {$xs - 1.15}] [expr {$yp - 0.76}] [expr {$xs + 0.145}] [expr {$yp - 0.415}]
            set vb [expr {$yp - 0.72}]
            v1 [expr {$xs - 1.1}] $vb [expr {$xs - 0.84}] [expr {$vb + 0.26}]
            rect metal2 [expr {$xs - 1.1}] [expr {$yl($gp) - 0.18}] [expr {$xs - 0.84}] [expr {$vb + 0.26}]
            v1 [expr {$xs - 1.1}] [expr {$yl($gp) - 0.13}] [expr {$xs - 0.84}] [expr {$yl($gp) + 0.13}]
            # NMOS: tops aligned; source up to the tap strip, drain to the feed
            nsw N_${c}_$n $w $xs $ynt
            set vt [expr {$ynt - 0.34}]
            v1 [expr {$xs - 0.35}] $vt [expr {$xs - 0.09}] [expr {$vt + 0.26}]
            rect metal2 [expr {$xs - 0.35}] [expr {$vt - 0.05}] [expr {$xs - 0.09}] [expr {$ytn + 0.45}]
            v1 [expr {$xs - 0.35}] [expr {$ytn + 0.12}] [expr {$xs - 0.09}] [expr {$ytn + 0.38}]
            v1 [expr {$xs + 0.09}] $vt [expr {$xs + 0.35}] [expr {$vt + 0.26}]
            rect metal2 [expr {$xs + 0.09}] [expr {$ynt - 0.25}] [expr {$xs + 1.1}] [expr {$ynt + 0.35}]
            lappend vias2 [list [expr {$xs + 0.6}] [expr {$ynt - 0.15}] [expr {$xs + 1.0}] [expr {$ynt + 0.25}]]
            # NMOS gate: met1 right to a met2 stub down to its line
            set yg [expr {$ynt - $w}]
            rect metal1 [expr {$xs - 0.145}] [expr {$yg - 0.5}] [expr {$xs + 0.86}] [expr {$yg - 0.16}]
            v1 [expr {$xs + 0.55}] [expr {$yg - 0.46}] [expr {$xs + 0.81}] [expr {$yg - 0.2}]
            rect metal2 [expr {$xs + 0.55}] [expr {$yl($gn) - 0.18}] [expr {$xs + 0.81}] [expr {$yg - 0.2}]
            v1 [expr {$xs + 0.55}] [expr {$yl($gn) - 0.13}] [expr {$xs + 0.81}] [expr {$yl($gn) + 0.13}]
        }
        # the tracks themselves (met2, 0.3 um)
        set tr [expr {$L ? $trL : $trR}]
        foreach n $tr {
            set xt $trx($c,$n)
            rect metal2 [expr {$xt - 0.08}] $bot($c,$n) [expr {$xt + 0.08}] $top($c,$n)
        }
    }

    # ---- dummy ring: left and right columns merge vertically (met3 and
    # met4), the top and bottom rows horizontally in met3
    foreach c {-1 8} {
        set x [cx $c]
        for {set r -1} {$r < $nrow} {incr r} {
            rect metal3 [expr {$x - 8.8}] [expr {[cy $r] + 8.6}] [expr {$x + 10.2}] [expr {[cy [expr {$r + 1}]] - 8.6}]
            rect metal4 [expr {$x - 2.0}] [expr {[cy $r] + 8.0}] [expr {$x + 2.0}] [expr {[cy [expr {$r + 1}]] - 8.0}]
        }
    }
    for {set c -1} {$c <= 7} {incr c} {
        set x [cx $c]
        foreach r [list -1 $nrow] {
            rect metal3 [expr {$x + 11.0}] [expr {[cy $r] - 9.0}] [expr {$x + $px - 9.6}] [expr {[cy $r] + 9.0}]
        }
    }

    # ---- top plates (met4 straps, met5 buses, met4 ports) -----------------
    for {set c 0} {$c <= 7} {incr c} {
        set x [cx $c]
        rect metal4 [expr {$x - 2.0}] [expr {[cy 0] - 2.0}] [expr {$x + 2.0}] [expr {[cy $R1] + 2.0}]
    }
    # buses over the top row, all the same length: a stack of seven met5
    # lines, VSS OIP OIN VSS OQP OQN VSS, so each node has its own partner on
    # one side and VSS on the other, and no I bus lies next to a Q bus
    set bus {VSS 0 OIP 1 OIN 2 VSS 3 OQP 4 OQN 5 VSS 6}
    # each port rises in the gap right of this column
    set pcol {OIP 1 OQP 2 OQN 4 OIN 5}
    set bx1 [expr {[cx 0] - 8.0}]
    set bx2 [expr {[cx 7] + 16.0}]
    foreach {n j} $bus {
        set y2 [expr {[cy $R1] + 11.5 - $j * 3.6}]
        set y1 [expr {$y2 - 2.0}]
        if {$n eq "VSS"} {
            set x [cx -1]
            rect metal5 [expr {$x - 3.0}] $y1 $bx2 $y2
            lappend vias4 [list [expr {$x - 1.5}] [expr {$y1 + 0.2}] [expr {$x + 1.5}] [expr {$y2 - 0.2}]]
            continue
        }
        rect metal5 $bx1 $y1 $bx2 $y2
        for {set c 0} {$c <= 7} {incr c} {
            if {[dict get $node [dict get $side $c]] ne $n} continue
            set x [cx $c]
            rect metal4 [expr {$x - 6.0}] [expr {$y1 + 0.1}] [expr {$x + 6.0}] [expr {$y2 - 0.1}]
            lappend vias4 [list [expr {$x - 5.0}] [expr {$y1 + 0.2}] [expr {$x + 5.0}] [expr {$y2 - 0.2}]]
        }
        set x [cx [dict get $pcol $n]]
        rect metal4 [expr {$x + 12.9}] $y1 [expr {$x + 15.9}] $ytop
        lappend vias4 [list [expr {$x + 13.2}] [expr {$y1 + 0.2}] [expr {$x + 15.6}] [expr {$y2 - 0.2}]]
    }
    # VSS port on the top-left dummy's top plate
    set xv [cx -1]
    rect metal4 [expr {$xv - 3.0}] [cy $nrow] [expr {$xv + 3.0}] $ytop
    # VDD: met4 port above the top-right dummy, met5 down over the right dummy
    # column to the switch region
    set xd [cx 8]
    set T0 [expr {[cy -1] - 10.105}]
    rect metal4 [expr {$xd - 3.0}] [expr {[cy $nrow] + 10.5}] [expr {$xd + 3.0}] $ytop
    rect metal5 [expr {$xd - 3.0}] [expr {$yj0 - 1.0}] [expr {$xd + 3.0}] [expr {$ytop - 0.15}]
    lappend vias4 [list [expr {$xd - 2.5}] [expr {[cy $nrow] + 10.8}] [expr {$xd + 2.5}] [expr {$ytop - 0.3}]]
    # VDD down: met5 -> met4 pad -> met3 -> met2 -> met1 on the n-well tap
    rect metal4 [expr {$xd - 2.7}] [expr {$yj0 - 1.0}] [expr {$xd + 2.7}] [expr {$yj0 + 3.0}]
    lappend vias4 [list [expr {$xd - 2.4}] [expr {$yj0 - 0.7}] [expr {$xd - 0.2}] [expr {$yj0 + 2.7}]]
    rect metal3 [expr {$xd + 0.7}] [expr {$yp + 0.6}] [expr {$xd + 1.9}] [expr {$yj0 + 1.6}]
    lappend vias3 [list [expr {$xd + 0.8}] [expr {$yj0 + 0.5}] [expr {$xd + 1.8}] [expr {$yj0 + 1.5}]]
    rect metal2 [expr {$xd + 0.7}] [expr {$yp + 0.6}] [expr {$xd + 1.9}] [expr {$yp + 1.9}]
    lappend vias2 [list [expr {$xd + 0.8}] [expr {$yp + 0.7}] [expr {$xd + 1.8}] [expr {$yp + 1.1}]]
    v1 [expr {$xd + 0.8}] [expr {$yp + 1.42}] [expr {$xd + 1.8}] [expr {$yp + 1.68}]

    # VSS spines (met2) at both ends: tap strips (via1), and a met3 stub up
    # into the corner dummies
    foreach xs [list 2.5 [expr {$X + 8.6}]] {
        rect metal2 [expr {$xs - 0.5}] [expr {$ytb - 0.5}] [expr {$xs + 0.5}] [expr {$T0 + 1.0}]
        foreach yt [list $ytb $ytn $ypt] {
            v1 [expr {$xs - 0.4}] [expr {$yt + 0.12}] [expr {$xs + 0.4}] [expr {$yt + 0.38}]
        }
        rect metal3 [expr {$xs - 0.6}] [expr {$T0 - 2.0}] [expr {$xs + 0.6}] [expr {$T0 + 1.0}]
        lappend vias2 [list [expr {$xs - 0.4}] [expr {$T0 - 1.8}] [expr {$xs + 0.4}] [expr {$T0 - 1.0}]]
    }

    # ---- contacts last, so that no later paint of a metal lands on them
    foreach v $vias1 { rect via1 {*}$v }
    foreach v $vias2 { rect via2 {*}$v }
    foreach v $vias3 { rect via3 {*}$v }
    foreach v $vias4 { rect via4 {*}$v }

    # ---- ports --------------------------------------------------------------
    foreach {n x} $pcol {
        set x [cx $x]
        pin $n metal4 [expr {$x + 12.9}] [expr {$ytop - 1.0}] [expr {$x + 15.9}] $ytop
    }
    pin VSS metal4 [expr {$xv - 3.0}] [expr {$ytop - 1.0}] [expr {$xv + 3.0}] $ytop
    pin VDD metal4 [expr {$xd - 3.0}] [expr {$ytop - 1.0}] [expr {$xd + 3.0}] $ytop
    foreach n $glines {
        pin $n metal1 0.0 [expr {$yl($n) - 0.2}] 1.0 [expr {$yl($n) + 0.2}]
    }
    select clear
    }
}
