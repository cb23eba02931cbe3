# SIRTEN

SIRTEN is a 256-bit near-threshold SRAM macro on IHP SG13G2 (sg13_lv MOS only) for an always-on image-sensor chip. It holds region-of-interest flags between frames and reads and writes at 0.55 to 0.75 V, 0 to 85 C, with a 10 MHz clock. The array is 16 rows of 16 ten-transistor cells, with four interleaved 4-bit words per row. Each cell's read port takes its source from its word's own virtual ground, RWL_MUX (RWLM), which is pulled low only for the selected word, so half-selected words in a row neither discharge their read bitlines nor draw current. Four StrongARM latches compare the read bitlines with VREF, and each trims its own offset at power-up with a 4-bit capacitive trim that a SystemVerilog controller sets by successive approximation.

## 1. Block diagram

```
 A[3:0] WS[1:0] D[3:0] WE RE   CLK                RST_N
        |                       |                    |
 +------v-----------------------v------+     +-------v--------+
 | sirten_ctrl  input latches, clock   |<----| sirten_cal     |
 | gating, replica-timed SAE           |     | SystemVerilog, |
 +---+--------------+-------------+----+     | d_cosim        |
     |              |             |          +--+---------^---+
 +---v----------+ +-v----------+  |  TRIM[15:0] |  CAL    | DEC = Q[3:0]
 | sirten_predec| | sirten_    |  |             |         |
 | WCOL, WSE,   | | writedrv x4|  |             |         |
 | RSEL         | +-+----------+  |             |         |
 +---+----------+   | WBL/WBLB    |             |         |
 +---v----------+ +-v-------------v---------+   |         |
 | sirten_rowdrv|-> sirten_array 16 x 16    |   |         |
 | x16 WWL RWL  | | sirten_bitcell          |   |         |
 | RWLM[4]      | +-+-----------------------+   |         |
 +--------------+   | RBL[15:0]                 |         |
                  +-v-----------------------+   |         |
                  | sirten_precharge x16    |   |         |
                  | sirten_readmux x4, VREF |   |         |
                  +-+-----------------------+   |         |
                    | SAIN SREF                 |         |
                  +-v-----------------------+   |         |
                  | sirten_latch x4         |<--+         |
                  | StrongARM, trim, SR     |-------------+
                  +-+-----------------------+
                    v Q[3:0]                       CAL_DONE
```

## 2. Results

The table gives every row of the specification, and the project's own rows, with the run that made each figure. Every figure comes from the schematic, with the cell extracted from its layout (capacitance only) and tiled in the schematic array, whose estimated wire loads were removed once the array was drawn; the drawn array itself is simulated only in its own configuration. No figure comes from a model yet. A figure that misses its limit stays in `signoff/pending` with its reason.

Figures marked CI come from `signoff run` in a clean-clone run of `.ci/run` on commit 51fa23d, whose spec group took 2,408 s. That group ended in ERROR only because the trim span run at fs, 0.75 V was void, which was not yet in `signoff/pending` (it is now), and the run's faults group and drawn-block configurations had not finished when this table was written. The commits after it change documentation, comments, the line offset of the layout fault patch and pending reasons only. Figures marked outside CI come from `signoff sim` runs of single benches made while the blocks were built, named in the row.

