* forcel_cmfb: the continuous-time common-mode feedback of one Forcel node pair
* (architecture section 2; DR5; review of the first cut, FC2).
* Senses the node pair INP/INN at the gates against VCM (differential difference
* pairs) and drives VCMFB, the gate line of the steered part of every load on that
* node (forcel_gm and forcel_gmx devices XM9/XM10, W=0.5 L=1.25 LVT slices, about
* 20% of the load). VCM is a gate-only reference.
*
* Two paths meet at the master diode XM7, whose voltage is VCMFB:
* - fast path: the DDA pairs XM1-XM4 steer their VCM-side current into XM7; the
*   node capacitance is the loop's dominant pole and the VCMFB line (XM7's gm over
*   the steered gates, about 0.25 pF) the non-dominant one. It sets the loop above
*   a few hundred kHz: unity gain 1.3 to 12.7 MHz over nodes, modes and corners.
* - integrating path: a second, small DDA XM11-XM14 with mirror load XM17/XM18
*   charges XC1 on node Y; XM19 turns Y into a current that it takes from XM7.
*   It sets the DC gain and the DC accuracy: the node's common mode settles at VCM
*   within this DDA's own offset, whatever the load currents and the fast path do.
* With Gf the fast pair's gm, Gy the integrating DDA's (2 x gm of XM11), Gt XM19's
* gm and Ry the resistance at Y, the integrating path overtakes the fast one below
*   fc = Gy*Gt / (2*pi*C1*Gf)   (about 0.4 MHz)
* and adds Gt*Gy*Ry/Gf (32 to 35 dB) to the DC loop gain. fc sits near a quarter
* of the slowest loop's unity gain (node 2, mode 1), where the pole pair it makes
* with the crossover is about critically damped, so a kick settles at half the
* unity-gain rate with no slow tail.
*
* Currents (tt, 1.8 V, 27 C): 2 x 8.5 uA fast tails + 2 x 0.4 uA integrator tails =
* 17.8 uA a loop. XM19 carries 2.8 uA of the fast pairs' VCM-side 8.5 uA, the
* master 5.7 uA: the same density as one cell's steered W=3 side, so the line
* mirrors it into 5.6 uA a forcel_gm side (22% of its 25.7 uA pull-down).
* Junction areas: single-finger estimates (0.29 um of diffusion a side).
*
* Sign: a rise of the node common mode lowers the master current (fast path) and Y
* (integrating path, XM19 takes more), so VCMFB rises and the steered loads give less.
.subckt forcel_cmfb INP INN VCM VCMFB VBN VDD VSS
* ---- fast path
* DDA pairs, W=10 L=0.5: weak inversion at 4.2 uA (gm 73 to 108 uS over corners,
* the fast path's gain: unity gain 1.3 MHz or more at the slowest loop); 5 um2 keeps
* the gate load on the node at ~22 fF; the integrating path removes their offset
XM1  DS INP SA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  VCMFB VCM SA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3  DS INN SB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4  VCMFB VCM SB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tails, 2 slices of the VBN unit (W=5.333 L=8) each: 8.3 uA; long L for output
* resistance, so the pair sums the two sides' currents at any differential swing
XM5  SA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10.667 l=8 ad=3.09 as=3.09 pd=21.91 ps=21.91
XM6  SB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10.667 l=8 ad=3.09 as=3.09 pd=21.91 ps=21.91
* master diode, the steered devices' W/L (one forcel_gm side's W=3 L=1.25): at equal
* density its 5.7 uA sets the steered current; gm 37 uS over the line's 0.25 pF
* (node 1) puts the line pole near 24 MHz at tt, above twice the highest unity gain
XM7  VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* diode for the node-side drains: 1.5x the master's W for 1.5x its current, so XM1/XM3
* and XM2/XM4 see the same drain voltage
XM8  DS DS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.25 ad=1.31 as=1.31 pd=9.58 ps=9.58
* ---- integrating path
* DDA pairs, W=2 L=4: 8 um2 each for a 1.2 mV threshold sigma, the offset that is
* left at DC (1.6 to 1.8 mV sigma with the mirror); weak inversion at 0.2 uA
* (gm 4.1 uS each); ~38 fF of gate on the node
XM11 Y INP TA VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 DY VCM TA VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 Y INN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 DY VCM TB VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tails, 1/8 of the VBN unit's W at its L (0.4 uA with the narrow-width threshold):
* a low Gy keeps C1 small; their mismatch cancels in the mirror
XM15 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.667 l=8 ad=0.19 as=0.19 pd=1.91 ps=1.91
XM16 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.667 l=8 ad=0.19 as=0.19 pd=1.91 ps=1.91
* mirror load, W=4 L=12 LVT: 48 um2 and low gm/ID keep its share of the offset below
* the pairs'; its density equals XM19's, so Y sits at DY and both pairs see the
* same drain voltage (systematic offset below 0.5 mV at every corner); LVT keeps DY
* above the pairs' sources at 1.62 V and -40 C
XM17 DY DY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 Y DY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Y to current: W=2.4 L=1 gives Gt ~24 uS at 2.9 uA; its 2.0 to 3.6 uA over corners
* covers the spread of the steered current the node needs (-15% to +17% at the master)
XM19 VCMFB Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38
* integrating capacitor, 20x20 um MIM (0.81 pF) from Y to VDD (Y follows the supply
* as XM19's source does): with Gy, Gt and Gf it sets fc ~0.4 MHz
XC1  Y VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends forcel_cmfb
