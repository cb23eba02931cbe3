SIRTEN model bench, read current over the sense window
* ----------------------------------------------------------------------------
* model_window.sp    read current of many words in a transient read
* ----------------------------------------------------------------------------
* model/bench.py appends the words, each a row driver slice with the four
* cells of its selected word, every device its own mismatch draw, and the
* window's end (stop). The row is selected, so RWL is high, and WSE rises
* as in a read. Each word's NAND pulls its RWLM down under its four cells,
* RBL is held at VDD, and each cell's current is averaged over the window.

vsup    vdd     0  {vdd}
vhigh   high    0  {vdd}
vlow    low     0  0
vbl     rblsrc  0  {vdd}
vwse    wse     0  pwl(0 0 2n 0 5n {vdd})

.tran 50p {stop}
