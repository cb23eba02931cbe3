* ----------------------------------------------------------------------------
* sirten_core.spice    analog top of the SIRTEN macro
* ----------------------------------------------------------------------------
* Bit b of word w sits in column 4b + w. The trim code of latch b is
* TRIM(4b+3) down to TRIM(4b). The array has its own ground VSSA so its
* leakage can be measured apart from the periphery.

.include sirten_array.spice

.subckt sirten_core CLK A0 A1 A2 A3 WS0 WS1 D0 D1 D2 D3 WE RE VREF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ CALI DONEI Q0 Q1 Q2 Q3 CAL_DONE VDD VSS VSSA

* ----------------------------------------------------------------------------
* Control and predecode
* ----------------------------------------------------------------------------
Xctrl CLK A0 A1 A2 A3 WS0 WS1 D0 D1 D2 D3 WE RE CALI DONEI
+ AL0 AL1 AL2 AL3 WSL0 WSL1 DL0 DL1 DL2 DL3 WEL REL CAL CAL_DONE CLKB WEN SAE
+ VDD VSS sirten_ctrl

Xpredec AL0 AL1 AL2 AL3 WSL0 WSL1 WEL REL CAL CLK
+ P0WB0 P0WB1 P0WB2 P0WB3 P0RB0 P0RB1 P0RB2 P0RB3 P1SB0 P1SB1 P1SB2 P1SB3
+ WCOL0 WCOL1 WCOL2 WCOL3 WSE0 WSE1 WSE2 WSE3 RSEL0 RSEL1 RSEL2 RSEL3
+ VDD VSS sirten_predec

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------
Xrow0  P0WB0 P0RB0 P1SB0 WSE0 WSE1 WSE2 WSE3 WWL0 RWL0 RWLM0 RWLM1 RWLM2 RWLM3 VDD VSS sirten_rowdrv
Xrow1  P0WB1 P0RB1 P1SB0 WSE0 WSE1 WSE2 WSE3 WWL1 RWL1 RWLM4 RWLM5 RWLM6 RWLM7 VDD VSS sirten_rowdrv
Xrow2  P0WB2 P0RB2 P1SB0 WSE0 WSE1 WSE2 WSE3 WWL2 RWL2 RWLM8 RWLM9 RWLM10 RWLM11 VDD VSS sirten_rowdrv
Xrow3  P0WB3 P0RB3 P1SB0 WSE0 WSE1 WSE2 WSE3 WWL3 RWL3 RWLM12 RWLM13 RWLM14 RWLM15 VDD VSS sirten_rowdrv
Xrow4  P0WB0 P0RB0 P1SB1 WSE0 WSE1 WSE2 WSE3 WWL4 RWL4 RWLM16 RWLM17 RWLM18 RWLM19 VDD VSS sirten_rowdrv
Xrow5  P0WB1 P0RB1 P1SB1 WSE0 WSE1 WSE2 WSE3 WWL5 RWL5 RWLM20 RWLM21 RWLM22 RWLM23 VDD VSS sirten_rowdrv
Xrow6  P0WB2 P0RB2 P1SB1 WSE0 WSE1 WSE2 WSE3 WWL6 RWL6 RWLM24 RWLM25 RWLM26 RWLM27 VDD VSS sirten_rowdrv
Xrow7  P0WB3 P0RB3 P1SB1 WSE0 WSE1 WSE2 WSE3 WWL7 RWL7 RWLM28 RWLM29 RWLM30 RWLM31 VDD VSS sirten_rowdrv
Xrow8  P0WB0 P0RB0 P1SB2 WSE0 WSE1 WSE2 WSE3 WWL8 RWL8 RWLM32 RWLM33 RWLM34 RWLM35 VDD VSS sirten_rowdrv
Xrow9  P0WB1 P0RB1 P1SB2 WSE0 WSE1 WSE2 WSE3 WWL9 RWL9 RWLM36 RWLM37 RWLM38 RWLM39 VDD VSS sirten_rowdrv
Xrow10 P0WB2 P0RB2 P1SB2 WSE0 WSE1 WSE2 WSE3 WWL10 RWL10 RWLM40 RWLM41 RWLM42 RWLM43 VDD VSS sirten_rowdrv
Xrow11 P0WB3 P0RB3 P1SB2 WSE0 WSE1 WSE2 WSE3 WWL11 RWL11 RWLM44 RWLM45 RWLM46 RWLM47 VDD VSS sirten_rowdrv
Xrow12 P0WB0 P0RB0 P1SB3 WSE0 WSE1 WSE2 WSE3 WWL12 RWL12 RWLM48 RWLM49 RWLM50 RWLM51 VDD VSS sirten_rowdrv
Xrow13 P0WB1 P0RB1 P1SB3 WSE0 WSE1 WSE2 WSE3 WWL13 RWL13 RWLM52 RWLM53 RWLM54 RWLM55 VDD VSS sirten_rowdrv
Xrow14 P0WB2 P0RB2 P1SB3 WSE0 WSE1 WSE2 WSE3 WWL14 RWL14 RWLM56 RWLM57 RWLM58 RWLM59 VDD VSS sirten_rowdrv
Xrow15 P0WB3 P0RB3 P1SB3 WSE0 WSE1 WSE2 WSE3 WWL15 RWL15 RWLM60 RWLM61 RWLM62 RWLM63 VDD VSS sirten_rowdrv

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
* The four columns of a bit share their write bitlines at the driver. The
* supplies come first, because ngspice reads a port past about the hundredth
* that matches a parameter (vdd) as that parameter.
Xarray VDD VSSA
+ WBLD0 WBLD0 WBLD0 WBLD0 WBLD1 WBLD1 WBLD1 WBLD1
+ WBLD2 WBLD2 WBLD2 WBLD2 WBLD3 WBLD3 WBLD3 WBLD3
+ WBLBD0 WBLBD0 WBLBD0 WBLBD0 WBLBD1 WBLBD1 WBLBD1 WBLBD1
+ WBLBD2 WBLBD2 WBLBD2 WBLBD2 WBLBD3 WBLBD3 WBLBD3 WBLBD3
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLM0 RWLM1 RWLM2 RWLM3 RWLM4 RWLM5 RWLM6 RWLM7 RWLM8 RWLM9 RWLM10 RWLM11
+ RWLM12 RWLM13 RWLM14 RWLM15 RWLM16 RWLM17 RWLM18 RWLM19 RWLM20 RWLM21 RWLM22 RWLM23
+ RWLM24 RWLM25 RWLM26 RWLM27 RWLM28 RWLM29 RWLM30 RWLM31 RWLM32 RWLM33 RWLM34 RWLM35
+ RWLM36 RWLM37 RWLM38 RWLM39 RWLM40 RWLM41 RWLM42 RWLM43 RWLM44 RWLM45 RWLM46 RWLM47
+ RWLM48 RWLM49 RWLM50 RWLM51 RWLM52 RWLM53 RWLM54 RWLM55 RWLM56 RWLM57 RWLM58 RWLM59
+ RWLM60 RWLM61 RWLM62 RWLM63
+ WCOL0 WCOL1 WCOL2 WCOL3 sirten_array

