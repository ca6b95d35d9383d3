# forcel_pole_gm: the transconductor half of one pole

namespace eval fpg {
    variable X0 119.0          ;# block centre (x); the block spans 0..238 um
    variable yTop 0
    variable rterm
    variable SLOT 29.5         ;# slot pitch: two 14.25 um load pieces + gaps
    variable COL 7.375         ;# column offset from the slot centre
    variable vias {}           ;# deferred cuts, painted last (stackable)
    variable taps              ;# net -> list of x where a line taps its track
}

proc fpg::f {v} { return [format %.3f $v] }

# paint one rectangle (um)
proc fpg::R {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box [f $xa]um [f $ya]um [f $xb]um [f $yb]um
    paint $layer
}

# contacts: metal pads now, the cut (Magic contact tile) at the end
proc fpg::V1 {x y} {
    variable vias
    R metal1 [expr {$x-0.15}] [expr {$y-0.18}] [expr {$x+0.15}] [expr {$y+0.18}]
    R metal2 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    lappend vias [list via1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]]
}
proc fpg::V2 {x y} {
    variable vias
    R metal2 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    R metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    lappend vias [list via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]]
}
proc fpg::V3 {x y} {
    variable vias
    R metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    R metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    lappend vias [list via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]]
}
# vertical met3 line (0.4 wide) and met4 line
proc fpg::L3 {x y1 y2} { R metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2 }
proc fpg::L4 {x y1 y2 {w 1.0}} { R metal4 [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2 }

# place one generated device with its bounding-box centre at (cx, cy)
proc fpg::dev {kind name cx cy kv} {
    set p [sky130::${kind}_defaults]
    foreach {k v} $kv { dict set p $k $v }
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    set b [box values]
    box 0 0 1um 1um
    set u [lindex [box values] 2]
    set w [expr {double([lindex $b 2]-[lindex $b 0])/$u}]
    set h [expr {double([lindex $b 3]-[lindex $b 1])/$u}]
    select cell $name
    move to [f [expr {$cx-$w/2.}]]um [f [expr {$cy-$h/2.}]]um
    select clear
    return [list $w $h]
}

proc fpg::tap {net x} { variable taps; dict lappend taps $net $x }

# horizontal met2 track of a net at height y, from its leftmost to rightmost tap
proc fpg::track {net y {hw 0.2} {ext 0.3}} {
    variable taps
    set xs [dict get $taps $net]
    set xa [expr {[tcl::mathfunc::min {*}$xs]-$ext}]
    set xb [expr {[tcl::mathfunc::max {*}$xs]+$ext}]
    R metal2 $xa [expr {$y-$hw}] $xb [expr {$y+$hw}]
}

proc draw_forcel_pole_gm {} {
    namespace eval fpg {
    load forcel_pole_gm -silent
    box values 0 0 0 0
    set vias {}
    set taps [dict create]
    set rterm [dict create]
    set X $X0

    # ---- vertical plan (um) -------------------------------------------
    set yTT  26.0      ;# tail row top (tails top-aligned: gate pads in one line)
    set ySch 27.0      ;# S channel, 8 tracks 1 um apart
    set yRc  39.935    ;# resistor rows' centre (bottom 35.2)
    set yPb  46.2      ;# input-pair row bottom
    set yPc  [expr {$yPb+2.995}]
    set yGch 53.2      ;# gate channel, 8 tracks
    set yDch 66.4      ;# D channel, 8 tracks
    set yCb  74.6      ;# cascode row bottom
    set yVBC 79.5      ;# VBC track
    # node buses, each between two VSS shields (no bus sees another bus)
    set yBus {OIP 81.6 OQP 83.6 OQN 85.6 OIN 87.6}
    set yShB {80.6 82.6 84.6 86.6 88.6}
    set dA   8.6       ;# everything above the node channel moves up by this
    set ySb  [expr {82.3+$dA}]   ;# steered-load row bottom
    set yCMI [expr {86.6+$dA}]   ;# VCMFBI track (met1)
    set yCMQ [expr {87.4+$dA}]   ;# VCMFBQ track (met2)
    set yLb  [expr {88.3+$dA}]   ;# fixed-load row bottom (bottom-aligned: gate pads in one line)
    set yTop [expr {120.0+$dA}]
    set W    [expr {2*$X}]

    # ---- cells and their nets -------------------------------------------
    # cell: type INP INN OUTP OUTN VCMFB
    set cells {
        GI {gm  AIP AIN OIP OIN VCMFBI}
        GQ {gm  AQP AQN OQP OQN VCMFBQ}
        XI {gmx OQN OQP OIP OIN VCMFBI}
        XQ {gmx OIP OIN OQP OQN VCMFBQ}
    }
    # sizes per type. gm: 6 unit slices, gmx: 7 (Gx/G = 7/6); each device in two halves
    #   pair  M1/M2  nfet l=0.25: gm 2 x 6 x 4 = 48, gmx 2 x 7 x 4 = 56
    #   casc  M5/M6  nfet l=0.15: gm 2 x 3 x 2 = 12, gmx 2 x 3 x 2.33 = 13.98 (of 14)
    #   tail  M3/M4  nfet l=8:    gm 2 x 16 = 32,    gmx 2 x 18.67 = 37.34 (of 37.333)
    #   load  M7/M8  pfet lvt l=6: gm 2 x 2 x 21 = 84, gmx 2 x 2 x 24.5 = 98
    #   steer M9/M10 pfet lvt l=1.25: gm 2 x 1.5 = 3, gmx 2 x 1.75 = 3.5
    set sz {
        gm  {pnf 6 cw 2.0  tw 16.0  lw 21.0 sw 1.5}
        gmx {pnf 7 cw 2.33 tw 18.67 lw 24.5 sw 1.75}
    }
    set order {GI GQ XI XQ XQ XI GQ GI}
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt

    set xmin 1e9; set xmax -1e9
    for {set k 0} {$k < 8} {incr k} {
        set c [lindex $order $k]
        lassign [dict get $cells $c] typ INP INN OUTP OUTN VCM
        set s [dict get $sz $typ]
        set m [expr {$k < 4 ? 1 : -1}]          ;# mirror sign of the slot
        set h [expr {$k < 4 ? "a" : "b"}]       ;# which half
        set sc [expr {$X + ($k-3.5)*$SLOT}]
        foreach side {A B} {
            # A: M1 M3 M5 M8 M10 (gate INP, S1, D1, node OUTN); B: M2 M4 M6 M7 M9
            if {$side eq "A"} {
                set xc [expr {$sc - $m*$COL}]
                set g $INP; set nS ${c}_S1; set nD ${c}_D1; set nO $OUTN
                set mp M1; set mt M3; set mc M5; set ml M8; set ms M10
            } else {
                set xc [expr {$sc + $m*$COL}]
                set g $INN; set nS ${c}_S2; set nD ${c}_D2; set nO $OUTP
                set mp M2; set mt M4; set mc M6; set ml M7; set ms M9
            }
            set xmin [expr {min($xmin,$xc)}]; set xmax [expr {max($xmax,$xc)}]
            set xD [expr {$xc + $m*1.0}]        ;# D line (pair drain to cascode source)
            set xG [expr {$xc - $m*1.0}]        ;# gate line (pair gate to gate channel)

            # ---- tail (nf 1, gate pads on top, source to the ring) ----
            set tw [dict get $s tw]
            set th [expr {$tw+1.68}]
            set tcy [expr {$yTT-$th/2.}]
            dev $nfet ${c}_${mt}$h $xc $tcy [list w $tw l 8 nf 1 botc 0 viagb 100]
            set tb [expr {$yTT-$th}]
            set dx [expr {$xc - $m*4.145}]      ;# drain stripe, outer side of the mirror
            set sx [expr {$xc + $m*4.145}]      ;# source stripe: VSS through the ring
            set dbot [expr {$tcy-$tw/2.-0.155}]
            R metal1 [expr {$sx-0.115}] [expr {$tb+0.2}] [expr {$sx+0.115}] [expr {$dbot+0.1}]
            # ring to the VSS rail
            R metal1 [expr {$xc-4.69}] 4.9 [expr {$xc+4.69}] [expr {$tb+0.325}]
            # drain: met2 jog to the column, met3 up to the S channel and the pair
            V1 $dx $tcy
            R metal2 $dx [expr {$tcy-0.23}] $xc [expr {$tcy+0.23}]
            V2 $xc $tcy
            set ySs [expr {$yPc-0.9}]
            L3 $xc $tcy $ySs
            tap $nS $xc

            # ---- input pair (nf 6/7, w 4) ----
            set pnf [dict get $s pnf]
            dev $nfet ${c}_${mp}$h $xc $yPc [list w 4 l 0.25 nf $pnf viagb 100]
            pairwire $xc $yPc 4.0 $pnf 0.54 0.25 $xD $xc $xG
            # S strap at -0.9 reaches the S line at xc; D strap at +0.9 reaches xD
            set yDs [expr {$yPc+0.9}]
            set ySc [expr {$yCb + ([dict get $s cw]+1.99)/2.}]
            set yCs [expr {$ySc-0.45}]
            L3 $xD $yDs $yCs
            tap $nD $xD
            set yGv [expr {$yPc+2.34}]
            tap G_$g $xG

            # ---- cascode (nf 3) ----
            set cw [dict get $s cw]
            dev $nfet ${c}_${mc}$h $xc $ySc [list w $cw l 0.15 nf 3 viagb 100]
            # straps: node (even stripes) at +0.45 to xc; D1/D2 (odd) at -0.45 to xD
            cascwire $xc $ySc $cw $xc $xD $xG
            # gate stub up to the VBC track
            R metal2 [expr {$xG-0.15}] [expr {$ySc+$cw/2.+0.34}] [expr {$xG+0.15}] [expr {$yVBC+0.2}]
            tap VBC $xG
            # node line from the cascode drain to the fixed load's drain
            set ldb [expr {$yLb + 1.1}]
            L3 $xc [expr {$ySc+0.45}] [expr {$ldb+0.2}]
            tap N_$nO $xc

            # ---- steered load (nf 1, pads on top) ----
            set sw [dict get $s sw]
            set sh [expr {$sw+1.84}]
            set scy [expr {$ySb+$sh/2.}]
            set scx [expr {$xc + $m*0.77}]      ;# its drain stripe sits on the node line
            dev $pfet ${c}_${ms}$h $scx $scy [list w $sw l 1.25 nf 1 botc 0 viagb 100]
            set sxs [expr {$scx + $m*0.77}]     ;# source stripe
            set sdb [expr {$scy-$sw/2.-0.18}]
            R metal1 [expr {$sxs-0.115}] [expr {$ySb+0.3}] [expr {$sxs+0.115}] [expr {$sdb+0.1}]
            R metal1 [expr {$scx-1.315}] [expr {81.9+$dA}] [expr {$scx+1.315}] [expr {$ySb+0.385}]
            V1 $xc [expr {83.8+$dA}]
            V2 $xc [expr {83.8+$dA}]
            set spb [expr {$scy+$sw/2.-0.18+0.205}]
            if {$VCM eq "VCMFBI"} {
                R metal1 [expr {$scx-0.2}] $spb [expr {$scx+0.2}] [expr {$yCMI+0.2}]
            } else {
                set qx [expr {$scx + $m*0.25}]
                V1 $qx [expr {$spb+0.18}]
                R metal2 [expr {$qx-0.15}] [expr {$spb+0.18}] [expr {$qx+0.15}] [expr {$yCMQ+0.2}]
            }

            # ---- fixed load (nf 2: drain in the middle on the node line, sources to VDD) ----
            set lw [dict get $s lw]
            set lh [expr {$lw+1.84}]
            set lcy [expr {$yLb+$lh/2.}]
            dev $pfet ${c}_${ml}$h $xc $lcy [list w $lw l 6 nf 2 topc 0 viagt 100]
            set ldt [expr {$lcy+$lw/2.+0.18}]
            set ltop [expr {$yLb+$lh}]
            foreach ox {-6.29 6.29} {
                set x [expr {$xc+$ox}]
                R metal1 [expr {$x-0.115}] [expr {$ldt-0.1}] [expr {$x+0.115}] [expr {$ltop-0.2}]
            }
            R metal1 [expr {$xc-6.835}] [expr {$ltop-0.3}] [expr {$xc+6.835}] [expr {114.9+$dA}]
            V1 $xc [expr {$ldb+0.2}]
            V2 $xc [expr {$ldb+0.2}]
        }
    }

    # ---- resistors: two rows, I and Q interleaved A B B A, a dummy at each end ----
    resrow G [expr {$X-16.5}] $yRc 16 {GI {0 3 4 7 8 11 12} GQ {1 2 5 6 9 10 13}}
    resrow X [expr {$X+16.8}] $yRc 14 {XI {0 3 4 7 8 11} XQ {1 2 5 6 9 10}}
    # VSS bridge between the two rows' rings
    R metal1 [expr {$X-2.0}] 35.2 [expr {$X+4.0}] 35.7

    # ---- channels ----
    # the S channel (tails' drains and resistor ends) and the D channel (pairs'
    # drains), one track a net in the same order
    foreach {y0 nets} [list $ySch {S1 S2} $yDch {D1 D2}] {
        set i 0
        foreach c {GI GQ XI XQ} {
            foreach n $nets {
                set y [expr {$y0+$i}]
                track ${c}_$n $y
                foreach x [dict get $taps ${c}_$n] { V2 $x $y }
                # a resistor terminal (S nets only): met3 from its track up to the pad
                if {[dict exists $rterm ${c}_$n]} {
                    foreach t [dict get $rterm ${c}_$n] { L3 [lindex $t 0] [expr {$y-0.3}] [lindex $t 1] }
                }
                incr i
            }
        }
    }
    # gate channel: the four inputs, then the four nodes (equal length for all four)
    set gx {AIP -5 AIN 5 AQP -4 AQN 4}
    # tracks 0-3 inputs; 4, 6, 8, 10, 12 VSS shields; 5, 7, 9, 11 nodes
    set yShG {}
    foreach t {4 6 8 10 12} { lappend yShG [expr {$yGch+$t}] }
    set gt {AIP 0 AIN 1 AQP 2 AQN 3 OIP 5 OIN 7 OQP 9 OQN 11}
    foreach n {AIP AIN AQP AQN OIP OIN OQP OQN} {
        set y [expr {$yGch+[dict get $gt $n]}]
        if {[dict exists $gx $n]} {
            set xg [expr {$X + 14.75*[dict get $gx $n]}]
            tap G_$n $xg
            track G_$n $y
            # a Q input's track is drawn as its I partner's: over the same x
            # range (GI's slots 0 and 7 against GQ's 1 and 6), its part past
            # its own taps an open stub, so the pole's I and Q inputs carry
            # the same met2 (AIP AQP and AIN AQN)
            if {[dict exists {AQP AIP AQN AIN} $n]} {
                set pi [dict get {AQP AIP AQN AIN} $n]
                set xs [dict get $taps G_$pi]
                R metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$y-0.2}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$y+0.2}]
            }
            V2 $xg $y; V3 $xg $y
            L4 $xg $y [expr {$yTop-0.5}]
            toport $n $xg
        } else {
            R metal2 [expr {$X-53.2}] [expr {$y-0.2}] [expr {$X+53.2}] [expr {$y+0.2}]
        }
        foreach x [dict get $taps G_$n] {
            if {[dict exists $gx $n]} { if {abs($x-[expr {$X + 14.75*[dict get $gx $n]}])<0.01} continue }
            V2 $x $y
            L3 $x [expr {$yPc+2.34}] $y
        }
        dict set gy $n $y
    }
    foreach y $yShG {
        R metal2 [expr {$X-53.2}] [expr {$y-0.2}] [expr {$X+53.2}] [expr {$y+0.2}]
        V2 $X $y; V3 $X $y
    }

    # node buses, full width and equal; node trunks (met4) to the bottom edge
    set nx {OIP -2 OQP -1 OQN 1 OIN 2}
    foreach {n y} $yBus {
        R metal2 [expr {$xmin-0.5}] [expr {$y-0.3}] [expr {$xmax+0.5}] [expr {$y+0.3}]
        foreach x [dict get $taps N_$n] { V2 $x $y }
        set xt [expr {$X + 14.75*[dict get $nx $n]}]
        V2 $xt $y; V3 $xt $y
        set yg [dict get $gy $n]
        V2 $xt $yg; V3 $xt $yg
        L4 $xt 0 [expr {$y+0.3}]
        R metal4 [expr {$xt-1.5}] 0 [expr {$xt+1.5}] 3.0
        portlabel $n metal4 [expr {$xt-1.5}] 0 [expr {$xt+1.5}] 3.0
    }

    foreach y $yShB {
        R metal2 [expr {$xmin-0.5}] [expr {$y-0.2}] [expr {$xmax+0.5}] [expr {$y+0.2}]
        V2 $X $y; V3 $X $y
    }

    # VBC track and its port
    set xv [expr {$X + 14.75*7}]
    R metal2 [expr {$xmin-1.5}] [expr {$yVBC-0.2}] [expr {$xmax+1.5}] [expr {$yVBC+0.2}]
    V2 $xv $yVBC; V3 $xv $yVBC
    L4 $xv $yVBC [expr {$yTop-0.5}]
    toport VBC $xv

    # VBN: the tails' gate pads in one met1 line
    set yN [expr {$yTT-0.72}]
    R metal1 [expr {$xmin-5.0}] [expr {$yTT-0.835}] [expr {$xmax+5.0}] [expr {$yTT-0.605}]
    set xv [expr {$X + 14.75*3}]
    V1 $xv [expr {$yTT-0.655}]
    V2 $xv [expr {$yTT-0.655}]; V3 $xv [expr {$yTT-0.655}]
    L4 $xv [expr {$yTT-0.655}] [expr {$yTop-0.5}]
    toport VBN $xv

    # VBP: the fixed loads' gate pads in one met1 line
    R metal1 [expr {$xmin-7.0}] [expr {$yLb+0.6}] [expr {$xmax+7.0}] [expr {$yLb+0.895}]
    set xv [expr {$X - 14.75*7}]
    V1 $xv [expr {$yLb+0.75}]
    V2 $xv [expr {$yLb+0.75}]; V3 $xv [expr {$yLb+0.75}]
    L4 $xv [expr {$yLb+0.75}] [expr {$yTop-0.5}]
    toport VBP $xv

    # VCMFBI (met1) and VCMFBQ (met2) tracks over the steered loads
    R metal1 [expr {$xmin-1.0}] [expr {$yCMI-0.2}] [expr {$xmax+2.0}] [expr {$yCMI+0.2}]
    set xv [expr {$X - 14.75*6}]
    V1 $xv $yCMI; V2 $xv $yCMI; V3 $xv $yCMI
    L4 $xv $yCMI [expr {$yTop-0.5}]
    toport VCMFBI $xv
    R metal2 [expr {$xmin-1.0}] [expr {$yCMQ-0.2}] [expr {$xmax+2.0}] [expr {$yCMQ+0.2}]
    set xv [expr {$X + 14.75*6}]
    V2 $xv $yCMQ; V3 $xv $yCMQ
    L4 $xv $yCMQ [expr {$yTop-0.5}]
    toport VCMFBQ $xv

    # ---- VSS: bottom rail, ring lines of pairs and cascodes, resistor rings ----
    R metal1 0 3.0 $W 5.0
    R metal1 [expr {$xmin-3.0}] [expr {$yPb+0.095}] [expr {$xmax+3.0}] [expr {$yPb+0.325}]
    R metal1 [expr {$xmin-1.5}] [expr {$yCb+0.095}] [expr {$xmax+1.5}] [expr {$yCb+0.325}]
    foreach y [list 4.0 35.45 [expr {$yPb+0.21}] [expr {$yCb+0.21}]] {
        V1 $X $y; V2 $X $y; V3 $X $y
    }
    L4 $X 0 [expr {[lindex $yShB end]+0.3}] 1.5
    R metal4 [expr {$X-2.5}] 0 [expr {$X+2.5}] 5.0
    portlabel VSS metal4 [expr {$X-2.5}] 0 [expr {$X+2.5}] 5.0

    # ---- VDD: steered-row rail, top rail, n-well over both load rows ----
    R metal1 0 [expr {81.0+$dA}] $W [expr {82.0+$dA}]
    R metal1 0 [expr {114.8+$dA}] $W [expr {116.8+$dA}]
    set xv [expr {$X - 14.75*3}]
    foreach y [list [expr {81.5+$dA}] [expr {115.8+$dA}]] { V1 $xv $y; V2 $xv $y; V3 $xv $y }
    L4 $xv 0 [expr {116.1+$dA}] 1.5
    R metal4 [expr {$xv-2.5}] 0 [expr {$xv+2.5}] 5.0
    portlabel VDD metal4 [expr {$xv-2.5}] 0 [expr {$xv+2.5}] 5.0
    R nwell 0.5 [expr {80.6+$dA}] [expr {$W-0.5}] [expr {117.2+$dA}]

    # ---- cuts last (contacts are stackable) ----
    foreach v $vias { R {*}$v }
    select clear
    }
}

