SIRTEN model bench, raw and calibrated offset of four latches
* ----------------------------------------------------------------------------
* model_latch.sp    offsets of four latches behind one controller
* ----------------------------------------------------------------------------
* Deck body for model/latch.py, which puts the corner's header, the cells
* and the d_cosim controller above it. The sequence is that of trim.sp, run
* on the four latches of the core at once: raw trip points with the
* controller in reset, the controller's own search, then the trip points at
* the final codes. Each latch has its own bitline and bisection, and all
* four bisect in the same cycles.

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VVREF  vrefs  0      {vdd-0.05}
RVREF  vrefs  vref   2k
CVREF  vref   0      10f

* ----------------------------------------------------------------------------
* Bitlines
* ----------------------------------------------------------------------------
* Each bitline sits at VREF plus its own searched difference and floats at
* SAE behind a copy of the SREF switch, as in trim.sp. At ss, 0.55 V SAIN
* lies within 0.2 mV of the set difference at SAE. At ff, 0.75 V it lies 5
* to 7 mV above it: as PCH falls the switch lifts the bitline about 10 mV
* and SREF only about 5 mV, while VREF dips 12 mV under the eight switches
* of the four muxes (trim.sp with one mux, 1 to 2 mV). The trip points at
* ff are low by that much.
VDIFF0 bls0   vrefs  dc 0
RBL0   bls0   bld0   2k
XMBN0  bld0   pch    bl0  0   sg13_lv_nmos w=2u l=0.13u ng=2
XMBP0  bld0   pchb0  bl0  vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPCHB0 pchb0  pch    vdd  0   sg13g2_inv_1
XCBL0  bl0    0      cap_cmim w=4.1u l=4.1u

VDIFF1 bls1   vrefs  dc 0
RBL1   bls1   bld1   2k
XMBN1  bld1   pch    bl1  0   sg13_lv_nmos w=2u l=0.13u ng=2
XMBP1  bld1   pchb1  bl1  vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPCHB1 pchb1  pch    vdd  0   sg13g2_inv_1
XCBL1  bl1    0      cap_cmim w=4.1u l=4.1u

VDIFF2 bls2   vrefs  dc 0
RBL2   bls2   bld2   2k
XMBN2  bld2   pch    bl2  0   sg13_lv_nmos w=2u l=0.13u ng=2
XMBP2  bld2   pchb2  bl2  vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPCHB2 pchb2  pch    vdd  0   sg13g2_inv_1
XCBL2  bl2    0      cap_cmim w=4.1u l=4.1u

VDIFF3 bls3   vrefs  dc 0
RBL3   bls3   bld3   2k
XMBN3  bld3   pch    bl3  0   sg13_lv_nmos w=2u l=0.13u ng=2
XMBP3  bld3   pchb3  bl3  vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPCHB3 pchb3  pch    vdd  0   sg13g2_inv_1
XCBL3  bl3    0      cap_cmim w=4.1u l=4.1u

* unselected bitlines held at VDD
RBL01  vdd    bl01   2k
RBL02  vdd    bl02   2k
RBL03  vdd    bl03   2k
RBL11  vdd    bl11   2k
RBL12  vdd    bl12   2k
RBL13  vdd    bl13   2k
RBL21  vdd    bl21   2k
RBL22  vdd    bl22   2k
RBL23  vdd    bl23   2k
RBL31  vdd    bl31   2k
RBL32  vdd    bl32   2k
RBL33  vdd    bl33   2k

* ----------------------------------------------------------------------------
* Clock, reset and read pins
* ----------------------------------------------------------------------------
VCLK   clks   0      pulse(0 {vdd} 50n 2n 2n 48n 100n)
RCLK   clks   clk    2k
VHIGH  high   0      {vdd}
RRE    high   re     2k
RWE    0      we     2k
RA0    0      a0     2k
RA1    0      a1     2k
RA2    0      a2     2k
RA3    0      a3     2k
RWS0   0      ws0    2k
RWS1   0      ws1    2k
RD0    0      d0     2k
RD1    0      d1     2k
RD2    0      d2     2k
RD3    0      d3     2k

