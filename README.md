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

The table gives every row of the specification with the run that made its figure. All figures come from the schematic with estimated wire loads, since no block is drawn yet. A figure that misses its limit stays in `signoff/pending` with its reason.

The figures come from `signoff run signoff/sirten.toml` in a clean-clone run of `.ci/run` on commit 6add44f, after the periphery cut (design notes, Section 5.14): 52.7 minutes on 8 cores and about 301 CPU minutes, with one other simulation on the machine for its first 10 minutes; the commits after it change only documentation and the wording of pending reasons. Every figure of a core or macro bench made before the array's supply was mended (design notes, Section 5.13) is void, because the array had no supply. The pattern and cal_cycles figures come from two runs of the pattern bench at tt, 0.55 V outside CI (see the pattern row), since CI stops every pattern run at 3 minutes.

| Row | Limit | Figure | Met | Run (bench, corner, supply, samples) |
|---|---|---|---|---|
| function_tt | 0 bit errors | 0 of 32 bits, calibration in 8 cycles | yes | function, tt, 0.55 V (725.3 Newton iterations per cycle, 11.5 minutes in CI) |
| pattern | 0 bit errors | 0 of 260 bits at tt, 0.55 V, twice; not measured in CI | no | pattern, tt, 0.55 V, outside CI: before the periphery cut, `signoff sim` with the bench's limit raised to 150 minutes and a 1 um precharge (804 Newton iterations per cycle, 65.5 minutes with eight to ten other runs on the machine); after it, ngspice on the deck that `signoff sim` wrote, with trap and a 10 ns maximum step, which the benches do not use (562.7 iterations per cycle, 45.3 minutes with seven other runs); in CI every point is stopped at 3 minutes |
| cal_cycles | at most 64 | 8 at tt, 0.55 V; not measured in CI | no | the same pattern run outside CI; function, tt, 0.55 V |
| pattern_0v50 (stretch) | 0 bit errors | not measured | no | pattern, every corner, 0.5 V |
| read_access | at most 50 ns | 65.5 ns at ss | no | access, ss, 0.55 V |
| half_select | at most 10 mV | 4.36 mV worst (ff, 0.75 V), 0.56 to 4.36 mV over ten points | yes | halfselect, every corner, 0.55 and 0.75 V |
| offset_calibrated | at most 5 mV | 63.9 mV (no small-signal decision at ss) | no | trim, ss, 0.55 V, 40 samples |
| offset_raw (stretch) | reported | sigma 43.7 mV, inflated by searches that end at the +64 mV range limit | no | trim, ss, 0.55 V, 40 samples |
| trim_span | at least 40 mV | up to 114.6 mV at nine points, 0 mV at ss, 0.55 V | no | trimspan, every corner, 0.55 and 0.75 V |
| hold_margin | at least 70 mV | 170.5 mV (fs), worst corner | yes | cell, every corner, 0.55 V, 200 samples, mean minus 3 sigma |
| write_margin | at least 40 mV | 75.0 mV (sf), worst corner | yes | cell, every corner, 0.55 V, 200 samples, mean minus 3 sigma |
| standby_leakage | at most 400 nA | 222.7 nA (whole core 846.8 nA) | yes | standby, ff, 0.75 V, 85 C |
| active_current | at most 50 uA | 6.67 uA | yes | active, tt, 0.6 V, 27 C |
| model_agreement | at most 15% | not built | no | model |
| fail_probability (stretch) | below 1e-6 | not built | no | model |
| area (stretch) | reported | no layout yet | no | layout |
| logic_bench | 0 failures | 0 of 18 calibrations | yes | logic (Icarus) |
| logic_reset | 0 unknown outputs | 0 | yes | logic (Icarus) |
| flow_slack | at least 0 ns | not built | no | flow |
| flow_violations | 0 | not built | no | flow |

At ss, 0 C, 0.55 V, where the lv threshold is close to the supply, the sense latch makes no reliable decision on small inputs and takes about 40 ns after SAE on a full read swing. That case is described in the design notes, Section 4.6, and it holds back the read access, calibrated offset and trim span rows. The function deck, run outside CI at the other corners, also shows that the whole macro reads every word as 1111 at ff, 0.75 V, because the controller changes a trim code just before SAE of the cycle whose decision it uses (design notes, Section 5.16), so the pattern row cannot pass at ff until that is mended.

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