# top-edge port: met3 rectangle reaching the top edge, via3 to the met4 line
proc fpg::toport {name x} {
    variable yTop
    R metal3 [expr {$x-0.75}] [expr {$yTop-1.5}] [expr {$x+0.75}] $yTop
    V3 $x [expr {$yTop-0.8}]
    R metal4 [expr {$x-0.5}] [expr {$yTop-1.1}] [expr {$x+0.5}] [expr {$yTop-0.5}]
    portlabel $name metal3 [expr {$x-0.75}] [expr {$yTop-1.5}] [expr {$x+0.75}] $yTop
}

proc fpg::portlabel {name layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make
}

# input pair wiring: poly and met1 gate bar over the top pads, met2 straps,
# D strap (even stripes) at +0.9, S strap (odd stripes) at -0.9
proc fpg::pairwire {cx cy w nf pitch l xD xS xG} {
    set hw [expr {$w/2.}]
    set f0 [expr {$cx-($nf-1)*$pitch/2.}]
    set fl [expr {$cx+($nf-1)*$pitch/2.}]
    # all fingers joined in poly at the top (the generator alternates the pads)
    R poly [expr {$f0-$l/2.}] [expr {$cy+$hw+0.11}] [expr {$fl+$l/2.}] [expr {$cy+$hw+0.44}]
    set pads {}
    for {set j 1} {$j < $nf} {incr j 2} { lappend pads [expr {$f0+$j*$pitch}] }
    set xa [expr {min([lindex $pads 0]-0.145, $xG-0.15)}]
    set xb [expr {max([lindex $pads end]+0.145, $xG+0.15)}]
    R metal1 $xa [expr {$cy+$hw+0.16}] $xb [expr {$cy+$hw+0.39}]
    V1 $xG [expr {$cy+$hw+0.34}]
    V2 $xG [expr {$cy+$hw+0.34}]
    # bottom pads joined in met1 too (a lone pad is under the met1 minimum area)
    set bp {}
    for {set j 0} {$j < $nf} {incr j 2} { lappend bp [expr {$f0+$j*$pitch}] }
    R metal1 [expr {[lindex $bp 0]-0.145}] [expr {$cy-$hw-0.39}] [expr {[lindex $bp end]+0.145}] [expr {$cy-$hw-0.16}]
    straps [expr {$cx-$nf*$pitch/2.}] $pitch $nf $cy 0.9 $xD $xS
}

