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
     - Not yet made. Both benches are to take SAE from ``sirten_ctrl``.
     - ``trimspan`` and ``trim`` at ss, open in ``signoff/pending``.
   * - DR10
     - The trip point through the read mux lies about 49 mV below that on
       ideal sources at ss.
     - high
     - Not yet made. SREF is to see exact dummies of every device on SAIN.
     - ``trimspan`` with the mid-code trip printed, open.
   * - DR11
     - A trim code switched in the cycle of its own decision trips at
       +63.5 mV at ff, 0.75 V, where the static code trips at -8.5 mV.
     - high
     - Not yet made. No trim change in a cycle whose decision is used.
     - Residual-offset rows at ff and fs, not built yet. The function deck
       at ff, 0.75 V, run outside CI, shows the fault in the whole macro:
       every trim bit changed 0.22 to 0.35 ns before SAE, calibration
       ended at code 3, and every word read 1111 (design notes, Section
       5.16). The pattern row at ff will fail until the fix is made.
   * - DR12
     - Minimum-length NMOS at ss, 0 C give a quarter of the current of
       0.3 um devices, so the latch makes no decision.
     - high
     - Not yet made. Lengths of the plan, Section 5.
     - read_access, trim_span and offset_calibrated at ss, open.
   * - DR13
     - Every bench ran its transient twice, on the slow solver at a tight
       ``reltol``.
     - high
     - ``quit`` in every control block, KLU, the default ``reltol`` in the
       whole-macro benches only, pin wire loads, and a periphery cut of
       116 transistors (design notes, Section 5.14). The pattern budget is
       not met: ``trtol`` above 1, trap and a looser ``reltol`` stop runs
       with 'timestep too small', the controller's bridges cost no
       iterations, and with the controller replaced by sources the same
       stops name an address pin (Sections 5.9 and 5.15).
     - ``function`` prints ``newton_per_cycle`` (731.5 at tt in the
       clean-clone CI run of commit 6f83258, 725.3 in that of commit
       6add44f after the periphery cut); the pattern rows stay in
       ``signoff/pending``.
   * - DR14
     - Row-major pattern reads repeat the expected word at 15 row
       boundaries, so a latch that keeps its old decision passes there.
     - medium
     - Reads alternate between checkerboard values, and every third
       access changes its pins 5 ns after the rising edge.
     - ``tests/test_sequence.py``; the ``pattern`` bench at every corner
       once its run fits CI.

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
     - A test copy of the core with four different known latch offsets, its
       final codes checked against the offsets.
     - Not built yet, listed in ``signoff/pending`` as ``crossed-trim-wires``.
   * - R2
     - The latch's input-pair drains had no reset, so each decision started
       from the last one. At ss, 0 C the first cut repeated its previous
       output for inputs within 64 mV, and at tt it carried at least 34 mV
       of history.
     - high
     - All four internal nodes reset; outputs buffered by equal inverters,
       since an SR gate loads them by its stored state.
     - Scratch history bench (trip point after a forced 0 and a forced 1).
       At tt about 19 mV of history remains; at ss the latch makes no
       reliable small-signal decision. Listed in ``signoff/pending``.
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
