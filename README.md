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

The table gives every row of the specification, and the project's own rows, with the run that made each figure. Every core and macro bench (access, halfselect, standby, active, offsets, function and pattern) simulates the whole drawn array extracted by Magic (capacitance only), with the periphery, the read mux and the latches as schematics. The cell bench simulates the extracted cell. The trim bench holds one latch and one read mux as schematics with the four read bitlines of that mux cut from the extracted array (`scripts/cut_bitline.py`), and the trimspan bench holds the latch and mux with no array. The writenode bench simulates two extracted cells on the schematic row driver. signoff prints such rows as "on the schematic", because part of each netlist stays schematic. The model bench fits the read-margin model (`model/`) at each corner from block runs of the extracted cell and array and the schematic periphery, and compares it with the extracted read path; its figures come from the model, and its comparison is against the extracted array. A figure that misses its limit stays in `signoff/pending` with its reason. The datasheet is `doc/datasheet.rst`.

Figures marked CI come from a clean-clone run of `.ci/run` on commit 36c2765, with an empty HOME. It exited 0 after 4,458 s of wall time and 456.8 CPU minutes (27,299 s user and 107 s system, 8 cores, with two halfselect runs of a helper on the machine for about its first 8 minutes); its spec group took 3,438 s and its faults group 855 s. The models configuration ended in SIGNOFF OPEN, every row that failed being on the pending list, and its faults group caught all four planted faults: `cal_done_stuck` (logic_bench, 270 failures), `word_ground_narrow` (read_access, no read at ss), `crossed_trim_wires` (trim_wiring, 2 pairs out of order) and `rwlm_ignores_word` (half_select_tt_high, 41.58 mV). Both drawn-block configurations ended in SIGNOFF PASS, with the layout fault caught. The writenode figures equal those of the `signoff sim` run on a scratch copy named in the design notes (Section 1.3), since the netlists and seeds are the same. The commits after 36c2765 change the documents and the pending list, and the configuration once: commit 778ed1b copies the lock, whose 0.5 V pattern row takes its figure from a bench of its own, and adds that bench, pattern_low, the pattern deck stopped at 3 minutes as before. A clean-clone run of `.ci/run` on commit 778ed1b, with an empty HOME and no other run of this session on the machine, exited 0 after 2,807 s of wall time and 271.9 CPU minutes (16,226 s user and 87 s system); its spec group took 2,072 s and its faults group 627 s, it caught the same four faults, and its report gave the same worst figure as this table for every row with a limit, with the same four rows open. Figures marked outside CI come from `signoff sim` runs named in the design notes.

