SIRTEN model bench, read current over the sense window
* ----------------------------------------------------------------------------
* model_window.sp    read current of many words in a transient read
* ----------------------------------------------------------------------------
* model/bench.py appends the words, each a row driver slice with the four
* cells of its selected word, every device its own mismatch draw, the
* window's end (stop) and the bitline capacitance (bitline). The row is
* selected, so RWL is high, and WSE rises as in a read. Each word's NAND
* pulls its RWLM down under its four cells, each cell discharges its own
* bitline, and its current over the window follows from that bitline's
* fall.

vsup    vdd     0  {vdd}
vhigh   high    0  {vdd}
vlow    low     0  0
vwse    wse     0  pwl(0 0 2n 0 5n {vdd})

.tran 50p {stop}
