* ----------------------------------------------------------------------------
* sirten_latch.spice    StrongARM sense latch with trim and hold
* ----------------------------------------------------------------------------
* Q = 1 means SAIN < SREF. Raising the code TRIM3..TRIM0 lowers the trip point.
* Junction areas are left to the kit's MOS subcircuit, which computes them
* from w and ng.

.subckt sirten_latch SAIN SREF SAE TRIM0 TRIM1 TRIM2 TRIM3 CAL Q VDD VSS

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* Every NMOS that regenerates is 0.3 um long. At ss, 0 C a 0.13 um channel
* carries a quarter of the current, and the first cut made no decision there.
XMTAIL tail  SAE  VSS   VSS sg13_lv_nmos w=4u   l=0.3u  ng=4   $ full gate drive, sets the discharge rate
XMINP  dip   SAIN tail  VSS sg13_lv_nmos w=4u   l=0.3u  ng=4   $ 1.2 um2 for the offset budget
XMINN  din   SREF tail  VSS sg13_lv_nmos w=4u   l=0.3u  ng=4   $ matched to XMINP
XMCNP  outp  outn dip   VSS sg13_lv_nmos w=2u   l=0.3u  ng=2   $ regeneration
XMCNN  outn  outp din   VSS sg13_lv_nmos w=2u   l=0.3u  ng=2
XMCPP  outp  outn VDD   VDD sg13_lv_pmos w=4u   l=0.2u  ng=4   $ holds the high side at ss
XMCPN  outn  outp VDD   VDD sg13_lv_pmos w=4u   l=0.2u  ng=4

* Reset of all four nodes while SAE is low, so no decision carries over.
* The drain reset lifts SAIN through the input pair's gate. It must be over
* before the mux leaves the word just read, or the kick lands on a bitline
* that is still half-selected.
XMROP  outp  SAE  VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1   $ restores 30 fF within the low phase
XMRON  outn  SAE  VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMRDP  dip   SAE  VDD   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ 0.6 um let the kick outlast the word change at ff, worst RC
XMRDN  din   SAE  VDD   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* MIM units hang on the outputs, and an NMOS grounds the bottom plate of each
* group that is in. The switch sits at VSS, so it has full gate drive at
* every corner however far the outputs fall.
XMI0N  trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMI0P  trimb0 TRIM0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMI1N  trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMI1P  trimb1 TRIM1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMI2N  trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMI2P  trimb2 TRIM2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMI3N  trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMI3P  trimb3 TRIM3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1

* outn side, in when the bit is 1 (lowers the trip point)
XMSN0  ctn0  TRIM0  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSN1  ctn1  TRIM1  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMSN2  ctn2  TRIM2  VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMSN3  ctn3  TRIM3  VSS  VSS sg13_lv_nmos w=2.4u l=0.13u ng=8

* outp side, in when the bit is 0 (raises the trip point)
XMSP0  ctp0  trimb0 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSP1  ctp1  trimb1 VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMSP2  ctp2  trimb2 VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMSP3  ctp3  trimb3 VSS  VSS sg13_lv_nmos w=2.4u l=0.13u ng=8

* Reset of the groups that are out. Their bottom plates would otherwise
* float, be pushed below ground each time their output falls and charge up
* over the cycles through the switch junction, so the trip point followed
* the last few decisions. Two PMOS in series pull each such plate to VDD
* while SAE is low, and the plate then follows its output down without
* going below ground.
XRN0A  rn0   TRIM0  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ wider for the four- and eight-unit groups
XRN0B  ctn0  SAE    rn0  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRN1A  rn1   TRIM1  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRN1B  ctn1  SAE    rn1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRN2A  rn2   TRIM2  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XRN2B  ctn2  SAE    rn2  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XRN3A  rn3   TRIM3  VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XRN3B  ctn3  SAE    rn3  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XRP0A  rp0   trimb0 VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP0B  ctp0  SAE    rp0  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP1A  rp1   trimb1 VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP1B  ctp1  SAE    rp1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRP2A  rp2   trimb2 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XRP2B  ctp2  SAE    rp2  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XRP3A  rp3   trimb3 VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XRP3B  ctp3  SAE    rp3  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XRHA   rh    CAL    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRHB   cth   SAE    rh   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* One unit on outp while CAL is high. A code step moves a unit from one
* output to the other, so a single unit is half an LSB.
XMSH   cth   CAL    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCTH   outp  cth    cap_cmim w=1.9u l=1.9u

