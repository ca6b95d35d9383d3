# forcel_pole_bank: the I and Q capacitor banks of one complex pole
# (XBI on OIP/OIN, XBQ on OQP/OQN; architecture section 2), drawn in Magic
# with the kit's device generators. `source` this file, then call
# draw_forcel_pole_bank: it loads the cell, draws it and returns.
#
# Floor plan (um, lower left at 0,0; 264.67 x 295.01):
#   - one array of unit MIMs (sky130_fd_pr__cap_mim_m3_1), 8 active columns
#     x 10 active rows, inside a ring of dummy units (both plates on VSS);
#   - a column holds one node only, 10 units: the side's 20 units sit in two
#     columns mirrored about the array centre, in the order
#         col  0   1   2   3   4   5   6   7
#              IP  QP  IN  QN  QN  IN  QP  IP
#     so every node's centroid is at the centre in x;
#   - every column has the same rows, so Ca, Cb and Cc are each common
#     centroid I against Q and P against N: rows 0-2 Cc, rows 3-5 Cb, row 6
#     the trimmed Ca (11.49) in the side's "L" column and the trimmed Cb
#     (20.05) in its "R" column, rows 7-9 Ca; the trimmed Cc (20.01) is
#     row 1 of the R column. The switched groups sit next to their switches,
#     which keeps each switched bottom-plate net short (review finding FC3);
#   - L/R columns are chosen so that the trimmed units of I and of Q have the
#     same centroid: L = IP 0, QP 1, QN 4, IN 5; R = IP 7, QP 6, QN 3, IN 2;
#   - bottom plates of a group merge into one met3 sheet; a column's Cc and
#     Cb sheets reach the switch row by two met3 tracks in the gap to the
#     column's right, then a VSS met3 shield: every column, the first too,
#     sees the same neighbours, so the switched nets load alike and no side's
#     bottom plates couple to another side's;
#   - top plates: a met4 strap through each column, a stack of seven equal
#     met5 lines over row 9 (VSS OIP OIN VSS OQP OQN VSS), each node line
#     dropping to its two columns and to its met4 port on the top edge;
#   - switch row below the array: under each column half of that side's Cb
#     and Cc NMOS (Cb: nf 6 in L, 8 in R = 3 and 4 units; Cc: 6 and 6) and one
#     transmission-gate PMOS (Cb's in L, Cc's in R); the two halves of each
#     switched net join through eight equal met2 lines under the switch row,
#     a side's pair between VSS lines.
# Ports: top edge met4 OIP OIN OQP OQN VDD VSS; bottom edge met3 EN_B EN_BB
# EN_C EN_CB.

