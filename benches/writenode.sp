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
xc    wbl   wblb   rbl wwl wcol rwl_c rwlm_c vdd 0 sirten_bitcell
xm    wbl_m wblb_m rbl wwl wcol rwl_c rwlm_c vdd 0 sirten_bitcell

* ----------------------------------------------------------------------------
* Row driver and the rest of the row
* ----------------------------------------------------------------------------
* The row's own driver makes the WWL edges. Every other cell of the row puts
* one pass gate on a low storage node and one on a high one, whatever it
* holds, so the other 14 cells are two NMOS of 14 fingers. The wire is the
* 42 fF of WWL0 in the array extraction. The predecode edge is sharper than
* the predecoder's, which only speeds WWL.
xrow  p0wb vdd 0 vdd vdd vdd vdd wwl rwl rwlm0 rwlm1 rwlm2 rwlm3 vdd 0 sirten_rowdrv
xlo   0   wwl 0   0 sg13_lv_nmos w=16.8u l=0.13u ng=14
xhi   vdd wwl vdd 0 sg13_lv_nmos w=16.8u l=0.13u ng=14
cwire wwl 0 42f

vsup   vdd     0  {vdd}
vp0wb  p0wb_s  0  dc {vdd}  pwl(0 {vdd} 5n {vdd} 5.3n 0 55n 0 55.3n {vdd})
rp0wb  p0wb_s  p0wb 2k

* ----------------------------------------------------------------------------
* Column lines
* ----------------------------------------------------------------------------
* The write driver can hold any level while another word is written, so each
* bitline sits at the level of its floating node. Leakage through the off
* column gate then holds that node at the level that disturbs most.
vwbl   wbl_s   0  dc 0
vwblb  wblb_s  0  dc {vdd}
vwblm  wblm_s  0  dc {vdd}
vwblbm wblbm_s 0  dc 0
vwcol  wcol_s  0  dc 0
vrwl   rwl_s   0  dc 0
vrwlm  rwlm_s  0  dc {vdd}
vrbl   rbl_s   0  dc {vdd}

rwbl   wbl_s   wbl     2k
rwblb  wblb_s  wblb    2k
rwblm  wblm_s  wbl_m   2k
rwblbm wblbm_s wblb_m  2k
rwcol  wcol_s  wcol    2k
rrwl   rwl_s   rwl_c   2k
rrwlm  rwlm_s  rwlm_c  2k
rrbl   rbl_s   rbl     2k

* ----------------------------------------------------------------------------
* Stored states and write nodes
* ----------------------------------------------------------------------------
.ic v(xc.q)={vdd} v(xc.qb)=0      v(xc.wq)=0      v(xc.wqb)={vdd}
.ic v(xm.q)=0     v(xm.qb)={vdd}  v(xm.wq)={vdd}  v(xm.wqb)=0

.control
set num_threads=1
save v(vdd) v(xc.q) v(xc.qb) v(xm.q) v(xm.qb)
tran 10p 100n 0 50p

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