# cascode wiring (nf 3, pitch 0.48): node strap (even stripes) at +0.45 reaches
# xN, source strap (odd stripes) at -0.45 reaches xD, gate bar reaches xG
proc fpg::cascwire {cx cy w xN xD xG} {
    set hw [expr {$w/2.}]
    R poly [expr {$cx-0.555}] [expr {$cy+$hw+0.11}] [expr {$cx+0.555}] [expr {$cy+$hw+0.44}]
    set xa [expr {min($cx-0.145,$xG-0.15)}]; set xb [expr {max($cx+0.145,$xG+0.15)}]
    R metal1 $xa [expr {$cy+$hw+0.16}] $xb [expr {$cy+$hw+0.39}]
    V1 $xG [expr {$cy+$hw+0.34}]
    # bottom pads (fingers 0 and 2) joined: a lone pad is under the met1 minimum area
    R metal1 [expr {$cx-0.625}] [expr {$cy-$hw-0.39}] [expr {$cx+0.625}] [expr {$cy-$hw-0.16}]
    straps [expr {$cx-0.72}] 0.48 3 $cy 0.45 $xN $xD
}

# the diffusion stripes of an nf-finger device from x0 at the pitch: the even
# stripes up (via1 at cy+dy) onto a met2 strap reaching xU, the odd ones down
# (cy-dy) onto a strap reaching xL; each strap drops to met3 at its end (via2)
proc fpg::straps {x0 pitch nf cy dy xU xL} {
    set ul {}; set ll {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0+$i*$pitch}]
        if {$i % 2 == 0} { V1 $x [expr {$cy+$dy}]; lappend ul $x } else { V1 $x [expr {$cy-$dy}]; lappend ll $x }
    }
    set a [expr {min([lindex $ul 0],$xU)-0.23}]; set b [expr {max([lindex $ul end],$xU)+0.23}]
    R metal2 $a [expr {$cy+$dy-0.23}] $b [expr {$cy+$dy+0.23}]
    set a [expr {min([lindex $ll 0],$xL)-0.23}]; set b [expr {max([lindex $ll end],$xL)+0.23}]
    R metal2 $a [expr {$cy-$dy-0.23}] $b [expr {$cy-$dy+0.23}]
    V2 $xU [expr {$cy+$dy}]
    V2 $xL [expr {$cy-$dy}]
}

