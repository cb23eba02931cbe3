SIRTEN trim bench, latch offset before and after the controller's search
* ----------------------------------------------------------------------------
* trim.sp    raw and calibrated offset of one latch
* ----------------------------------------------------------------------------
* The raw offset is the trip point while the controller is held in reset
* (code 1000, CAL low). The residual is the trip point after the controller's
* own search. Both come from one transient, so from one mismatch draw and one
* start of the d_cosim controller. The transient stops after every read, the
* bitline difference is altered, and the run resumes, so each bisection step
* costs one clock cycle.

.param vdd=0.55
.include ../cells/sirten_cal.spice
.include ../build/extracted/sirten_rbl.spice

* ----------------------------------------------------------------------------
* Supply, reference and bitline
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VVREF  vrefs  0      {vdd-0.05}
RVREF  vrefs  vref   2k
* VREF wire of the core. Without it the node held only switch junctions, and
* a latch left near balance at fs, 0.75 V stopped the transient there.
CVREF  vref   0      10f

* The bitline sits at VREF plus the searched difference and floats at SAE.
* Its switch copies the SREF switch, so a new difference set 10 ns before
* the rising edge settles in time.
VDIFF  rbls   vrefs  dc 0
RRBL   rbls   rbld   2k
XMRBN  rbld   pch    rbl0 0   sg13_lv_nmos w=2u l=0.13u ng=2
XMRBP  rbld   pchb   rbl0 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPCHB  pchb   pch    vdd  0   sg13g2_inv_1

* Read bitlines RBL0 to RBL3 as extracted, cut from the array by
* scripts/cut_bitline.py in make all, each with its precharge device. The
* half-selected RBL1 to RBL3 are held at VDD, and RBL0's precharge stays off
* because the switch above sets it.
XRBL   rbl0   rbl1   rbl2   rbl3   vdd 0 sirten_rbl
RPCHON 0      pchon  2k
RPCHOF vdd    pchoff 2k
XPCH0  rbl0   pchoff vdd    0      sirten_precharge
XPCH1  rbl1   pchon  vdd    0      sirten_precharge
XPCH2  rbl2   pchon  vdd    0      sirten_precharge
XPCH3  rbl3   pchon  vdd    0      sirten_precharge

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
RDEC1  0      dec1   2k
RDEC2  0      dec2   2k
RDEC3  0      dec3   2k

* Reads of the raw phase need DONE while the controller is still in reset,
* so DONEI is the OR of a bench source and the controller's CAL_DONE.
VRAW   raws   0      pwl(0 {vdd} 960n {vdd} 962n 0)
RRAW   raws   raw    2k
XDONE  donei  raw    cal_done vdd 0 sg13g2_or2_1

* reset released at 8 V/us after the raw phase
VRST   rsts   0      pwl(0 0 960n 0 {960n+vdd/8e6} {vdd})
RRST   rsts   rst_n  2k

* ----------------------------------------------------------------------------
* Controller, mux and latch
* ----------------------------------------------------------------------------
XCAL   clk rst_n q dec1 dec2 dec3
+      trim0 trim1 trim2 trim3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      cali cal_done vdd 0 sirten_cal
XCTRL  clk a0 a1 a2 a3 ws0 ws1 d0 d1 d2 d3 we re cali donei
+      al0 al1 al2 al3 wsl0 wsl1 dl0 dl1 dl2 dl3 wel rel cal done_pin pch wen sae
+      vdd 0 sirten_ctrl

* word 0 selected whenever CAL is low, as the predecoder does
XRSEL  rsel0  cal    vdd 0 sg13g2_inv_1
XMUX   rbl0 rbl1 rbl2 rbl3 rsel0 0 0 0 pch cal vref sain sref vdd 0 sirten_readmux
XDUT   sain sref sae trim0 trim1 trim2 trim3 cal q vdd 0 sirten_latch

* SAE also drives three more latches and 12 fF of wire in the core
XCSAE  sae    0      cap_cmim w=5.5u l=5.5u
CQ     q      0      20f
XLOAD  qload  q      vdd 0 sg13g2_inv_1
CPIN   done_pin 0    20f

.ic v(xdut.qi)=0 v(xdut.qbi)={vdd}

.tran 0.5n 5100n 0 2n

.control
set num_threads=1
* XSPICE devices cut the truncation tolerance to 1; the default of 7 halves
* the run time and leaves the residual unchanged at ss.
set xtrtol=7
save v(q) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3)
let vsup = @vdd[dc]
let half = vsup/2
compose weights values 1 2 4 8

* Q of the read at edge 50 + 100k ns is taken at 140 + 100k ns from the SR
* latch, and the next difference is set then. Near balance the latch takes
* over 20 ns at ss to decide, so Q is taken late in the cycle. Q = 1 means
* SAIN lies below the trip point.

* Both searches end on a 0.25 mV interval. The raw range of +-64 mV holds
* the raw offsets at ff, where one sample lay beyond -32 mV, and the
* residual range of +-32 mV holds half of the largest trim step at ff
* (59.3 mV at 0.75 V, design notes, Section 4.24). A search whose reads all fall one way prints the
* edge of its range, which fails the row, rather than a value inside it.

* ----------------------------------------------------------------------------
* Raw offset, controller held in reset
* ----------------------------------------------------------------------------
* Nine halvings of +-64 mV in cycles 0 to 8
let span = 0.064
let low = -span
let high = span
let middle = 0
alter vdiff dc = 0
let cycle = 0
let stop_time = 140e-9
stop when time > $&stop_time
run
while cycle < 9
  let qend = v(q)[length(v(q)) - 1]
  if qend gt half
    let low = middle
  else
    let high = middle
  end
  let middle = (low + high)/2
  if cycle = 8
    let middle = 0
  end
  alter vdiff dc = $&middle
  delete all
  let cycle = cycle + 1
  let stop_time = stop_time + 100e-9
  stop when time > $&stop_time
  resume
end
let raw_offset_mv = 500*(low + high)
if high ge span
  let raw_offset_mv = 1000*span
end
if low le -span
  let raw_offset_mv = -1000*span
end

* ----------------------------------------------------------------------------
* Calibration
* ----------------------------------------------------------------------------
* Wait for CAL_DONE, at most 30 cycles. The read of the next edge still sees
* the settling bitline, so the search starts one cycle later.
let done_cycle = 0
while cycle < 40
  if done_cycle = 0
    if v(cal_done)[length(v(q)) - 1] gt half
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
let code = 0
let bit = 0
while bit < 4
  if v(trim$&bit)[length(v(q)) - 1] gt half
    let code = code + weights[bit]
  end
  let bit = bit + 1
end

* ----------------------------------------------------------------------------
* Residual offset after the controller's search
* ----------------------------------------------------------------------------
* Eight halvings of +-32 mV
let span = 0.032
let low = -span
let high = span
let middle = 0
let step = 0
while step < 8
  delete all
  let cycle = cycle + 1
  let stop_time = stop_time + 100e-9
  stop when time > $&stop_time
  resume
  let qend = v(q)[length(v(q)) - 1]
  if qend gt half
    let low = middle
  else
    let high = middle
  end
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  let step = step + 1
end
let signed_residual = 500*(low + high)
if high ge span
  let signed_residual = 1000*span
end
if low le -span
  let signed_residual = -1000*span
end
let residual_offset_mv = abs(signed_residual)
let calibration_cycles = done_cycle - 9
print raw_offset_mv residual_offset_mv signed_residual code calibration_cycles
quit
.endc
.end
