SIRTEN half-select bench, half-selected read bitlines during reads
* ----------------------------------------------------------------------------
* halfselect.sp    half-selected RBL excursion of the core
* ----------------------------------------------------------------------------
* Every cell holds a one, so every half-selected read stack has its data
* gate on. Eight reads visit each word column twice in different rows.

.param vdd=0.55
.include ../cells/sirten_core.spice
.include core_harness.spice
.include ../build/stim/ones.spice

* ----------------------------------------------------------------------------
* Clock and pins through 2 kOhm
* ----------------------------------------------------------------------------
* reads: row/word 0/0 9/1 3/2 15/3 6/0 12/1 1/2 10/3 in cycles 1 to 8
Vpin_clk src_clk 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Rpin_clk src_clk clk 2k
Vpin_a0  src_a0  0 PWL(0 0 200n 0 202n {vdd} 500n {vdd} 502n 0 700n 0 702n {vdd} 800n {vdd} 802n 0)
Rpin_a0  src_a0  a0  2k
Vpin_a1  src_a1  0 PWL(0 0 300n 0 302n {vdd} 600n {vdd} 602n 0 800n 0 802n {vdd})
Rpin_a1  src_a1  a1  2k
Vpin_a2  src_a2  0 PWL(0 0 400n 0 402n {vdd} 700n {vdd} 702n 0)
Rpin_a2  src_a2  a2  2k
Vpin_a3  src_a3  0 PWL(0 0 200n 0 202n {vdd} 300n {vdd} 302n 0 400n 0 402n {vdd} 500n {vdd} 502n 0
+ 600n 0 602n {vdd} 700n {vdd} 702n 0 800n 0 802n {vdd})
Rpin_a3  src_a3  a3  2k
Vpin_ws0 src_ws0 0 PWL(0 0 200n 0 202n {vdd} 300n {vdd} 302n 0 400n 0 402n {vdd} 500n {vdd} 502n 0
+ 600n 0 602n {vdd} 700n {vdd} 702n 0 800n 0 802n {vdd})
Rpin_ws0 src_ws0 ws0 2k
Vpin_ws1 src_ws1 0 PWL(0 0 300n 0 302n {vdd} 500n {vdd} 502n 0 700n 0 702n {vdd})
Rpin_ws1 src_ws1 ws1 2k
Rpin_d0  0       d0  2k
Rpin_d1  0       d1  2k
Rpin_d2  0       d2  2k
Rpin_d3  0       d3  2k
Rpin_we  0       we  2k
Vpin_re  src_re  0 PWL(0 0 100n 0 102n {vdd})
Rpin_re  src_re  re  2k

.tran 1n 950n 0 1n

.control
set num_threads=1
save vdd xdut.rbl0 xdut.rbl1 xdut.rbl2 xdut.rbl3 xdut.rbl4 xdut.rbl5 xdut.rbl6 xdut.rbl7
+ xdut.rbl8 xdut.rbl9 xdut.rbl10 xdut.rbl11 xdut.rbl12 xdut.rbl13 xdut.rbl14 xdut.rbl15
+ xdut.rwlm0 xdut.rwlm37 xdut.rwlm14 xdut.rwlm63 xdut.rwlm24 xdut.rwlm49 xdut.rwlm6 xdut.rwlm43
run
let nominal = v(vdd)[0]
let half = nominal/2
compose readrow  values 0 9 3 15 6 12 1 10
compose readword values 0 1 2 3 0 1 2 3
let worst = 0
let swing = nominal

* Each window opens at the read's own RWLM fall. A read whose RWLM never
* falls opens its window 8 ns after its clock edge and is not counted as
* seen. With no read seen at all the bench prints no figure, so a run in
* which reads were ignored cannot pass.
let seen = 0
let k = 0
while k < 8
  let row = readrow[k]
  let word = readword[k]
  let line = 4*row + word
  let start = 50e-9 + 100e-9*(k + 1)
  let stop = start + 50e-9
  let below = (v(xdut.rwlm$&line) lt half) and (time ge start) and (time le stop)
  let fell = vecmax(below)
  let open = start + 8e-9
  if fell gt 0.5
    let open = vecmin(time + (1 - below))
    let seen = seen + 1
  end
  let mask = (time ge open) and (time le open + 60e-9)
  let column = 0
  while column < 16
    let lo = vecmin(v(xdut.rbl$&column) + (1 - mask)*10)
    let hi = vecmax(v(xdut.rbl$&column)*mask)
    if (column % 4) = word
      let swing = min(swing, nominal - lo)
    else
      let worst = max(worst, max(nominal - lo, hi - nominal))
    end
    let column = column + 1
  end
  let k = k + 1
end

let rbl_excursion_mv = 1e3*worst
let selected_swing_mv = 1e3*swing
print seen selected_swing_mv
if seen gt 0
  print rbl_excursion_mv
end
quit
.endc
.end
