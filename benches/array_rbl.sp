SIRTEN drawn array read bitline capacitance
* ----------------------------------------------------------------------------
* array_rbl.sp    RBL0 capacitance of the extracted array
* ----------------------------------------------------------------------------

.param vdd = 0.55

* ----------------------------------------------------------------------------
* Array, every line idle except RBL0
* ----------------------------------------------------------------------------
* Every read word line is low, so the read stacks are off and RBL0 sees only
* its 16 drains and its wire. A 1 uA sink discharges it from VDD, and the
* capacitance follows from the time of the first 200 mV below VREF, where
* a read swings.
xa vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl0 vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 sirten_array

vsup  vdd   0  {vdd}
ich   rbl0  0     dc 0  pwl(0 0 1n 0 1.1n 1u)

.ic v(rbl0)={vdd}

.control
set num_threads=1
save v(rbl0) v(vdd)
tran 10p 16n
let drop = v(vdd) - v(rbl0)
meas tran t_start when drop=0.05 rise=1
meas tran t_end   when drop=0.25 rise=1
let rbl_cap_ff = 1e-6 * (t_end - t_start) / 0.2 * 1e15
print rbl_cap_ff
quit
.endc

.end
