SIRTEN function bench, calibrate then write and read back eight words
* ----------------------------------------------------------------------------
* function.sp    function bench, whole macro
* ----------------------------------------------------------------------------
* Pins, initial cell states and read measures come from benches/sequence.py
* (make stim). The read check runs as this bench's post script.

.param vdd=0.55
.include ../cells/sirten.spice

* Every read here swings the latch input by far more than its offset, so the
* default reltol is used, which halves the iterations. Small-signal benches
* keep the configuration's 1e-4.
.options reltol=1e-3
.include ../build/stim/function.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd      0 {vdd}
Vss      vss      0 0
Vssa     vssa     0 0
Vload    vload    0 {vdd}
Vref     src_vref 0 {vdd-0.05}
Rref     src_vref vref 2k

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xdut clk rst_n a0 a1 a2 a3 ws0 ws1 d0 d1 d2 d3 we re vref
+ q0 q1 q2 q3 cal_done vdd vss vssa sirten

* ----------------------------------------------------------------------------
* Output loads, 20 fF and an inverter
* ----------------------------------------------------------------------------
Cq0   q0       0 20f
Cq1   q1       0 20f
Cq2   q2       0 20f
Cq3   q3       0 20f
Cdone cal_done 0 20f
Xlq0  lq0 q0       vload 0 sg13g2_inv_1
Xlq1  lq1 q1       vload 0 sg13g2_inv_1
Xlq2  lq2 q2       vload 0 sg13g2_inv_1
Xlq3  lq3 q3       vload 0 sg13g2_inv_1
Xldn  ldn cal_done vload 0 sg13g2_inv_1

.tran 1n {sequence_end} 0 2n

* trim codes and latch inputs, for runs that read wrongly
.save v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6) v(xdut.trim7) v(xdut.trim8) v(xdut.trim9) v(xdut.trim10) v(xdut.trim11) v(xdut.trim12) v(xdut.trim13) v(xdut.trim14) v(xdut.trim15)
.save v(xdut.calr) v(xdut.xcore.sae) v(xdut.xcore.sain0) v(xdut.xcore.sref0) v(xdut.xcore.sain1) v(xdut.xcore.sref1) v(xdut.xcore.sain2) v(xdut.xcore.sref2) v(xdut.xcore.sain3) v(xdut.xcore.sref3)

.control
set num_threads=1
run
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(cal_done) v(clk) v(rst_n)
wrdata trims.txt v(xdut.calr) v(xdut.xcore.sae) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6) v(xdut.trim7) v(xdut.trim8) v(xdut.trim9) v(xdut.trim10) v(xdut.trim11) v(xdut.trim12) v(xdut.trim13) v(xdut.trim14) v(xdut.trim15)
wrdata sense.txt v(xdut.xcore.sain0) v(xdut.xcore.sref0) v(xdut.xcore.sain1) v(xdut.xcore.sref1) v(xdut.xcore.sain2) v(xdut.xcore.sref2) v(xdut.xcore.sain3) v(xdut.xcore.sref3)
quit
.endc
.end