# one resistor row: nx segments (first and last are dummies tied to VSS);
# chains: cell -> list of active indices k (segment p = k+1), linked in series
# alternately top and bottom; same-cell neighbours on met1, jumps on met2.
# The first link of each chain decides its end; terminals drop on met3.
proc fpg::resrow {tag cx cy nx chains} {
    variable rterm
    dev sky130_fd_pr__res_high_po_1p41 R$tag $cx $cy [list l 3.76 nx $nx viagb 100]
    set x0 [expr {$cx-($nx-1)*0.945}]
    set ytp [expr {$cy+2.9}]; set ybp [expr {$cy-2.9}]
    # dummies: both ends and the ring bottom in met1 (VSS; a shorted dummy drops out of LVS)
    foreach p [list 0 [expr {$nx-1}]] {
        set x [expr {$x0+$p*1.89}]
        R metal1 [expr {$x-0.655}] [expr {$cy-4.5}] [expr {$x+0.655}] [expr {$cy+3.93}]
    }
    set first 1
    foreach {c ks} $chains {
        # both chains start at the top: GI/XI jump there, GQ/XQ link neighbours there
        set end top
        set n [llength $ks]
        for {set i 0} {$i < $n-1} {incr i} {
            set pa [expr {[lindex $ks $i]+1}]; set pb [expr {[lindex $ks $i+1]+1}]
            set xa [expr {$x0+$pa*1.89}]; set xb [expr {$x0+$pb*1.89}]
            set y [expr {$end eq "top" ? $ytp : $ybp}]
            if {$pb-$pa == 1} {
                if {$end eq "top"} { R metal1 [expr {$xa-0.655}] [expr {$cy+1.825}] [expr {$xb+0.655}] [expr {$cy+3.93}] } \
                else { R metal1 [expr {$xa-0.655}] [expr {$cy-3.93}] [expr {$xb+0.655}] [expr {$cy-1.825}] }
            } else {
                V1 $xa $y; V1 $xb $y
                R metal2 $xa [expr {$y-0.23}] $xb [expr {$y+0.23}]
            }
            if {$i == 0} { set e0 [expr {$end eq "top" ? "bot" : "top"}] }
            set end [expr {$end eq "top" ? "bot" : "top"}]
        }
        # terminals: S1 at the first segment's free end, S2 at the last's
        set p1 [expr {[lindex $ks 0]+1}]; set pn [expr {[lindex $ks end]+1}]
        set y1 [expr {$e0 eq "top" ? $ytp : $ybp}]
        set yn [expr {$end eq "top" ? $ytp : $ybp}]
        foreach {p y net} [list $p1 $y1 ${c}_S1 $pn $yn ${c}_S2] {
            set x [expr {$x0+$p*1.89}]
            V1 $x $y; V2 $x $y
            dict lappend rterm $net [list $x $y]
            tap $net $x
        }
        set first 0
    }
}
