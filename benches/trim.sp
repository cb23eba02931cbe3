SIRTEN trim bench, latch offset before and after the controller's search
* ----------------------------------------------------------------------------
* trim.sp    raw and calibrated offset of one latch
* ----------------------------------------------------------------------------
* One read mux and one latch, with the calibration controller in d_cosim.
* The raw offset is the trip point with the controller held in reset (code
* 1000, CAL low). The residual is the trip point after the controller's own
* search, with CAL low again. Both come from the same instances, so from the
* same mismatch draw. CAL reaches the mux and latch straight from the
* controller here, about 7 ns after the rising edge and well before SAE.
* Every tran follows a reset, because the d_cosim controller restarts only
* then, and the sources are altered after it.

.param vdd=0.55
.include ../cells/sirten_cal.spice

* ----------------------------------------------------------------------------
* Supply, reference and bitline
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VVREF  vrefs  0      {vdd-0.05}
RVREF  vrefs  vref   2k
* the bitline sits at VREF plus the searched difference and floats at SAE
VDIFF  rbls   vrefs  dc 0
RRBL   rbls   rbld   2k
XMRBN  rbld   pch    rbl0 0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRBP  rbld   clkb   rbl0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XCRBL  rbl0   0      cap_cmim w=4.1u l=4.1u
RRBL1  vdd    rbl1   2k
RRBL2  vdd    rbl2   2k
RRBL3  vdd    rbl3   2k

* ----------------------------------------------------------------------------
* Clock, reset, sense enable and select
* ----------------------------------------------------------------------------
VCLK   clks   0      PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCLK   clks   clk    2k
XCLKB  clkb   clk    vdd 0 sg13g2_inv_1
XPCH   pch    clkb   vdd 0 sg13g2_buf_1
* SAE from the bench, 28 ns after each rising edge and 15 ns wide
VSAE   saes   0      PULSE(0 {vdd} 78n 2n 2n 13n 100n)
RSAE   saes   sae    2k
* reset released at 8 V/us from 100 ns; held low for the raw search
VRST   rsts   0      PWL(0 0 100n 0 {1e-7+vdd/8e6} {vdd})
RRST   rsts   rst_n  2k
* bitline 0 selected once calibration is over
VRSEL  rsels  0      PWL(0 0 1350n 0 1352n {vdd})
RRSEL  rsels  rsel0  2k
RRSEL1 0      rsel1  2k
RRSEL2 0      rsel2  2k
RRSEL3 0      rsel3  2k
RDEC1  0      dec1   2k
RDEC2  0      dec2   2k
RDEC3  0      dec3   2k

* ----------------------------------------------------------------------------
* Controller, mux and latch
* ----------------------------------------------------------------------------
XCAL   clk rst_n q dec1 dec2 dec3
+ trim0 trim1 trim2 trim3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cal cal_done vdd 0 sirten_cal
XMUX   rbl0 rbl1 rbl2 rbl3 rsel0 rsel1 rsel2 rsel3 pch cal vref sain sref vdd 0 sirten_readmux
XDUT   sain sref sae trim0 trim1 trim2 trim3 cal q vdd 0 sirten_latch
CQ     q      0      20f
XLOAD  qload  q      vdd 0 sg13g2_inv_1

.tran 0.5n 1650n 0 2n

.control
set num_threads=1
save v(vdd) v(q) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3)
let vsup = @vdd[dc]
let half = vsup/2
compose weights values 1 2 4 8

* ----------------------------------------------------------------------------
* Raw offset, controller held in reset
* ----------------------------------------------------------------------------
* Q = 1 means SAIN lies below the trip point. Nine halvings of +-64 mV.
let low = -0.064
let high = 0.064
let step = 0
while step < 9
  let middle = (low + high)/2
  reset
  alter @vrst[pwl] = [ 0 0 1u 0 ]
  alter @vrsel[pwl] = [ 0 $&vsup 1u $&vsup ]
  alter vdiff dc = $&middle
  tran 0.5n 350n 0 2n
  let qend = v(q)[length(v(q)) - 1]
  if qend gt half
    let low = middle
  else
    let high = middle
  end
  destroy $curplot
  let step = step + 1
end
let raw_offset_mv = 500*(low + high)

* ----------------------------------------------------------------------------
* Residual offset after the controller's search
* ----------------------------------------------------------------------------
let reset_end = 100e-9 + vsup/8e6
let low = -0.064
let high = 0.064
let code = 0
let done_time = 0
let step = 0
while step < 9
  let middle = (low + high)/2
  reset
  alter @vrst[pwl] = [ 0 0 100n 0 $&reset_end $&vsup ]
  alter @vrsel[pwl] = [ 0 0 1350n 0 1352n $&vsup ]
  alter vdiff dc = $&middle
  tran 0.5n 1650n 0 2n
  meas tran done_at$&step when v(cal_done)=$&half rise=1
  let done_time = done_at$&step
  let qend = v(q)[length(v(q)) - 1]
  if qend gt half
    let low = middle
  else
    let high = middle
  end
  if step = 8
    let bit = 0
    while bit < 4
      let level = v(trim$&bit)[length(v(q)) - 1]
      if level gt half
        let code = code + weights[bit]
      end
      let bit = bit + 1
    end
  end
  destroy $curplot
  let step = step + 1
end
let signed_residual = 500*(low + high)
let residual_offset_mv = abs(signed_residual)
print raw_offset_mv residual_offset_mv signed_residual code
quit
.endc
.end
