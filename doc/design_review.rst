.. ---------------------------------------------------------------------------
.. design_review.rst    findings against the SIRTEN plan
.. ---------------------------------------------------------------------------

=====================
SIRTEN design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was shown with a failing case,
and the plan was fixed before any circuit was drawn. Later cases found while
the first cut was built are listed in Section 2. Severity is high where the
specification or CI could not be met as planned.

The findings, their fixes and the runs that cover them are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - 4,000 transistors at 10.6 us per Newton iteration and 300 to 600
       iterations per cycle put each pattern run at 40 to 80 minutes and CI
       past 120 minutes.
     - high
     - Near 15 events per cycle, pin edges on CLK edges, at most 4,000
       transistors, every bench but function and pattern on the core with
       the trim from sources, pattern time limit set from the measured cost.
     - The function bench prints ``newton_per_cycle`` through
       ``benches/readcheck.py``; the pattern bench has its own ``minutes``.
       Measured figures are in the README and the design notes, Sections
       5.7 to 5.9. The budget is not met (DR13).
   * - DR2
     - A sign-only 4-bit search ends up to one LSB below the trip point.
     - high
     - A half-LSB unit on ``outp``, switched in only while CAL is high.
     - ``trim`` bench (offset_calibrated, ss, 40 samples); the Icarus test
       ``tests/test_cal_rtl.py`` runs every trip code.
   * - DR3
     - Half-selected RBLs released from precharge are kicked 12 to 90 mV.
     - high
     - Precharge released per word column (``WSE`` is the word's
       ``PCH_B``); data-gated device at the RBL end of the read stack.
     - ``halfselect`` bench at every corner and both supplies, with ones
       in every cell; the planted fault ``rwlm_ignores_word``.
   * - DR4
     - Input latches reopening on the falling edge corrupt the ending write.
     - high
     - Latches reopen on a long-channel delayed clock, after WCOL, WEN and
       WSE have returned; every clocked enable is gated by CLK itself.
     - ``function`` bench: two pairs of opposite writes with pins changed
       5 ns after the rising edge.
   * - DR5
     - An unprecharged SAIN shares charge with the next RBL; kickback on a
       floating SAIN against a stiff VREF.
     - medium
     - Mux kept on through precharge; VREF sampled per latch onto a 26 fF
       capacitor behind a copy of the bitline pass gate; a 26 fF stand-in
       on SAIN in calibration.
     - ``function`` bench reads 1111 then 0000 on the same bits; ``access``
       bench prints ``hold_differential_mv``.
   * - DR6
     - A capacitive trim span cannot hold a 40 to 55 mV window at every
       corner when taken from code 8.
     - medium
     - Span measured from the average of codes 7 and 8.
     - ``trimspan`` bench at every corner and both supplies.
   * - DR7
     - A 4.75 sigma weak cell leaves only 45 to 66 mV at SAE with 150 mV of
       nominal swing.
     - medium
     - SAE from a four-stack replica bitline, SAE pulse independent of
       CLK.
     - ``access`` bench at ss. The model bench that prints the weak-cell
       differential is not built yet (listed in ``signoff/pending``).
   * - DR8
     - Benches that pass when nothing happened.
     - medium
     - Errors counted against the full expected list, windows anchored on
       each read's RWLM fall, a cell sample that never flips scores 0 mV,
       states set by initial conditions.
     - ``tests/test_readcheck.py``; the planted fault ``cal_done_stuck``
       fails the controller's Icarus bench (logic_bench), since the same
       stuck CAL_DONE made every read of the function bench count as wrong
       at the cost of a whole-macro run.