| Row | Limit | Figure | Met | Run (bench, corner, supply, samples) |
|---|---|---|---|---|
| function_tt | 0 bit errors | 0 of 32 bits, calibration in 11 cycles, 762.4 Newton iterations per cycle; outside CI also 0 of 32 bits at ss, 0.55 V (scratch copy with the row driver of commit 7b23cd9 and the latch before commit 36c2765, design notes Section 1.3) | yes | CI: function, tt, 0.55 V; outside CI: function, ss; whole macro, extracted array |
| pattern | 0 bit errors | no figure in CI (every run stopped at 3 minutes); outside CI with the deck's own settings 0 of 260 bits at tt, 0.55 V (842.6 iterations per cycle, before the low-phase fix) and at ss, 0.55 V (758.0 per cycle, 70 minutes, commit 6b238aa); and at ff, 0.75 V (849.0 per cycle, 77 minutes, commit 6b238aa); no run at sf, fs or the other supplies | no | CI: pattern, every corner, 0.55 and 0.75 V; outside CI: `signoff sim` of pattern, design notes, Sections 5.24 and 5.25 |
| cal_cycles | at most 64 | no figure in CI; 11 cycles in the whole pattern runs at tt and ss, 0.55 V, and in the function runs at tt and ss (outside CI) | no | CI: pattern (stopped); outside CI: pattern and function |
| pattern_0v50 (stretch) | 0 bit errors | no figure | no | CI: pattern_low, every corner, 0.5 V (stopped) |
| read_access | at most 50 ns | 37.39 ns | yes | CI: access, ss, 0.55 V, 0 C, extracted array |
| half_select | at most 10 mV | 4.36 mV worst (tt, 0.75 V), 0.84 to 4.36 mV over ten points | yes | CI: halfselect, every corner, 0.55 and 0.75 V; extracted array |
| offset_calibrated | at most 5 mV | 7.875 mV, 3 of 40 samples above 5 mV, median 0.25 mV | no | CI: trim, ss, 0.55 V, 40 samples, bitlines cut from the extracted array; schematic latch and mux |
| offset_raw (stretch) | reported | sigma 5.49 mV | no limit | CI: trim, ss, 0.55 V, 40 samples; schematic latch and mux, bitlines cut from the extracted array |
| trim_span | at least 40 mV | 45.125 mV worst (ss, 0.55 V), 45.125 to 238.75 mV over ten points | yes | CI: trimspan, every corner, 0.55 and 0.75 V; schematic latch and mux, no array |
| hold_margin | at least 70 mV | 170.9 mV (fs), worst corner | yes | CI: cell, every corner, 0.55 V, 200 samples, mean minus 3 sigma, extracted cell |
| write_margin | at least 40 mV | 72.5 mV (sf), worst corner | yes | CI: cell, every corner, 0.55 V, 200 samples, mean minus 3 sigma, extracted cell |
| standby_leakage | at most 400 nA | 222.55 nA | yes | CI: standby, ff, 0.75 V, 85 C; extracted array |
| active_current | at most 50 uA | 10.65 uA | yes | CI: active, tt, 0.6 V, 27 C; whole macro, extracted array |
| model_agreement | at most 15% | 8.6% worst (fs, 0.55 V); 0.8% tt, 1.6% ss, 8.3% ff, 2.3% sf | yes | CI: model, every corner, 0.55 V; model against the extracted read path |
| fail_probability (stretch) | below 1e-6 | 0 at ss, printed as 0 (6.2e-6 at ff, outside the row) | yes | CI: model, ss, 0.55 V; model |
| cell_hold_current (own, reported) | none | 2.9 pA (ss) to 385 pA (ff, 85 C) per cell | no limit | CI: model, every corner, 0.55 V; extracted cell, median of 100 |
| area (stretch) | reported | 8,924 um2 (cell box 37.6 um2, 6.01 um tall) | no limit | CI: sirten_array configuration, drawn array |
| logic_bench | 0 failures | 0 over 90 searches, with latch offsets of k LSB plus and minus 0.1 LSB in both directions and latches that answer differently on two equal comparisons | yes | CI: logic (Icarus) |
| logic_reset | 0 unknown outputs | 0 | yes | CI: logic (Icarus) |
| flow_slack | at least 0 ns | 0.1295 ns (hold at the fast library corner); setup 48.68 ns slow and 49.35 ns fast, hold 0.3748 ns slow, with 5% derates, at the stock libraries' 1.08 V and 1.32 V | yes | CI: flow, routed controller |
| flow_violations | 0 | 0 | yes | CI: flow, detailed router's DRC report and log |
| half_select_tt_high (own) | at most 10 mV | 4.36 mV | yes | CI: halfselect, tt, 0.75 V; the planted fault rwlm_ignores_word aims at this row; extracted array |
| trim_wiring (own) | 0 | 0 pairs out of order, codes 9, 6, 8, 7 | yes | CI: offsets, tt, 0.55 V; whole macro with planted offsets, extracted array |
| function_cost (own) | at most 1000 | 762.4 Newton iterations per cycle | yes | CI: function, tt, 0.55 V; whole macro, extracted array |
| offset_calibrated_fast (own) | at most 5 mV | 25.375 mV (ff, sample 1); ff 25.4, 7.1 and 5.1 mV, fs 4.1, 0.4 and 2.1 mV; the trim step at ff is larger than twice 5 mV | no | CI: trim, ff and fs, 3 samples each; schematic latch and mux, bitlines cut from the extracted array |
| read_signal_ones (own) | at least 20 mV | 190.40 mV (sf); 215.22 mV at ss | yes | CI: access, ss and sf, 0.55 V, extracted array |
| write_node_disturb (own) | at most 70 mV | 33.92 mV (ff), 27.97 mV (fs), mean plus 3 sigma; worst samples 35.02 and 29.73 mV | yes | CI: writenode, ff and fs, 0.75 V, 85 C, 200 samples, extracted cells and the schematic row driver |
| write_node_state (own) | every sample keeps its state | 400 of 400 | yes | CI: writenode, as above |
| read_current (own, drawn cell) | at least 0.5 uA | 1.118 uA at ss | yes | CI: sirten_bitcell configuration, extracted cell |
| rbl_capacitance (own, drawn array) | at most 30 fF | 27.87 fF at ss | yes | CI: sirten_array configuration, extracted array |