* ----------------------------------------------------------------------------
* Read bitline precharge, PCH_B is the word enable WSE
* ----------------------------------------------------------------------------
Xpch0  RBL0  WSE0 VDD VSS sirten_precharge
Xpch1  RBL1  WSE1 VDD VSS sirten_precharge
Xpch2  RBL2  WSE2 VDD VSS sirten_precharge
Xpch3  RBL3  WSE3 VDD VSS sirten_precharge
Xpch4  RBL4  WSE0 VDD VSS sirten_precharge
Xpch5  RBL5  WSE1 VDD VSS sirten_precharge
Xpch6  RBL6  WSE2 VDD VSS sirten_precharge
Xpch7  RBL7  WSE3 VDD VSS sirten_precharge
Xpch8  RBL8  WSE0 VDD VSS sirten_precharge
Xpch9  RBL9  WSE1 VDD VSS sirten_precharge
Xpch10 RBL10 WSE2 VDD VSS sirten_precharge
Xpch11 RBL11 WSE3 VDD VSS sirten_precharge
Xpch12 RBL12 WSE0 VDD VSS sirten_precharge
Xpch13 RBL13 WSE1 VDD VSS sirten_precharge
Xpch14 RBL14 WSE2 VDD VSS sirten_precharge
Xpch15 RBL15 WSE3 VDD VSS sirten_precharge

* ----------------------------------------------------------------------------
* Write drivers
* ----------------------------------------------------------------------------
Xwd0  DL0 WEN WBLD0 WBLBD0 VDD VSS sirten_writedrv
Xwd1  DL1 WEN WBLD1 WBLBD1 VDD VSS sirten_writedrv
Xwd2  DL2 WEN WBLD2 WBLBD2 VDD VSS sirten_writedrv
Xwd3  DL3 WEN WBLD3 WBLBD3 VDD VSS sirten_writedrv