The first cut was reviewed again after it landed. Its findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR9
     - The trim benches give SAE from a bench source for 12 to 15 ns, where
       the real SAE at ss is 45 ns wide.
     - high
     - Both benches take SAE and PCH from ``sirten_ctrl``; the trim bench
       runs its raw search, calibration and residual search in one
       transient.
     - ``trimspan`` at every corner and both supplies, ``trim`` at ss
       (design notes, Sections 4.7 to 4.12).
   * - DR10
     - The trip point through the read mux lies about 49 mV below that on
       ideal sources at ss.
     - high
     - SREF carries off copies of the other pass gates, the calibration
       switch and the stand-in gate; the mid-code trip at ss moved from
       -42.5 to about -3 mV.
     - ``trimspan`` prints ``mid_trip_mv`` at every point.
   * - DR11
     - A trim code switched in the cycle of its own decision trips at
       +63.5 mV at ff, 0.75 V, where the static code trips at -8.5 mV.
     - high
     - A hold cycle follows every code change, so no decision is used
       from a cycle whose code changed (design notes, Section 5.19).
     - The controller's testbench latch decides wrongly in such a cycle
       (logic_bench; the old controller fails with 36 failures). The
       function run no longer reads 1111 at ff (design notes, Section
       5.21). The project's row ``offset_calibrated_fast`` (trim at ff and
       fs, 3 samples) stays open at 13.4 mV at ff in the CI run of commit
       9403235 (fs met it in all three samples), since the trim step at ff
       is tens of mV and a correct search leaves up to half of it (design
       notes, Section 4.14).
   * - DR12
     - Minimum-length NMOS at ss, 0 C give a quarter of the current of
       0.3 um devices, so the latch makes no decision.
     - high
     - Every regenerating or switching NMOS of the latch at 0.3 um, its
       PMOS at 0.2 um about five times as wide.
     - read_access and trim_span in CI; offset_calibrated at ss (open,
       7.875 mV over 40 samples in the CI run of commit 9403235, design
       notes, Sections 4.13 and 4.18).
   * - DR13
     - Every bench ran its transient twice, on the slow solver at a tight
       ``reltol``.
     - high
     - ``quit`` in every control block, KLU, the default ``reltol`` in the
       whole-macro benches only, pin wire loads, and a periphery cut of
       116 transistors (design notes, Section 5.14).
     - The project's row ``function_cost`` holds ``newton_per_cycle`` of
       the function run at tt to at most 1000, so a change that doubles
       the cost fails CI; the pattern rows stay in ``signoff/pending``.
   * - DR14
     - Row-major pattern reads repeat the expected word at 15 row
       boundaries, so a latch that keeps its old decision passes there.
     - medium
     - Reads alternate between checkerboard values, and every third
       access changes its pins 5 ns after the rising edge.
     - ``tests/test_sequence.py``; whole ``pattern`` runs outside CI at
       tt and ss, 0.55 V and ff, 0.75 V, 0 of 260 bits wrong at each
       (design notes, Section 5.25); in CI once its run fits (open).
   * - DR15
     - A pattern run costs about 725 iterations per cycle, 41 minutes, so
       CI cannot hold all 15 runs.
     - high
     - Not met after three recorded attempts. The input latches and
       initial conditions were changed (DR16, DR17). A whole pattern run at
       tt with the benches' own settings read 0 of 260 bits wrong at 842.6
       iterations per cycle, about 49 minutes alone. Gear with
       ``xtrtol=7`` held on a 22-cycle copy at 335 to 460 iterations per
       cycle and ran the whole pattern at ss (0 of 260 bits wrong, 383.5
       per cycle), but stopped the whole runs at tt and ff, with
       ``itl4=500`` too; trap with it stopped at tt during calibration.
     - Design notes, Sections 5.17, 5.24 and 5.25; ``pattern`` stays in
       ``signoff/pending``.
   * - DR16
     - 512 ``.ic`` values slow every initial solution.
     - medium
     - One ``.ic`` per cell on q. Setting only the rows a run touches left
       the other cells at their metastable point, which stopped the
       function run at tt, 0.75 V, so every cell is set again (design
       notes, Section 5.23).
     - ``tests/test_sequence.py`` counts the values; the initial solution
       time was not measured apart.
   * - DR17
     - The cheaper solver settings stop where the input latches' nodes
       float or overshoot.
     - high
     - Input latches with every node driven in both phases and a reopen
       delay whose long device is kept off CLKD. Trap still stops, and
       gear with ``xtrtol=7`` stopped a whole pattern run at 4.9155 us, so
       the benches keep their settings.
     - Design notes, Sections 5.17 and 5.24 (three of the fifteen points
       run on a 22-cycle copy). The whole runs of attempt 1 stopped while a
       write's column select was still falling as the input latches
       reopened; with WCOL down before the reopen (R9) the whole runs of
       attempt 2 still stopped at tt and ff, at other instants, so the
       cause of these stops is open.
   * - DR18
     - The sense latch is still the first cut at ss, and every word reads
       1111 there.
     - high
     - As DR12, with 2.7 fF trim units and SAE ended sooner at ss.
     - read_access and trim_span in CI; offset_calibrated at ss open
       (design notes, Section 4.13). The function run at ss, 0.55 V
       outside CI read 2 bits wrong after the row path resize (design
       notes, Section 5.22) and 0 bits wrong after the low-phase fix
       (Section 5.26, ``signoff sim`` of function at ss, commit 6b238aa).
   * - DR19
     - The trim bench is the costliest bench in CI and cuts SAE short.
     - medium
     - SAE from ``sirten_ctrl`` and one transient per sample, about 100 s
       of CPU time per sample against 144 s before.
     - ``trim`` at ss in CI.
   * - DR20
     - WCOL carries 128 gates, four times the load its driver was sized
       for, and at tt it falls after the input latches reopen.
     - medium
     - Open. The driver is unchanged. The function runs at tt and ss and
       the whole pattern runs at tt, ss and ff read 0 bits wrong (design
       notes, Section 5.26), which does not show the race gone at every
       point.
     - ``function`` at tt in CI; ``pattern`` at every point (pending,
       stopped in CI).
   * - DR21
     - The word ground of a 1111 word is weaker than the four read stacks
       it sinks, and the replica does not copy it.
     - medium
     - The RWLM pull-downs are 4 um, as wide as the four stacks, with WSE
       drivers for the doubled load. RWLM sits 19.2 mV up at ss against
       37.8 mV, and a 1111 read leaves the bitline 212.2 mV below VREF at
       SAE at ss and 189.0 mV at sf, against 101.4 and 53.6 mV (design
       notes, Section 3.4). The replica ground is unchanged.
     - The own row read_signal_ones (``access`` at ss and sf, at least
       20 mV); the ``model`` bench's word ground at every corner.
   * - DR22
     - The latch inputs move while a slow decision is open at ss.
     - medium
     - Open. PCH held until SAE fell (design notes, Section 4.20) moved
       the half-selected bitlines 23.0 mV at ff, 0.75 V and was taken
       back.
     - ``trim`` at ss (offset_calibrated, pending).
   * - DR23
     - The floating nodes between the series write gates share charge with
       a cell of the other state when its WWL rises.
     - medium
     - Fixed in the row driver, not the cell. The disturb comes on both WWL
       edges: charge sharing lifts the low node on the rise, and overlap
       coupling pulls the high node down on the fall. A long device that is
       always on in each path of the WWL driver slows both edges at ff
       (1.4 ns rise and 2.9 ns fall, from 0.4 and 0.7 ns) and little at ss.
       The bench now holds the driver. It gave 33.9 mV at ff and 28.0 mV at
       fs (mean plus 3 sigma of 200 samples, 68.5 and 61.4 mV with the old
       driver), and the function bench read right at ss, 0.55 V (design
       notes, Section 1.3). The shared write diffusion is left as drawn.
     - The own rows write_node_disturb and write_node_state (``writenode``
       at ff and fs, 0.75 V, 200 samples); function_tt.
   * - DR24
     - Calibration sees a 26 fF MIM where reads see the bitline.
     - medium
     - The trim bench's bitline is RBL0 of the extracted array, cut down to
       the devices and capacitors on the four bitlines of a mux (28.7 fF
       at ss against 27.9 fF in the whole array). The mux's own
       calibration path still holds a 26 fF MIM.
     - ``trim`` at ss, ff and fs (offset_calibrated and
       offset_calibrated_fast).
   * - DR25
     - The cheaper solver setting neither holds nor saves on whole pattern
       runs.
     - high
     - Open. The pattern runs keep the deck's own settings (design notes,
       Section 5.24).
     - ``pattern`` at every point (pending, stopped in CI).