* units of 1.9 um square, top plate on the output; with the plates of the
* out groups reset, 1.7 um units left the span at ss, 0.55 V at 41.4 mV
* (design notes, Section 4.21)
XCTN00 outn ctn0 cap_cmim w=1.9u l=1.9u
XCTN10 outn ctn1 cap_cmim w=1.9u l=1.9u
XCTN11 outn ctn1 cap_cmim w=1.9u l=1.9u
XCTN20 outn ctn2 cap_cmim w=1.9u l=1.9u
XCTN21 outn ctn2 cap_cmim w=1.9u l=1.9u
XCTN22 outn ctn2 cap_cmim w=1.9u l=1.9u
XCTN23 outn ctn2 cap_cmim w=1.9u l=1.9u
XCTN30 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN31 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN32 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN33 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN34 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN35 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN36 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTN37 outn ctn3 cap_cmim w=1.9u l=1.9u
XCTP00 outp ctp0 cap_cmim w=1.9u l=1.9u
XCTP10 outp ctp1 cap_cmim w=1.9u l=1.9u
XCTP11 outp ctp1 cap_cmim w=1.9u l=1.9u
XCTP20 outp ctp2 cap_cmim w=1.9u l=1.9u
XCTP21 outp ctp2 cap_cmim w=1.9u l=1.9u
XCTP22 outp ctp2 cap_cmim w=1.9u l=1.9u
XCTP23 outp ctp2 cap_cmim w=1.9u l=1.9u
XCTP30 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP31 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP32 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP33 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP34 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP35 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP36 outp ctp3 cap_cmim w=1.9u l=1.9u
XCTP37 outp ctp3 cap_cmim w=1.9u l=1.9u

* ----------------------------------------------------------------------------
* SR latch and output buffer
* ----------------------------------------------------------------------------
* Equal inverters load outp and outn. A gate of the SR latch itself would
* load them by its stored state and give the latch a memory of the last read.
XMBPN  setp  outp  VSS  VSS sg13_lv_nmos w=0.3u  l=0.3u ng=1   $ holds setp low while outp sags
XMBPP  setp  outp  VDD  VDD sg13_lv_pmos w=1.5u  l=0.2u ng=1   $ five times the NMOS
XMBNN  setn  outn  VSS  VSS sg13_lv_nmos w=0.3u  l=0.3u ng=1
XMBNP  setn  outn  VDD  VDD sg13_lv_pmos w=1.5u  l=0.2u ng=1

* NOR latch: outn falling sets qi, outp falling clears it, both high holds
XMSAN1 qi    setp  VSS  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMSAN2 qi    qbi   VSS  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMSAP1 sa    setp  VDD  VDD sg13_lv_pmos w=2.4u l=0.2u ng=2   $ two in series
XMSAP2 qi    qbi   sa   VDD sg13_lv_pmos w=2.4u l=0.2u ng=2
XMSBN1 qbi   setn  VSS  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMSBN2 qbi   qi    VSS  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMSBP1 sb    setn  VDD  VDD sg13_lv_pmos w=2.4u l=0.2u ng=2
XMSBP2 qbi   qi    sb   VDD sg13_lv_pmos w=2.4u l=0.2u ng=2

XMOBN  Q     qbi   VSS  VSS sg13_lv_nmos w=1u   l=0.3u ng=1    $ 20 fF and a gate in 2 ns at ss
XMOBP  Q     qbi   VDD  VDD sg13_lv_pmos w=5u   l=0.2u ng=4
.ends sirten_latch
