trimspan: latch trip point at trim codes 0, 7, 8 and 15
* ----------------------------------------------------------------------------
* trimspan.sp    input-referred span of the latch trim
* ----------------------------------------------------------------------------

.param vdd=0.55

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------

VDD    vdd    0      {vdd}

* VREF at VDD - 50 mV; the bitline sits at VREF plus the swept difference
VVREF  vrefs  0      {vdd-0.05}
VDIFF  rbls   vrefs  dc 0
RVREF  vrefs  vref   2k
* VREF wire of the core. Without it the node held only switch junctions, and
* a latch left near balance at fs, 0.75 V stopped the transient there.
CVREF  vref   0      10f
RRBL   rbls   rbld   2k

* The bitline is sampled like SREF and floats at SAE, as it does on a cell's
* current, so the latch kickback stays common mode.
XMRBN  rbld   pch    rbl0 0   sg13_lv_nmos w=2u l=0.13u ng=2
XMRBP  rbld   pchb   rbl0 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPCHB  pchb   pch    vdd  0   sg13g2_inv_1
XCRBL  rbl0   0      cap_cmim w=4.1u l=4.1u

* unselected bitlines held at VDD
RRBL1  vdd    rbl1   2k
RRBL2  vdd    rbl2   2k
RRBL3  vdd    rbl3   2k

* ----------------------------------------------------------------------------
* Read cycle pins
* ----------------------------------------------------------------------------

* One read: precharge while CLK is low, SAE from the controller's replica
VCLK   clks   0      pulse(0 {vdd} 50n 2n 2n 48n 100n)
RCLK   clks   clk    2k
VHIGH  high   0      {vdd}
RRE    high   re     2k
RDONE  high   donei  2k
RCALI  0      cali   2k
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
RRSEL  high   rsel0  2k

* static trim code
VTRIM0 trim0s 0      0
VTRIM1 trim1s 0      0
VTRIM2 trim2s 0      0
VTRIM3 trim3s 0      0
RTRIM0 trim0s trim0  2k
RTRIM1 trim1s trim1  2k
RTRIM2 trim2s trim2  2k
RTRIM3 trim3s trim3  2k

* ----------------------------------------------------------------------------
* Controller, mux, latch and load
* ----------------------------------------------------------------------------

XCTRL  clk a0 a1 a2 a3 ws0 ws1 d0 d1 d2 d3 we re cali donei
+      al0 al1 al2 al3 wsl0 wsl1 dl0 dl1 dl2 dl3 wel rel cal cal_done pch wen sae
+      vdd 0 sirten_ctrl
XMUX   rbl0 rbl1 rbl2 rbl3 rsel0 0 0 0 pch cal vref sain sref vdd 0 sirten_readmux
XDUT   sain sref sae trim0 trim1 trim2 trim3 cal q vdd 0 sirten_latch

* SAE also drives three more latches and 12 fF of wire in the core
XCSAE  sae    0      cap_cmim w=5.5u l=5.5u
XCQ    q      0      cap_cmim w=3.65u l=3.65u
XLOAD  qload  q      vdd 0 sg13g2_inv_1

.ic v(xdut.qi)=0 v(xdut.qbi)={vdd}

.tran 0.1n 145n 0 0.5n

.control
set num_threads=1
save v(q) v(sae)
let vsup = @vdd[dc]

* ----------------------------------------------------------------------------
* Trip point search at each code
* ----------------------------------------------------------------------------

* Each code gets a bisection over +-256 mV in eleven reads, so the trip point
* is known to 0.25 mV. Q = 1 means SAIN is below the trip point. Q is read
* from the SR latch 45 ns after the falling edge, since near balance the
* latch takes over 20 ns at ss to decide.
let codes = vector(4)
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let trips = vector(4)
let index = 0
while index < 4
  let code = codes[index]
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level0 = bit0 * vsup
  let level1 = bit1 * vsup
  let level2 = bit2 * vsup
  let level3 = bit3 * vsup
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3

  let low = -0.256
  let high = 0.256
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    run
    let qend = v(q)[length(v(q)) - 1]
    if qend > vsup / 2
      let low = middle
    else
      let high = middle
    end
    destroy $curplot
    let step = step + 1
  end
  let trips[index] = (low + high) / 2
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Span from the mid point
* ----------------------------------------------------------------------------

let mid = (trips[1] + trips[2]) / 2
let upper = trips[0] - mid
let lower = mid - trips[3]
let span_mv = 1000 * upper
if lower < upper
  let span_mv = 1000 * lower
end
let mid_trip_mv = 1000 * mid
let upper_mv = 1000 * upper
let lower_mv = 1000 * lower
echo "span_mv = $&span_mv"
echo "mid_trip_mv = $&mid_trip_mv"
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"

* trip point of each code, for the transfer plot
let trip_code0_mv = 1000 * trips[0]
let trip_code7_mv = 1000 * trips[1]
let trip_code8_mv = 1000 * trips[2]
let trip_code15_mv = 1000 * trips[3]
echo "trip_code0_mv = $&trip_code0_mv"
echo "trip_code7_mv = $&trip_code7_mv"
echo "trip_code8_mv = $&trip_code8_mv"
echo "trip_code15_mv = $&trip_code15_mv"
quit
.endc

.end