2. Later cases
==============

The cases below were found after the plan was fixed. The first was found by
reading the plan; the others came from simulation of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - ``sirten_core`` with TRIM or DEC wires crossed between latches passes
       every row, since the macro benches have no mismatch and the trim
       bench uses one latch. Raw offsets of +16 and -16 mV would end near
       32 mV.
     - high
     - A test copy of the macro with four different planted latch offsets,
       whose final codes must rise with the offsets (design notes, Section
       5.20).
     - The project's row ``trim_wiring`` (offsets bench, tt); the planted
       fault ``crossed_trim_wires`` swaps the trim words of latches 0 and
       1 and fails it with two pairs out of order.
   * - R2
     - The latch's input-pair drains had no reset, so each decision started
       from the last one. At ss, 0 C the first cut repeated its previous
       output for inputs within 64 mV, and at tt it carried at least 34 mV
       of history.
     - high
     - All four internal nodes reset; outputs buffered by equal inverters,
       since an SR gate loads them by its stored state.
     - Scratch history bench (trip point after a forced 0 and a forced 1).
       At tt about 19 mV of history remains. SREF is now restored before
       each read (design notes, Section 4.11), and ``trim`` and
       ``trimspan`` at ss cover the latch's small-signal decisions.
   * - R3
     - Latch kickback pulls SAIN about 125 mV and SREF about 90 mV at ss,
       which flips a 20 mV input.
     - high
     - SREF sits behind an always-on copy of the bitline pass gate.
     - ``trimspan`` and ``trim`` benches.
   * - R4
     - Floating nodes (between the series write pass gates, behind switched
       trim capacitors, the calibration stand-in capacitor) made the
       operating point of the core fall back to a transient one after 15
       minutes.
     - medium
     - DC paths for the stand-in capacitor; a 1 TOhm shunt on every node
       (``rshunt``) as a convergence aid, which adds at most 0.75 pA per
       node and nothing to VSSA.
     - Every core and macro bench.
   * - R5
     - Every pull-up of the array sat on a floating node ``{vdd}``: ngspice
       reads a port past about the hundredth of a ``.subckt`` line that
       matches a parameter as that parameter, and VDD was the array's 195th
       port. A written 1 sagged to 0.25 V in 68 cycles at tt, so the pattern
       read every word as 0000.
     - high
     - The supplies are the array's first two ports (design notes,
       Section 5.13).
     - ``tests/test_netlist.py`` expands the core in ngspice and checks the
       supply of all 512 pull-ups; it fails on the old netlist.
   * - R6
     - In calibration the switch that put VREF on SAIN opened its PMOS
       first, where the SREF switch opens its NMOS first, so SAIN sat
       9.2 mV below SREF at every SAE and every search at ff and fs ended
       at code 1000.
     - high
     - SAIN is fed in calibration through a copy of the whole SREF path
       (design notes, Section 4.14).
     - ``trim`` at ff and fs (``offset_calibrated_fast``) and at ss
       (``offset_calibrated``).
   * - R7
     - Latch kickback returned through mismatched 1 um pass gates, so
       calibration trimmed out a transient that reads do not see (up to
       10 mV at ss).
     - high
     - Open. PMOS pass gates of 3 um by 0.2 um brought the worst of 40
       samples at ss from 12.1 to 7.9 mV, but coupled the kickback into
       half-selected bitlines (14.7 mV at ss), so they were taken back
       (design notes, Sections 4.16 and 4.17). With 1 um gates and the
       wider trim units of Section 4.18 the CI run of commit 9403235 gave
       7.875 mV (2 of 40 samples above 5 mV).
     - ``trim`` at ss, 40 samples (offset_calibrated, open) and
       ``halfselect`` at every point (half_select).
   * - R8
     - At ss, 0.55 V the address took about 60 ns from the pins to RWLM,
       so reads of a new row fell after SAE and the function run read 4
       bits wrong.
     - high
     - The row path was widened with no device added (design notes,
       Section 5.22). The first write after reads still failed at ss, since
       its strobe reached WEL 49 ns after the falling edge; the latch reopen,
       the latch input gates, the strobe gates and the word selects were
       then sped up (Section 5.26), and the function run at ss read 0 bits
       wrong.
     - ``signoff sim`` function at ss (0 bits wrong, 11 calibration cycles,
       not a CI row); ``pattern`` at every point.
   * - R9
     - A write's column select fell over 9 ns at tt while the input
       latches reopened, a race with the next word line at ff and the
       place where the cheaper solver settings stopped.
     - medium
     - WCOL is pulled down by 2 um of 0.3 um NMOS and falls 5.3 ns after
       the falling edge at ss, 2.4 ns at tt, before the latches reopen
       (14.4 and 4.7 ns); at ff, 0.75 V WCOL is at 0 V when the next row's
       word line starts to rise (design notes, Section 5.26).
     - The periphery scratch runs of Section 5.26; ``function`` at tt (CI)
       and ``pattern`` at every point.
   * - R10
     - half_select missed at the crossing of ff, 0.75 V, 85 C with the
       worst-case resistor and capacitor corner: 14.32 mV (``make
       crossings`` on commit 510f2b9), after the plate reset of M4.
     - medium
     - The latch's drain reset devices are 1.2 um wide, from 0.6 um, so the
       reset's kick on SAIN is over before the mux leaves the word just
       read (design notes, Section 4.25). The crossing then gave 4.92 mV.
       The margin still rests on that race: on a one-latch scratch bench
       75 ps more SAE delay raised it to 10.76 mV.
     - ``signoff sim`` of halfselect at that crossing, and of trimspan at
       ss and at ss with the best-case RC corner, on a scratch copy;
       half_select at the ten points in CI; the crossings rerun on the
       final netlists, where all 28 runs met their rows.
   * - R11
     - The datasheet's 5 ns setup, 2 ns hold window is not captured at
       ss; it omitted that trims hold only at the reset's supply.
     - low
     - Setup 50 ns, hold 5 ns; reset after VDD moves.
     - None; documents only.

