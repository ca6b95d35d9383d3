# forcel_pole_cx: mode 1's MOS share of the four bank sides, a strip over the banks

namespace eval fpx {
    variable H 28.5            ;# strip height
    # each node's drop (x of its edge facing the cell) and the cell's side:
    # -1 left of the drop, +1 right; I and Q mirror about the banks' centre
    variable cells {OIP {77.005 -1} OQP {107.005 1} OQN {158.005 -1} OIN {188.005 1}}
    # the supplies' drops (x centre)
    variable xvss 10.105
    variable xvdd 253.105
    # strip rows (y): taps, gate lines, the node and supply lines
    variable ytb 0.3           ;# bottom p-tap strip
    variable yenc 2.8          ;# EN_C line centre
    variable yencb 3.6         ;# EN_CB line centre
    variable ygx 4.65          ;# GX line centre
    variable yd 5.0            ;# devices' poly bottom
    variable ynode 20.05       ;# node line centre
    variable ynt 22.1          ;# n-tap in the gates' well
    variable yvdd 25.25        ;# VDD line centre
    variable ytt 27.0          ;# top p-tap strip, the VSS rail
    # device centres from the drop's edge: PMOS, NMOS, capacitor gates
    variable up {2.0 3.6 5.2}
    variable un 7.6
    variable uc {12.1 18.8}
}

# painting and contacts: forcel_pole_gm.tcl's (fpg::R, fpg::V1 to V3, cuts
# deferred to fpg::vias), sourced before this file
foreach p {R V1 V2 V3 f} { interp alias {} ::fpx::$p {} ::fpg::$p }

# a stack from met1 to met4 at (x, y)
proc fpx::stack {x y} { V1 $x $y; V2 $x $y; V3 $x $y }

# one generated device; (ox, oy) is the generator's offset from the box
# corner to the device's centre (read from the generator: nfet 0.365, pfet
# 0.545 from the diffusion or well edge; poly bottom to centre W/2 + 0.285)
proc fpx::dev {kind name x y ox oy kv} {
    set p [sky130::${kind}_defaults]
    foreach {k v} $kv { dict set p $k $v }
    dict set p guard 0
    dict set p topc 0
    box [f [expr {$x-$ox}]]um [f [expr {$y-$oy}]]um [f [expr {$x-$ox}]]um [f [expr {$y-$oy}]]um
    magic::gencell sky130::$kind $name {*}$p
}

# tap strip, 0.5 um tall: diffusion, li and met1, contacts every 2 um
proc fpx::tapstrip {diff cont x1 x2 y} {
    R $diff $x1 $y $x2 [expr {$y + 0.5}]
    R locali $x1 $y $x2 [expr {$y + 0.5}]
    R metal1 $x1 $y $x2 [expr {$y + 0.5}]
    for {set xi [expr {min($x1,$x2) + 0.2}]} {$xi + 1.6 <= max($x1,$x2) - 0.2} {set xi [expr {$xi + 2.0}]} {
        R $cont $xi [expr {$y + 0.165}] [expr {$xi + 0.6}] [expr {$y + 0.335}]
        R mcon [expr {$xi + 1.0}] [expr {$y + 0.165}] [expr {$xi + 1.6}] [expr {$y + 0.335}]
    }
}

