SIRTEN model bench, bitline differential at SAE on the extracted array
* ----------------------------------------------------------------------------
* model_read.sp    read path of the core at the bench's corner
* ----------------------------------------------------------------------------
* model/bench.py puts the core, its harness and the access stimulus ahead
* of this body. Row 15 holds ones but for word 2, which holds zeros. Cycle
* 2 reads word 3, so RBL15 discharges through a 1111 word, and cycle 3
* reads word 2, so RBL14 holds. Each differential is taken as SAE crosses
* half supply, ahead of the latch's kickback, and the sense time runs from
* the word ground's fall to within 10% of its level at SAE.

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

.tran 1n 400n 0 1n

.control
set num_threads=1
save xdut.rwlm62 xdut.rwlm63 xdut.rbl14 xdut.rbl15 xdut.sae vref vdd
run
let half = v(vdd)[0]/2

* discharging bitline, word 3
meas tran sae_one when v(xdut.sae)=$&half rise=1 from=250n to=350n
meas tran rbl_one find v(xdut.rbl15) at=$&sae_one
meas tran vref_one find v(vref) at=$&sae_one
meas tran ground_one find v(xdut.rwlm63) at=$&sae_one
let settled_one = ground_one + (v(vdd)[0] - ground_one)/10
meas tran fall_one when v(xdut.rwlm63)=$&settled_one fall=1 from=250n to=$&sae_one

* holding bitline, word 2
meas tran sae_zero when v(xdut.sae)=$&half rise=1 from=350n to=400n
meas tran rbl_zero find v(xdut.rbl14) at=$&sae_zero
meas tran vref_zero find v(vref) at=$&sae_zero
meas tran ground_zero find v(xdut.rwlm62) at=$&sae_zero
let settled_zero = ground_zero + (v(vdd)[0] - ground_zero)/10
meas tran fall_zero when v(xdut.rwlm62)=$&settled_zero fall=1 from=350n to=$&sae_zero

let sense_one_ns = 1e9*(sae_one - fall_one)
let sense_zero_ns = 1e9*(sae_zero - fall_zero)
let differential_one_mv = 1e3*(rbl_one - vref_one)
let differential_zero_mv = 1e3*(rbl_zero - vref_zero)
let ground_one_mv = 1e3*ground_one
print sense_one_ns sense_zero_ns differential_one_mv differential_zero_mv ground_one_mv
quit
.endc
