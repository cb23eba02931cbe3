SIRTEN model bench, read bitline capacitance with its sense load
* ----------------------------------------------------------------------------
* model_bitline.sp    RBL15 of the extracted array with mux and latch
* ----------------------------------------------------------------------------
* RBL15 carries its 16 cells, all storing 1 as in the read path, its
* precharge device, the mux of bit 3 with word 3 selected and the latch
* input behind it. The precharge is released as WSE does in a read, which
* kicks the bitline up. Then a sink of the median read current (sink, set
* by model/bench.py) discharges it, and the capacitance follows from the
* time of the first 200 mV, where a read swings.

* ----------------------------------------------------------------------------
* Array, every line idle
* ----------------------------------------------------------------------------
xa vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 sirten_array

* ----------------------------------------------------------------------------
* Precharge, mux and latch of bit 3
* ----------------------------------------------------------------------------
xpch  rbl15 wse vdd 0 sirten_precharge
xmux  vdd vdd vdd rbl15 0 0 0 vdd 0 0 vref sain sref vdd 0 sirten_readmux
xsa   sain sref 0 0 0 0 vdd 0 q vdd 0 sirten_latch

vsup  vdd   0  {vdd}
vref  vref  0  {vdd-0.05}
vwse  wse   0  dc 0  pwl(0 0 1n 0 4n {vdd})
ich   rbl15 0  dc 0  pwl(0 0 8n 0 8.1n {sink})

.ic v(rbl15)={vdd} v(sain)={vdd}
.ic v(xa.xr0c15_q)={vdd}  v(xa.xr1c15_q)={vdd}  v(xa.xr2c15_q)={vdd}  v(xa.xr3c15_q)={vdd}
.ic v(xa.xr4c15_q)={vdd}  v(xa.xr5c15_q)={vdd}  v(xa.xr6c15_q)={vdd}  v(xa.xr7c15_q)={vdd}
.ic v(xa.xr8c15_q)={vdd}  v(xa.xr9c15_q)={vdd}  v(xa.xr10c15_q)={vdd} v(xa.xr11c15_q)={vdd}
.ic v(xa.xr12c15_q)={vdd} v(xa.xr13c15_q)={vdd} v(xa.xr14c15_q)={vdd} v(xa.xr15c15_q)={vdd}

.tran 50p {stop}

.control
set num_threads=1
save v(rbl15) v(vdd)
run
meas tran released find v(rbl15) at=7.9n
let kick = released - v(vdd)[0]
let drop = released - v(rbl15)
meas tran t_start when drop=0.05 rise=1
meas tran t_end   when drop=0.25 rise=1
print kick t_start t_end
quit
.endc

.end