proc draw_forcel_pole_cx {} {
    namespace eval fpx {
    load forcel_pole_cx -silent
    select top cell
    set ::fpg::vias {}
    set xmax 0
    set xtp {}
    foreach {n c} $cells {
        lassign $c xe d
        # x at distance u from the drop's edge, on the cell's side
        set X [list apply {{xe d u} { expr {$xe + $d * $u} }} $xe $d]
        # transmission gate: three PMOS (own well, VDD) nearest the drop, then the NMOS
        foreach u $up { dev sky130_fd_pr__pfet_01v8 TP${u}_$n [{*}$X $u] [expr {$yd + 8.32}] 0.545 8.32 {w 16 l 0.15 nf 1} }
        dev sky130_fd_pr__nfet_01v8 TN_$n [{*}$X $un] [expr {$yd + 8.285}] 0.365 8.285 {w 16 l 0.15 nf 1}
        # the MOS capacitor: two gates of 20 x 5 um
        foreach u $uc { dev sky130_fd_pr__nfet_01v8 C${u}_$n [{*}$X $u] [expr {$yd + 10.285}] 2.79 10.285 {w 20 l 5 nf 1} }
        # the gates' well with its tap
        R nwell [{*}$X 0.2] [expr {$yd - 0.4}] [{*}$X 6.1] [expr {$ynt + 1.5}]
        tapstrip nsd nsc [{*}$X 0.9] [{*}$X 5.7] $ynt
        # and down the gate's side: no point of its diffusion 15 um from a tap
        R nsd [{*}$X 0.6] [expr {$yd + 1.0}] [{*}$X 1.05] [expr {$ynt + 0.5}]
        R locali [{*}$X 0.6] [expr {$yd + 1.0}] [{*}$X 1.05] [expr {$ynt + 0.5}]
        R nsc [{*}$X 0.74] [expr {$yd + 1.3}] [{*}$X 0.91] [expr {$ynt - 1.1}]
        V1 [{*}$X 2.0] [expr {$ynt + 0.25}]
        R metal2 [{*}$X 1.85] [expr {$ynt + 0.25}] [{*}$X 2.15] [expr {$yvdd + 0.25}]
        lappend xtp [{*}$X 2.0]
        # node: near stripes of the gates, a met2 line, up to the drop in met3 and met4
        foreach u [list {*}$up $un] { V1 [{*}$X [expr {$u - 0.22}]] $ynode }
        R metal2 [{*}$X -0.2] [expr {$ynode - 0.23}] [{*}$X $un] [expr {$ynode + 0.23}]
        V2 [{*}$X 0.0] $ynode
        R metal3 [{*}$X 0.0] [expr {$ynode - 0.3}] [{*}$X -1.5] [expr {$ynode + 0.3}]
        V3 [{*}$X -1.5] $ynode
        # GX: far stripes of both gates and the capacitor's gate contacts, a met2 line
        foreach u [list {*}$up $un] {
            set u [expr {$u + 0.22}]
            V1 [{*}$X $u] 6.0
            R metal2 [{*}$X [expr {$u - 0.15}]] [expr {$ygx - 0.25}] [{*}$X [expr {$u + 0.15}]] 6.2
        }
        foreach u $uc {
            R metal1 [{*}$X [expr {$u - 2.48}]] [expr {$ygx - 0.35}] [{*}$X [expr {$u + 2.48}]] [expr {$yd + 0.28}]
            V1 [{*}$X $u] $ygx
        }
        R metal2 [{*}$X 2.0] [expr {$ygx - 0.25}] [{*}$X [lindex $uc end]] [expr {$ygx + 0.25}]
        # gate pads down to the lines: NMOS to EN_C, PMOS to EN_CB
        R metal1 [{*}$X [expr {$un - 0.145}]] [expr {$yenc - 0.2}] [{*}$X [expr {$un + 0.145}]] [expr {$yd + 0.28}]
        V1 [{*}$X $un] $yenc
        foreach u $up {
            R metal1 [{*}$X [expr {$u - 0.145}]] [expr {$yencb - 0.2}] [{*}$X [expr {$u + 0.145}]] [expr {$yd + 0.28}]
            V1 [{*}$X $u] $yencb
        }
        # the capacitor's source and drain stripes up to the VSS rail
        foreach u $uc {
            foreach s {-2.645 2.645} {
                set xs [{*}$X [expr {$u + $s}]]
                R metal1 [expr {$xs - 0.115}] [expr {$yd + 20.0}] [expr {$xs + 0.115}] [expr {$ytt + 0.25}]
            }
        }
        set xmax [expr {max($xmax, [{*}$X [expr {[lindex $uc end] + 3.0}]])}]
    }
    # rails and lines across the strip
    tapstrip psd psc 5.0 [expr {$xmax + 1.0}] $ytb
    tapstrip psd psc 5.0 [expr {$xmax + 1.0}] $ytt
    R metal2 -2.2 [expr {$yenc - 0.2}] [expr {$xmax - 10.0}] [expr {$yenc + 0.2}]
    R metal2 -3.7 [expr {$yencb - 0.2}] [expr {$xmax - 10.0}] [expr {$yencb + 0.2}]
    R metal2 [expr {[tcl::mathfunc::min {*}$xtp] - 0.3}] [expr {$yvdd - 0.25}] [expr {$xvdd + 0.3}] [expr {$yvdd + 0.25}]
    # supplies: stacks onto the drops
    stack $xvss [expr {$ytb + 0.25}]
    stack $xvss [expr {$ytt + 0.25}]
    V2 $xvdd $yvdd
    V3 $xvdd $yvdd
    foreach c $::fpg::vias { R {*}$c }
    set ::fpg::vias {}
    select clear
    }
}