Each block's shortest bench was also run at seven corner crossings (slow and hot, fast at 0.55 V, slow at 0.75 V and cold, fs cold, sf hot, and the resistor and capacitor corners against the opposite MOS corner), with `scripts/crossings.py` (the runner behind `make crossings`, with 8 jobs) on commit 351bc04, whose netlists are those of 36c2765; its local changes were documents (`doc/crossings.rst`). All 28 runs met their rows. half_select at ff, 0.75 V, 85 C with the worst-case RC corner, which had missed at 14.32 mV on commit 510f2b9, gave 4.92 mV after the latch's drain reset devices were widened (design notes Section 4.25). The trim span at ss with the best-case RC corner is 41.1 mV.

The whole macro reads with 0 bit errors in the function run at tt and at ss, 0.55 V (`signoff sim` of function at each, commit 6b238aa), since the low phase was sped up so that the first write after reads reaches its cells at ss (design notes, Section 5.26). A pattern run costs about 760 to 850 Newton iterations per cycle with the deck's own settings, so CI still stops it; three cheaper solver settings stopped whole runs (Section 5.24). The calibrated offset still misses at ss (7.875 mV, 3 of 40 samples above 5 mV). Each miss is a search that ended one code from the nearest, because at ss a read within about 2.5 mV of the trip point makes no decision while SAE is high (Sections 4.22 and 4.24). Isolating the latch inputs at SAE and holding the precharge while SAE is high were tried and taken back (Sections 4.19 and 4.20). At ff the trim step is too large for a 5 mV residual; fs met it in all three samples. The floating write nodes of a write disturb a cell of the other row by 74.0 mV at ff and 81.5 mV at fs, 0.75 V (mean plus 3 sigma), past hold_margin's 70 mV, while every sample keeps its state; the mend is a change of the drawn cell and was not made (Section 1.3).

The controller is synthesised, placed and routed by the kit's stock OpenROAD flow (ORFS) at a 100 ns clock, and its routed design is then timed with one library corner loaded at a time and 5% derates. The stock standard-cell libraries are characterised at their own supplies only (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C, typical at 1.2 V), never at the macro's 0.55 to 0.75 V, so the flow's slack, area and power hold at those supplies and say nothing of the controller's speed at 0.55 V. The routed controller holds 2,117 um2 of cells in a 70 um by 70 um core. Its power at the slow corner (1.08 V, 125 C, 10 MHz) is 14.15 uW with OpenSTA's default activity of 0.1 transitions per clock period on each input; `make flow` writes these figures to `build/flow/sirten_cal_figures.txt`.

## 3. Use

The project needs the sign-off command `signoff`, installed on the design machines, together with ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and the OpenROAD flow (ORFS, with OpenROAD and Yosys) under `$FLOW_HOME`. Only a run whose last line reads `SIGNOFF PASS` is signed off.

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
| `model/` | the read-margin model, its fit, its ngspice runner and the model bench (`python3 -m model.bench`, run by signoff) |
| `benches/` | ngspice decks, the macro pin sequences (`sequence.py`) and the read check (`readcheck.py`) |
| `signoff/` | the models configuration with the locked limits, one analog configuration for each drawn block, and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | the KLayout scripts of the cell, the array and their plots |
| `flow/` | the ORFS configuration, constraints, track and global routing settings of the controller (`make flow`) |
| `scripts/` | the array netlist generator, the trim bench's bitline cut (`cut_bitline.py`, run by `make`), the flow's report reader, and the crossings runner (`make crossings`) and datasheet plots (`plots.py`), both outside CI |
| `doc/` | the datasheet, the design review table, the design notes, the crossings table (`make crossings`), the layout plots and the datasheet plots made by `scripts/plots.py` |
