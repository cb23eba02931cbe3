* ----------------------------------------------------------------------------
* sirten_rowdrv.spice    row slice: WWL, RWL and four RWLM drivers
* ----------------------------------------------------------------------------
* Junction areas come from the kit's MOS subcircuit (w and ng), so no as/ad.
* WWL and RWL follow the latched address and strobe, not the clock. A write
* needs WCOL too and a read needs its RWLM low, and both of those are clocked.
* The predecodes arrive active low (NAND outputs of sirten_predec), so each
* line is one NOR2 (design notes, Section 5.14).

.subckt sirten_rowdrv P0WB P0RB P1SB WSE0 WSE1 WSE2 WSE3
+ WWL RWL RWLM0 RWLM1 RWLM2 RWLM3 VDD VSS

* ----------------------------------------------------------------------------
* Write word line, WWL = NOR2(P0WB, P1SB)
* ----------------------------------------------------------------------------
* Both edges pass a long device that is always on. A fast WWL edge at ff
* disturbs the cells of the row whose write nodes float at the other level.
* A long channel carries a fraction of a short one's current at ff, 85 C
* and about as much at ss, 0 C, so the edges slow most where they were
* fastest, and the predecode lines keep their load.
XPW1 pw   P0WB VDD  VDD  sg13_lv_pmos w=6u    l=0.13u   $ 32 row pass gates through XPWL
XPW2 pwl  P1SB pw   VDD  sg13_lv_pmos w=6u    l=0.13u
XPWL WWL  VSS  pwl  VDD  sg13_lv_pmos w=6u    l=0.5u    $ rise 1.4 ns at ff, 13.6 ns at ss (0.4 and 9.0 ns without)
XNWL WWL  VDD  nwl  VSS  sg13_lv_nmos w=1.2u  l=1.0u    $ fall 2.9 ns at ff, 7.1 ns at ss (0.7 and 3.1 ns without)
XNW1 nwl  P0WB VSS  VSS  sg13_lv_nmos w=1.2u  l=0.3u    $ holds unselected rows low
XNW2 nwl  P1SB VSS  VSS  sg13_lv_nmos w=1.2u  l=0.3u

* ----------------------------------------------------------------------------
* Read word line, RWL = NOR2(P0RB, P1SB)
* ----------------------------------------------------------------------------
XPR1 pr   P0RB VDD  VDD  sg13_lv_pmos w=6u    l=0.13u   $ two-high stack, 16 read gates and four RWLM gates, up before the edge at ss
XPR2 RWL  P1SB pr   VDD  sg13_lv_pmos w=6u    l=0.13u
XNR1 RWL  P0RB VSS  VSS  sg13_lv_nmos w=1.2u  l=0.3u    $ holds unselected rows low; 0.3 um drops a deselected row in 5 ns at ss
XNR2 RWL  P1SB VSS  VSS  sg13_lv_nmos w=1.2u  l=0.3u

* ----------------------------------------------------------------------------
* Word grounds, RWLM = NAND(RWL, WSE)
* ----------------------------------------------------------------------------
* The two-high stack is as wide as the four read stacks of a 1111 word.
* WSE switches at the top of the stack, above the static RWL device.
XPM0 RWLM0 RWL  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XPM1 RWLM0 WSE0 VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XNM0 RWLM0 WSE0 nm0  VSS  sg13_lv_nmos w=4u    l=0.13u  $ RWLM sits 19 mV up under four read currents at ss (38 mV at 2 um)
XNM1 nm0   RWL  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

XPM2 RWLM1 RWL  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XPM3 RWLM1 WSE1 VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XNM2 RWLM1 WSE1 nm1  VSS  sg13_lv_nmos w=4u    l=0.13u
XNM3 nm1   RWL  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

XPM4 RWLM2 RWL  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XPM5 RWLM2 WSE2 VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XNM4 RWLM2 WSE2 nm2  VSS  sg13_lv_nmos w=4u    l=0.13u
XNM5 nm2   RWL  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

XPM6 RWLM3 RWL  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XPM7 RWLM3 WSE3 VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XNM6 RWLM3 WSE3 nm3  VSS  sg13_lv_nmos w=4u    l=0.13u
XNM7 nm3   RWL  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u
.ends
