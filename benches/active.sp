SIRTEN active bench, supply current during continuous reads
* ----------------------------------------------------------------------------
* active.sp    core supply current at 10 MHz reads
* ----------------------------------------------------------------------------
* Reads in every cycle from cycle 1 across rows and word columns. The
* average runs over cycles 2 to 8.

.param vdd=0.6
.include ../cells/sirten_core.spice
.include core_harness.spice
.include ../build/stim/checkerboard.spice

* ----------------------------------------------------------------------------
* Clock and pins through 2 kOhm
* ----------------------------------------------------------------------------
* reads: row/word 0/1 5/1 10/3 15/1 3/0 6/2 9/0 12/2 in cycles 1 to 8, so the
* checkerboard gives 1111 and 0000 in turn
Vpin_clk src_clk 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Rpin_clk src_clk clk 2k
Vpin_a0  src_a0  0 PWL(0 0 200n 0 202n {vdd} 300n {vdd} 302n 0 400n 0 402n {vdd} 600n {vdd} 602n 0
+ 700n 0 702n {vdd} 800n {vdd} 802n 0)
Rpin_a0  src_a0  a0  2k
Vpin_a1  src_a1  0 PWL(0 0 300n 0 302n {vdd} 700n {vdd} 702n 0)
Rpin_a1  src_a1  a1  2k
Vpin_a2  src_a2  0 PWL(0 0 200n 0 202n {vdd} 300n {vdd} 302n 0 400n 0 402n {vdd} 500n {vdd} 502n 0
+ 600n 0 602n {vdd} 700n {vdd} 702n 0 800n 0 802n {vdd})
Rpin_a2  src_a2  a2  2k
Vpin_a3  src_a3  0 PWL(0 0 300n 0 302n {vdd} 500n {vdd} 502n 0 700n 0 702n {vdd})
Rpin_a3  src_a3  a3  2k
Vpin_ws0 src_ws0 0 PWL(0 0 100n 0 102n {vdd} 500n {vdd} 502n 0)
Rpin_ws0 src_ws0 ws0 2k
Vpin_ws1 src_ws1 0 PWL(0 0 300n 0 302n {vdd} 400n {vdd} 402n 0 600n 0 602n {vdd} 700n {vdd} 702n 0
+ 800n 0 802n {vdd})
Rpin_ws1 src_ws1 ws1 2k
Rpin_d0  0       d0  2k
Rpin_d1  0       d1  2k
Rpin_d2  0       d2  2k
Rpin_d3  0       d3  2k
Rpin_we  0       we  2k
Vpin_re  src_re  0 PWL(0 0 100n 0 102n {vdd})
Rpin_re  src_re  re  2k

.tran 1n 950n 0 2n

.control
set num_threads=1
save i(vdd) q0 q1 q2 q3 vdd
run
let half = v(vdd)[0]/2

* every read must change Q, or the current is not that of reads
meas tran toggles_q0 when v(q0)=$&half cross=7 from=150n to=950n
meas tran supply_current avg i(vdd) from=150n to=850n
let seventh_toggle = toggles_q0
let supply_current_ua = -1e6*supply_current
print supply_current_ua
quit
.endc
.end