* Reads of the raw phase need DONE while the controller is still in reset,
* so DONEI is the OR of a bench source and the controller's CAL_DONE.
VRAW   raws   0      pwl(0 {vdd} 960n {vdd} 962n 0)
RRAW   raws   raw    2k
XDONE  donei  raw    cal_done vdd 0 sg13g2_or2_1

* reset released at 8 V/us after the raw phase
VRST   rsts   0      pwl(0 0 960n 0 {960n+vdd/8e6} {vdd})
RRST   rsts   rst_n  2k

* ----------------------------------------------------------------------------
* Controller, muxes and latches
* ----------------------------------------------------------------------------
XCAL   clk rst_n q0 q1 q2 q3
+      trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+      trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+      cali cal_done vdd 0 sirten_cal
XCTRL  clk a0 a1 a2 a3 ws0 ws1 d0 d1 d2 d3 we re cali donei
+      al0 al1 al2 al3 wsl0 wsl1 dl0 dl1 dl2 dl3 wel rel cal done_pin pch wen sae
+      vdd 0 sirten_ctrl

* word 0 selected whenever CAL is low, as the predecoder does
XRSEL  rsel0  cal    vdd 0 sg13g2_inv_1

XMUX0  bl0 bl01 bl02 bl03 rsel0 0 0 0 pch cal vref sain0 sref0 vdd 0 sirten_readmux
XMUX1  bl1 bl11 bl12 bl13 rsel0 0 0 0 pch cal vref sain1 sref1 vdd 0 sirten_readmux
XMUX2  bl2 bl21 bl22 bl23 rsel0 0 0 0 pch cal vref sain2 sref2 vdd 0 sirten_readmux
XMUX3  bl3 bl31 bl32 bl33 rsel0 0 0 0 pch cal vref sain3 sref3 vdd 0 sirten_readmux

XSA0   sain0 sref0 sae trim0  trim1  trim2  trim3  cal q0 vdd 0 sirten_latch
XSA1   sain1 sref1 sae trim4  trim5  trim6  trim7  cal q1 vdd 0 sirten_latch
XSA2   sain2 sref2 sae trim8  trim9  trim10 trim11 cal q2 vdd 0 sirten_latch
XSA3   sain3 sref3 sae trim12 trim13 trim14 trim15 cal q3 vdd 0 sirten_latch

* ----------------------------------------------------------------------------
* Wire and output loads
* ----------------------------------------------------------------------------
* wire estimates of the core
CWSAE  sae    0      12f
CWPCH  pch    0      15f
CWCAL  cal    0      12f
CWRSEL rsel0  0      6f

CQ0    q0     0      20f
CQ1    q1     0      20f
CQ2    q2     0      20f
CQ3    q3     0      20f
XLOAD0 qload0 q0     vdd 0 sg13g2_inv_1
XLOAD1 qload1 q1     vdd 0 sg13g2_inv_1
XLOAD2 qload2 q2     vdd 0 sg13g2_inv_1
XLOAD3 qload3 q3     vdd 0 sg13g2_inv_1
CPIN   done_pin 0    20f

.ic v(xsa0.qi)=0 v(xsa0.qbi)={vdd} v(xsa1.qi)=0 v(xsa1.qbi)={vdd}
.ic v(xsa2.qi)=0 v(xsa2.qbi)={vdd} v(xsa3.qi)=0 v(xsa3.qbi)={vdd}

.tran 0.5n 5100n 0 2n

.control
set num_threads=1
* XSPICE devices cut the truncation tolerance to 1; 7 halves the run time
* of trim.sp and leaves its residual unchanged at ss.
set xtrtol=7
save v(q0) v(q1) v(q2) v(q3) v(cal_done)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
save v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15)
let vsup = @vdd[dc]
let half = vsup/2
let limit = 0.064
compose weights values 1 2 4 8

