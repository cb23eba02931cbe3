.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ---------------------------------------------------------------------------

====================
SIRTEN design notes
====================

Each note gives a failure met while the first cut was built, its cause and
its fix. Figures name the run that showed them.

1. Bitcell
==========

1.1 Write trip too low
    The first sizes (pull-up 0.15/0.5 um, pull-down 0.3/0.5 um, pass gates
    0.6/0.13 um) gave a 26 mV nominal write trip at sf, 0.55 V, because the
    two series pass gates were too weak against the pull-up. The pull-up was
    lengthened to 1 um and the pass gates widened to 1.2 um (cell bench,
    every corner, 200 samples, mean minus 3 sigma now 75 mV or more).

1.2 Cell leakage
    A cell leaked 5.3 nA at ff, 0.75 V, 85 C. In this kit a long lv NMOS
    leaks far more than a minimum-length one (0.4 nA at L = 0.13 um against
    4.8 nA at L = 0.5 um, W = 0.15 um), a reverse short-channel effect. The
    pull-downs are now 0.3/0.13 um, and one idle cell leaks 0.87 nA (scratch
    leakage bench, ff, one cell).

2. Write driver
===============

2.1 Too slow at ss
    A NAND2 driver with 2 um stacks flipped a cell 41 ns after WEN at ss,
    0.55 V, 0 C. A NOR predrive and a large output inverter brought this to
    27.8 ns (scratch driver bench, ss, 115 fF per line). The margin to the
    30 ns budget is small.

3. Row path and control
=======================

3.1 RWLM fall 27 ns after CLK at ss
    CLKB drove about 60 fF of gates through a 1 um NMOS, and WSE came from a
    NOR whose PMOS stack drove sixteen RWLM gates. The word and strobe are
    now combined before the edge, and each clocked enable is a NAND2 with CLK
    at the top of its stack followed by one large inverter. The RWLM NAND
    switches at the top of its stack. RWLM now falls 12.8 ns after CLK at ss
    (scratch periphery bench, ss).

3.2 Replica bitline restored too slowly
    A 1 um precharge PMOS took over 40 ns to restore the replica bitline at
    ss, so the next SAE fired early. The replica precharge is 3 um and its
    ground driver releases through a 2 um PMOS.

3.3 Half-selected bitlines after the supply mend
    Once the array had its supply (Section 5.13), stored ones sat at the
    full supply and the half-selected read bitlines moved 10.35 mV at fs,
    0.75 V (``signoff sim`` of the halfselect bench, limit 10 mV), against
    9.1 mV before. In a copy of that deck with eight bitlines saved, each
    of them peaked 10.5 mV above the supply 2 ns after a rising edge, and
    only the 1 um precharge PMOS held it. A 2 um precharge PMOS gave 4.9 mV
    in the same deck (ngspice on the deck that ``signoff sim`` wrote, fs,
    0.75 V). The cause of the overshoot was not traced further.

4. Sense latch and read mux
===========================

4.1 Trim nearly inert on the input-pair drains
    MOS-gate varactors on the input-pair drains gave a 20 mV span at tt,
    because a drain near 0.55 V barely inverts the varactor. The trim was
    moved to MIM units on the outputs.

4.2 Decisions that carry the previous one
    To make the first cut decide at ss, 0 C, the input-pair drains were left
    without reset. The trip point then followed the last decision: at ss the
    output repeated itself for any input within 64 mV, and at tt it moved by
    at least 34 mV (scratch history bench, no mismatch). All four internal
    nodes are now reset.

4.3 SR latch load set by its own state
    A NAND SR gate loads outp and outn by its stored state, which kept 20 to
    30 mV of history at tt after the reset was restored. Equal inverters
    now buffer both outputs ahead of a NOR SR latch.

4.4 Trim switches that open at ss
    PMOS top-plate switches stop conducting once the outputs fall about
    100 mV at ss, so the trim acted only at the start of a decision and
    differently at each corner. The units are now switched at their bottom
    plates by NMOS to VSS, with full gate drive at every corner.

