* ----------------------------------------------------------------------------
* sirten_predec.spice    address predecode and word enables
* ----------------------------------------------------------------------------
* Junction areas come from the kit's MOS subcircuit (w and ng), so no as/ad.
* Row lines are static (latched address and strobe). Only WCOL and the read
* word enables WSE carry the clock, so RWLM falls three gates after CLK.
* The row predecodes leave active low, so each row slice needs only a NOR2
* per line (design notes, Section 5.14).

.subckt sirten_predec AL0 AL1 AL2 AL3 WSL0 WSL1 WEL REL CAL CLK
+ P0WB0 P0WB1 P0WB2 P0WB3 P0RB0 P0RB1 P0RB2 P0RB3 P1SB0 P1SB1 P1SB2 P1SB3
+ WCOL0 WCOL1 WCOL2 WCOL3 WSE0 WSE1 WSE2 WSE3 RSEL0 RSEL1 RSEL2 RSEL3
+ VDD VSS

* ----------------------------------------------------------------------------
* Complements
* ----------------------------------------------------------------------------
XPI0 A0B  AL0  VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u   $ four NAND3 or two NAND2 predecodes
XNI0 A0B  AL0  VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XPI1 A1B  AL1  VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XNI1 A1B  AL1  VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XPI2 A2B  AL2  VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XNI2 A2B  AL2  VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XPI3 A3B  AL3  VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XNI3 A3B  AL3  VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XPI4 S0B  WSL0 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ four NAND2 word decodes, settled before the edge at ss
XNI4 S0B  WSL0 VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPI5 S1B  WSL1 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XNI5 S1B  WSL1 VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u

* strobe complements for the word selects
XPI6 WELB WEL  VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u   $ drives four NOR2 inputs
XNI6 WELB WEL  VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u
XPI7 RELB REL  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ drives four NOR2 inputs
XNI7 RELB REL  VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u

* ----------------------------------------------------------------------------
* A1:A0 with the write strobe, P0WB = NAND3(a1, a0, WEL), active low
* ----------------------------------------------------------------------------
XP1W0 P0WB0 A1B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u   $ four row NOR2 inputs, settles before the edge at ss
XP2W0 P0WB0 A0B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3W0 P0WB0 WEL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1W0 P0WB0 A1B  yw0a VSS  sg13_lv_nmos w=2.4u  l=0.13u   $ three-high stack, settles in the low phase
XN2W0 yw0a A0B  yw0b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3W0 yw0b WEL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

XP1W1 P0WB1 A1B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2W1 P0WB1 AL0  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3W1 P0WB1 WEL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1W1 P0WB1 A1B  yw1a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2W1 yw1a AL0  yw1b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3W1 yw1b WEL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

XP1W2 P0WB2 AL1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2W2 P0WB2 A0B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3W2 P0WB2 WEL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1W2 P0WB2 AL1  yw2a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2W2 yw2a A0B  yw2b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3W2 yw2b WEL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

XP1W3 P0WB3 AL1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2W3 P0WB3 AL0  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3W3 P0WB3 WEL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1W3 P0WB3 AL1  yw3a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2W3 yw3a AL0  yw3b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3W3 yw3b WEL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

* ----------------------------------------------------------------------------
* A1:A0 with the read strobe, P0RB = NAND3(a1, a0, REL), active low
* ----------------------------------------------------------------------------
XP1R0 P0RB0 A1B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2R0 P0RB0 A0B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3R0 P0RB0 REL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1R0 P0RB0 A1B  yr0a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2R0 yr0a A0B  yr0b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3R0 yr0b REL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

XP1R1 P0RB1 A1B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2R1 P0RB1 AL0  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3R1 P0RB1 REL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1R1 P0RB1 A1B  yr1a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2R1 yr1a AL0  yr1b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3R1 yr1b REL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

XP1R2 P0RB2 AL1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2R2 P0RB2 A0B  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3R2 P0RB2 REL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1R2 P0RB2 AL1  yr2a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2R2 yr2a A0B  yr2b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3R2 yr2b REL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

XP1R3 P0RB3 AL1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP2R3 P0RB3 AL0  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP3R3 P0RB3 REL  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN1R3 P0RB3 AL1  yr3a VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN2R3 yr3a AL0  yr3b VSS  sg13_lv_nmos w=2.4u  l=0.13u
XN3R3 yr3b REL  VSS  VSS  sg13_lv_nmos w=2.4u  l=0.13u

