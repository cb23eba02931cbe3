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
RRBL   rbls   rbld   2k

* The bitline is sampled like SREF and floats at SAE, as it does on a cell's
* current, so the latch kickback stays common mode.
XMRBN  rbld   pch    rbl0 0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRBP  rbld   pchb   rbl0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPCHB  pchb   pch    vdd  0   sg13g2_inv_1
XCRBL  rbl0   0      cap_cmim w=4.1u l=4.1u

* precharge phase, then a 12 ns SAE pulse
VPCH   pchs   0      pwl(0 {vdd} 20n {vdd} 22n 0)
VSAE   saes   0      pwl(0 0 24n 0 26n {vdd} 38n {vdd} 40n 0)
RPCH   pchs   pch    2k
RSAE   saes   sae    2k

* static controls
VRSEL  rsels  0      {vdd}
VCAL   cals   0      0
VTRIM0 trim0s 0      0
VTRIM1 trim1s 0      0
VTRIM2 trim2s 0      0
VTRIM3 trim3s 0      0
RRSEL  rsels  rsel0  2k
RCAL   cals   cal    2k
RTRIM0 trim0s trim0  2k
RTRIM1 trim1s trim1  2k
RTRIM2 trim2s trim2  2k
RTRIM3 trim3s trim3  2k

* unselected bitlines held at VDD
RRBL1  vdd    rbl1   2k
RRBL2  vdd    rbl2   2k
RRBL3  vdd    rbl3   2k

* ----------------------------------------------------------------------------
* Mux, latch and load
* ----------------------------------------------------------------------------

XMUX   rbl0 rbl1 rbl2 rbl3 rsel0 0 0 0 pch cal vref sain sref vdd 0 sirten_readmux
XDUT   sain sref sae trim0 trim1 trim2 trim3 cal q vdd 0 sirten_latch
XCQ    q      0      cap_cmim w=3.65u l=3.65u
XLOAD  qload  q      vdd 0 sg13g2_inv_1

.ic v(xdut.qi)=0 v(xdut.qbi)={vdd}

* The trim capacitor nodes float while their switches are off, and the
* operating point fails without a shunt to every node.
.options rshunt=1e12

.control
set num_threads=1
save v(q)
let vsup = @vdd[dc]

* ----------------------------------------------------------------------------
* Trip point search at each code
* ----------------------------------------------------------------------------

* Each code gets a bisection over +-128 mV in ten decisions, so the trip point
* is known to 0.25 mV. Q = 1 means SAIN is below the trip point.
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

  let low = -0.128
  let high = 0.128
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    tran 0.1n 60n 0 0.5n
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
echo "span_mv = $&span_mv"
quit
.endc

.end
