SIRTEN floating write node disturb
* ----------------------------------------------------------------------------
* writenode.sp    charge sharing from floating write nodes
* ----------------------------------------------------------------------------

.param vdd = 0.75

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* xc stores 1 and xm stores 0. Their write nodes hold the opposite levels
* left by a write to word 0 in another row. Each instance draws its own
* mismatch, so both states are judged in one run.
xc    wbl   wblb   rbl wwl wcol rwl rwlm vdd 0 sirten_bitcell
xm    wbl_m wblb_m rbl wwl wcol rwl rwlm vdd 0 sirten_bitcell

* ----------------------------------------------------------------------------
* Line drivers
* ----------------------------------------------------------------------------
vsup   vdd     0  {vdd}

* The write driver can hold any level while another word is written, so each
* bitline sits at the level of its floating node. Leakage through the off
* column gate then holds that node at the level that disturbs most.
vwbl   wbl_s   0  dc 0
vwblb  wblb_s  0  dc {vdd}
vwblm  wblm_s  0  dc {vdd}
vwblbm wblbm_s 0  dc 0

* The WWL ramps copy the row driver's edges at ff, 0.75 V, which are the
* fastest: 0.43 ns rise and 0.73 ns fall from 10 to 90 % (scratch run of
* sirten_rowdrv loaded by 16 cells and the 42 fF of WWL0 in the array
* extraction). Both coupling and charge sharing grow with a faster edge.
vwwl   wwl_s   0  dc 0  pwl(0 0 5n 0 5.5n {vdd} 55n {vdd} 55.9n 0)
vwcol  wcol_s  0  dc 0
vrwl   rwl_s   0  dc 0
vrwlm  rwlm_s  0  dc {vdd}
vrbl   rbl_s   0  dc {vdd}

rwbl   wbl_s   wbl     2k
rwblb  wblb_s  wblb    2k
rwblm  wblm_s  wbl_m   2k
rwblbm wblbm_s wblb_m  2k
rwwl   wwl_s   wwl     2k
rwcol  wcol_s  wcol    2k
rrwl   rwl_s   rwl     2k
rrwlm  rwlm_s  rwlm    2k
rrbl   rbl_s   rbl     2k

* ----------------------------------------------------------------------------
* Stored states and write nodes
* ----------------------------------------------------------------------------
.ic v(xc.q)={vdd} v(xc.qb)=0      v(xc.wq)=0      v(xc.wqb)={vdd}
.ic v(xm.q)=0     v(xm.qb)={vdd}  v(xm.wq)={vdd}  v(xm.wqb)=0

.control
set num_threads=1
save v(vdd) v(xc.q) v(xc.qb) v(xm.q) v(xm.qb)
tran 10p 100n 0 10p

* largest excursion of either storage node
let high_fall_c = vecmax(v(vdd) - v(xc.q))
let low_rise_c  = vecmax(v(xc.qb))
let high_fall_m = vecmax(v(vdd) - v(xm.qb))
let low_rise_m  = vecmax(v(xm.q))
let worst_c     = (high_fall_c + low_rise_c + abs(high_fall_c - low_rise_c)) / 2
let worst_m     = (high_fall_m + low_rise_m + abs(high_fall_m - low_rise_m)) / 2
let disturb_mv  = 500 * (worst_c + worst_m + abs(worst_c - worst_m))

* states at the end of the cycle
let last       = length(time) - 1
let half       = v(vdd)[last] / 2
let kept_c     = (v(xc.q)[last] gt half) * (v(xc.qb)[last] lt half)
let kept_m     = (v(xm.qb)[last] gt half) * (v(xm.q)[last] lt half)
let state_kept = kept_c * kept_m

print disturb_mv state_kept
quit
.endc

.end
