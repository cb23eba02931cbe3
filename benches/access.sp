SIRTEN access bench, RWLM fall to valid Q on the far row and column
* ----------------------------------------------------------------------------
* access.sp    read access of the core at the slow corner
* ----------------------------------------------------------------------------
* Row 15 holds ones but for word 2, which holds zeros. Cycle 1 reads word 2
* so every Q starts low, cycle 2 reads word 3 (Q rises) and cycle 3 reads
* word 2 again (Q falls). Column 15 is the far column.

.param vdd=0.55
.include ../cells/sirten_core.spice
.include core_harness.spice
.include ../build/stim/access.spice

* ----------------------------------------------------------------------------
* Clock and pins through 2 kOhm
* ----------------------------------------------------------------------------
Vpin_clk src_clk 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Rpin_clk src_clk clk 2k
Vpin_a   src_a   0 {vdd}
Rpin_a0  src_a   a0  2k
Rpin_a1  src_a   a1  2k
Rpin_a2  src_a   a2  2k
Rpin_a3  src_a   a3  2k
Vpin_ws0 src_ws0 0 PWL(0 0 200n 0 202n {vdd} 300n {vdd} 302n 0)
Rpin_ws0 src_ws0 ws0 2k
Rpin_ws1 src_a   ws1 2k
Rpin_d0  0       d0  2k
Rpin_d1  0       d1  2k
Rpin_d2  0       d2  2k
Rpin_d3  0       d3  2k
Rpin_we  0       we  2k
Vpin_re  src_re  0 PWL(0 0 100n 0 102n {vdd})
Rpin_re  src_re  re  2k

.tran 1n 450n 0 1n

.control
set num_threads=1
save q0 q1 q2 q3 xdut.rwlm62 xdut.rwlm63 xdut.sae xdut.rbl3 xdut.rbl7 xdut.rbl11 xdut.rbl15 vref xdut.sain0 xdut.sain1 xdut.sain2 xdut.sain3 xdut.sref0 xdut.sref1 xdut.sref2 xdut.sref3 vdd
run
let half = v(vdd)[0]/2
let late = 0.9*v(vdd)[0]

* read of ones, Q rises
meas tran fall_ones when v(xdut.rwlm63)=$&half fall=1 from=250n to=300n
meas tran rise_q0 when v(q0)=$&half rise=1 from=250n to=350n
meas tran rise_q1 when v(q1)=$&half rise=1 from=250n to=350n
meas tran rise_q2 when v(q2)=$&half rise=1 from=250n to=350n
meas tran rise_q3 when v(q3)=$&half rise=1 from=250n to=350n

* read of zeros, Q falls
meas tran fall_zeros when v(xdut.rwlm62)=$&half fall=1 from=350n to=400n
meas tran fall_q0 when v(q0)=$&half fall=1 from=350n to=450n
meas tran fall_q1 when v(q1)=$&half fall=1 from=350n to=450n
meas tran fall_q2 when v(q2)=$&half fall=1 from=350n to=450n
meas tran fall_q3 when v(q3)=$&half fall=1 from=350n to=450n

let delays = vector(8)*0
let delays[0] = rise_q0 - fall_ones
let delays[1] = rise_q1 - fall_ones
let delays[2] = rise_q2 - fall_ones
let delays[3] = rise_q3 - fall_ones
let delays[4] = fall_q0 - fall_zeros
let delays[5] = fall_q1 - fall_zeros
let delays[6] = fall_q2 - fall_zeros
let delays[7] = fall_q3 - fall_zeros
let read_access_ns = 1e9*vecmax(delays)

* VREF against the discharging bitlines as SAE rises on the read of ones,
* worst bit
meas tran sae_ones when v(xdut.sae)=$&half rise=1 from=250n to=350n
meas tran ones_vref find v(vref) at=$&sae_ones
meas tran ones_rbl3 find v(xdut.rbl3) at=$&sae_ones
meas tran ones_rbl7 find v(xdut.rbl7) at=$&sae_ones
meas tran ones_rbl11 find v(xdut.rbl11) at=$&sae_ones
meas tran ones_rbl15 find v(xdut.rbl15) at=$&sae_ones
let signals = vector(4)*0
let signals[0] = ones_vref - ones_rbl3
let signals[1] = ones_vref - ones_rbl7
let signals[2] = ones_vref - ones_rbl11
let signals[3] = ones_vref - ones_rbl15
let ones_differential_mv = 1e3*vecmin(signals)

* bitline side just after SAE on the read of zeros, worst bit
meas tran sae_zeros when v(xdut.sae)=$&late rise=1 from=350n to=450n
meas tran sain_at0 find v(xdut.sain0) at=$&sae_zeros
meas tran sain_at1 find v(xdut.sain1) at=$&sae_zeros
meas tran sain_at2 find v(xdut.sain2) at=$&sae_zeros
meas tran sain_at3 find v(xdut.sain3) at=$&sae_zeros
meas tran sref_at0 find v(xdut.sref0) at=$&sae_zeros
meas tran sref_at1 find v(xdut.sref1) at=$&sae_zeros
meas tran sref_at2 find v(xdut.sref2) at=$&sae_zeros
meas tran sref_at3 find v(xdut.sref3) at=$&sae_zeros
let margins = vector(4)*0
let margins[0] = sain_at0 - sref_at0
let margins[1] = sain_at1 - sref_at1
let margins[2] = sain_at2 - sref_at2
let margins[3] = sain_at3 - sref_at3
let hold_differential_mv = 1e3*vecmin(margins)
print read_access_ns hold_differential_mv ones_differential_mv

* waveforms of bit 0 for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata access_waves.txt v(xdut.rwlm63) v(xdut.rwlm62) v(xdut.sain0) v(xdut.sref0) v(xdut.sae) v(q0)
quit
.endc
.end