3. Cases found with the model, the flow and the logic bench
===========================================================

The cases below were found while the read-margin model, the controller's
flow and the logic bench's latch models were built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - A model of DC read current, a bitline capacitance from a sink and a
       sense time from RWLM at half supply put the differential at SAE
       about twice the read path's at ss (design notes, Section 7.1).
     - high
     - The precharge release kick, the column storing ones, the sense
       window from the word ground's settling, and the window current of
       row-driver slices with their words' cells.
     - ``model`` bench at every corner (model_agreement).
   * - M2
     - RWLM of a 1111 word sits 38 to 76 mV above ground at 0.55 V, so
       every read cell sinks a fraction of its grounded current; the
       NAND's comment claimed under 10 mV.
     - medium
     - As DR21: 4 um pull-downs, and RWLM of a 1111 word at 19.2 mV at
       ss. The model solves and prints the word ground.
     - ``model`` bench (``word_ground_mv``, ``simulated_ground_mv``);
       the planted fault ``word_ground_narrow`` fails read_access.
   * - M3
     - The trim transfer at ss, 0.55 V moves the trip point about 12.7 mV
       per code below the mid code and about 6.1 mV above it (1.9 um units,
       plates reset).
     - low
     - None. The transfer is monotonic, so the search still ends at the
       nearest code; the residual at ss stays set by the larger step.
     - ``trimspan`` (trip points at codes 0, 7, 8 and 15, plotted in the
       datasheet); ``trim`` at ss (offset_calibrated, pending).
   * - M4
     - The latch's trip point depends on its read history: the bottom
       plates of the ``out`` trim groups float, are pushed below ground
       each time an output falls, and charge up over cycles (from -0.016
       to +0.20 V over 14 cycles at ss), so a read 4 mV from the trip
       point repeated its previous decision up to three times.
     - medium
     - Two series PMOS pull each plate of a group that is out to VDD
       while SAE is low, so it follows its output down without going below
       ground. The pumped plates had given part of the trim span, and the
       units grew from 1.45 to 1.9 um to keep it (design notes, Section
       4.21). The code-8 trip point at ss still moves 4.25 mV after four
       reads of 30 or 100 mV of either sign (helper's scratch run, Section
       4.25), so part of the history remains and is not traced.
     - ``trimspan`` at every point (trim_span); ``trim`` at ss
       (offset_calibrated, pending).
   * - M5
     - With a fourth planted fault signoff gives each fault two cores, and
       ``rwlm_ignores_word`` reran its ten half-select runs two at a time,
       so the clean-clone CI run of commit 33edf6a took 7,734 s, past CI's
       7,200 s.
     - high
     - The fault aims at the own row ``half_select_tt_high`` (tt, 0.75 V,
       where it lifts a half-selected bitline 25.5 mV); half_select still
       holds the limit at all ten points (design notes, Section 7.10).
     - The fault's half-select run on a patched copy (25.54 mV, outside
       CI). No whole CI run was made on the final commit.


