SIRTEN model bench, word ground driver of a read
* ----------------------------------------------------------------------------
* model_ground.sp    RWLM pull-down of a selected word
* ----------------------------------------------------------------------------
* Row selected for a read, word 3 enabled. A source holds RWLM3 a few mV
* above ground (dv_ground, set by model/bench.py) and takes the current
* the NAND sinks there.

xrow vdd 0 0 0 0 0 vdd wwl rwl rwlm0 rwlm1 rwlm2 rwlm3 vdd 0 sirten_rowdrv

vsup  vdd    0  {vdd}
vrwlm rwlm3  0  {dv_ground}

.control
set num_threads=1
op
let ground_current = -i(vrwlm)
let rwl_level = v(rwl)
print ground_current rwl_level
quit
.endc

.end
