# forcel_pole: one complex pole, the layout core (make layout)

source layout/forcel_pole_gm.tcl
source layout/forcel_pole_bank.tcl
draw_forcel_pole_bank
draw_forcel_pole_gm

# ---- the blocks' ports (um, each block's own coordinates; from its script)
# facing edges, met4: net {x1 x2}
set bank_w 264.67
set bank_h 617.105
set gm_w 238.0
set gm_h 128.6
set gm_down {VDD {72.25 77.25} OIP {88.0 91.0} OQP {102.75 105.75}
             VSS {116.5 121.5} OQN {132.25 135.25} OIN {147.0 150.0}}
set bank_up {VSS {7.105 13.105} OIP {77.005 80.005} OQP {104.005 107.005}
             OQN {158.005 161.005} OIN {185.005 188.005} VDD {250.105 256.105}}
# outer edges: net {layer x1 y1 x2 y2}
set gm_top {VBP {metal3 15.0 127.1 16.5 128.6} VCMFBI {metal3 29.75 127.1 31.25 128.6}
            AIP {metal3 44.5 127.1 46.0 128.6} AQP {metal3 59.25 127.1 60.75 128.6}
            VBN {metal3 162.5 127.1 164.0 128.6} AQN {metal3 177.25 127.1 178.75 128.6}
            AIN {metal3 192.0 127.1 193.5 128.6} VCMFBQ {metal3 206.75 127.1 208.25 128.6}
            VBC {metal3 221.5 127.1 223.0 128.6}}
# left edge, met1: the bank's gate lines, 0.4 um on a 0.8 um pitch from y = 1 um
set bank_left {EN_BB EN_CB TAB0 TAB1 TAB2 TAB3 TAB4 TAB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
               TCB0 TCB1 TCB2 TCB3 TCB4 TCB5
               EN_B EN_C TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5
               TC0 TC1 TC2 TC3 TC4 TC5}

# ---- channel: tracks from the top down (widths: supplies 4 um, nodes 2 um),
# 1.5 um apart and 2 um from either block's edge
set tracks {OIP 2.0 OIN 2.0 OQP 2.0 OQN 2.0 VDD 4.0 VSS 4.0}
set gap 1.5
set margin 2.0
set chan_h [expr {2*$margin - $gap}]
foreach {n w} $tracks { set chan_h [expr {$chan_h + $w + $gap}] }
# the transconductors centred over the banks
set gx [expr {round(($bank_w - $gm_w) / 2 / 0.005) * 0.005}]
set gy [expr {$bank_h + $chan_h}]

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# track centres, top down
set y [expr {$gy - $margin}]
foreach {n w} $tracks {
    set ty($n) [expr {$y - $w/2.}]
    set tw($n) $w
    set y [expr {$y - $w - $gap}]
}
# the rule above: a bank drop may not meet a transconductor drop of another net
foreach {gn gr} $gm_down {
    set ga [expr {[lindex $gr 0] + $gx - 0.3}]
    set gb [expr {[lindex $gr 1] + $gx + 0.3}]
    foreach {bn br} $bank_up {
        if {$bn eq $gn} continue
        if {[lindex $br 1] > $ga && [lindex $br 0] < $gb && $ty($bn) >= $ty($gn) - $tw($gn)/2. - $tw($bn)/2. - 0.3} {
            error "channel: the $bn drop of the banks meets the $gn drop of the transconductors"
        }
    }
}

load forcel_pole -silent
getcell forcel_pole_bank child 0 0 parent 0um 0um
getcell forcel_pole_gm child 0 0 parent [um $gx] [um $gy]

foreach {n w} $tracks {
    set g [dict get $gm_down $n]
    set b [dict get $bank_up $n]
    set g1 [expr {[lindex $g 0] + $gx}]
    set g2 [expr {[lindex $g 1] + $gx}]
    set b1 [lindex $b 0]
    set b2 [lindex $b 1]
    set t1 [expr {$ty($n) - $w/2.}]
    set t2 [expr {$ty($n) + $w/2.}]
    # the track, from one drop to the other
    rect metal3 [expr {min($g1,$b1)}] $t1 [expr {max($g2,$b2)}] $t2
    # the drops, each as wide as its port and 1 um into it
    rect metal4 $g1 $t1 $g2 [expr {$gy + 1.0}]
    rect metal4 $b1 [expr {$bank_h - 1.0}] $b2 $t2
    # via3 where each drop lands on the track
    rect via3 [expr {$g1+0.2}] [expr {$t1+0.2}] [expr {$g2-0.2}] [expr {$t2-0.2}]
    rect via3 [expr {$b1+0.2}] [expr {$t1+0.2}] [expr {$b2-0.2}] [expr {$t2-0.2}]
    # the port's label on the track
    box [um [expr {min($g1,$b1)}]] [um $t1] [um [expr {min($g1,$b1) + 1.0}]] [um $t2]
    label $n c metal3
    port make
}

# ---- the other ports: a label on a copy of each block's own pin metal
foreach {n r} $gm_top {
    lassign $r layer x1 y1 x2 y2
    rect $layer [expr {$x1+$gx}] [expr {$y1+$gy}] [expr {$x2+$gx}] [expr {$y2+$gy}]
    label $n c $layer
    port make
}
set i 0
foreach n $bank_left {
    set y [expr {1.0 + $i * 0.8}]
    rect metal1 0.0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
    label $n c metal1
    port make
    incr i
}

select top cell
set b [box values]
box 0 0 1um 1um
set u [lindex [box values] 2]
puts [format "forcel_pole: %.2f x %.2f um (channel %.1f um)" \
    [expr {double([lindex $b 2]-[lindex $b 0])/$u}] \
    [expr {double([lindex $b 3]-[lindex $b 1])/$u}] $chan_h]
file mkdir build/layout
gds write build/layout/forcel_pole.gds
quit -noprompt