4. Review of the latch input isolation
======================================

Before the latch inputs were isolated at SAE, the change (the latch with
its two PMOS switches, the controller's ISO and the wider word ground) was
read by a reviewer who was given only the specification, the plan and the
changed netlists, and who ran nothing. The trim bench was then run on the
change at ss. Its findings are listed in the following table. The first
row comes from that run and the others from the reading.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - I1
     - A held input gate follows its own channel. At ss, 0.55 V ISO's rise
       lifted both inputs from 0.508 to 0.585 V and SAE's rise pulled both
       to 0.31 V, below the input pair's threshold, so no decision was
       made and every search ended at code 0000.
     - high
     - The switches were taken out (design notes, Section 4.19). A held
       input needs a sampling capacitor several times the pair's 11 fF of
       gate, which would hang on the read bitline while it tracks.
     - ``trim`` at ss on the change, four samples outside CI.
   * - I2
     - The 1 um switch at VREF has about 0.5 V of gate drive at ss, so
       with the mux pass gate in series the held input would trail a
       discharging bitline by an estimated 11 to 23 mV, a lag that
       calibration, whose inputs are still, never sees.
     - high
     - Taken out with I1.
     - None; no switch remains.
   * - I3
     - ISO falls two gates after SAE, before the latch reset ends, so the
       reset kick still held on the inputs lands on SAIN and SREF, which
       are restored along different paths in a read and in calibration.
     - medium
     - Taken out with I1. Without isolation the same kick lands on SAIN
       and SREF as before (DR22, open).
     - ``trim`` at ss (offset_calibrated, pending).
   * - I4
     - The held inputs would freeze kT/C noise of about 0.7 to 0.9 mV
       differential, which a ``.noise`` run with the switches closed
       misses.
     - medium
     - Taken out with I1.
     - None; no switch remains.
   * - I5
     - The 4 um word ground still lifts RWLM about 18 mV under a 1111
       word, while the replica ground is one 4 um device, so SAE stays
       timed for a stronger bitline than a 1111 word has.
     - medium
     - None. The 1111 differential at SAE is 212.2 mV at ss and 189.0 mV
       at sf (design notes, Section 3.4), and a replica built as the word's
       NAND would delay SAE and read access by the same ratio.
     - The own row read_signal_ones (``access`` at ss and sf).
   * - I6
     - Stale comments: the NAND still claimed 37 mV and the switch a 1 ns
       track.
     - low
     - The NAND's comment gives the 19 mV of the access run; the switch
       is gone.
     - None.

Read and found sound by the reviewer: the order of ISO and SAE on both
edges, the switches' range at VDD and VREF, the held inputs' leakage at
ff, 85 C, equal switches in calibration, the half-selected bitlines held
by their precharge, the WSE edge with the doubled load, and the wider
word ground's leakage, which goes to VSS and not to the array's VSSA.