4.5 Unequal kickback
    At SAE the input pair pulled SAIN down by about 125 mV and SREF by about
    90 mV at ss, because SREF's capacitor sat on the node while the bitline
    sat behind the mux pass gate. A +20 mV input was read as -12 mV. SREF
    now sits behind an always-on copy of the bitline pass gate.

4.6 No decision at ss (open)
    With the fixes above the latch reads correctly at tt (access bench, tt,
    14.7 ns) and its trim spans 53 to 115 mV at every corner and supply but
    one (trimspan bench). At ss, 0 C, 0.55 V it makes no reliable decision
    on inputs within 64 mV (trimspan and trim benches), and on a full read
    swing Q follows RWLM by 64.3 ns, about 40 ns after SAE (access bench,
    ss, in CI). The
    input pair runs near threshold once kickback has pulled its gates to
    about 0.45 V, so both outputs sag together to about 0.4 V. There the lv
    PMOS conducts only about 20 nA at a gate drive of 0.35 V, so neither the
    cross-coupled PMOS nor the set inverter acts until an output is near
    0 V, and the NMOS pair regenerates with a time constant of about 8 ns.
    The attempts so far, each run with the scratch history and trim benches
    at ss and tt:

    a. the first cut, without drain reset (Section 4.2);
    b. a double-tail latch with a PMOS tail, which never decided Q = 1 at
       ss, and an enable-gated StrongARM with 58 mV of history at ss;
    c. the reset StrongARM with bottom-plate trim now in place, with the
       input pair at 4/0.3 um and at 8/0.2 um;
    d. c with a second cross-coupled NMOS pair footed by SAE delayed two
       gates, which left the outputs at 0.37 V after 13 ns.

    A latch whose regeneration happens while its outputs are still near
    VDD, or a preamplifier ahead of it, is the next step. The case stays
    open in ``signoff/pending``.

5. Simulation
=============

5.1 Operating point of the core
    The first access run at ss took 15 minutes, most of it in failed gmin
    and source stepping, because nodes between the series write pass gates,
    behind switched trim capacitors and on the calibration stand-in
    capacitor have no DC path. The stand-in now has one, and every run adds
    a 1 TOhm shunt on each node (``rshunt`` in the configuration), after
    which dynamic gmin stepping converges.

5.2 Controller start-up in Verilator
    Verilator starts at 0 and sees no edge at time zero, so RST_N held low
    from the start did not reset the controller before the first CLK edge.
    The library is built with ``--x-initial-edge``.

5.3 $ROOT in a listed cell
    signoff copies listed cells into the run without replacing $ROOT, so the
    controller's d_cosim library was not found. ``cells/sirten_cal.spice``
    is included by the decks and by ``cells/sirten.spice`` instead of being
    listed.

5.4 Controller restart between transients
    A second ``tran`` in one ngspice session did not restart the d_cosim
    controller, so CAL_DONE never rose in the trim bench's later searches.
    Every ``tran`` of the trim bench now follows ``reset``, and the sources
    are altered after it.

5.5 A planted fault that voided the half-select run
    With the RWLM fault planted, reads of word 1 never pulled RWLM1 low,
    their anchor measures failed and the whole run errored out, which does
    not count as a catch. Each read's window now opens at its own RWLM fall
    found from the waveform, or 8 ns after its clock edge when RWLM never
    falls. A run with no read seen prints no figure.

5.6 Active current without reads
    The first read list of the active bench returned 1111 four times and
    then 0000 four times, so its check that Q toggles on every read failed
    without voiding the run. The reads now alternate, and the current
    figure rests on that check.

