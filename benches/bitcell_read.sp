SIRTEN drawn cell read current
* ----------------------------------------------------------------------------
* bitcell_read.sp    read current of one extracted cell storing 1
* ----------------------------------------------------------------------------

.param vdd = 0.55

* ----------------------------------------------------------------------------
* Cell and line sources
* ----------------------------------------------------------------------------
xc    wbl wblb rbl wwl wcol rwl rwlm vdd 0 sirten_bitcell

vsup  vdd   0  {vdd}
vwbl  wbl   0  {vdd}
vwblb wblb  0  {vdd}
vwwl  wwl   0  0
vwcol wcol  0  0
vrbl  rbl   0  {vdd}
vrwl  rwl   0  dc 0  pwl(0 0 2n 0 4n {vdd})
vrwlm rwlm  0  dc {vdd}  pwl(0 {vdd} 2n {vdd} 4n 0)

.ic v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
save v(xc.q) i(vrbl)
tran 20p 20n
meas tran read_current avg i(vrbl) from=10n to=20n
meas tran q_low min v(xc.q) from=0 to=20n
let read_current_ua = -read_current * 1e6
let q_low_v = q_low
print read_current_ua q_low_v
quit
.endc

.end
