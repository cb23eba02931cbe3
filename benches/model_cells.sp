SIRTEN model bench, read current and leakage of many cells
* ----------------------------------------------------------------------------
* model_cells.sp    cell current spreads for the read-margin model
* ----------------------------------------------------------------------------
* model/bench.py appends one block of instances for each figure, every
* instance its own mismatch draw. Read cells store 1 with RWL high, leak
* cells store 0 with RWL high (the held bitline of a read), hold cells
* idle with their own supply.

* ----------------------------------------------------------------------------
* Line sources
* ----------------------------------------------------------------------------
vsup    vdd     0  {vdd}
vhigh   high    0  {vdd}
vlow    low     0  0
vbl     rblsrc  0  {vdd}
vgnd    gndsrc  0  0