5.7 Every transient run twice
    No ``.control`` block ended in ``quit``, so ngspice in batch mode ran
    the ``.tran`` card again after the block, and the solver settings
    (Sparse, ``reltol=1e-4``) doubled the iterations once more. The function
    run took 1,442 Newton iterations per cycle and 31 minutes alone. Every
    control block now ends in ``quit``, the configuration uses KLU, and the
    whole-macro benches run at the default ``reltol`` (Section 5.11). The
    function run at tt then met function_tt
    with 735 iterations per cycle in 18 minutes, with about ten other runs
    on the machine (``signoff sim signoff/sirten.toml function --corner tt``).

5.8 Where a cycle's time points go
    A 20.5-cycle copy of the function run at tt (KLU, gear, 2 ns maximum
    step) took 12,754 iterations over 2,572 accepted and 743 rejected time
    points, 478 s of transient. Per 100 ns cycle after calibration about 40
    points fall in the 10 ns after the rising edge, 34 after the falling
    edge, and about 42 are set by the 2 ns maximum step between edges.
    Every rejection came from the truncation error test, since the same run
    with ``itl4=25`` gave identical counts. A 10 ns maximum step saved only
    5% of the iterations, and ``abstol=1e-10`` or 10 fF on every pin saved
    2% or less.

5.9 Truncation tolerance with the controller (open)
    Any XSPICE device makes ngspice cut ``trtol`` from 7 to 1, which nearly
    doubles the points of every edge. ``set xtrtol`` restores it, and three
    settings were tried on the same 20.5-cycle copy, each with 10 fF on
    every pin.

    ========================  ==========  ===============================
    Setting                   Iterations  Result
    ========================  ==========  ===============================
    trtol 1 (default)         12,754      finished at tt and ff
    xtrtol=7, 2 ns max step   7,502       finished at tt, ss, fs; stopped
                                          at ff and sf
    xtrtol=7, 5 ns max step   5,835 (ss)  finished at ss; stopped at tt
                                          and ff
    xtrtol=3, 2 ns max step   9,150       finished at tt, ff; stopped at sf
    ========================  ==========  ===============================

    Every stop was 'timestep too small' with no node named, 6 to 11 ns after
    a clock or pin edge. The same circuit with the controller replaced by
    fixed trim sources ran at ``trtol`` 7 with no stop at tt, ff and sf
    (5,834 to 7,643 iterations), so the stops come from the XSPICE devices.
    Their cause is not found, and the benches keep ``trtol`` 1.

    Later runs, after the array's supply was mended (Section 5.13), on the
    21-cycle copy of the function deck that ``signoff sim`` wrote (ngspice
    alone, outside CI, seven runs on the machine): ``trtol`` 1 took 13,063
    iterations at tt and 13,180 at sf, and finished at both. With
    ``xtrtol=7`` and a 2 ns maximum step, tt and ff finished (7,590 and
    9,218) and sf stopped at 1,610.11 ns, as it did before the mend, so the
    floating supply was not the cause. All nodes were saved up to that
    stop: the last accepted step was 1.95 ns long, and in it the input
    latches opened after the falling edge, their outputs jumping from 0 to
    0.43 V in one step while GB still fell slowly (0.42 V to 0.03 V over
    3 ns at sf). The step after it failed to converge down to 2.5e-21 s.
    The same saved run shows the reopen delay CLKD, made by 1.5 um long
    devices, coupled to 0.73 V on the CLKB edge, 0.18 V above the supply,
    and the input latches' internal nodes coupled 0.1 V above it. With a
    1 ns maximum step and ``xtrtol=7`` the copy finished at tt, ff and sf
    (9,335, 10,119 and 9,411 iterations, 29% fewer than ``trtol`` 1), and
    ``xtrtol=3`` with 2 ns stopped at tt. A whole pattern run at tt,
    0.55 V with ``xtrtol=7`` and 2 ns stopped at 6.81 us. The benches keep
    ``trtol`` 1; the slow reopen delay and GB edge are the circuit's part
    of the cause and are left to the sense-path and cost work that follows.

