SIRTEN standby bench, array leakage with the clock stopped
* ----------------------------------------------------------------------------
* standby.sp    array and core standby current
* ----------------------------------------------------------------------------
* The array holds a checkerboard, set by initial conditions. The current is
* averaged late in a transient, never taken from an operating point.

.param vdd=0.75
.include ../cells/sirten_core.spice
.include core_harness.spice
.include ../build/stim/checkerboard.spice

* ----------------------------------------------------------------------------
* Clock stopped low, strobes low
* ----------------------------------------------------------------------------
Rpin_clk 0 clk 2k
Rpin_a0  0 a0  2k
Rpin_a1  0 a1  2k
Rpin_a2  0 a2  2k
Rpin_a3  0 a3  2k
Rpin_ws0 0 ws0 2k
Rpin_ws1 0 ws1 2k
Rpin_d0  0 d0  2k
Rpin_d1  0 d1  2k
Rpin_d2  0 d2  2k
Rpin_d3  0 d3  2k
Rpin_we  0 we  2k
Rpin_re  0 re  2k

.tran 10n 2u 0 20n

.control
set num_threads=1
save i(vssa) i(vdd)
run
meas tran array_current avg i(vssa) from=1.5u to=2u
meas tran supply_current avg i(vdd) from=1.5u to=2u
let array_leakage_na = 1e9*array_current
let core_standby_na = -1e9*supply_current
print array_leakage_na core_standby_na
quit
.endc
.end