* ----------------------------------------------------------------------------
* A3:A2, P1SB = NAND2(a3, a2), active low
* ----------------------------------------------------------------------------
XP1S0 P1SB0 A3B  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u   $ eight row NOR2 inputs, settles before the edge at ss
XP2S0 P1SB0 A2B  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XN1S0 P1SB0 A3B  ys0  VSS  sg13_lv_nmos w=4u    l=0.13u
XN2S0 ys0  A2B  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

XP1S1 P1SB1 A3B  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XP2S1 P1SB1 AL2  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XN1S1 P1SB1 A3B  ys1  VSS  sg13_lv_nmos w=4u    l=0.13u
XN2S1 ys1  AL2  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

XP1S2 P1SB2 AL3  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XP2S2 P1SB2 A2B  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XN1S2 P1SB2 AL3  ys2  VSS  sg13_lv_nmos w=4u    l=0.13u
XN2S2 ys2  A2B  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

XP1S3 P1SB3 AL3  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XP2S3 P1SB3 AL2  VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XN1S3 P1SB3 AL3  ys3  VSS  sg13_lv_nmos w=4u    l=0.13u
XN2S3 ys3  AL2  VSS  VSS  sg13_lv_nmos w=4u    l=0.13u

* ----------------------------------------------------------------------------
* Word decode, WDB = NAND2(s1, s0)
* ----------------------------------------------------------------------------
XP1D0 WDB0 S1B  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ three gates, word select settled 9 ns before the edge at ss
XP2D0 WDB0 S0B  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1D0 WDB0 S1B  yd0  VSS  sg13_lv_nmos w=1u    l=0.13u
XN2D0 yd0  S0B  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u

XP1D1 WDB1 S1B  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XP2D1 WDB1 WSL0 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1D1 WDB1 S1B  yd1  VSS  sg13_lv_nmos w=1u    l=0.13u
XN2D1 yd1  WSL0 VSS  VSS  sg13_lv_nmos w=1u    l=0.13u

XP1D2 WDB2 WSL1 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XP2D2 WDB2 S0B  VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1D2 WDB2 WSL1 yd2  VSS  sg13_lv_nmos w=1u    l=0.13u
XN2D2 yd2  S0B  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u

XP1D3 WDB3 WSL1 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XP2D3 WDB3 WSL0 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1D3 WDB3 WSL1 yd3  VSS  sg13_lv_nmos w=1u    l=0.13u
XN2D3 yd3  WSL0 VSS  VSS  sg13_lv_nmos w=1u    l=0.13u

* ----------------------------------------------------------------------------
* Read mux select, RSEL = NOR(WDB, CAL)
* ----------------------------------------------------------------------------
* Not clocked, so the selected path stays on through precharge
XP1M0 pm0   WDB0 VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u
XP2M0 RSEL0 CAL  pm0  VDD sg13_lv_pmos w=1.2u  l=0.13u
XN1M0 RSEL0 WDB0 VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XN2M0 RSEL0 CAL  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

XP1M1 pm1   WDB1 VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u
XP2M1 RSEL1 CAL  pm1  VDD sg13_lv_pmos w=1.2u  l=0.13u
XN1M1 RSEL1 WDB1 VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XN2M1 RSEL1 CAL  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

XP1M2 pm2   WDB2 VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u
XP2M2 RSEL2 CAL  pm2  VDD sg13_lv_pmos w=1.2u  l=0.13u
XN1M2 RSEL2 WDB2 VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XN2M2 RSEL2 CAL  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

XP1M3 pm3   WDB3 VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u
XP2M3 RSEL3 CAL  pm3  VDD sg13_lv_pmos w=1.2u  l=0.13u
XN1M3 RSEL3 WDB3 VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XN2M3 RSEL3 CAL  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u

* ----------------------------------------------------------------------------
* Strobed word selects
* ----------------------------------------------------------------------------
* The word and strobe are combined ahead of the clock edge, so only a NAND2
* with CLK at the top of its stack and one inverter lie in the clock path.
* WCOL: high phase of a write. cs = NOR2(WDB, WELB) = word AND WEL
XP1C0 pc0   WDB0 VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u   $ static, off the clock path; the first write's word select before the edge at ss
XP2C0 cs0   WELB pc0  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XN1C0 cs0   WDB0 VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XN2C0 cs0   WELB VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XP5C0 cg0  CLK  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u   $ cg drives 8 um of WCOL driver
XP6C0 cg0  cs0  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN5C0 cg0  CLK  c0c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6C0 c0c  cs0  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7C0 WCOL0 cg0  VDD  VDD  sg13_lv_pmos w=6u    l=0.13u   $ 32 column gates and wire, up 7 ns after CLK at ss
XN7C0 WCOL0 cg0  VSS  VSS  sg13_lv_nmos w=2u    l=0.3u    $ 0.3 um: down 5 ns after the falling edge at ss, before the latches reopen

