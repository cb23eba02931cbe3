* ----------------------------------------------------------------------------
* sirten_ctrl.spice    input latches, clock phases and self-timed SAE
* ----------------------------------------------------------------------------
* Junction areas come from the kit's MOS subcircuit (w and ng), so no as/ad.

* ----------------------------------------------------------------------------
* Transparent latch, open while G is high
* ----------------------------------------------------------------------------
* Every node is driven in both phases: the pin sees one static inverter, and
* the storage node x is fed through one of two transmission gates.
.subckt sirten_ctrl_latch D G GB Q QB VDD VSS
* pin buffer
XPB  db   D    VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ 2:1 over the nmos; sources the input gate's charge at ss
XNB  db   D    VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u

* input gate
XNT1 x    G    db   VSS  sg13_lv_nmos w=0.4u  l=0.3u    $ 0.3 um: four times the 0.13 um current at ss, x settles in 2 ns
XPT1 x    GB   db   VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ pulls x up as fast as XNT1 pulls it down at ss

* forward and feedback inverters
XPF  Q    x    VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u   $ an address drives about 20 um of predecode gates
XNF  Q    x    VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XPK  QB   Q    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u   $ also drives QB's own loads
XNK  QB   Q    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u

* feedback gate, on while shut
XNT2 x    GB   QB   VSS  sg13_lv_nmos w=0.15u l=0.13u   $ holds x only, never fights the input gate
XPT2 x    G    QB   VDD  sg13_lv_pmos w=0.3u  l=0.13u
.ends

.subckt sirten_ctrl CLK A0 A1 A2 A3 WS0 WS1 D0 D1 D2 D3 WE RE CALI DONEI
+ AL0 AL1 AL2 AL3 WSL0 WSL1 DL0 DL1 DL2 DL3 WEL REL CAL CAL_DONE CLKB WEN SAE
+ VDD VSS

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CLKB samples VREF in the read muxes and starts the latch reopen delay
XPCB CLKB CLK  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u   $ four mux switches and wire
XNCB CLKB CLK  VSS  VSS  sg13_lv_nmos w=2u    l=0.13u

* Delayed clock for the latch reopen, so the latches stay shut until WCOL,
* WEN and the word enables have returned after the falling edge (about 5 ns
* at ss, 1 ns at ff). The long device sits below a short switch with its gate
* on VDD, so the CLKB edge reaches CLKD only through the short device and
* can't lift it above VDD. The reopen comes 14 ns after the falling edge at
* ss, 0.55 V and 5 ns at tt (design notes, Section 5.26).
XPCD CLKD CLKB VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XNCD CLKD CLKB ncd  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XNCR ncd  VDD  VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u    $ slow on purpose, about two gate delays

* CLKN, an unloaded copy of CLKB, closes the latches at the rising edge
XPCN CLKN CLK  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u   $ drives two gates only
XNCN CLKN CLK  VSS  VSS  sg13_lv_nmos w=1u    l=0.3u    $ 0.3 um: the closing edge, fast at ss
* CLKDB sharpens the slow CLKD edge
XPDB CLKDB CLKD VDD VDD  sg13_lv_pmos w=1u    l=0.13u   $ a wider one loads CLKD and delays it more
XNDB CLKDB CLKD VSS VSS  sg13_lv_nmos w=0.5u  l=0.13u

* GB = NAND(CLKN, CLKDB): low (latches open) from the reopen delay after the
* falling edge until the rising edge
XPG1 GB   CLKN  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u   $ 14 latches' PMOS gates, shut 4 ns after CLK at ss
XPG2 GB   CLKDB VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XNG1 GB   CLKN  ng   VSS  sg13_lv_nmos w=2u    l=0.3u    $ two-high stack at 0.3 um for the reopen edge at ss
XNG2 ng   CLKDB VSS  VSS  sg13_lv_nmos w=2u    l=0.3u
XPGG G    GB   VDD  VDD  sg13_lv_pmos w=4u    l=0.13u   $ 14 latches' NMOS gates
XNGG G    GB   VSS  VSS  sg13_lv_nmos w=2u    l=0.3u

* ----------------------------------------------------------------------------
* Input latches
* ----------------------------------------------------------------------------
XLA0 A0    G GB AL0  AL0B  VDD VSS sirten_ctrl_latch
XLA1 A1    G GB AL1  AL1B  VDD VSS sirten_ctrl_latch
XLA2 A2    G GB AL2  AL2B  VDD VSS sirten_ctrl_latch
XLA3 A3    G GB AL3  AL3B  VDD VSS sirten_ctrl_latch
XLW0 WS0   G GB WSL0 WSL0B VDD VSS sirten_ctrl_latch
XLW1 WS1   G GB WSL1 WSL1B VDD VSS sirten_ctrl_latch
XLD0 D0    G GB DL0  DL0B  VDD VSS sirten_ctrl_latch
XLD1 D1    G GB DL1  DL1B  VDD VSS sirten_ctrl_latch
XLD2 D2    G GB DL2  DL2B  VDD VSS sirten_ctrl_latch
XLD3 D3    G GB DL3  DL3B  VDD VSS sirten_ctrl_latch
XLWE WE    G GB WEQ  WEQB  VDD VSS sirten_ctrl_latch
XLRE RE    G GB REQ  REQB  VDD VSS sirten_ctrl_latch

* Mode latches, so a change of CAL or CAL_DONE lands only during precharge
XLCA CALI  G GB CAL  CALB  VDD VSS sirten_ctrl_latch
XLDN DONEI G GB DONE DONEB VDD VSS sirten_ctrl_latch