namespace eval forcel_bank_lay {
    # unit pitch: x leaves the gap for two met3 tracks and a VSS shield, the
    # shield 1.375 um from the next column's MIM (capm.11 in Magic's rules is
    # 1.34); y leaves 1.75 um between bottom plates of different nets
    variable px 27.0
    variable py 22.0
    # drawn half-width of each MIM size (the generator draws on a 0.01 um grid)
    variable hw
    array set hw {19.81 9.905 18.5 9.25 11.49 5.745 20.05 10.025 20.01 10.005}
    # switch region height below the bottom dummy row
    variable hs 29.8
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
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc forcel_bank_lay::cx {c} {
    variable px
    return [expr {10.105 + ($c + 1) * $px}]
}

proc forcel_bank_lay::cy {r} {
    variable py
    variable hs
    return [expr {$hs + 10.105 + ($r + 1) * $py}]
}

# one MIM unit with its capm centred on (x, y)
proc forcel_bank_lay::mim {name w x y} {
    variable hw
    set h $hw($w)
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    at [expr {$x - $h - 0.2}] [expr {$y - $h - 0.2}] [expr {$x - $h - 0.2}] [expr {$y - $h - 0.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

# switch NMOS, 2.1 um fingers, centred on (x, y); no guard ring (the tap
# strips above and below the row tie the substrate); sources (even regions)
# go up to the VSS met2 rail, drains (odd, interior) down to a met2 line
proc forcel_bank_lay::nsw {name nf x y} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w 2.1
    dict set p nf $nf
    dict set p guard 0
    set half [expr {($nf * 0.48 + 0.29) / 2.0}]
    at [expr {$x - $half}] [expr {$y - 1.49}] [expr {$x - $half}] [expr {$y - 1.49}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$p
    set vias {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $half + 0.145 + $k * 0.48}]
        if {$k % 2 == 0} {
            lappend vias [list $xs [expr {$y + 0.15}] [expr {$y + 0.85}]]
        } else {
            lappend vias [list $xs [expr {$y - 0.85}] [expr {$y - 0.15}]]
        }
    }
    return $vias
}

# transmission-gate PMOS, minimum size, diffusion centred on (x, y); gate
# contact on top (EN_BB line) or bottom (EN_CB line)
proc forcel_bank_lay::psw {name top x y} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p guard 0
    if {$top} {
        dict set p botc 0
        at [expr {$x - 0.545}] [expr {$y + 0.18 - 0.7}] [expr {$x - 0.545}] [expr {$y + 0.18 - 0.7}]
    } else {
        dict set p topc 0
        at [expr {$x - 0.545}] [expr {$y - 0.18 - 0.535}] [expr {$x - 0.545}] [expr {$y - 0.18 - 0.535}]
    }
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
    # hs below the bottom dummy row is the switch region
    set T0 $hs
    set ytop [expr {[cy 10] + 10.105 + 3.0}]

    # ---- node assignment --------------------------------------------------
    # column -> side; L columns carry the trimmed Ca, R the trimmed Cb and Cc
    set side {0 IP 1 QP 2 IN 3 QN 4 QN 5 IN 6 QP 7 IP}
    set isL  {0 1 1 1 2 0 3 0 4 1 5 1 6 0 7 0}
    set node {IP OIP QP OQP IN OIN QN OQN}

    # ---- MIM array --------------------------------------------------------
    for {set c -1} {$c <= 8} {incr c} {
        for {set r -1} {$r <= 10} {incr r} {
            set x [cx $c]
            set y [cy $r]
            if {$c < 0 || $c > 7 || $r < 0 || $r > 9} {
                # dummy: full unit, plates shorted by a met4 patch from the top
                # plate to the generator's bottom-plate contact strip
                mim D_${c}_${r} 19.81 $x $y
                rect metal4 [expr {$x + 9.5}] [expr {$y - 8.0}] [expr {$x + 11.3}] [expr {$y + 8.0}]
                continue
            }
            set L [dict get $isL $c]
            set w 19.81
            if {$r >= 7} {set w 18.5}
            if {$r == 6 && $L} {set w 11.49}
            if {$r == 6 && !$L} {set w 20.05}
            if {$r == 1 && !$L} {set w 20.01}
            mim U_${c}_${r} $w $x $y
        }
    }

    # ---- bottom plates (met3) -------------------------------------------
    for {set c 0} {$c <= 7} {incr c} {
        set x [cx $c]
        set L [dict get $isL $c]
        set topcb [expr {$L ? 5 : 6}]
        # merge vertically adjacent units of one group into a sheet; the
        # Ca sheet also merges into the top dummy (VSS)
        for {set r 0} {$r <= 9} {incr r} {
            if {$r == 2 || $r == $topcb} continue
            rect metal3 [expr {$x - 8.8}] [expr {[cy $r] + 8.6}] [expr {$x + 10.2}] [expr {[cy [expr {$r + 1}]] - 8.6}]
        }
        # the trimmed Ca unit (row 6 of an L column) is smaller than the
        # merge sheets reach: a met3 sheet from its centre joins its bottom
        # plate to the row 6-7 merge (VSS)
        if {$L} {
            rect metal3 [expr {$x - 8.8}] [cy 6] [expr {$x + 10.2}] [expr {[cy 6] + 8.7}]
        }
        # Cc sheet (BC) to its track: x 12.0-13.0 right of the column, down
        # past the bottom dummy (0.435 um from its plate) to the cross lines
        rect metal3 [expr {$x + 11.0}] [expr {[cy 0] - 8.8}] [expr {$x + 13.0}] [expr {[cy 2] + 8.8}]
        # Cb sheet (BB) to its track: x 13.45-14.65, past the Cc sheet and
        # before the VSS shield, 0.45 um from each
        rect metal3 [expr {$x + 11.0}] [expr {[cy 3] - 8.8}] [expr {$x + 14.65}] [expr {[cy $topcb] + 8.8}]
    }
    # dummy ring: left and right columns merge vertically (met3 and met4),
    # the top row merges horizontally in met3, the bottom row in met4 (its
    # met3 gaps carry the tracks)
    foreach c {-1 8} {
        set x [cx $c]
        for {set r -1} {$r <= 9} {incr r} {
            rect metal3 [expr {$x - 8.8}] [expr {[cy $r] + 8.6}] [expr {$x + 10.2}] [expr {[cy [expr {$r + 1}]] - 8.6}]
            rect metal4 [expr {$x - 2.0}] [expr {[cy $r] + 8.0}] [expr {$x + 2.0}] [expr {[cy [expr {$r + 1}]] - 8.0}]
        }
    }
    for {set c -1} {$c <= 7} {incr c} {
        set x [cx $c]
        rect metal3 [expr {$x + 11.0}] [expr {[cy 10] - 9.0}] [expr {$x + $px - 9.6}] [expr {[cy 10] + 9.0}]
        rect metal4 [expr {$x + 11.2}] [expr {[cy -1] - 1.0}] [expr {$x + $px - 9.0}] [expr {[cy -1] + 1.0}]
    }

    # ---- top plates (met4 straps, met5 buses, met4 ports) -----------------
    # 4 um straps: little met4 over the bottom-plate merges between rows
    for {set c 0} {$c <= 7} {incr c} {
        set x [cx $c]
        for {set r 0} {$r <= 8} {incr r} {
            rect metal4 [expr {$x - 2.0}] [expr {[cy $r] + 8.0}] [expr {$x + 2.0}] [expr {[cy [expr {$r + 1}]] - 8.0}]
        }
    }
    # the trimmed Ca unit's top-plate contact is shorter than the straps
    # reach: the strap runs on across it in the L columns
    for {set c 0} {$c <= 7} {incr c} {
        if {![dict get $isL $c]} continue
        set x [cx $c]
        rect metal4 [expr {$x - 2.0}] [expr {[cy 6] - 8.0}] [expr {$x + 2.0}] [expr {[cy 6] + 8.0}]
    }
    # buses over row 9, all the same length: a stack of seven met5 lines,
    # VSS OIP OIN VSS OQP OQN VSS, so each node has its own partner on one
    # side and VSS on the other, and no I bus lies next to a Q bus
    set bus {VSS 0 OIP 1 OIN 2 VSS 3 OQP 4 OQN 5 VSS 6}
    # each port rises in the gap right of this column, 1.35 um clear of the
    # bottom-plate strips and the next top plate
    set pcol {OIP 1 OQP 2 OQN 4 OIN 5}
    set bx1 [expr {[cx 0] - 8.0}]
    set bx2 [expr {[cx 7] + 16.0}]
    set vias4 {}
    foreach {n j} $bus {
        # 2 um lines on a 3.6 um pitch; node lines lie wholly over row 9's
        # top plates, VSS lines may cross the gaps between rows
        set y2 [expr {[cy 9] + 11.5 - $j * 3.6}]
        set y1 [expr {$y2 - 2.0}]
        if {$n eq "VSS"} {
            # out over the left dummy column, down onto its met4 strap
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
    rect metal4 [expr {$xv - 3.0}] [cy 10] [expr {$xv + 3.0}] $ytop
    # VDD: met4 port above the top-right dummy, met5 down over the right dummy
    # column to the switch row
    set xd [cx 8]
    rect metal4 [expr {$xd - 3.0}] [expr {[cy 10] + 10.5}] [expr {$xd + 3.0}] $ytop
    # (stops 0.15 um short of the top edge: only ports reach that edge)
    rect metal5 [expr {$xd - 3.0}] [expr {$T0 - 6.0}] [expr {$xd + 3.0}] [expr {$ytop - 0.15}]
    lappend vias4 [list [expr {$xd - 2.5}] [expr {[cy 10] + 10.8}] [expr {$xd + 2.5}] [expr {$ytop - 0.3}]]

    # ---- switch region ----------------------------------------------------
    set yb [expr {$T0 - 4.2}]
    set yc [expr {$yb - 5.0}]
    set yp [expr {$yc - 5.2}]
    set xa 0.5
    set xz [expr {[cx 8] + 11.1}]
    # right-end column of the switch region (the right dummy's centre)
    set X [cx 8]
    # tap contacts only where no via lands on the strip
    set win {{13.0 29.0}}
    for {set c 0} {$c <= 7} {incr c} {
        lappend win [list [expr {[cx $c] - 11.0}] [expr {[cx $c] + 3.0}]]
    }
    lappend win [list [expr {$X + 3.1}] [expr {$X + 7.1}]]
    tapstrip psd psc $xa $xz [expr {$T0 - 2.0}] $win
    tapstrip psd psc $xa $xz [expr {$yb - 2.75}] $win
    tapstrip psd psc $xa $xz [expr {$yc - 2.75}] $win
    # n-well strip for the PMOS, its tap is VDD
    rect nwell $xa [expr {$yp - 1.0}] $xz [expr {$yc - 3.2}]
    tapstrip nsd nsc [expr {$xa + 0.5}] [expr {$xz - 0.5}] [expr {$yp + 1.3}] $win
    # gate lines (met1): EN_B above and below the Cb row, EN_C around the Cc
    # row, EN_BB above and EN_CB below the PMOS
    foreach yr [list $yb $yc] {
        rect metal1 $xa [expr {$yr + 1.21}] $xz [expr {$yr + 1.6}]
        rect metal1 $xa [expr {$yr - 1.6}] $xz [expr {$yr - 1.21}]
        # VSS rail over the sources
        rect metal2 $xa [expr {$yr + 0.1}] $xz [expr {$yr + 0.9}]
    }
    rect metal1 $xa [expr {$yp + 0.415}] $xz [expr {$yp + 0.845}]
    rect metal1 $xa [expr {$yp - 0.845}] $xz [expr {$yp - 0.415}]
    # joins of the two EN_B lines (left end) and of the two EN_C lines (right)
    rect metal1 5.0 [expr {$yb - 1.6}] 5.4 [expr {$yb + 1.6}]
    rect metal1 [expr {$X - 9.5}] [expr {$yc - 1.6}] [expr {$X - 9.1}] [expr {$yc + 1.6}]

    # cross lines: the L and R halves of each switched net, all the same
    # length; a side's Cb and Cc lines lie together between VSS lines, so
    # every switched line has one VSS neighbour and sides do not couple
    # (line i from the top: 3 per side + 1, side s: 3s+1 Cb, 3s+2 Cc)
    set sidx {IP 0 QP 1 IN 2 QN 3}
    set lx1 [expr {[cx 0] + 11.9}]
    set lx2 [expr {[cx 7] + 14.75}]
    for {set i 0} {$i <= 12} {incr i} {
        set ly2 [expr {$yp - 2.2 - $i * 1.0}]
        if {$i % 3 == 0} {
            # VSS line, out to both spines
            rect metal2 2.0 [expr {$ly2 - 0.6}] [expr {$X + 9.1}] $ly2
        } else {
            # 0.4 um: 0.5 um from the VSS lines
            rect metal2 $lx1 [expr {$ly2 - 0.5}] $lx2 [expr {$ly2 - 0.1}]
        }
    }
    set ylow [expr {$yp - 2.2 - 12.0 - 0.6}]

    set vias1 {}
    set vias2 {}
    for {set c 0} {$c <= 7} {incr c} {
        set x [cx $c]
        set L [dict get $isL $c]
        set s [dict get $side $c]
        set kb [expr {3 * [dict get $sidx $s] + 1}]
        set kc [expr {$kb + 1}]
        set yBB [expr {$yp - 2.7 - $kb * 1.0}]
        set yBC [expr {$yp - 2.7 - $kc * 1.0}]
        # tracks down to the cross lines
        rect metal3 [expr {$x + 12.0}] $yBC [expr {$x + 13.0}] [expr {[cy 0] - 8.7}]
        rect metal3 [expr {$x + 13.45}] $yBB [expr {$x + 14.65}] [expr {[cy 3] - 8.7}]
        # VSS shield right of the tracks, from the Cb row's VSS rail up into
        # the top dummy row: every column's switched nets see the same
        # neighbour, and no other side's bottom plates
        rect metal3 [expr {$x + 15.1}] [expr {$yb + 0.1}] [expr {$x + 15.6}] [cy 10]
        lappend vias2 [list [expr {$x + 15.15}] [expr {$yb + 0.2}] [expr {$x + 15.55}] [expr {$yb + 0.8}]]
        lappend vias2 [list [expr {$x + 12.1}] [expr {$yBC + 0.05}] [expr {$x + 12.9}] [expr {$yBC + 0.35}]]
        lappend vias2 [list [expr {$x + 13.55}] [expr {$yBB + 0.05}] [expr {$x + 14.55}] [expr {$yBB + 0.35}]]
        # Cb NMOS half: 3 units (L, nf 6) or 4 units (R, nf 8)
        set nfb [expr {$L ? 6 : 8}]
        set v [nsw NB_$c $nfb $x $yb]
        foreach e $v {lappend vias1 $e}
        set x1 [lindex [lindex $v 1] 0]
        rect metal2 [expr {$x1 - 0.13}] [expr {$yb - 0.9}] [expr {$x + 14.65}] [expr {$yb - 0.1}]
        lappend vias2 [list [expr {$x + 13.55}] [expr {$yb - 0.8}] [expr {$x + 14.55}] [expr {$yb - 0.2}]]
        # Cc NMOS half: 3 units, nf 6
        set v [nsw NC_$c 6 $x $yc]
        foreach e $v {lappend vias1 $e}
        set x1 [lindex [lindex $v 1] 0]
        rect metal2 [expr {$x1 - 0.13}] [expr {$yc - 0.9}] [expr {$x + 13.0}] [expr {$yc - 0.1}]
        lappend vias2 [list [expr {$x + 12.1}] [expr {$yc - 0.8}] [expr {$x + 12.9}] [expr {$yc - 0.2}]]
        # PMOS: Cb's in L (gate EN_BB above), Cc's in R (gate EN_CB below);
        # left strip source, right strip drain
        set xq [expr {$x + 6.0}]
        psw P_$c $L $xq $yp
        foreach xs [list [expr {$xq - 0.22}] [expr {$xq + 0.22}]] {
            rect metal1 [expr {$xs - 0.13}] [expr {$yp - 0.21}] [expr {$xs + 0.13}] [expr {$yp + 0.21}]
            lappend vias1 [list $xs [expr {$yp - 0.13}] [expr {$yp + 0.13}]]
        }
        # source up to the tap strip above the Cc row (VSS)
        set xs [expr {$xq - 0.22}]
        rect metal2 [expr {$xs - 0.13}] [expr {$yp - 0.2}] [expr {$xs + 0.13}] [expr {$yc - 2.3}]
        lappend vias1 [list $xs [expr {$yc - 2.63}] [expr {$yc - 2.37}]]
        # drain down, then to its track
        set xs [expr {$xq + 0.22}]
        rect metal2 [expr {$xs - 0.13}] [expr {$yp - 1.45}] [expr {$xs + 0.13}] [expr {$yp + 0.2}]
        if {$L} {
            rect metal2 [expr {$xs - 0.13}] [expr {$yp - 1.45}] [expr {$x + 14.65}] [expr {$yp - 1.05}]
            lappend vias2 [list [expr {$x + 13.55}] [expr {$yp - 1.4}] [expr {$x + 14.55}] [expr {$yp - 1.1}]]
        } else {
            rect metal2 [expr {$xs - 0.13}] [expr {$yp - 1.45}] [expr {$x + 13.0}] [expr {$yp - 1.05}]
            lappend vias2 [list [expr {$x + 12.1}] [expr {$yp - 1.4}] [expr {$x + 12.9}] [expr {$yp - 1.1}]]
        }
    }

    # the same shield right of the left dummy column, facing column 0
    set x [cx -1]
    rect metal3 [expr {$x + 15.1}] [expr {$yb + 0.1}] [expr {$x + 15.6}] [cy 10]
    lappend vias2 [list [expr {$x + 15.15}] [expr {$yb + 0.2}] [expr {$x + 15.55}] [expr {$yb + 0.8}]]
    # VSS spines (met2) at both ends: tap strips (via1), source rails and
    # VSS cross lines (touching), and a met3 stub up to the corner dummies
    foreach xs [list 2.5 [expr {$X + 8.6}]] {
        rect metal2 [expr {$xs - 0.5}] $ylow [expr {$xs + 0.5}] [expr {$T0 - 1.45}]
        foreach yt [list [expr {$T0 - 2.0}] [expr {$yb - 2.75}] [expr {$yc - 2.75}]] {
            lappend vias1 [list $xs [expr {$yt + 0.12}] [expr {$yt + 0.38}] 0.4]
        }
        rect metal3 [expr {$xs - 0.6}] [expr {$yb + 0.1}] [expr {$xs + 0.6}] [expr {$T0 + 1.0}]
        lappend vias2 [list [expr {$xs - 0.5}] [expr {$yb + 0.2}] [expr {$xs + 0.5}] [expr {$yb + 0.8}]]
    }
    # VDD: met5 -> met4 pad -> met3 -> met2 -> met1 on the n-well tap
    rect metal4 [expr {$xd - 2.7}] [expr {$T0 - 6.0}] [expr {$xd + 2.7}] [expr {$T0 - 2.0}]
    lappend vias4 [list [expr {$xd - 2.4}] [expr {$T0 - 5.7}] [expr {$xd - 0.2}] [expr {$T0 - 2.3}]]
    rect metal3 [expr {$xd + 0.7}] [expr {$yc - 4.6}] [expr {$xd + 1.9}] [expr {$T0 - 4.4}]
    set vias3 [list [list [expr {$xd + 0.8}] [expr {$T0 - 5.5}] [expr {$xd + 1.8}] [expr {$T0 - 4.5}]]]
    rect metal2 [expr {$xd + 0.7}] [expr {$yc - 4.6}] [expr {$xd + 1.9}] [expr {$yc - 3.3}]
    lappend vias2 [list [expr {$xd + 0.8}] [expr {$yc - 4.5}] [expr {$xd + 1.8}] [expr {$yc - 4.1}]]
    lappend vias1 [list [expr {$xd + 1.3}] [expr {$yc - 3.8}] [expr {$yc - 3.5}] 1.0]

    # EN ports: met1 line -> via1 -> met2 pad -> via2 -> met3 down to y = 0
    set enp [list \
        EN_B  7.5   [expr {$yb - 1.6}] \
        EN_BB 10.5  [expr {$yp + 0.415}] \
        EN_C  [expr {$X - 7.4}] [expr {$yc - 1.6}] \
        EN_CB [expr {$X - 4.4}] [expr {$yp - 0.845}]]
    set ports {}
    foreach {n xe ye} $enp {
        # via1 on the 0.39 or 0.43 um gate line, a met2 pad below it, via2
        # lower on the pad (no stacked contacts)
        lappend vias1 [list $xe [expr {$ye + 0.08}] [expr {$ye + 0.34}] 0.6]
        rect metal2 [expr {$xe - 0.5}] [expr {$ye - 1.0}] [expr {$xe + 0.5}] [expr {$ye + 0.42}]
        lappend vias2 [list [expr {$xe - 0.4}] [expr {$ye - 0.9}] [expr {$xe + 0.4}] [expr {$ye - 0.5}]]
        rect metal3 [expr {$xe - 0.6}] 0.0 [expr {$xe + 0.6}] [expr {$ye - 0.4}]
        lappend ports [list $n metal3 [expr {$xe - 0.6}] 0.0 [expr {$xe + 0.6}] 1.0]
    }

    # ---- contacts last, so that no later paint of a metal lands on them
    foreach v $vias1 {
        lassign $v xs y1 y2 wv
        if {$wv eq ""} {set wv 0.26}
        set h [expr {$wv / 2.0}]
        rect metal1 [expr {$xs - $h}] [expr {$y1 - 0.05}] [expr {$xs + $h}] [expr {$y2 + 0.05}]
        rect via1 [expr {$xs - $h}] $y1 [expr {$xs + $h}] $y2
    }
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
    foreach p $ports { pin {*}$p }
    select clear
    }
}