* Q of the read at edge 50 + 100k ns is taken at 140 + 100k ns, and the
* next differences are set then. Q = 1 means SAIN lies below the trip point.

* ----------------------------------------------------------------------------
* Raw offsets, controller held in reset
* ----------------------------------------------------------------------------
* Nine halvings of +-64 mV in cycles 0 to 8
let low = unitvec(4) * (-limit)
let high = unitvec(4) * limit
let middle = unitvec(4) * 0
let cycle = 0
let stop_time = 140e-9
stop when time > $&stop_time
run
while cycle < 9
  let latch = 0
  while latch < 4
    let qend = v(q$&latch)[length(v(q$&latch)) - 1]
    if qend gt half
      let low[latch] = middle[latch]
    else
      let high[latch] = middle[latch]
    end
    let middle[latch] = (low[latch] + high[latch])/2
    let level = middle[latch]
    if cycle = 8
      let level = 0
    end
    alter vdiff$&latch dc = $&level
    let latch = latch + 1
  end
  delete all
  let cycle = cycle + 1
  let stop_time = stop_time + 100e-9
  stop when time > $&stop_time
  resume
end
let raw = 500*(low + high)

* ----------------------------------------------------------------------------
* Calibration
* ----------------------------------------------------------------------------
* Wait for CAL_DONE, at most 30 cycles. The read of the next edge still sees
* the settling bitlines, so the search starts one cycle later.
let done_cycle = 0
while cycle < 40
  if done_cycle = 0
    if v(cal_done)[length(v(cal_done)) - 1] gt half
      let done_cycle = cycle
    end
  end
  if done_cycle > 0
    if cycle = done_cycle + 1
      break
    end
  end
  delete all
  let cycle = cycle + 1
  let stop_time = stop_time + 100e-9
  stop when time > $&stop_time
  resume
end

let code = unitvec(4) * 0
let latch = 0
while latch < 4
  let bit = 0
  while bit < 4
    let line = 4*latch + bit
    if v(trim$&line)[length(v(trim$&line)) - 1] gt half
      let code[latch] = code[latch] + weights[bit]
    end
    let bit = bit + 1
  end
  let latch = latch + 1
end

* ----------------------------------------------------------------------------
* Residual offsets after the controller's search
* ----------------------------------------------------------------------------
let low = unitvec(4) * (-limit)
let high = unitvec(4) * limit
let middle = unitvec(4) * 0
let step = 0
while step < 9
  delete all
  let cycle = cycle + 1
  let stop_time = stop_time + 100e-9
  stop when time > $&stop_time
  resume
  let latch = 0
  while latch < 4
    let qend = v(q$&latch)[length(v(q$&latch)) - 1]
    if qend gt half
      let low[latch] = middle[latch]
    else
      let high[latch] = middle[latch]
    end
    let middle[latch] = (low[latch] + high[latch])/2
    let level = middle[latch]
    alter vdiff$&latch dc = $&level
    let latch = latch + 1
  end
  let step = step + 1
end
let residual = 500*(low + high)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let search_limit_mv = 1000*limit
let raw_mv_0 = raw[0]
let raw_mv_1 = raw[1]
let raw_mv_2 = raw[2]
let raw_mv_3 = raw[3]
let residual_mv_0 = residual[0]
let residual_mv_1 = residual[1]
let residual_mv_2 = residual[2]
let residual_mv_3 = residual[3]
let code_0 = code[0]
let code_1 = code[1]
let code_2 = code[2]
let code_3 = code[3]
let calibration_cycles = done_cycle - 9
print search_limit_mv calibration_cycles
print raw_mv_0 raw_mv_1 raw_mv_2 raw_mv_3
print residual_mv_0 residual_mv_1 residual_mv_2 residual_mv_3
print code_0 code_1 code_2 code_3
rusage traniter
quit
.endc
.end
