SIRTEN pattern bench, checkerboard and its inverse on the far row and column
* ----------------------------------------------------------------------------
* pattern.sp    pattern bench, whole macro
* ----------------------------------------------------------------------------
* Pins, initial cell states and read measures come from benches/sequence.py
* (make stim). The read check runs as this bench's post script.

.param vdd=0.55
.include ../cells/sirten.spice

* Every read here swings the latch input by far more than its offset, so the
* default reltol is used, which halves the iterations. Small-signal benches
* keep the configuration's 1e-4.
.options reltol=1e-3
.include ../build/stim/pattern.spice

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

* trim codes, latch inputs and word lines, for runs that read wrongly
.save v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6) v(xdut.trim7) v(xdut.trim8) v(xdut.trim9) v(xdut.trim10) v(xdut.trim11) v(xdut.trim12) v(xdut.trim13) v(xdut.trim14) v(xdut.trim15)
.save v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5) v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14) v(xdut.xcore.rwl15)
.save v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4) v(xdut.xcore.wwl5) v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11) v(xdut.xcore.wwl12) v(xdut.xcore.wwl13) v(xdut.xcore.wwl14) v(xdut.xcore.wwl15)
.save v(xdut.xcore.wse0) v(xdut.xcore.wcol0) v(xdut.xcore.wse1) v(xdut.xcore.wcol1) v(xdut.xcore.wse2) v(xdut.xcore.wcol2) v(xdut.xcore.wse3) v(xdut.xcore.wcol3) v(xdut.xcore.rel) v(xdut.xcore.wel)
.save v(xdut.calr) v(xdut.xcore.sae) v(xdut.xcore.sain0) v(xdut.xcore.sref0) v(xdut.xcore.sain1) v(xdut.xcore.sref1) v(xdut.xcore.sain2) v(xdut.xcore.sref2) v(xdut.xcore.sain3) v(xdut.xcore.sref3)

.control
set num_threads=1
run
rusage traniter
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(cal_done) v(clk) v(rst_n)
wrdata trims.txt v(xdut.calr) v(xdut.xcore.sae) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6) v(xdut.trim7) v(xdut.trim8) v(xdut.trim9) v(xdut.trim10) v(xdut.trim11) v(xdut.trim12) v(xdut.trim13) v(xdut.trim14) v(xdut.trim15)
wrdata sense.txt v(xdut.xcore.sain0) v(xdut.xcore.sref0) v(xdut.xcore.sain1) v(xdut.xcore.sref1) v(xdut.xcore.sain2) v(xdut.xcore.sref2) v(xdut.xcore.sain3) v(xdut.xcore.sref3)
wrdata lines.txt v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5) v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14) v(xdut.xcore.rwl15) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4) v(xdut.xcore.wwl5) v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11) v(xdut.xcore.wwl12) v(xdut.xcore.wwl13) v(xdut.xcore.wwl14) v(xdut.xcore.wwl15) v(xdut.xcore.wse0) v(xdut.xcore.wcol0) v(xdut.xcore.wse1) v(xdut.xcore.wcol1) v(xdut.xcore.wse2) v(xdut.xcore.wcol2) v(xdut.xcore.wse3) v(xdut.xcore.wcol3) v(xdut.xcore.rel) v(xdut.xcore.wel)
quit
.endc
.end