XP1C1 pc1   WDB1 VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XP2C1 cs1   WELB pc1  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XN1C1 cs1   WDB1 VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XN2C1 cs1   WELB VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XP5C1 cg1  CLK  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP6C1 cg1  cs1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN5C1 cg1  CLK  c1c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6C1 c1c  cs1  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7C1 WCOL1 cg1  VDD  VDD  sg13_lv_pmos w=6u    l=0.13u
XN7C1 WCOL1 cg1  VSS  VSS  sg13_lv_nmos w=2u    l=0.3u

XP1C2 pc2   WDB2 VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XP2C2 cs2   WELB pc2  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XN1C2 cs2   WDB2 VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XN2C2 cs2   WELB VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XP5C2 cg2  CLK  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP6C2 cg2  cs2  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN5C2 cg2  CLK  c2c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6C2 c2c  cs2  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7C2 WCOL2 cg2  VDD  VDD  sg13_lv_pmos w=6u    l=0.13u
XN7C2 WCOL2 cg2  VSS  VSS  sg13_lv_nmos w=2u    l=0.3u

XP1C3 pc3   WDB3 VDD  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XP2C3 cs3   WELB pc3  VDD  sg13_lv_pmos w=2.4u  l=0.13u
XN1C3 cs3   WDB3 VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XN2C3 cs3   WELB VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u
XP5C3 cg3  CLK  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XP6C3 cg3  cs3  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XN5C3 cg3  CLK  c3c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6C3 c3c  cs3  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7C3 WCOL3 cg3  VDD  VDD  sg13_lv_pmos w=6u    l=0.13u
XN7C3 WCOL3 cg3  VSS  VSS  sg13_lv_nmos w=2u    l=0.3u

* WSE: high phase of a read. WSE is also the word's PCH_B, so only its four
* RBLs float. es = NOR2(WDB, RELB) = word AND REL
XP1E0 pe0   WDB0 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   $ static, off the clock path
XP2E0 es0   RELB pe0  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1E0 es0   WDB0 VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN2E0 es0   RELB VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP5E0 eg0  CLK  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XP6E0 eg0  es0  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XN5E0 eg0  CLK  e0c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6E0 e0c  es0  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7E0 WSE0 eg0  VDD  VDD  sg13_lv_pmos w=20u   l=0.13u   $ 16 RWLM gates, 4 precharge gates, wire
XN7E0 WSE0 eg0  VSS  VSS  sg13_lv_nmos w=6u    l=0.13u

XP1E1 pe1   WDB1 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XP2E1 es1   RELB pe1  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1E1 es1   WDB1 VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN2E1 es1   RELB VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP5E1 eg1  CLK  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XP6E1 eg1  es1  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XN5E1 eg1  CLK  e1c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6E1 e1c  es1  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7E1 WSE1 eg1  VDD  VDD  sg13_lv_pmos w=20u   l=0.13u
XN7E1 WSE1 eg1  VSS  VSS  sg13_lv_nmos w=6u    l=0.13u

XP1E2 pe2   WDB2 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XP2E2 es2   RELB pe2  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1E2 es2   WDB2 VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN2E2 es2   RELB VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP5E2 eg2  CLK  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XP6E2 eg2  es2  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XN5E2 eg2  CLK  e2c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6E2 e2c  es2  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7E2 WSE2 eg2  VDD  VDD  sg13_lv_pmos w=20u   l=0.13u
XN7E2 WSE2 eg2  VSS  VSS  sg13_lv_nmos w=6u    l=0.13u

XP1E3 pe3   WDB3 VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XP2E3 es3   RELB pe3  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XN1E3 es3   WDB3 VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XN2E3 es3   RELB VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XP5E3 eg3  CLK  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XP6E3 eg3  es3  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XN5E3 eg3  CLK  e3c  VSS  sg13_lv_nmos w=3u    l=0.13u
XN6E3 e3c  es3  VSS  VSS  sg13_lv_nmos w=3u    l=0.13u
XP7E3 WSE3 eg3  VDD  VDD  sg13_lv_pmos w=20u   l=0.13u
XN7E3 WSE3 eg3  VSS  VSS  sg13_lv_nmos w=6u    l=0.13u
.ends