5.10 Stiff pin nodes
    Without XSPICE and at ``trtol`` 7, the function run stopped with
    'timestep too small' at node ``a0``. Each pin node was 2 kOhm into two
    gates, a time constant of about 2 ps. The core now carries an estimated
    10 fF of wire on every input pin and the macro on RST_N, after which
    the same runs finished.

5.11 Latch decisions at the default reltol
    With ``reltol`` at its default of 1e-3 in every bench, the trim span at
    ff, 0.75 V read -26.5 mV in a clean-clone CI run, because the trip point
    searches came out in no order (-22.6, -120.1, +127.9 and -2.9 mV at codes
    0, 7, 8 and 15). The same deck at 1e-4 gave +127.9, -1.1, -25.4 and
    -127.9 mV, a span of 114.6 mV. A latch near balance resolves on
    differences below the solver's tolerance, so the configuration keeps
    1e-4 and only the function and pattern decks, whose reads swing the
    latch input by far more than its offset, set 1e-3.

5.12 Pattern reads all 0000 at tt
    One pattern run at tt, 0.55 V was made outside CI (``signoff sim`` on a
    copy of the configuration with the pattern bench's limit raised to 150
    minutes, before VREF carried its wire load). Calibration ended in 8
    cycles, but after the 64 checkerboard writes every read returned 0000,
    so 164 of 332 bits were wrong. Q stayed low from the first access to the
    end of the run. The function run, whose reads start 1 us after
    calibration, reads correctly at the same corner, and so does a copy of
    it with 50 idle cycles before the first access (0 bit errors, ngspice
    on the deck that ``signoff sim`` wrote), so a slow drift after
    calibration is not the cause. The run took 94 minutes with about nine
    other runs on the machine, at 142,312 Newton iterations (786 per cycle).
    The cause was the array's missing supply (Section 5.13): a written 1
    sagged from 0.53 V to 0.25 V over the 64 writes, below the read port's
    threshold.

5.13 The array without a supply
    A pattern run at tt, 0.55 V cut after 85 cycles, with cell nodes saved
    (ngspice on the deck that ``signoff sim`` wrote, outside CI), showed a
    cell written to 1 at 0.53 V, then 0.50 V 5 cycles later and 0.25 V
    after 68 cycles. At ff, 0.75 V every high cell node of the array fell
    together from 0.75 V to 0.59 V in the first 1.5 us of a function copy.
    One cell, and the array alone on ideal sources, held 0.75 V. ngspice's
    expanded listing showed why: all 512 pull-ups of the array sat on a
    node ``xdut.xcore.{vdd}`` instead of the supply. ngspice 45 reads a port
    name that stands after about the hundredth port of a ``.subckt`` line
    and matches a parameter as that parameter, and VDD was the 195th port of
    ``sirten_array`` while every bench has the parameter ``vdd`` (a
    scratch deck with 90 ports kept the node, one with 100 ports lost it).
    The array was powered only through the charge that the initial
    operating point left on that node, in every core and macro bench. The
    supplies are now the array's first two ports, and
    ``tests/test_netlist.py`` expands the core in ngspice and checks that
    every pull-up sits on ``vdd``; it failed on the old netlist. Every
    figure of a core or macro bench made before this fix is void. After it,
    the function run at tt met function_tt with 0 bit errors, calibration
    in 8 cycles and 729 Newton iterations per cycle (``signoff sim``), and
    a pattern run at tt, 0.55 V with the shortened sequence (163 cycles:
    the checkerboard, its inverse on the far row and word column, then 65
    alternating reads) read 0 of 260 bits wrong with calibration in 8
    cycles, at 804 iterations per cycle in 65.5 minutes (``signoff sim`` on
    a copy of the configuration with the bench's limit raised to 150
    minutes, 1 um precharge, eight to ten runs on the machine). A copy of
    its deck with ``xtrtol=7`` and a 1 ns maximum step also read 0 bits
    wrong, at 512 iterations per cycle in 42 minutes.
