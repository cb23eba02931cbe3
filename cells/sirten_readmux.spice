* ----------------------------------------------------------------------------
* sirten_readmux.spice    4:1 bitline mux with VREF sampling
* ----------------------------------------------------------------------------
*
* Junction areas are left to the kit's MOS subcircuit, which computes them
* from w and ng.

.subckt sirten_readmux RBL0 RBL1 RBL2 RBL3 RSEL0 RSEL1 RSEL2 RSEL3 PCH CAL VREF SAIN SREF VDD VSS

* ----------------------------------------------------------------------------
* Local gate inverters
* ----------------------------------------------------------------------------

XMS0N  rselb0 RSEL0 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives one pass-gate PMOS
XMS0P  rselb0 RSEL0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ drives one pass-gate PMOS
XMS1N  rselb1 RSEL1 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives one pass-gate PMOS
XMS1P  rselb1 RSEL1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ drives one pass-gate PMOS
XMS2N  rselb2 RSEL2 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives one pass-gate PMOS
XMS2P  rselb2 RSEL2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ drives one pass-gate PMOS
XMS3N  rselb3 RSEL3 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives one pass-gate PMOS
XMS3P  rselb3 RSEL3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ drives one pass-gate PMOS
XMPHN  pchb   PCH   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u ng=2   $ drives two sampling switches
XMPHP  pchb   PCH   VDD VDD sg13_lv_pmos w=0.9u  l=0.13u ng=2   $ drives two sampling switches
XMCLN  calb   CAL   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ static in a read
XMCLP  calb   CAL   VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ static in a read

* ----------------------------------------------------------------------------
* Bitline pass gates
* ----------------------------------------------------------------------------

* The PMOS carries the signal near VDD, the NMOS helps at the bottom of the
* 300 mV read window. A 3 um PMOS matched the kickback paths better but
* coupled the latch kickback into the half-selected bitlines behind the off
* gates (14.7 mV at ss, 0.55 V), so the gates stay at 1 um.
XMP0N  RBL0  RSEL0  SAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ settles SAIN on 25 fF well inside precharge
XMP0P  RBL0  rselb0 SAIN VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ settles SAIN on 25 fF well inside precharge
XMP1N  RBL1  RSEL1  SAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ as XMP0N
XMP1P  RBL1  rselb1 SAIN VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ as XMP0P
XMP2N  RBL2  RSEL2  SAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ as XMP0N
XMP2P  RBL2  rselb2 SAIN VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ as XMP0P
XMP3N  RBL3  RSEL3  SAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ as XMP0N
XMP3P  RBL3  rselb3 SAIN VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ as XMP0P

* ----------------------------------------------------------------------------
* Reference sampling
* ----------------------------------------------------------------------------

* VREF onto SREF while PCH is high
* The latch kicks SREF up by about 100 mV when its reset returns, which falls
* inside the precharge phase. The switch must restore that within 50 ns at ss,
* or SREF starts the next read about 12 mV high while SAIN, restored through
* the bitline precharge, does not.
XMRFN  VREF  PCH    sstore VSS sg13_lv_nmos w=2u   l=0.13u ng=2    $ settles sstore in 50 ns at ss
XMRFP  VREF  pchb   sstore VDD sg13_lv_pmos w=2u   l=0.13u ng=2    $ settles sstore in 50 ns at ss
XCREF  sstore VSS   cap_cmim w=4.1u l=4.1u                      $ 26 fF, matches the 25 fF bitline
* An always-on copy of a bitline pass gate puts the same impedance between
* SREF and its capacitor as between SAIN and the bitline. Without it the
* latch kicks SAIN further than SREF at ss and flips a 20 mV input.
XMRGN  sstore VDD   SREF VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ copies XMP0N
XMRGP  sstore VSS   SREF VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ copies XMP0P

* Off copies of every other device on SAIN, so SREF carries the same junction
* and overlap capacitance. In a read SAIN sees three off pass gates and the
* off stand-in gate. In calibration it sees four off pass gates, and the
* stand-in dummy then stands for the fourth.
XMD1N  VDD   VSS    SREF VSS sg13_lv_nmos w=1u   l=0.13u ng=1    $ copies XMP1N
XMD1P  VDD   VDD    SREF VDD sg13_lv_pmos w=1u   l=0.13u ng=1    $ copies XMP1P
XMD2N  VDD   VSS    SREF VSS sg13_lv_nmos w=1u   l=0.13u ng=1    $ copies XMP2N
XMD2P  VDD   VDD    SREF VDD sg13_lv_pmos w=1u   l=0.13u ng=1    $ copies XMP2P
XMD3N  VDD   VSS    SREF VSS sg13_lv_nmos w=1u   l=0.13u ng=1    $ copies XMP3N
XMD3P  VDD   VDD    SREF VDD sg13_lv_pmos w=1u   l=0.13u ng=1    $ copies XMP3P
XMDSN  VREF  VSS    SREF VSS sg13_lv_nmos w=1u   l=0.13u ng=1    $ copies XMCCN
XMDSP  VREF  VDD    SREF VDD sg13_lv_pmos w=1u   l=0.13u ng=1    $ copies XMCCP

* ----------------------------------------------------------------------------
* Calibration path
* ----------------------------------------------------------------------------

* In calibration SAIN sees a copy of the whole SREF path: VREF is sampled onto
* a stand-in capacitor by a copy of the SREF switch on the same gates, and the
* stand-in reaches SAIN through a copy of a bitline pass gate. A switch on
* SAIN itself, gated by CAL and PCH, opened its PMOS before its NMOS and
* injected about 9 mV less than the SREF switch at ff, which the search took
* for latch offset.
XMCAN  VREF  PCH    ccal VSS sg13_lv_nmos w=2u   l=0.13u ng=2    $ copies XMRFN
XMCAP  VREF  pchb   ccal VDD sg13_lv_pmos w=2u   l=0.13u ng=2    $ copies XMRFP
XCCAL  ccal  VSS    cap_cmim w=4.1u l=4.1u                      $ copies XCREF
XMCCN  ccal  CAL    SAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ copies a bitline pass gate
XMCCP  ccal  calb   SAIN VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ copies a bitline pass gate

.ends sirten_readmux
