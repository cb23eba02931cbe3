SIRTEN bitcell hold and write margins
* ----------------------------------------------------------------------------
* cell.sp    hold noise margin and bitline write trip
* ----------------------------------------------------------------------------

.param vdd = 0.55

* ----------------------------------------------------------------------------
* Cell and line drivers
* ----------------------------------------------------------------------------
xc    wbl wblb rbl wwl wcol rwl rwlm vdd 0 sirten_bitcell

vsup  vdd    0  {vdd}

* The write ramps are the measured quantity, so they are slow and driven
* through the usual 2 kOhm. WBL is read at the cell pin.
vwwl  wwl_s  0  dc 0      pwl(0 0 10n 0 12n {vdd})
vwcol wcol_s 0  dc 0      pwl(0 0 10n 0 12n {vdd})
vwbl  wbl_s  0  dc {vdd}  pwl(0 {vdd} 50n {vdd} 2050n 0 2100n 0 2102n {vdd})
vwblb wblb_s 0  dc {vdd}  pwl(0 {vdd} 2150n {vdd} 4150n 0)
vrwl  rwl_s  0  dc 0
vrwlm rwlm_s 0  dc {vdd}
vrbl  rbl_s  0  dc {vdd}

rwwl  wwl_s  wwl   2k
rwcol wcol_s wcol  2k
rwbl  wbl_s  wbl   2k
rwblb wblb_s wblb  2k
rrwl  rwl_s  rwl   2k
rrwlm rwlm_s rwlm  2k
rrbl  rbl_s  rbl   2k

* ----------------------------------------------------------------------------
* Butterfly forcing
* ----------------------------------------------------------------------------
* Each curve is traced along the diagonal x = q - qb = k * vdd, so both
* sweeps share one x grid and the lobes follow from q + qb directly. The
* 1 mOhm resistor forces a storage node and is opened (1e15) when unused.
eq    fq     0     xc.qb 0   1
ex    fq_x   fq    kq    0   {vdd}
rfq   fq_x   xc.q  1e-3
vkq   kq     0     dc 0

eqb   fqb    0     xc.q  0   1
exb   fqb_x  fqb   kqb   0   {-vdd}
rfqb  fqb_x  xc.qb 1e15
vkqb  kqb    0     dc 0

.ic v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
save v(xc.q) v(xc.qb) v(wbl) v(wblb)

* hold butterfly, each sweep written for the datasheet plot
set wr_singlescale
set wr_vecnames
dc vkq -1 1 0.004
wrdata hold_q_forced.txt v(xc.q) v(xc.qb)
let sum_q = v(xc.q) + v(xc.qb)
alter rfq  = 1e15
alter rfqb = 1e-3
dc vkqb -1 1 0.004
wrdata hold_qb_forced.txt v(xc.q) v(xc.qb)
let sum_qb = v(xc.q) + v(xc.qb)
let gap = dc1.sum_q - sum_qb
let lobe_one = vecmax(gap) / 2
let lobe_two = vecmax(-gap) / 2
let hnm_mv = 500 * (lobe_one + lobe_two - abs(lobe_one - lobe_two))
echo "hnm_mv = $&hnm_mv"

* write trip, both sides
* A cell that misses the first write scores 0 on that side, so the start
* state of the second side cannot lift the result.
alter rfqb = 1e15
tran 1n 4200n 0 1n
let side_one = (time gt 50n) * (time lt 2100n)
let side_two = (time gt 2150n)
let trip_one = vecmax(side_one * (v(xc.q) lt v(xc.qb)) * v(wbl))
let trip_two = vecmax(side_two * (v(xc.qb) lt v(xc.q)) * v(wblb))
let write_trip_mv = 500 * (trip_one + trip_two - abs(trip_one - trip_two))
echo "write_trip_mv = $&write_trip_mv"
quit
.endc

.end