* ----------------------------------------------------------------------------
* Strobe qualification
* ----------------------------------------------------------------------------
* WELB = NAND(WE, not RE, DONE): a cycle with both strobes is ignored
XPW1 WELB WEQ  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u   $ the first write after a read reaches WEL 18 ns after reopen at ss
XPW2 WELB REQB VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XPW3 WELB DONE VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XNW1 WELB WEQ  nw1  VSS  sg13_lv_nmos w=2u    l=0.13u   $ three-high stack
XNW2 nw1  REQB nw2  VSS  sg13_lv_nmos w=2u    l=0.13u
XNW3 nw2  DONE VSS  VSS  sg13_lv_nmos w=2u    l=0.13u
XPW4 WEL  WELB VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u   $ four NAND3 predecodes and the WEN gate
XNW4 WEL  WELB VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u

* RELB = NAND(RE, not WE, DONE), sized as WELB for the first read after a write
XPR1 RELB REQ  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XPR2 RELB WEQB VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XPR3 RELB DONE VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XNR1 RELB REQ  nr1  VSS  sg13_lv_nmos w=2u    l=0.13u
XNR2 nr1  WEQB nr2  VSS  sg13_lv_nmos w=2u    l=0.13u
XNR3 nr2  DONE VSS  VSS  sg13_lv_nmos w=2u    l=0.13u
XPR4 REL  RELB VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u   $ four NAND3 predecodes
XNR4 REL  RELB VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u

* write driver enable WEN = AND(CLK, WEL)
XPE1 wenb CLK  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ WEN ends 6 ns after the falling edge at ss
XPE2 wenb WEL  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XNE1 wenb CLK  ne   VSS  sg13_lv_nmos w=1u    l=0.13u
XNE2 ne   WEL  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u
XPE3 WEN  wenb VDD  VDD  sg13_lv_pmos w=3u    l=0.13u   $ four write drivers
XNE3 WEN  wenb VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u

* output pin buffer
XPDN CAL_DONE DONEB VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ 20 fF plus an inverter
XNDN CAL_DONE DONEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* ----------------------------------------------------------------------------
* Self-timed sense enable
* ----------------------------------------------------------------------------
* SEN = NAND(not REL, not CAL), SENSE = AND(CLK, SEN): fires on reads and on
* every calibration cycle, three gates after CLK like a real RWLM
XPS1 SEN  RELB VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XPS2 SEN  CALB VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XNS1 SEN  RELB ns1  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XNS2 ns1  CALB VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XPS3 senb CLK  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.2u    $ ends SENSE soon after the falling edge
XPS4 senb SEN  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XNS3 senb CLK  ns3  VSS  sg13_lv_nmos w=1u    l=0.13u
XNS4 ns3  SEN  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u
XPS5 SENSE senb VDD VDD  sg13_lv_pmos w=3u    l=0.13u   $ replica ground and precharge gates
XNS5 SENSE senb VSS VSS  sg13_lv_nmos w=1u    l=0.3u

* Replica word ground, falls one gate after SENSE like a real RWLM after its
* word enable
XPRM RRWLM SENSE VDD VDD sg13_lv_pmos w=2u    l=0.13u   $ quick release ends the discharge
XNRM RRWLM SENSE VSS VSS sg13_lv_nmos w=4u    l=0.13u   $ sinks four replica stacks

* Replica bitline: four cell read stacks discharge four times an RBL's
* capacitance, so its swing tracks one cell on one RBL over process and
* temperature, and averages the stacks' mismatch
XPRP RRBL SENSE VDD  VDD  sg13_lv_pmos w=3u    l=0.13u  $ restores in under 15 ns at ss
XNR01 RRBL VDD  rr0  VSS  sg13_lv_nmos w=1u    l=0.13u  $ same as the cell's data-gated device
XNR02 rr0  VDD  RRWLM VSS sg13_lv_nmos w=1u    l=0.13u  $ same as the cell's RWL device
XNR11 RRBL VDD  rr1  VSS  sg13_lv_nmos w=1u    l=0.13u
XNR12 rr1  VDD  RRWLM VSS sg13_lv_nmos w=1u    l=0.13u
XNR21 RRBL VDD  rr2  VSS  sg13_lv_nmos w=1u    l=0.13u
XNR22 rr2  VDD  RRWLM VSS sg13_lv_nmos w=1u    l=0.13u
XNR31 RRBL VDD  rr3  VSS  sg13_lv_nmos w=1u    l=0.13u
XNR32 rr3  VDD  RRWLM VSS sg13_lv_nmos w=1u    l=0.13u
XCRR  RRBL VSS  cap_cmim w=7.5u l=7.5u                   $ about 4 x 25 fF, less the devices

* SAE buffer; the first stage's trip point sets the replica swing. The
* devices that end the pulse use long NMOS and 0.2 um PMOS, so SAE falls
* about 18 ns after CLK at ss. The latch reset kicks SREF, and the
* precharge needs the rest of the low phase to restore it.
XPA1 sa1  RRBL VDD  VDD  sg13_lv_pmos w=2.4u  l=0.2u    $ keeps the trip point of the 0.13 um pair
XNA1 sa1  RRBL VSS  VSS  sg13_lv_nmos w=0.3u  l=0.3u
XPA2 sa2  sa1  VDD  VDD  sg13_lv_pmos w=2.4u  l=0.2u
XNA2 sa2  sa1  VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPA3 SAE  sa2  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u   $ four latches' clock inputs
XNA3 SAE  sa2  VSS  VSS  sg13_lv_nmos w=2u    l=0.3u
.ends