* ----------------------------------------------------------------------------
* Read muxes and latches
* ----------------------------------------------------------------------------
* PCH is CLKB, so VREF is sampled and SAIN precharged in the low phase
Xmux0 RBL0  RBL1  RBL2  RBL3  RSEL0 RSEL1 RSEL2 RSEL3 CLKB CAL VREF SAIN0 SREF0 VDD VSS sirten_readmux
Xmux1 RBL4  RBL5  RBL6  RBL7  RSEL0 RSEL1 RSEL2 RSEL3 CLKB CAL VREF SAIN1 SREF1 VDD VSS sirten_readmux
Xmux2 RBL8  RBL9  RBL10 RBL11 RSEL0 RSEL1 RSEL2 RSEL3 CLKB CAL VREF SAIN2 SREF2 VDD VSS sirten_readmux
Xmux3 RBL12 RBL13 RBL14 RBL15 RSEL0 RSEL1 RSEL2 RSEL3 CLKB CAL VREF SAIN3 SREF3 VDD VSS sirten_readmux

Xsa0  SAIN0 SREF0 SAE TRIM0  TRIM1  TRIM2  TRIM3  CAL Q0 VDD VSS sirten_latch
Xsa1  SAIN1 SREF1 SAE TRIM4  TRIM5  TRIM6  TRIM7  CAL Q1 VDD VSS sirten_latch
Xsa2  SAIN2 SREF2 SAE TRIM8  TRIM9  TRIM10 TRIM11 CAL Q2 VDD VSS sirten_latch
Xsa3  SAIN3 SREF3 SAE TRIM12 TRIM13 TRIM14 TRIM15 CAL Q3 VDD VSS sirten_latch

* ----------------------------------------------------------------------------
* Estimated wire loads of the periphery
* ----------------------------------------------------------------------------
* 0.2 fF/um of Metal2 over an array about 60 um square
Cw_clkb  CLKB  VSS 15f
Cw_sae   SAE   VSS 12f
Cw_wen   WEN   VSS 10f
Cw_cal   CAL   VSS 12f
Cw_wse0  WSE0  VSS 14f
Cw_wse1  WSE1  VSS 14f
Cw_wse2  WSE2  VSS 14f
Cw_wse3  WSE3  VSS 14f
Cw_wcol0 WCOL0 VSS 4f
Cw_wcol1 WCOL1 VSS 4f
Cw_wcol2 WCOL2 VSS 4f
Cw_wcol3 WCOL3 VSS 4f
Cw_wbl0  WBLD0 VSS 6f
Cw_wbl1  WBLD1 VSS 6f
Cw_wbl2  WBLD2 VSS 6f
Cw_wbl3  WBLD3 VSS 6f
Cw_wblb0 WBLBD0 VSS 6f
Cw_wblb1 WBLBD1 VSS 6f
Cw_wblb2 WBLBD2 VSS 6f
Cw_wblb3 WBLBD3 VSS 6f
Cw_p0w0  P0WB0 VSS 6f
Cw_p0w1  P0WB1 VSS 6f
Cw_p0w2  P0WB2 VSS 6f
Cw_p0w3  P0WB3 VSS 6f
Cw_p0r0  P0RB0 VSS 6f
Cw_p0r1  P0RB1 VSS 6f
Cw_p0r2  P0RB2 VSS 6f
Cw_p0r3  P0RB3 VSS 6f
Cw_p1s0  P1SB0 VSS 6f
Cw_p1s1  P1SB1 VSS 6f
Cw_p1s2  P1SB2 VSS 6f
Cw_p1s3  P1SB3 VSS 6f
Cw_rsel0 RSEL0 VSS 6f
Cw_rsel1 RSEL1 VSS 6f
Cw_rsel2 RSEL2 VSS 6f
Cw_rsel3 RSEL3 VSS 6f

* Input pins, about 50 um from the macro edge to the input latches and muxes
Cw_clk   CLK   VSS 10f
Cw_a0    A0    VSS 10f
Cw_a1    A1    VSS 10f
Cw_a2    A2    VSS 10f
Cw_a3    A3    VSS 10f
Cw_ws0   WS0   VSS 10f
Cw_ws1   WS1   VSS 10f
Cw_d0    D0    VSS 10f
Cw_d1    D1    VSS 10f
Cw_d2    D2    VSS 10f
Cw_d3    D3    VSS 10f
Cw_we    WE    VSS 10f
Cw_re    RE    VSS 10f
Cw_vref  VREF  VSS 10f
.ends