| Row | Limit | Figure | Met | Run (bench, corner, supply, samples) |
|---|---|---|---|---|
| function_tt | 0 bit errors | 0 of 32 bits, calibration in 11 cycles, 759.1 Newton iterations per cycle | yes | CI: function, tt, 0.55 V |
| pattern | 0 bit errors | no figure; every run stopped at 3 minutes | no | CI: pattern, every corner, 0.55 and 0.75 V |
| cal_cycles | at most 64 | no figure in CI; 11 cycles in the function run | no | CI: pattern (stopped); function, tt |
| pattern_0v50 (stretch) | 0 bit errors | no figure | no | CI: pattern, every corner, 0.5 V (stopped) |
| read_access | at most 50 ns | 37.33 ns | yes | CI: access, ss, 0.55 V, 0 C, extracted cell in the schematic array |
| half_select | at most 10 mV | 3.82 mV worst (ff, 0.75 V), 0.10 to 3.82 mV over ten points | yes | CI: halfselect, every corner, 0.55 and 0.75 V |
| offset_calibrated | at most 5 mV | 14.125 mV, 16 of 40 samples above 5 mV | no | CI: trim, ss, 0.55 V, 40 samples |
| offset_raw (stretch) | reported | sigma 5.13 mV (values sit on bisection steps, design notes, Section 4.13) | no | CI: trim, ss, 0.55 V, 40 samples |
| trim_span | at least 40 mV | 46.75 mV worst (ss, 0.55 V) at nine points; fs, 0.75 V void ('timestep too small') | no | CI: trimspan, every corner, 0.55 and 0.75 V |
| hold_margin | at least 70 mV | 171.1 mV (fs), worst corner | yes | CI: cell, every corner, 0.55 V, 200 samples, mean minus 3 sigma, extracted cell |
| write_margin | at least 40 mV | 74.7 mV (sf), worst corner | yes | CI: cell, every corner, 0.55 V, 200 samples, mean minus 3 sigma, extracted cell |
| standby_leakage | at most 400 nA | 222.5 nA | yes | CI: standby, ff, 0.75 V, 85 C |
| active_current | at most 50 uA | 7.76 uA | yes | CI: active, tt, 0.6 V, 27 C |
| model_agreement | at most 15% | not built | no | model |
| fail_probability (stretch) | below 1e-6 | not built | no | model |
| area (stretch) | reported | 10,157 um2 (cell 42.6 um2) | no limit | CI: sirten_array and sirten_bitcell configurations, drawn layout |
| logic_bench | 0 failures | 0 of 18 calibrations | yes | CI: logic (Icarus) |
| logic_reset | 0 unknown outputs | 0 | yes | CI: logic (Icarus) |
| flow_slack | at least 0 ns | not built | no | flow |
| flow_violations | 0 | not built | no | flow |
| trim_wiring (own) | 0 | 0 pairs out of order, codes 7, 3, 6, 5 | yes | CI: offsets, tt, 0.55 V |
| offset_calibrated_fast (own) | at most 5 mV | 19.875 mV; every search ended at code 1000 | no | CI: trim, ff and fs, 3 samples each |
| read_current (own, drawn cell) | at least 0.5 uA | 1.12 uA at ss | yes | CI: sirten_bitcell configuration, extracted cell |
| rbl_capacitance (own, drawn array) | at most 30 fF | 32.9 fF at ss | no | sirten_array configuration, extracted array, run outside CI on this commit's merge |

The latch now decides at ss and calibration no longer uses a decision from a cycle whose trim code changed (design notes, Sections 4.7 to 4.13 and 5.19), but the calibrated offset still misses at ss, where inputs within about 1.5 mV get no decision before SAE ends, and at ff and fs the search never leaves its middle code, for a reason not yet traced. A pattern run still costs about 700 Newton iterations per cycle, so CI stops it. The drawn cell and array pass DRC and LVS in their own configurations, and every bench simulates the extracted cell, but the core and macro benches keep the schematic array without wire loads (`signoff/pending`, extracted-read-path).

## 3. Use

The project needs the sign-off command `signoff`, installed on the design machines, together with ngspice 45, Verilator, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off.

The main job, the function bench of the whole macro at the typical corner, runs on a fresh machine with:

```
make function
```

The tests (pytest, then `signoff run` on each configuration in `signoff/`) run with:

```
bash .ci/run
```

`make test` runs the pytest part alone, and `make signoff` the sign-off alone.

## 4. Files

The sources are laid out as in the following table.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `sirten_array.spice` is generated by `scripts/gen_array.py` |
| `rtl/` | the calibration controller and its d_cosim wrapper |
| `benches/` | ngspice decks, the macro pin sequences (`sequence.py`) and the read check (`readcheck.py`) |
| `signoff/` | the models configuration with the locked limits, one analog configuration for each drawn block, and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | the KLayout scripts of the cell, the array and their plots |
| `scripts/` | the array netlist generator and the crossings runner (`make crossings`, outside CI) |
| `doc/` | the design review table, the design notes and the layout plots |
