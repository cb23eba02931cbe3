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

1.3 Floating write nodes
    A write to one word leaves wq and wqb of that word's cells in every
    row floating at write levels, because WCOL is high in all rows and WWL
    only in the written one. A later WWL pulse in another row, with WCOL
    low, joins those nodes to storage nodes that may hold the other state.
    The writenode bench holds both states with the write nodes preset to
    the opposite levels and pulses WWL for 50 ns. Its figure is the largest
    storage node excursion, held to the 70 mV of hold_margin.

    The first cut of the bench drove WWL with ramps of 0.5 ns rise and
    0.9 ns fall, copied from a scratch run of the row driver at ff, 0.75 V.
    It gave 74.0 mV at ff and 81.5 mV at fs (mean plus 3 sigma of 200
    samples, clean-clone CI of commit b33c5cb), mostly the rise of the low
    node as WWL rose and wqb at VDD shared its charge with qb. The bench
    now holds the row driver itself, with the other 14 cells of the row as
    two wide NMOS gates and the 42 fF of WWL0 in the array extraction, so
    the edges follow the design. The excursion then has two parts. The low
    node rises at the WWL rise by charge sharing, and the high node falls
    at the WWL fall by coupling through the row gate's overlap, restored
    only by the weak pull-up. Both shrink with a slower edge.

    The mend puts a long device that is always on in each path of the WWL
    driver: a 6/0.5 um PMOS under the pull-up stack and a 1.2/1.0 um NMOS
    above the two deselect NMOS. A long channel carries a fraction of a
    short one's current at ff, 85 C and about as much at ss, 0 C, so the
    edges slow most where they were fastest. The following table gives the
    10 to 90 % edges of a loaded row driver and the time from the predecode
    edge to WWL at 10 % on the fall (scratch runs of sirten_rowdrv with 16
    cells and 42 fF).

    ===============  ======  =========  =========  ===============
    Corner           Mend    Rise (ns)  Fall (ns)  To 10 % (ns)
    ===============  ======  =========  =========  ===============
    ff, 0.75 V       before  0.43       0.73       0.93
    ff, 0.75 V       after   1.44       2.92       3.45
    fs, 0.75 V       before  0.81       0.78       0.99
    fs, 0.75 V       after   2.19       3.00       3.58
    tt, 0.55 V       before  2.43       1.88       2.28
    tt, 0.55 V       after   5.22       5.28       6.39
    sf, 0.55 V, 0 C  before  2.12       2.55       3.06
    sf, 0.55 V, 0 C  after   4.23       6.39       7.77
    ss, 0.55 V, 0 C  before  9.00       3.08       3.68
    ss, 0.55 V, 0 C  after   13.63      7.05       8.60
    ===============  ======  =========  =========  ===============

    A first try made the stack's own devices long (pull-ups 0.5 um,
    P0WB's deselect NMOS 1.0 um). It met the row as well, but the longer
    gates loaded the predecode lines, and in the function bench at ss,
    0.55 V the first write's WWL reached 90 % 10.4 ns after WCOL rose,
    against 0.8 ns before it. The devices that are always on leave the
    predecode load as it was, and there the same WWL reaches 90 % 4.6 ns
    after WCOL. A write needs both lines, so it starts on the later one and
    still has more than 30 ns. The old row's WWL is at 10 % 15.9 ns or
    more before the next WCOL rises (20.0 ns before the mend). The function
    bench read 0 of 32 bits wrong at ss, 0.55 V with each of the three
    drivers (``signoff sim signoff/sirten.toml function --corner ss --at
    vdd=0.55`` on scratch copies).

    The writenode bench gave the excursions in the next table (``signoff
    sim signoff/sirten.toml writenode --corner ff,fs --at vdd=0.75`` on
    scratch copies, 200 samples each). Every sample kept its state.

    ==========  ======  =========  ==========  ==========  ===================
    Driver      Corner  Mean (mV)  Sigma (mV)  Worst (mV)  Mean+3 sigma (mV)
    ==========  ======  =========  ==========  ==========  ===================
    before      ff      59.32      3.05        68.21       68.48
    before      fs      57.56      1.29        61.80       61.41
    long gates  ff      27.45      0.78        30.75       29.80
    long gates  fs      33.15      0.94        36.54       35.96
    always on   ff      29.69      1.41        35.02       33.92
    always on   fs      25.54      0.81        29.73       27.97
    ==========  ======  =========  ==========  ==========  ===================

    With the driver in the bench the old devices would have met the row by
    only 1.5 mV at ff. The mend leaves more than half of the 70 mV.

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

3.4 Word ground of a 1111 word
    The RWLM NAND pull-downs were 2 um two-high, the width of two cell read
    stacks. With four cells reading, RWLM of a 1111 word sat 37.8 mV above
    ground as SAE rose at ss, 0.55 V and 45.4 mV at sf, and each cell sank
    a third to a half of its current on a grounded word. The pull-downs
    are now 4 um, as wide as the four stacks, and the WSE drivers are
    widened for the doubled gate load (20 um PMOS and 6 um NMOS, fed by a
    3 um NAND). RWLM then sits 19.2 mV up at ss and 23.9 mV at sf. The
    following table gives the access bench's 1111 read before and after
    (``signoff sim`` of access at ss and sf on the netlists of commits
    447dd00 and 510f2b9, both with the bitline measure of commit 510f2b9).
    The later figures also carry the trim changes of Section 4.21.

    ===============================================  ==========  ==========
    Figure                                           2 um        4 um
    ===============================================  ==========  ==========
    VREF minus the bitline at SAE, ss (mV)           101.4       212.2
    VREF minus the bitline at SAE, sf (mV)           53.6        189.0
    read access, ss (ns)                             38.76       36.99
    ===============================================  ==========  ==========

    The replica ground is unchanged, so SAE stays timed for a lone cell,
    and the own row read_signal_ones holds the 1111 differential at ss
    and sf.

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

4.6 No decision at ss
    At ss, 0 C, 0.55 V the first cut made no reliable decision on inputs
    within 64 mV, and on a full read swing Q followed RWLM by 65.5 ns, about
    40 ns after SAE (access bench, ss). Kickback pulls the input gates to
    about 0.45 V, so both outputs sag together to about 0.4 V. There the
    0.13 um tail and cross-coupled NMOS carry a quarter of the current of a
    0.3 um device, and the lv PMOS conducts about 20 nA at a gate drive of
    0.35 V, so regeneration ran with a time constant of about 8 ns. The
    attempts before the fix, each run with the scratch history and trim
    benches at ss and tt:

    a. the first cut, without drain reset (Section 4.2);
    b. a double-tail latch with a PMOS tail, which never decided Q = 1 at
       ss, and an enable-gated StrongARM with 58 mV of history at ss;
    c. the reset StrongARM with bottom-plate trim now in place, with the
       input pair at 4/0.3 um and at 8/0.2 um;
    d. c with a second cross-coupled NMOS pair footed by SAE delayed two
       gates, which left the outputs at 0.37 V after 13 ns.

    The tail (4/0.3 um), the cross-coupled NMOS (2/0.3 um), the set
    inverters, the SR latch and the output buffer now use NMOS of 0.3 um and
    PMOS of 0.2 um about five times wider. The latch then decides on a full
    read swing at ss, and Q follows RWLM by 38.0 ns (access bench, ss, limit
    50 ns). Near balance it is still slow (Section 4.13).

4.7 Trim benches that cut SAE short
    The trim and trimspan benches gave SAE from a bench source for 12 to
    15 ns, where the controller's own SAE at ss lasts until the falling
    edge. Both benches now drive sirten_ctrl as in a read (RE and DONEI high)
    or a calibration cycle and take PCH and SAE from it. The trim bench ORs
    a bench source into DONEI, so that the raw offset can be read while the
    calibration controller is held in reset.

4.8 Systematic offset of the input path
    With the new latch the mid-code trip point at ss, 0.55 V lay at
    -42.5 mV (trimspan bench, ss). SAIN carried three off pass gates, the
    calibration switch and the stand-in gate that SREF lacked, so SREF had
    less capacitance and took more kickback. SREF now carries off copies of
    each, and the mid-code trip point moved to -5.1 mV.

4.9 Trim span at ss
    Units of 0.9 um square (about 1.4 fF) gave a span of 22 mV at ss,
    0.55 V once the latch decided, and 28.5 mV with the dummies of Section
    4.8 (trimspan bench, ss). The 0.3 um devices add capacitance on the
    outputs, which dilutes each unit. The units are now 1.3 um square
    (about 2.7 fF). With the later fixes of Sections 4.10 and 4.11 the span
    is 46.75 mV at ss, 0.55 V (lower side, 89.25 mV upper, mid-code trip
    -3.1 mV) and 61.5 to 193.75 mV at the other nine points (trimspan
    bench, all corners). At most points code 0 trips beyond the +256 mV
    search range, so the span there is the lower side.

4.10 Calibration unit a quarter LSB
    The unit added while CAL is high was half a unit, but a code step moves
    a whole unit from one output to the other, so half a unit shifted the
    trip point by a quarter LSB and the search was not centred. It is now
    one full unit.

4.11 SREF left high by the latch reset
    SAE ended 35 ns after the falling edge at ss, because SENSE, the first
    SAE buffer stage and the SAE pull-down were 0.13 um NMOS with partial
    gate drive. The latch reset then kicked both inputs up with about 15 ns
    of precharge left. SAIN is restored by the bitline precharge, but SREF,
    behind the VREF switch, started the next read 11 to 12 mV above VREF
    (trim bench, ss, nominal, 0.5 um switch) and 25 to 28 mV above it in a
    mismatch sample with a 2 um switch. Calibration, where SAIN is restored
    through an equal switch, saw no such difference, so the read tripped
    3.9 mV from the calibrated point at nominal. The devices that end SAE now
    use 0.3 um NMOS and 0.2 um PMOS, and SAE falls 18 to 20 ns after the
    falling edge. With the VREF switch and its calibration copy at 2 um,
    SREF starts each read within 0.3 mV of VREF (trim bench, ss, sample 3).

4.12 Cost of the trim bench
    The first trim bench ran 18 transients of 1.65 us per sample (2.4 CPU
    minutes a sample in CI). It now runs one transient per sample: the run
    stops after each read, the bitline difference is altered and the run
    resumes, so each step of either bisection costs one clock cycle. The
    raw search, calibration and the residual search take about 33 cycles.
    The XSPICE truncation tolerance is set back to 7, which left the
    residual unchanged at ss (nominal) and cut the run from 98 to 54 s.
    The controller and its input latches add about 250 devices, so a
    mismatch sample takes 80 to 157 s with three runs on the machine,
    against 144 s for the first bench in CI.

4.13 Slow regeneration near balance at ss (open)
    Near balance both outputs sag together to about 0.3 V, where the
    cross-coupled NMOS run far below threshold, and the decision slows with
    a time constant of about 9 ns at ss, 0.55 V. A read 3.5 mV from the trip
    point decides 17 ns after SAE and one 1.5 mV away 25 ns after it. Inputs
    within about 1.5 mV of the trip point make no decision before SAE falls,
    and the SR latch keeps the previous Q. The controller's search and the
    trim bench's bisection then take a stale decision, and the measured trip
    points land on bisection steps (-2, -4, -8 and -12 mV). The residual
    over ten samples at ss was 0.1 to 12.1 mV, three of them above the 5 mV
    limit, and the raw sigma 3.0 mV (trim bench, ss, 10 samples). The raw
    figures carry the same stale decisions.

    The stale decisions turned out not to set the residual. A successive
    approximation that gets either answer within 1.5 mV of balance still
    ends within half a step and that margin, and the samples that missed
    had taken decisions 4 to 10 mV from balance. Those came from the
    calibration input path (Section 4.14) and from kickback through unequal
    pass gates (Section 4.16). The attempts:

    a. 0.3 um regenerating NMOS with units of 1.4 fF: span 22 to 28.5 mV at
       ss, 0.55 V (Section 4.9);
    b. units of 2.7 fF: span 46 mV at ss, but the output load sets the
       9 ns time constant;
    c. b with SREF restored before each read (Section 4.11): the history is
       gone, the stale decisions near balance remain;
    d. c with the calibration path of Section 4.14: 0.1 to 12.1 mV, 4 of 40
       samples above 5 mV, raw sigma 4.96 mV (``signoff sim
       signoff/sirten.toml trim --corner ss``, 40 samples, commit b90f12d);
    e. d with the pass gates of Section 4.16: 0.1 to 7.9 mV, 1 of 40
       samples above 5 mV, raw sigma 5.94 mV (``signoff sim
       signoff/sirten.toml trim --corner ss``, 40 samples, commit
       1f7149b). Sample 24 kept code 8 with a raw offset of -7.9 mV and
       has not been traced. These pass gates raised the half-select
       excursion past its limit and were taken back (Section 4.17).

    Kickback still reaches the inputs through the pass gates, so a small
    preamplifier ahead of the latch, which would keep it off both paths,
    is the next step.

4.14 Calibration input path at ff and fs
    In three mismatch samples each at ff (0.75 V and 0.55 V) and fs, every
    search ended at code 8 (1000) and the residual equalled the raw offset,
    7 to 20 mV (trim bench, ff and fs, samples 1 to 3). A trim bench run at
    ff, 0.75 V with the latch, mux and trim nodes saved (sample 1, commit
    0a304ac) showed SAIN 9.2 mV below SREF when SAE rose in every
    calibration cycle, against 1 mV in a read with no difference. The switch that put VREF on SAIN was
    gated by CAL and PCH through a NAND and an inverter, so its PMOS opened
    an inverter delay before its NMOS, where the SREF switch opens its NMOS
    first. At VREF the PMOS holds nearly all the channel charge, and with
    the NMOS still on, most of its injection drained back to VREF. As PCH
    fell SREF rose 11 mV and SAIN 2 mV, and the search took the difference
    for latch offset.

    SAIN is now fed in calibration through a copy of the whole SREF path: a
    copy of the SREF switch on PCH and its inverse samples VREF onto the
    stand-in capacitor, which reaches SAIN through the CAL pass gate. SAIN
    then lies 0.3 mV from SREF at SAE in calibration (same run, commit
    b90f12d), and the searches end at codes 7 and 8. The same fault
    reached the whole macro, whose four muxes share the cell, as a common
    shift of every latch's search.

    The row stays unmet for a second reason. The trim step grows with the
    input pair's overdrive. The trimspan bench gives a mean step (the lower
    span over 7.5 codes) of 7.0 mV at ss, 0.55 V, 15.2 mV at fs, 0.55 V,
    17.4 mV at ff, 0.55 V and 27.7 mV at ff, 0.75 V (``signoff sim
    signoff/sirten.toml trimspan``, commit 1f7149b).
    The step from code 8 to code 7 is larger still, 45 to 53 mV at ff,
    0.75 V and about 23 mV at fs, 0.55 V in the samples below. A correct
    search leaves up to half a step, and every search of the row's run
    ended at the code nearest the raw offset. The residual was 16.1, 3.9
    and 20.6 mV at ff, 0.75 V and 6.9 mV in each sample at fs, 0.55 V
    (``signoff sim signoff/sirten.toml trim --corner ff,fs``, 3 samples,
    commit 1f7149b). A 4-bit capacitive trim with at least 40 mV of span
    at ss can't reach 5 mV at ff and fs, so the row stays open as written.

    The offsets bench at ff, 0.75 V ended at codes 8, 7, 8 and 7 for the
    planted offsets of +30, -30, +10 and -10 mV (``signoff sim
    signoff/sirten.toml offsets --corner ff``, commit 1f7149b). The codes
    rise with the offset, but +10 and +30 mV share a code, and so do -30
    and -10 mV, because 20 mV is less than one step there. That run counts
    two pairs out of order, and the trim_wiring row is judged at tt only.

4.15 Trim span run stopped at fs, 0.75 V
    One transient of the trimspan search at fs, 0.75 V stopped with
    'timestep too small' at node vref 55 ns in (code 15, difference
    -175.5 mV, within 0.2 mV of the trip point). The latch sat balanced
    with both outputs at 0.33 V, and vref, which carried only the junctions
    of the off switches behind 2 kOhm, was the node that failed to
    converge. The core puts 10 fF of wire on VREF, and the trimspan and
    trim benches now carry that capacitance. The same transient then ran
    through and the latch resolved 3 ns later, and the point gave 167.6 mV
    (``signoff sim signoff/sirten.toml trimspan --corner fs --at
    vdd=0.75``, commit b90f12d).

    After the pass gates of Section 4.16 the whole row ran without a stop
    (``signoff sim signoff/sirten.toml trimspan``, commit 1f7149b). The
    table gives the span and the mid-code trip point at each point.

    ======  ==========  ===========  ===============
    Corner  Supply (V)  Span (mV)    Mid trip (mV)
    ======  ==========  ===========  ===============
    tt      0.55         85.4        -0.3
    tt      0.75        172.3         2.1
    ss      0.55         52.6        -3.8
    ss      0.75        136.4         0.3
    ff      0.55        130.5         2.6
    ff      0.75        208.0         5.9
    sf      0.55         71.5        -0.4
    sf      0.75        155.8         1.4
    fs      0.55        114.1         1.8
    fs      0.75        197.1         4.3
    ======  ==========  ===========  ===============

    The span is the lower side everywhere. Code 0 trips beyond the
    +256 mV search range at every point, at ss, 0.55 V too, where it
    tripped at +89 mV before the wider pass gates.

4.16 Kickback through unequal pass gates
    With the calibration path of Section 4.14, four of 40 samples at ss
    still missed (Section 4.13, attempt d). Traces of samples 13 and 25
    showed SAIN and SREF equal to 0.5 mV when SAE rose, but during the
    decision the kickback moved SAIN against SREF by up to +10 mV in a read
    and -9 mV in calibration. The kickback returns through the pass gate
    in front of each input, at ss mostly through its PMOS at a gate drive
    of about 0.45 V, where the mismatch of the 1 um by 0.13 um devices
    gives each path its own transient. A read goes through the word's pass
    gate and calibration through the CAL pass gate, so the search trimmed
    out a transient that reads do not see. In a nominal scratch bench at
    ss the two paths differed by only 1.6 mV, and the calibration unit
    moved the trip point by 2.4 mV against a code step of 4.8 to 5.4 mV.

    Every PMOS pass gate of the mux and its copies on SREF is now 3 um by
    0.2 um. Samples 13, 22, 25 and 27, which had given -7.9, -7.9, -12.1
    and -7.9 mV, gave -1.9, +0.1, +0.1 and -3.9 mV (their signoff decks
    rerun with the new mux, commit 1f7149b). Over 40 samples the worst
    residual fell from 12.1 to 7.9 mV (Section 4.13, attempt e). Read
    access at ss is 37.1 ns (access bench, ss), half-select 1.3 mV at
    0.55 V and 7.2 mV at 0.75 V (halfselect bench, ss), and the trim span
    is met at all ten points (Section 4.15). The function run at tt read
    with 0 bit errors (``signoff sim signoff/sirten.toml function --corner
    tt``). All of these ran at commit 1f7149b.

4.17 Wide pass gates and half-selected bitlines
    The clean-clone CI run of commit 1a4dc3a, the first with the wide pass
    gates of Section 4.16, the row path of Section 5.22 and the shortened
    array of Section 6.10 together, missed half_select for the first time:
    14.66 mV at ss, 0.55 V and 10.26 mV at ff, 0.75 V, with 7.5 to 9.4 mV
    at the other 0.75 V points, where the same row had stayed below
    3.9 mV. The latch's kickback on SAIN reaches the bitlines of the
    half-selected words through the off pass gates, and the 3 um PMOS
    carry about seven times the overlap and junction capacitance of the
    1 um ones. The halfselect bench at ss was rerun on that commit with
    one part taken back at a time (``signoff sim signoff/sirten.toml
    halfselect --corner ss``, both supplies).

    ====================================================  ===========  ===========
    Netlist                                               0.55 V (mV)  0.75 V (mV)
    ====================================================  ===========  ===========
    CI run, every change                                  14.66        7.54
    row path of commit 0a304ac                            1.40         7.17
    read mux of commit 0a304ac                            4.47         3.34
    read mux of commit b90f12d (1 um gates, new
    calibration path)                                     7.24         3.31
    ====================================================  ===========  ===========

    The pass gates are back at 1 um by 0.13 um, and the calibration path of
    Section 4.14 is kept. The calibrated offset at ss is then that of
    attempt d of Section 4.13 (12.1 mV worst over 40 samples, at commit
    b90f12d), and matching the two kickback paths without loading the
    half-selected bitlines stays open; a preamplifier ahead of the latch
    would keep the kickback off both. With the 1 um gates the half-select
    excursion was 7.24 and 3.31 mV at ss (0.55 and 0.75 V) and 2.44 and
    4.23 mV at ff, the trim span at ss 40.1 mV at 0.55 V (mid-code trip
    -4.5 mV) and 104 mV at 0.75 V, and read access at ss 35.43 ns
    (``signoff sim`` of halfselect, trimspan and access at ss, and
    halfselect at ff, on the netlist of commit fb00a4c). The same netlist
    gave 1.02 to 3.97 mV of half-select excursion at tt, sf and fs and a
    trim span of 56.5 to 184.4 mV at the eight other points (``signoff
    sim`` of halfselect at tt, sf and fs and of trimspan at tt, ff, sf
    and fs, both supplies). The span at ss,
    0.55 V is 0.1 mV above its limit, so any further load on the trim nodes
    must be checked against it.

4.18 Trim span at the low capacitance corner
    The crossings run after the low-phase fix of Section 5.26 (``make
    crossings``, doc/crossings.rst as first written at commit 6b238aa)
    missed trim_span at ss, 0.55 V, 0 C with the kit's best-case resistor
    and capacitor corner: 36.6 mV, where the same bench gave 40.25 mV with
    the worst-case corner that ss carries (``signoff sim`` of trimspan at
    ss). The trim units are MIM capacitors, whose value that corner lowers,
    while the latch's own output capacitance is MOS and does not move
    with it. The units are now 1.45 um square, 3.4 fF at typical against
    2.7 fF (a 1 V per ns ramp into one unit, ngspice, outside CI). The
    span at ss is then 45.25 mV at 0.55 V (mid-code trip -4.9 mV) and
    114.1 mV at 0.75 V, at ff 125.4 and 201.8 mV, and at the crossing
    41.4 mV (``signoff sim`` of trimspan at ss, at ff and at the crossing's
    own configuration). A larger unit adds to the latch's output load and
    to the trim step, which half an LSB of residual offset follows. The
    clean-clone CI run of commit 9403235 then gave a calibrated offset at
    ss, 0.55 V of 7.875 mV worst over 40 samples (2 above 5 mV, raw sigma
    5.56 mV), against 12.1 mV with the 1.3 um units (Section 4.17), and
    13.375 mV worst at ff and 4.125 mV at fs over three samples each; read
    access at ss was 38.76 ns and the half-select excursion at most
    4.35 mV.

4.19 Latch inputs isolated at SAE (attempt 6)
    Both latch inputs were put behind equal 1 um PMOS switches, opened by
    ISO = OR(sa1, SAE) before SAE rose and closed after it fell, so that
    the latch would decide on the charge held on its own input gates and
    its kickback would stay inside it. In the trim bench at ss, 0.55 V
    (sample 1, ngspice on the deck that ``signoff sim`` wrote, outside CI)
    the held gates followed their own channel. ISO's rise lifted both from
    0.508 to 0.585 V, SAE's rise then pulled both to 0.31 V as the tail and
    the input drains fell, and the input pair, now below threshold, made no
    decision while SAE was high. All four samples ended at code 0000 with
    the raw search at its -64 mV edge. A held input needs a sampling
    capacitor several times the input pair's gate capacitance (about
    11 fF), and while the input tracks, that capacitor hangs on the read
    bitline and divides the read signal. The switches were taken out. The
    change's own review is listed in the design review, Section 4.

4.20 Inputs restored during a slow decision (attempt 7)
    PCH rises at the falling clock edge, while a decision near balance at
    ss can stay open for another 18 to 20 ns. SREF is then restored through
    the VREF switch, and in the trim bench the bitline through its own
    switch, so both inputs move along different paths in a read and in
    calibration (DR22). PCH was made NOR(CLK, SAE), so that it rose only
    after SAE fell, and the latch reopen delay took a small inverter of its
    own. The trim bench at ss then gave 8.125 mV worst over 40 samples with
    attempt 8 (Section 4.24), but the half-selected bitlines moved 23.0 mV
    at ff, 0.75 V against the limit of 10 mV (``signoff sim`` of
    halfselect at every point, commit bbfd068). Taking back one change at a
    time at ff, 0.75 V gave 23.6 mV with the old word ground, 23.7 mV with
    the old latch and 7.7 mV with the old controller (``signoff sim`` of
    halfselect at ff, 0.75 V on copies of commit 922bf94, outside CI). The
    precharge hold was taken back. Which edge of the new timing lifted the
    half-selected bitlines was not traced.

4.21 Floating trim plates (attempt 8)
    The bottom plates of the trim groups that were out floated. Each time
    their output fell they were pushed below ground, and over the cycles
    they charged up through the switch junction (M4 of the design review),
    so the trip point followed the last few decisions. Two PMOS in series
    now pull each such plate to VDD while SAE is low. The plate then
    follows its output down without going below ground. The pumped plates
    had been giving part of the trim span. With the plates reset and the
    1.45 um units the span at ss, 0.55 V fell from 45.25 to 34.5 mV, and
    code 0 tripped at +44.1 mV where it had tripped beyond +256 mV
    (``signoff sim`` of trimspan at ss on the working tree, outside CI,
    with the precharge hold of Section 4.20 still in). Units of 1.7 um
    gave 41.4 mV in the same way. The units are now 1.9 um square, which
    give 46.5 mV at ss, 0.55 V (``signoff sim`` of trimspan at every point,
    commit 510f2b9) and 42.6 mV at ss with the kit's best-case resistor
    and capacitor corner (``make crossings`` on the same commit). Around
    the mid code the step at ss is 7.0 mV (codes 7 and 8).

4.22 Decisions near balance at ss
    A trim bench transient at ss, 0.55 V with the latch's inputs and
    outputs saved (sample 2 with attempt 7, ngspice on the deck that ``signoff sim``
    wrote) showed where the residual is known. Reads of -4.5 mV and
    -21.7 mV decided in 23.5 and 9.5 ns, while reads of -5.6 to -9.7 mV
    made no decision in the 27.7 ns that SAE was high. Both outputs stayed
    near 0.34 and 0.19 V, where the cross-coupled PMOS run far below
    threshold, and the SR latch kept the last Q. The controller's search
    and the bench's own bisection take such a stale Q for a decision, so
    a trip point is known only to within about 2.5 mV either side, and the
    raw and residual figures land on bisection steps. A latch that
    regenerates from this state within SAE at ss, 0 C needs stronger
    cross-coupled devices at no more output capacitance, which the trim
    span at ss leaves no room for.

4.23 Trim bench on the extracted bitline
    The trim bench held its read bitline on a 26 fF MIM, while RBL0 of the
    extracted array is 27.9 fF at ss and 16.1 fF at ff with the drains of
    its 16 read ports (DR24). The whole array would make each sample about
    seven times dearer (the first 10 cycles took 347.9 s against 46.8 s),
    so ``scripts/cut_bitline.py`` cuts from the array's extraction the 128
    devices and 1,287 capacitors on the four bitlines of a mux and ties
    every other net to its idle level. RBL0 then carries 28.7 fF at ss. The
    searches end on 0.25 mV intervals over +-64 mV (raw) and +-32 mV
    (residual), and a sample costs about 140 s of CPU time (scratch runs
    of the deck that ``signoff sim`` wrote, at ss). Note that the mismatch
    draw follows the order of the devices in the netlist, so a sample of
    this bench is not the same draw as the sample of that number before.

4.24 Calibrated offset after attempts 6 to 8
    The netlist that stands has the trim plates reset, the 1.9 um units and
    the extracted bitline, with PCH at the falling edge as before. The trim
    bench at ss, 0.55 V gave a worst residual of 7.875 mV over 40 samples,
    with 3 of 40 above 5 mV, a median of 0.625 mV and a raw sigma of
    5.47 mV (``signoff sim signoff/sirten.toml trim``, commit 510f2b9,
    outside CI). All three misses are searches that ended one code from
    the nearest: samples 1 and 5 ended at code 7 with raw offsets of -14.1
    and -15.9 mV, and sample 10 kept code 8 with -7.9 mV. The other 37
    residuals are at most 3.9 mV. With PCH also held until SAE fell
    (attempt 7, commit 268a173) the same bench gave 8.125 mV worst, with 2
    of 40 above 5 mV (samples 22 and 37, again one code off) and 38 at
    most 3.9 mV. What is left is the search's own errors near balance
    (Section 4.22), and the row stays open after eight attempts with
    7.875 mV as its best figure.

    At ff, 0.75 V the residuals of the three samples were 26.4, 7.4 and
    5.9 mV, and at fs, 0.55 V 4.4, 0.4 and 1.9 mV (same run). Every search
    at ff ended at the code nearest the raw offset. Sample 1 there had a
    raw offset of -32.9 mV at code 8 and +26.4 mV at code 7, a step of
    59.3 mV, so half a step exceeds 5 mV (Section 4.14).

4.25 Half-selected bitlines at ff with the worst-case RC corner
    The crossings run on commit 510f2b9 missed half_select at ff, 0.75 V,
    85 C with the kit's worst-case resistor and capacitor corner: 14.32 mV
    against the limit of 10 mV. The latch of commit 447dd00 gave 5.91 mV
    there. A trace of that deck showed the cause at the falling edge of
    SAE after read 4 (word 3, then word 0), with the clock falling at
    500 ns. The drain reset of the input pair raised dip from 0.03 to
    0.68 V between 503.0 and 503.5 ns, and through XMINP's gate it lifted
    SAIN0, floating between the two words' pass gates, to 0.877 V. Word 0's
    pass gate opened at 503.4 to 503.6 ns and SAIN0 dumped that charge on
    RBL0, which peaked 14.31 mV above VDD at 503.59 ns. Every excursion was
    on the next word's bitline, 3.5 to 3.7 ns after the falling edge. The
    plate reset of Section 4.21 had moved the kick past the word change,
    since its nine PMOS put 5.1 um of gate per latch on SAE (about 42 ps
    later fall) and the 1.9 um units slow the drain reset.

    The drain reset devices (XMRDP and XMRDN) are now 1.2 um wide, from
    0.6 um, so the kick is over sooner. The crossing then gave 4.92 mV
    (``signoff sim`` of halfselect at that crossing on a scratch copy of
    the working tree). The trim span moved from 46.5 to 45.1 mV at ss,
    0.55 V and from 42.6 to 41.1 mV at ss with the best-case resistor and
    capacitor corner, and the search at ff, 0.75 V ended on the same codes
    with residuals of 25.4, 7.1 and 5.1 mV (26.4, 7.4 and 5.9 mV before),
    in the same kind of runs. The margin still rests on a race between the
    reset and the word change. On a one-latch scratch bench that matched
    the full deck within 1 mV, 75 ps more SAE delay raised the figure with
    the wider reset from 5.23 to 10.76 mV. The crossings were then rerun on
    the final netlists, and all 28 runs met their rows (``scripts/crossings.py``
    with 8 jobs on commit 351bc04, whose netlists are those of commit
    36c2765).

    A helper's first cut also tied each out plate to its own output
    through one PMOS on the group's select, which takes every gate off SAE.
    It gave 4.15 mV at the crossing (3.59 mV on the scratch bench, 4.03 mV
    with the 75 ps) and a trim span of 53.4 mV at ss, but the residuals at
    ff, 0.75 V grew to 32.0, 14.6 and 11.1 mV, because the step between
    codes 7 and 8 grew, and at ss 4 of 40 samples were above 5 mV (worst
    7.875 mV, median 0.875 mV). The plate reset was therefore kept. The
    same helper found that the code-8 trip point at ss still moves 4.25 mV
    after four reads of 30 or 100 mV of either sign with the plate reset,
    so the reset does not remove all of the history of M4. That is not
    traced.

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

5.14 Periphery cut
    The plan (Section 5) asks for the periphery's devices and switching to
    be cut before a pattern run is allowed past 30 minutes. The row
    predecodes of ``sirten_predec`` now leave active low: P0WB and P0RB are
    NAND3 of the two low address bits and the latched strobe, and P1SB is a
    NAND2 of the two high bits, each without an output inverter. Each row
    slice of ``sirten_rowdrv`` then makes WWL and RWL with one NOR2 apiece
    (3 um PMOS in a two-high stack, 0.8 um NMOS), instead of a NAND2 and an
    inverter. The plan names NAND-based word line drivers; a NOR2 of active
    low predecodes is the same logic with one stage fewer on the static
    row path. The word selects became NOR2 of the word decode and the
    inverted strobes. The predecoders fell from 244 to 192 transistors and
    each row slice from 28 to 24, so the periphery fell from 1,281 to 1,165
    and the macro from 3,937 to 3,821, 3% fewer devices to evaluate at
    every Newton iteration.

    On the same 20-cycle copy of the pattern deck at tt, 0.55 V (ngspice
    on the deck that ``signoff sim`` wrote, KLU, gear, ``trtol`` 1, 2 ns
    maximum step, both runs on the machine together), the run before the
    cut took 12,504 iterations over 3,284 time points (713 rejected) in
    470 s of transient, and the run after it 12,188 iterations over 3,221
    points (687 rejected) in 494 s. The iterations fell 2.5%; the time per
    iteration rose from 37.6 to 40.5 ms in that pair, which the device
    count does not explain, so load on the machine is the likely cause and
    the time is not read as a result. The function run at tt after the cut
    met function_tt with 0 bit errors, calibration in 8 cycles and 725.3
    iterations per cycle (``signoff sim signoff/sirten.toml function
    --corner tt``, seven runs on the machine, and the same figures in the
    clean-clone CI run of commit 6add44f, 11.5 minutes), against 731.5 in
    the last clean-clone CI run before it.

    The cut moves three figures of ``signoff sim`` runs. The half-select
    excursion at ff, 0.75 V fell from 5.17 to 4.36 mV, the active current
    at tt, 0.6 V rose from 6.30 to 6.67 uA, and read access at ss, 0.55 V,
    0 C rose from 64.26 to 65.54 ns (the same bench run on the commit
    before the cut gave 64.26 ns). In that access run RWLM of the zeros read
    falls 6.3 ns earlier (364.33 against 370.63 ns), since RWL is now one
    stage after the latched address, while SAE and Q keep their times
    (391.5 and 429.9 ns). The figure counts from the RWLM fall, so it grew
    although the read ends at the same time. The holding read's SAIN to
    SREF difference is 57.6 mV (58.1 before). The clean-clone CI run of
    commit 6add44f gave the same three figures (4.36 mV, 6.67 uA and
    65.54 ns).

    The cut saves about 5% of a pattern run, far from the 4x the budget
    needs. Section 5.15 gives where the remaining time points go.

5.15 Where the function run's iterations go, and solver settings tried
    The function run at tt after the periphery cut (Section 5.14) was
    repeated with every node saved (ngspice on the deck that ``signoff
    sim`` wrote, outside CI): 22,485 iterations over 4,482 accepted and
    1,361 rejected time points, 725.3 per cycle. The eight write cycles
    took 139 accepted points per cycle and the eight read cycles 189. In
    the read cycles 48 points fell in the 10 ns after the falling edge
    (the replica word ground and bitline restoring, the input latches
    reopening, the predecoders), 22 in the 10 ns after that, 44 in the
    10 ns after the rising edge and 33 in the next 10 ns (the replica
    bitline, the SAE buffer, the latches and the outputs with their loads);
    the four quiet 10 ns stretches took 5 points each, the 2 ns maximum
    step. For each accepted step, the node whose value lay farthest from a
    quadratic through the three steps before it (a voltage stand-in for
    the truncation error, which ngspice takes from charges) was most often
    the unloaded output of the controller's clock sampling buffer, the
    replica word ground, the SAE buffer and the output loads.

    Solver settings tried on the same 31-cycle deck (ngspice on copies of
    the deck, four to eight runs on the machine). Iterations are for the
    whole run.

    ==========================================  ==========  ==============================
    Setting                                     Iterations  Result
    ==========================================  ==========  ==============================
    benches' own (gear, ``trtol`` 1, 2 ns)      22,485      0 bit errors at tt; 16 at ff
                                                            (22,436); stopped at ss at
                                                            2.2288 us
    10 ns maximum step                          21,371      0 bit errors at tt
    ``vntol=1e-5``                              22,274      0 bit errors at tt
    controller sampled at its buffers' outputs  22,827      0 bit errors at tt
    controller as fixed sources, ``trtol`` 1    22,478      0 bit errors at tt
    the same at ``trtol`` 7                     --          stopped at 1.6087 us, node a0
    ``method=trap``                             17,860      0 bit errors at tt
    ``reltol=2e-3``                             17,407      0 bit errors at tt
    trap and ``reltol=2e-3``                    14,580      0 bit errors at tt, fs and sf;
                                                            stopped at ss (2.2286 us) and
                                                            ff (2.2009 us)
    trap and 10 ns                              16,035      0 bit errors at tt; 16 at ff;
                                                            stopped at ss (1.4297 us)
    trap, ``reltol=2e-3`` and 10 ns             --          stopped at tt (1.9082 us)
    trap, 10 ns and ``xtrtol=7``                --          stopped at tt (1.4135 us)
    ==========================================  ==========  ==============================

    The controller's bridges cost nothing: with fixed sources in their
    place (the codes and CAL timing of the cosimulated run) the count
    stayed within 0.1%, so the plan's suspects among the bridges and the
    zero-hysteresis sampling are cleared for the count at ``trtol`` 1.
    Trap and a looser ``reltol`` save a third, but every stop in the table
    but one is 'timestep too small' at 2.5e-21 or 1.25e-20 s with no node
    named, and the stops move with any change of circuit or setting. In the
    saved run of the stop at tt at 1.9082 us, the input latches had just
    reopened after the falling edge: G rose over 3 ns, CLKD coupled to
    0.73 V and the clocked inverters' stack nodes to 0.65 V, and the
    latched data jumped 0.35 V in the last 1 ns step. A copy with a sharp
    reopen (the 1.5 um delay stage followed by two short inverters, G and
    GB drivers doubled) ran through at ss but stopped at tt at 0.5703 us
    during calibration, so that change is not kept. A whole pattern run at
    tt, 0.55 V after the cut with trap and a 10 ns maximum step (ngspice on
    the deck that ``signoff sim`` wrote, outside CI, seven other runs on
    the machine) read 0 of 260 bits wrong with calibration in 8 cycles, at
    562.7 iterations per cycle (91,721 in all) in 45.3 minutes and 2,697
    CPU seconds; since that setting stops the function deck at ss, one
    finished point does not make it safe for the pattern's fifteen. The
    benches keep their settings. The run at ss with them stopping is new; a pattern run at ss
    cannot finish with them either, besides its cost (Section 5.16).

    Where the stops come from. Copies of the deck with the controller
    replaced by fixed sources, so with no XSPICE device and ``trtol`` set
    to match, stopped at the same instants under trap, a 10 ns step and
    ``trtol`` 7 (1.41346 us at tt) and under trap with ``reltol=2e-3`` at
    ss (2.22863 us), and there ngspice named the node that did not
    converge: the address pin a0. The controller's devices therefore do
    not cause these stops; they only hide the node's name. With 50 fF
    instead of 10 fF on every pin the stop moved to 1.75634 us, still at
    a0, and with the pins driven through 1 Ohm instead of 2 kOhm to
    1.60939 us at a1. The pins drive only the input latches' clocked
    inverters, whose stack nodes float above the supply while the latch is
    shut. A copy with two inverters between each pin and its latch ran the
    benches' own settings through at ss (where they stopped at 2.2288 us
    without it; every word still read 1111) and at tt (726.5 iterations
    per cycle, 0 bit errors), but still stopped with trap, 10 ns and
    ``xtrtol=7`` at tt (1.61363 us; without XSPICE at the same instant,
    again at a0, which then drove one static inverter) and with trap and
    ``reltol=2e-3`` at ss (2.39329 us). Without XSPICE, gear at ``trtol`` 1
    finished at ss and trap with ``reltol=2e-3`` finished at ff. Every stop
    without XSPICE named a pin, whatever the pin drove, at an instant that
    moves with any change; the stops follow the long steps taken into the
    clock edges, and the pin node, 2 kOhm into about 12 fF and so the
    stiffest, is where Newton gives up. None of these changes is kept
    here; the pin buffer is a candidate for the corner work, since it let
    the benches' own settings run at ss.

5.16 Every read 1111 at ff and at ss
    The function run is judged at tt only, and no pattern run has been
    made at another corner, so the whole macro had not read at any other
    corner. The decks that ``signoff sim`` wrote for the function bench at
    ss and ff were run outside CI (Section 5.15). At ff, 0.75 V, 85 C the
    run finished and read every word as 1111, 16 of 32 bits wrong
    (22,436 iterations, 723.7 per cycle). With every node saved, all four
    latches ended calibration at code 3 (0011), where tt ends at 6 (0110):
    each trim bit changed 0.22 to 0.35 ns before SAE rose, in the cycle
    whose decision the controller used, because the replica bitline at ff
    falls in about 0.6 ns and SAE crosses half the supply 1.4 ns after
    CLK does.
    This is the calibration timing fault of the plan's review (DR11), seen
    in the whole macro; its fix belongs to the corner work that follows.
    A holding read at ff then entered the latch with SAIN 67 mV above SREF
    and still came out 1, since the trim sat about four LSB off.

    At ss, 0.55 V, 0 C the run with the benches' own settings stopped at
    2.2288 us ('timestep too small'); a copy with the sharp reopen of
    Section 5.15 finished and also read every word as 1111. Its cause was
    not traced; the sense latch makes no small-signal decision at ss
    (Section 4.6, DR12), and its read access there (65.5 ns) is past the
    read check's sampling point, 60 ns after the RWLM fall.

5.17 Input latches and reopen delay with every node driven
    The stops of Sections 5.9 and 5.15 came at latch reopen and named an
    address pin, which drove only the clocked inverters of the input
    latches, whose stack nodes float while the latch is shut. Each input
    latch of ``sirten_ctrl`` is now a static inverter on the pin, a
    transmission gate into the storage node, forward and feedback inverters,
    and a feedback transmission gate that is on only while the latch is
    shut, so no node floats in either phase and the two gates never fight.
    It keeps 10 transistors. The reopen delay keeps its 1.5 um long NMOS,
    now with its gate on VDD below a short switch driven by CLKB, so the
    CLKB edge reaches CLKD only through short devices. G and GB are two
    sharp inverters after the NOR of CLK and CLKD. The controller grew from
    201 to 204 transistors and the macro from 3,821 to 3,824.

    The delay from the CLK fall to the G rise, with the controller alone
    (ngspice, 2 kOhm pins, 30 fF on WEN), is given in the following table.
    The first cut's CLKD reached only 0.28 V in the high phase at ss, so
    there the latches reopened before WEN had fallen.

    ======  ==================  ================  ==============  ==============
    Corner  WEN fall, ns        G rise before     G rise now      CLKD max now
    ======  ==================  ================  ==============  ==============
    tt      3.0                 3.4               6.4             0.613 V
    ss      9.2                 8.1               20.5            0.637 V
    ff      0.8                 1.1               1.2             0.767 V
    ======  ==================  ================  ==============  ==============

    CLKD still rises 63 mV above the supply at tt (0.80 V before), since
    the short switch couples the CLKB edge. Halving the switch widths gave
    0.589 V and was not kept, because the runs below had started.

    Every run below is ngspice on a 22-cycle copy of the pattern deck
    (calibration, two opposite writes and their two reads, one with its
    pins changed 5 ns after the rising edge), built from the cells as
    ``signoff sim`` writes them, with the initial state set on row 0 only.

    =============================================  ======  ==========  ==========  =======================
    Setting                                        Point   Iterations  Per cycle   Result
    =============================================  ======  ==========  ==========  =======================
    first cut, benches' own (gear, 2 ns)           tt      14,367      653         0 bit errors
    first cut, trap, reltol 2e-3, 10 ns, xtrtol 7  tt      --          --          stopped at 1.7086 us
    benches' own                                   tt      15,386      699         0 bit errors
    trap, reltol 2e-3, 10 ns, xtrtol 7             tt      --          --          stopped at 1.9129 us
    trap, 10 ns, xtrtol 7                          tt      --          --          stopped at 1.7104 us
    gear, reltol 2e-3, 2 ns                        tt      12,096      550         0 bit errors
    gear, 2 ns, xtrtol 7                           tt      8,735       397         0 bit errors
    =============================================  ======  ==========  ==========  =======================

    Trap still stops after the new latches, so the floating stack nodes
    were not the whole cause. Gear with ``xtrtol=7`` at the decks' 2 ns
    step is the cheapest setting that ran through the 22-cycle copy, at
    tt and also at ss (7,271 iterations, 331 per cycle, 4 bit errors) and
    sf (8,266, 376 per cycle, 0 bit errors). A whole pattern run at tt,
    0.55 V with it stopped with 'timestep too small' at 4.9155 us, so the
    benches keep ``trtol`` 1. With their own settings the copy costs about
    699 iterations per cycle, about 41 minutes for a whole pattern run at
    21 ms an iteration, against the 27-minute bound. No whole pattern run
    was made with the new latches.

5.18 Fewer initial conditions
    The macro decks set every cell on both nodes, 512 ``.ic`` values, and
    each one slows every iteration of the initial solution. The stimulus
    now sets q only, and only on the rows that the sequence writes or
    reads, since a write half-selects its whole row: 80 values for the
    function run and 256 for the pattern. The core benches keep every cell
    on q alone (256 values), because their leakage and half-select figures
    depend on the whole array.

5.19 Trial codes that change just before SAE
    The controller applied each trial code on the rising edge that starts
    the cycle whose decision it then used, which at ff left the trim
    settling a fraction of a nanosecond before SAE (Section 5.16). A hold
    cycle now follows every code change, so a decision is taken only on a
    code that has been still for a whole cycle, and calibration ends 11
    rising edges after reset release instead of 8. The latch model of the
    controller's testbench decides wrongly in a cycle whose code changed at
    its rising edge; the old controller fails that testbench with 36
    failures (``make logic``), and the new one passes it. The first access
    of the macro decks moved from cycle 14 to 17.

5.20 Trim wiring
    No macro bench had mismatch and the trim bench used one latch, so TRIM
    or decision wires crossed between latches passed every row. The
    offsets bench calibrates a copy of the macro whose latches carry
    planted offsets of +30, -30, +10 and -10 mV (latches 0 to 3), made by
    ``benches/offsets.py`` from the committed netlists, and counts the
    neighbours in offset order whose codes do not rise. At tt the codes
    were 7, 3, 6 and 5 and no pair was out of order (``signoff sim
    signoff/sirten.toml offsets --corner tt``, 22,302 iterations). A copy
    with the trim words of latches 0 and 1 crossed in the core ended at
    codes 0, 7, 6 and 5, two pairs out of order, so the row failed; that
    copy is the planted fault ``crossed_trim_wires``.

5.21 Whole macro at the other corners
    The function deck was run at five more points on commit 0a304ac, with
    the benches' own settings (``signoff sim signoff/sirten.toml function
    --corner C --at vdd=V`` on copies of the configuration that differ
    only in name, three runs at a time, eight to thirteen runs on the
    machine). The deck also wrote the trim codes, SAE and the latch inputs,
    and the codes below are those at the CAL_DONE rise.

    ==========  ==========  ==========  ==========  ===================
    Point       Bit errors  Cal cycles  Per cycle   Codes, latches 0-3
    ==========  ==========  ==========  ==========  ===================
    ss, 0.55 V  4           11          644.4       0111 (all four)
    ff, 0.75 V  0           11          745.6       1000 (all four)
    sf, 0.55 V  0           11          793.8       1000 (all four)
    fs, 0.55 V  0           11          697.2       1000 (all four)
    tt, 0.75 V  --          --          --          stopped at 63.0 ns
    ==========  ==========  ==========  ==========  ===================

    The macro no longer reads 1111 at ff (Section 5.16), so the hold cycles
    of Section 5.19 mended it. Without mismatch the four latches are equal
    and all of them end at the middle codes 7 or 8, so these runs say
    nothing about the searches that end at code 8 in the trim bench at ff
    and fs (Section 4.14). The failures at ss and at tt, 0.75 V are given
    in Sections 5.22 and 5.23.

5.22 Row path too slow at ss
    At ss, 0.55 V the two wrong reads were the first read after the writes
    (word 0 of row 0, expected 1010) and the read of word 3 of row 12
    (expected 1100). In both, every bit read 0 and SAIN sat 47 mV above
    SREF at SAE, as for a stored 0. RWLM of those reads fell 43.6 and
    36.0 ns after the rising edge, and SAE rose 38.7 ns after it. Reads
    of the row read last fell at 13 to 15.5 ns and gave 67 to 71 mV of
    signal, and reads of a new row fell at 26 to 27 ns and gave only 6 to
    22 mV.

    A 22-cycle copy with a write to row 15, then reads of rows 0, 12 and 15,
    with every node saved (ngspice on the deck that ``signoff sim`` wrote,
    ss, 0.55 V), showed where the time goes. Times are from the rising edge
    of the cycle that uses the address. The input latches reopen 23 ns
    after the falling edge, and each stage after them took 10 to 18 ns.

    ==========================================  ==========
    Event                                       Time, ns
    ==========================================  ==========
    latches reopen (G rises)                    -25.8
    latched address AL                          -14 to -16
    address complements A0B to A3B              -1 to -3
    row predecode P1SB                          +8
    REL, first read after a write               +0.4
    P0RB, first read after a write              +17.6
    RWL of the new row                          +18.7 to +35.4
    RWLM                                        +26.5 to +43.2
    SAE                                         +38.7
    WWL of the first write after calibration    +34.5
    WCOL of the same write                      +40.0
    ==========================================  ==========

    The latch outputs, the complements and the strobes were 0.6/0.3 um
    inverters driving 9 to 11 um of gates each, and the row NOR2 pulled up
    a word line through a two-high stack of 3 um PMOS. The first write
    after calibration also failed (its cells kept their initial state),
    since WWL and WCOL rose too late for the write's 28 ns at ss. The
    replica path that times SAE starts at the clock, not the address, so it
    can't wait for a late word line.

    The path was resized, with no device added: the latch output inverters
    of ``sirten_ctrl`` to 2.4/1.2 um, its WEL and REL inverters to 2.4/1.2
    um and their NAND3 to 1.2 um, the address complements of
    ``sirten_predec`` to 2.4/1.2 um and its strobe complements to
    1.2/0.6 um, the NAND3 predecodes to 2/2.4 um, the NAND2 predecodes to
    4 um, and the row NOR2 PMOS of ``sirten_rowdrv`` to 6 um. After it the
    function run at ss, 0.55 V read 2 bits wrong, calibration took 12
    cycles and the codes were 0111 (653.8 iterations per cycle), and at tt
    it read 0 bits wrong in 11 cycles (772.6 per cycle, both ``signoff
    sim``, every cell of the untouched rows still without an initial
    state). The remaining wrong read at ss is again word 0 of row 0, which
    read 1111. The 22-cycle copy of Section 5.24 at ss read its first write
    back as the initial state of the cells, so the first write after
    calibration still fails at ss. Its WE pin changes with the address,
    so the write strobe's own path (WE latch, the WEL NAND3, the WELB
    inverter and the word select NOR2 with its two-high 1.2 um PMOS ahead
    of WCOL) lies in series. This is open. Wider word select NOR2 (cs and
    es) and a stronger WELB inverter are the next step, and no run has
    been made with them.

5.23 Cells left at their metastable point
    At tt, 0.75 V the function run stopped with 'timestep too small' at
    63.0 ns, before reset release, with no node named. A copy of its deck
    cut at 70 ns with every node saved stopped at 61.8 ns. Since Section
    5.18 only the five rows that the function run touches had initial
    states, and the operating point had left all 176 cells of the other
    eleven rows with both nodes at 0.353 V, their metastable point. In the
    last accepted steps those cells were resolving together (q of rows 4
    and 7 falling from 0.34 to 0.29 V in 2 ns, qb rising). The macro decks
    now set q of every cell, 256 values, as the core benches do; the
    pattern deck already set every row. The function run at tt, 0.55 V
    with it read 0 bits wrong, calibration took 11 cycles and the
    run cost 772.1 iterations per cycle (``signoff sim signoff/sirten.toml
    function --corner tt``), against 772.6 with the 80 values before.

5.24 Cost of the pattern run, attempts
    A whole pattern run costs 166 cycles times the iterations per cycle
    at 21 ms each. Before the attempts, the first 50 cycles of the pattern
    deck at tt, 0.55 V on commit 0a304ac were run with gear, a 2 ns maximum
    step and ``xtrtol=7`` (ngspice on a copy of the deck that ``signoff
    sim`` wrote, cut at 5 us), where Section 5.17 had stopped a whole run at
    4.9155 us. It ran to the end with no stop, at 19,080 iterations (381.6
    per cycle) in 12.9 minutes, so that stop belonged to the circuit of its
    day.

    Each attempt is judged on a 22-cycle copy of the pattern deck
    (calibration, writes of words 0 and 1 of row 0, the second with late
    pins, and both read back), built from the cells as ``signoff sim``
    writes them, at tt and ss, 0.55 V and ff, 0.75 V, then by one whole
    pattern run at tt, 0.55 V. ngspice clamps every per-point iteration
    limit below 100 up to 100, so ``itl4`` changes anything only above it.

    Attempt 1 is gear, a 2 ns maximum step, ``set xtrtol=7`` and
    ``itl4=500``, on the resized periphery of Section 5.22 with every cell
    set (Section 5.23). The copy ran through at all three points.

    ==========  ==========  ===========  ==========  ==========  =========
    Point       Iterations  Time points  Per cycle   Bit errors  CPU, s
    ==========  ==========  ===========  ==========  ==========  =========
    tt, 0.55 V  8,485       2,011        385.7       0           304
    ss, 0.55 V  7,492       1,691        340.5       4           283
    ff, 0.75 V  10,088      2,445        458.5       0           353
    ==========  ==========  ===========  ==========  ==========  =========

    The four wrong bits at ss are the first write after calibration
    (Section 5.22), not the solver. The whole pattern run at tt, 0.55 V
    with the same settings (``signoff sim`` on a copy of the configuration
    with the pattern bench's limit raised to 150 minutes, eight to eleven
    runs on the machine) stopped with 'timestep too small' at 3.3121 us,
    no node named, after 38,678 iterations over 2,909 time points (1,186
    per cycle so far) in 14.7 minutes and 876 CPU seconds. That is 13.3
    iterations a point, against 4.2 on the copy, which points to many
    points that ran into the iteration limit before the stop, and with
    ``itl4=500`` each such point costs 500 iterations in place of 100. The
    raised limit made those points dearer and did not prevent the stop. The whole run at ff, 0.75 V with
    the same settings stopped the same way at 3.3562 us, after 46,716
    iterations over 3,734 points (1,390 per cycle so far), 11.6 minutes
    and 693 CPU seconds. Attempt 1 is not kept, and the pattern deck keeps
    its own settings.

    The stop at tt came 12.1 ns after the falling edge that ends the write of
    word 2 of row 3. WWL3 was still high, and WCOL2 fell slowly, from 0.55
    to 0.35 V over the 9 ns after the edge, while the input latches at tt
    reopen 6.4 ns after it (Section 5.17). WCOL is pulled down by a 1 um
    NMOS against 32 column gates, and it also rose slowly (half the supply
    about 7 ns after the rising edge). A column select still half on when
    the next address reaches the word lines leaves cells of the written
    word half-written, which is the kind of slowly resolving node that
    stopped the run at tt, 0.75 V (Section 5.23). A WCOL driver that
    returns within the reopen delay, so that no write is in progress when
    the latches reopen, is the next attempt. At ff the stop came 6.2 ns
    after the rising edge of the next write (word 0 of row 4), while its
    cells were flipping. After the falling edge before it WWL4 rose 3.5 ns
    after the clock, when WCOL2 of the word just written was still at
    0.24 V. No run has been made with a faster WCOL, because this
    session's run counts were used up.

    Attempt 2 is attempt 1 without the raised ``itl4`` (gear, a 2 ns
    maximum step and ``set xtrtol=7``), on the faster low phase of Section
    5.26, where WCOL falls before the latches reopen. The 22-cycle copy
    (ngspice on the cut copy of the deck, outside CI) read 0 bits
    wrong at all three points.

    ==========  ==========  ===========  ==========  ==========  =========
    Point       Iterations  Time points  Per cycle   Bit errors  Wall, s
    ==========  ==========  ===========  ==========  ==========  =========
    tt, 0.55 V  8,223       2,071        373.8       0           301
    ss, 0.55 V  7,379       1,676        335.4       0           258
    ff, 0.75 V  10,122      2,523        460.1       0           338
    ==========  ==========  ===========  ==========  ==========  =========

    Whole pattern runs with the same settings (``signoff sim`` on a copy of
    the configuration with the pattern bench's limit raised to 80 minutes,
    the deck with ``set xtrtol=7``, five to eight runs on the machine): at
    ss, 0.55 V the run read 0 of 260 bits wrong with calibration in 11
    cycles at 383.5 iterations per cycle (63,658 iterations over 12,803
    points) in 34 minutes, the first whole pattern run at ss to read
    every word right. At tt, 0.55 V it stopped with 'timestep too small'
    at 8.71098 us, 11 ns after a falling edge, after 71,600 iterations over
    8,183 points (827 per cycle so far, 8.75 per point against 4 on the
    copy). At ff, 0.75 V it stopped at 1.85598 us, 4 ns after WCOL1 rose
    for the second write while its cells were flipping and 1 ns after the
    late pins of the access after it began to change, after 19,018
    iterations over 2,132 points. Attempt 2 is not kept.

    Attempt 3 is attempt 2 with ``method=trap``, which saved a quarter at
    ff on the 22-cycle copy: 347.5 iterations per cycle at tt, 315.3 at
    ss and 353.0 at ff, 0 bits wrong at each (7,645, 6,936 and 7,766
    iterations). The whole run at tt, 0.55 V stopped with 'timestep too
    small' at 0.961555 us, during calibration, after 9,782 iterations over
    780 points. Attempt 3 is not kept, and the pattern deck keeps its own
    settings. After three attempts the pattern run's cost stays above the
    budget, and its rows stay in ``signoff/pending`` with the whole runs
    of Section 5.25 as their figures.

5.25 Whole pattern runs outside CI
    Since no attempt held, the pattern deck keeps its own settings (gear,
    ``trtol`` 1, a 2 ns maximum step). It now also writes the word lines,
    word selects and strobes, so that a wrong read can be traced. The
    runs below are ``signoff sim`` on copies of the configuration with the
    pattern bench's limit raised to 150 minutes, three at a time, eight to
    eleven runs on the machine.

    ==========  ==========  ===================  =====  =========  =========  ======
    Point       Settings    Result               Cal    Per cycle  Wall, min  CPU, s
    ==========  ==========  ===================  =====  =========  =========  ======
    tt, 0.55 V  attempt 1   stopped, 3.3121 us   --     1,186      14.7       876
    ff, 0.75 V  attempt 1   stopped, 3.3562 us   --     1,390      11.6       693
    ss, 0.55 V  attempt 1   stopped, 16.2927 us  12     853        34.4       2,065
    tt, 0.55 V  deck's own  0 of 260 bits wrong  11     842.6      71.1       4,270
    tt, 0.55 V  attempt 2   stopped, 8.71098 us  --     827        --         --
    ff, 0.75 V  attempt 2   stopped, 1.85598 us  --     --         --         --
    ss, 0.55 V  attempt 2   0 of 260 bits wrong  11     383.5      34         --
    tt, 0.55 V  attempt 3   stopped, 0.96156 us  --     --         --         --
    ss, 0.55 V  deck's own  0 of 260 bits wrong  11     758.0      70         --
    ff, 0.75 V  deck's own  0 of 260 bits wrong  11     849.0      77         --
    ==========  ==========  ===================  =====  =========  =========  ======

    Per-cycle figures of stopped runs are up to the stop. The run at ss
    stopped four cycles before its end, so signoff printed no figure.
    Sampled just before the next rising edge, 62 of its 65 reads had been
    made and only one was wrong, in all four bits: word 0 of row 0, the
    first write after calibration (Section 5.22). No run at ss or ff with
    the deck's own settings was made, because this session's count of
    whole pattern runs was used up. The run at tt took 139,868 iterations
    over 35,706 time points. At 842.6 iterations per cycle and 21 ms each a
    pattern run costs about 49 minutes alone, so the fifteen points of the
    row would cost CI about 12 CPU hours with these settings.

    The rows of attempts 2 and 3 and the two last rows ran after the
    low-phase fix of Section 5.26 (commit 6b238aa), five to nine runs on the
    machine; their CPU time was not recorded. The run at ss with the deck's
    own settings is the first whole pattern run at ss to read every word
    right with the settings CI uses, and the run at ff the first whole
    pattern run at ff.

5.26 Low phase too long at ss
    The first write after reads still failed at ss (Section 5.22). A
    22-cycle copy of the pattern deck (calibration, two writes to row 0 and
    their reads) at ss, 0.55 V on the extracted array read 4 bits wrong
    (ngspice on the deck, outside CI, 575 iterations per cycle). Its waves
    put WEL 2 ns after the rising edge of that write, WCOL 40 ns after it,
    so the cells had 10 ns of the high phase, and WCOL fell again 28 ns
    after the falling edge, after the input latches had reopened (R9).

    A scratch bench of the periphery alone (``sirten_ctrl``,
    ``sirten_predec`` and 16 row slices, 140 fF on each WCOL, 60 fF on each
    WWL, 40 fF on each RWL; a read, two writes to row 0, a late address
    change 5 ns after a rising edge and a write to row 1), which runs in
    under a second, gave the times below, from the clock edge named, at
    ss, 0.55 V, 0 C.

    ==============================================  ======  =====
    Event                                           Before  After
    ==============================================  ======  =====
    latches reopen (G), after the falling edge      20.5    14.4
    address latch output after G                    18      7
    WEL of the first write, after the falling edge  48.6    32.4
    WCOL of that write, after the rising edge       20.1    6.9
    WCOL falls, after the falling edge              19.4    5.3
    WEN falls, after the falling edge               8.9     5.8
    latches shut (G), after the rising edge         11.2    4.3
    old row's WWL falls, after the falling edge     66.9    38.2
    ==============================================  ======  =====

    Before, the old row's WWL fell 17 ns after the next rising edge, 7 ns
    after that write's WCOL had risen, so the write also reached the old
    row.
    Causes: the reopen ran through a NOR2 whose two-high PMOS stack took
    6 ns after the slow edge of the delayed clock and two inverters after
    it; the latch's 0.3 um by 0.13 um input gate moved its storage node at
    35 mV per ns; the strobe and word select gates had 0.6 to 1.2 um
    devices; WCOL was pulled down by 1 um of 0.13 um NMOS against 32 column
    gates; the row pull-downs were 0.8 um at 0.13 um.

    Fix, in ``sirten_ctrl``: the latches open on GB = NAND(CLKN, CLKDB),
    with CLKN an unloaded inverter of CLK and CLKDB an inverter that
    sharpens the delayed clock, so the opening edge is an NMOS stack of
    0.3 um and the closing edge one PMOS; the delay device is 0.5 um long
    in place of 1.5 um; the latch input gate is 0.4 um by 0.3 um NMOS and
    1.2 um PMOS, with a pin buffer twice as wide; the WELB and RELB NAND3s
    are 2 um and the WEN NAND2's PMOS 1.2 um. In ``sirten_predec``: WCOL's
    pull-down is 2 um by 0.3 um and its pull-up 6 um, the word select
    NOR2, its NAND2 with CLK, the strobe inverter and the word decode are
    twice as wide. In ``sirten_rowdrv``: the WWL and RWL pull-downs are
    1.2 um by 0.3 um. At tt, 0.55 V the reopen moved from 6.2 ns to 4.7 ns
    after the falling edge and WCOL now falls at 2.4 ns, before it, where
    both came at 6.1 to 6.2 ns; at ff, 0.75 V both stay near 1 ns, as before, and
    WCOL is at 0 V when the next row's WWL starts to rise. The late address
    change 5 ns after the rising edge did not pass the latch at any of the
    seven points run (tt, ss, sf and fs at 0.55 V; ss, ff and fs at
    0.75 V).
    The 22-cycle copy then read 0 bits wrong at ss and tt, 0.55 V and ff,
    0.75 V, calibrating in 11 cycles at each. The function run read 0 bits wrong
    at ss, 0.55 V (11 calibration cycles, 693.7 iterations per cycle) and
    at tt, 0.55 V (11 cycles, 756.9 per cycle), read access at ss was
    37.33 ns and the half-select excursion at ss 0.11 and 3.41 mV at 0.55
    and 0.75 V (``signoff sim`` of function at ss and at tt, and of access
    and halfselect at ss, commit 6b238aa).

6. Layout
=========

The cell is drawn in plain shapes under the kit's ordinary rules. The two
write sides are mirrored about the cell's centre line, and the read stack
sits below the qb-side pass gates on the poly that gates the qb-side
inverter (node q). Rows are mirrored in y, so that neighbouring rows share
their supply rails, ties and NWell. Each column carries WBL, WBLB and WCOL
on Metal2 and RBL alone on Metal3. Every row line runs on Metal5: RWL,
WWL and the crossing of WCOL over the gate contacts, and the four RWLM
tracks over the latch, on an even pitch that includes the gap to the
mirrored row. Each cell's RWLM rises to the tracks on Metal4, and the array
drops one Via4 per cell onto the track of its word. The WCOL columns of
each word are joined on four Metal3 straps below row 0. The drawn sizes
are given in the following table.

============================  ==================  ===========
Item                          Size                Area
============================  ==================  ===========
Cell pitch                    5.50 x 6.01 um      33.1 um2
Cell bounding box             with well overhang  37.6 um2
Array bounding box            with edge straps    8,924 um2
RBL0 capacitance, extracted   27.6 fF at tt
============================  ==================  ===========

6.1 Contacts at the active edge
    The first cut placed the lowest bitline and storage-node contacts
    0.09 um above the pass-gate active, which broke the contact enclosure
    (Cnt.c) and brought them within 0.11 um of the row gate's landing
    (Cnt.f, M1.b). The contacts were moved to 0.15 um, and the storage
    node keeps two contacts, so that its Metal1 stays clear of that
    landing.

6.2 PMOS select too short below the gates
    The pSD shape enclosed the 0.15 um wide pull-up gates by 0.18 um on
    the NMOS side, where the kit asks for 0.30 um (pSD.i). It now reaches
    0.30 um below the PMOS active.

6.3 Stacked vias on the read bitline
    Via1 stacked on each of the three RBL contacts stood 0.15 um apart
    (V1.b asks 0.22 um). Only the outer two contacts carry a via.

6.4 Tie contacts of mirrored rows
    The cell alone was clean, but the tiled array gave 3,120 Cont spacing
    errors (Cnt.b): the tie contacts of two mirrored rows faced each other
    0.14 um apart across the shared rail. The ties were made 0.34 um tall
    with their contacts 0.19 um from the cell edge, which raised the cell
    pitch from 6.82 to 6.86 um.

6.5 Word column straps
    The four WCOL straps on a 0.5 um pitch were 0.20 um apart (M3.b asks
    0.21 um). They now sit on a 0.55 um pitch.

6.6 Array LVS without the cell
    The array's LVS stopped because its schematic instantiates the cell,
    whose subcircuit lives in its own file. The array's configuration
    lists the cell too.

6.7 Read bitline capacitance
    RBL0 of the first drawn array measured 32.7 fF at tt and 32.9 fF at ss
    between 50 and 250 mV below VDD, against the 30 fF bound of the array's
    row and the 25 fF that the sensing budget assumes (architecture,
    Section 5). The 16 read drains gave about 13 fF of it and the wire
    19.7 fF, of which 4.6 fF went to WCOL, 3.9 fF to the substrate and
    VSSA, 3.8 fF to the RWLM tracks and 2.3 fF to WBLB (the coupling
    capacitors on RBL0 in the Magic extraction that ``signoff`` writes).
    Most of the wire part came from the sidewalls of the Metal2 columns
    beside RBL, over the whole 110 um of the column, and from the seven
    Metal3 row lines that cross RBL in every cell. Two attempts followed
    (Sections 6.9 and 6.10); the second meets the row with 27.9 fF at ss.

6.8 Cell states in the extracted array
    A listed array with a layout replaces the decks' own array, and its
    extracted netlist is flat, so a cell's storage node is the array's net
    ``xr0c0_q``, not the node ``xr0c0.q``. The ``.ic`` lines of the macro
    and core benches failed with '.ic syntax error' on it. The array is now
    listed in ``signoff/sirten.toml`` (capacitance only), and
    ``benches/sequence.py`` writes the flat names, which exist only in the
    extracted netlist, so every bench that includes the array simulates the
    extracted one. Its extraction holds the drawn cells, so the listed cell
    is used by the cell bench alone. The runs took about as long as on the
    schematic array (Section 6.11), so no part of the array is kept as a
    schematic.

6.9 RBL on Metal3 (first attempt)
    RBL was moved alone to Metal3, with a short Metal2 piece over the read
    drain, and RWL, WWL, the WCOL crossing and the four RWLM tracks moved
    to Metal4 at the same places. The cell kept its 6.86 um height. The
    wire on RBL0 fell to 16.7 fF in the Magic extraction, most of the
    Metal2 sidewall coupling went away, and the crossings stayed. RBL0
    measured 29.87 fF at tt and 30.13 fF at ss, 0.13 fF over the row
    (``signoff run signoff/sirten_array.toml``, commit 4a54471). The
    cell's read current stayed 1.12 uA at ss, and both configurations
    were clean in DRC and LVS.

6.10 Row lines on Metal5 and a 6.01 um cell (second attempt)
    Every row line moved up to Metal5, so that the crossings over RBL face
    an empty Metal4. The RWLM tracks left the space over the read stack
    for the space over the latch, where each cell's RWLM rises to them on
    a Metal4 strip. The WCOL and WWL gate contacts then moved down beside
    the read stack's top, and everything above them moved down by 0.85 um,
    which makes the cell 6.01 um tall and a column 96 um long. The devices
    and the cell's symmetry are unchanged. RBL0 measured 27.62 fF at tt,
    27.87 fF at ss and 16.13 fF at ff (``signoff run
    signoff/sirten_array.toml``), and the cell's read current 1.12 uA at
    ss (``signoff run signoff/sirten_bitcell.toml``), both configurations
    clean in DRC and LVS. The row is met; the 25 fF of the sensing budget
    is not. The RWLM line of the array fell from about 40 fF to 23 fF,
    with 9 fF to each neighbouring track and 0.6 fF to RWL (15.7 fF
    before), since the tracks now lie 0.53 um apart and away from RWL.

6.11 Macro and core benches on the extracted array
    Each bench that includes the array was run once on the first drawn
    array (6.86 um cell, Section 6.7), extracted with capacitance only,
    and compared with the clean-clone CI run of commit 51fa23d, whose
    array tiled the extracted cell. Each run's cells.spice holds the
    extracted array and its deck no schematic one. The figures and the
    ngspice time of each run are given in the following table (``signoff
    sim signoff/sirten.toml BENCH``, node names of commit 4a54471, other
    runs on the machine in both sets).

    ==========  ============  ====================  ====================  =============
    Bench       Point         Extracted array       Schematic array       Time (s)
    ==========  ============  ====================  ====================  =============
    access      ss, 0.55 V    34.19 ns              37.33 ns              166 and 166
    halfselect  ss, 0.55 V    2.95 mV, 7 reads      0.50 mV, 8 reads      324 and 326
    halfselect  ff, 0.75 V    3.92 mV               3.82 mV               389 and 398
    standby     ff, 0.75 V    222.5 nA              222.5 nA              42 and 40
    active      tt, 0.6 V     8.13 uA               7.76 uA               427 and 347
    offsets     tt, 0.55 V    codes 10, 6, 9, 7     codes 10, 6, 9, 7     815 and 753
    function    tt, 0.55 V    0 bit errors          0 bit errors          955 and 889
    ==========  ============  ====================  ====================  =============

    Every row was met. Read access fell by 3.1 ns although Q rose and fell
    at the same times (within 0.5 ns), because RWLM at the row driver now
    falls about 3 ns later under its drawn load and the figure counts from
    that fall (as in Section 5.14). The standby current is the same to
    seven digits, since the devices and their junctions are those of the
    extracted cell that the schematic array tiled. The offsets run took
    23,200 transient iterations (23,486 before) and the function run
    758.7 per cycle (759.1), so their longer times come from load on the
    machine. The active run, 23% longer, prints no iteration count. None
    of these benches has run on the second attempt's array, which the
    benches now simulate.

6.12 A half-select read without its RWLM fall
    In the half-select run at ss, 0.55 V on the first drawn array, only 7
    of the 8 reads had RWLM below VDD/2 within 50 ns of their clock edge,
    and the least swing of a selected bitline fell from 176 to 62.9 mV;
    the excursion row itself was met (2.95 mV). At ff, 0.75 V all 8 were
    seen. The run saved no waveform, so which read failed, and why, was
    not traced. The RWLM lines of that array carried about 40 fF, 15.7 fF
    of it to RWL and 18.9 fF to each neighbouring track. A rising RWL
    pushes every RWLM of its row up just as the selected one must fall,
    and the idle neighbours load it. The second attempt cuts these to
    0.6 and 9 fF (Section 6.10). On that array the half-select run at ss
    saw all 8 reads, with 0.80 mV at 0.55 V (least selected swing
    157.7 mV) and 3.41 mV at 0.75 V, and the access run at ss, 0.55 V gave
    35.44 ns (``signoff sim signoff/sirten.toml halfselect --corner ss`` and
    ``access --corner ss``, commit a679d2d). The failed read of the first
    array was not traced further.

7. Model, flow and logic bench
==============================

7.1 Bitline differential of the model (attempts)
    The model bench compares the model's bitline-to-VREF differential at
    SAE with the extracted read path (RBL15 discharging through a 1111
    word, RBL14 holding). The attempts at ss, 0.55 V, 0 C are listed below,
    each a scratch run of the model's block decks against one read path
    run (discharge about -101.4 mV, hold about 63.0 mV) unless it names
    another run.

    1. DC read current at RWLM = 0 V cut by the solved word ground, the
       bitline capacitance from a 1 uA sink with its cells left unset, and
       the sense time from RWLM at half supply: -206 mV, about 100% off.
       The saved waveforms showed three causes. The precharge device's
       gate kicks the released bitline up by 12 mV, a column storing ones
       loads the bitline through every on data gate (38.7 fF against
       36.1 fF), and the bitline moves only once RWLM is near its final
       level, because the read node first gives up the charge it took
       when WSE kicked RWLM above VDD.
    2. The kick measured in the bitline run, the column storing ones, a
       sink of the read current, and the sense time from RWLM at 10% of
       supply: -136 mV (35%). The hold case gave 61.8 mV (2%).
    3. The read current averaged over the window in a transient of lone
       cells on a stiff word ground (0.94 of the DC figure): -126 mV (25%).
       A lone cell read in the extracted column with a stiff ground swung
       177 mV in the window, and the read path 161 mV.
    4. The window current from row driver slices, each with its word's four
       cells on its own NAND: 0.80 of the DC figure, since the NAND's kick
       above VDD and its finite pull-down both reach the cells' data gates
       through the read node. The model then gave -106 mV (4.5%) with the
       same read path run. At the other corners at 0.55 V the sense time
       was negative at ff and fs and 4.6 ns at tt, because RWLM of a 1111
       word settles at 55 to 76 mV there and never reached 10% of supply
       before SAE.
    5. The window starting where RWLM settles within 10% of its own level
       (``signoff sim`` of the model bench at each corner, commit 1753f07):
       13.3% at ss, 15.4% at tt, 14.6% at sf, 8.1% at ff and 11.0% at fs,
       the model's discharge deeper than the read path's at every corner.
       A cell on a bitline held at VDD missed the drain's fall, which
       couples the data gate's gate q down through its overlap.
    6. Each window cell on its own bitline of the measured capacitance,
       the current taken from that bitline's fall and referred to the DC
       figure at the window's mean bitline level: see the datasheet,
       Section 7.3, for the figures at every corner.

7.2 Word ground under four read currents
    The model's word-ground solve puts RWLM of a 1111 word 37.1 mV above
    ground at ss, 0.55 V (RWLM NAND 44.3 uS at 20 mV, cell slope 36.4 mV),
    and the read path's RWLM63 sat at 37.9 mV at SAE (``signoff sim`` of
    the model bench at ss). The NAND's comment claimed under 10 mV. Each
    cell then sinks about a third of its current on a grounded RWLM, as
    the design review's DR21 estimated. The sizes are unchanged here, and
    the comment now gives the model's figure.

7.3 Kit cells in a command bench
    The model bench's read path stopped on ``unknown subckt ...
    sg13g2_inv_1``: a command bench's netlist holds only the cells that it
    lists, and the core harness and controller use kit cells. The bench
    now lists sg13g2_inv_1, sg13g2_buf_1 and sg13g2_or2_1.

7.4 Half-LSB unit in the logic bench's latch model
    A latch model with its trip point at the offset less the code
    correction less half an LSB made every search end one code low (180
    failures in a scratch build). The latch netlist puts the half unit on
    ``outp`` while CAL is high, which raises the trip point, so the model
    adds half an LSB, and every search ends within half an LSB.

7.5 Clean route with an empty report
    The detailed router leaves its DRC report empty when routing is clean,
    so an empty or cut-short report would read as no violation. The flow's
    report reader also takes the count from the router log's last
    "Number of violations" line and fails if the two differ.

7.6 The controller's library outside signoff
    ``cells/sirten_cal.spice`` names its d_cosim library through ``$ROOT``,
    which only signoff fills in for a deck. Read by the model bench's own
    deck, ngspice lower-cased the text and the library failed to load, so
    ``model/latch.py`` writes a copy with the project's root filled in.

7.7 Noise deck stopped at its first step
    The latch noise deck holds the outputs at VDD through 1 MH inductors
    for ``.noise``, which runs on the Sparse solver (KLU breaks ``.noise``).
    The same inductors stopped its transient at the first step at ff,
    0.75 V (timestep too small at 0.1 ps). They are 1 uH during the
    transient, where that latch copy plays no part, and ``alter`` sets
    them to 1 MH before ``.noise``.

7.8 Trip points that follow the last decision
    In probe runs of the model's four-latch deck at ss, a read 4 mV from
    the bisected trip point repeated the previous decision up to three
    times in a row. The bottom plates of the ``out`` trim groups float:
    each time an output falls they are pushed to about -0.4 V and clamped,
    and they charge from -0.016 to +0.20 V over 14 cycles. Trip points
    therefore cluster on bisection steps, as Section 4.13 saw in the trim
    bench. Not mended here.

7.9 The planted word-ground fault
    The planted fault ``word_ground_narrow`` netlists the word-ground
    NAND's pull-downs at 0.2 um for 2 um. CI runs it against read_access,
    where no Q rises at ss (a first try at 0.4 um already read every word
    as 0000). Run through the model bench at ss outside CI (``signoff sim``
    on a patched copy of commit 6f4148a), it moved the model's figures:
    the word-ground conductance fell from 44.3 to 2.65 uS, the solved word
    ground rose from 37.1 to 102.6 mV (the read path's RWLM63 sat at
    404.5 mV at SAE), the discharging bitline's differential went from
    -112.4 mV to +61.6 mV, so a 1 reads as 0, and the failing-bit
    probability from 3.3e-10 to 1.

7.10 Faults group past CI's limit
    With a fourth planted fault, signoff gives each fault two of the eight
    cores, so ``rwlm_ignores_word`` reran its ten half-select runs two at a
    time, about 10 minutes each, and the clean-clone CI run of commit
    33edf6a ran past 7,200 s. Under that fault a half-selected bitline moved
    25.5 mV at tt, 0.75 V but only 9.7 mV at tt and 7.5 mV at ss, 0.55 V,
    so the fault now aims at an own row that holds the half-select limit at
    tt, 0.75 V alone (``half_select_tt_high``). It reruns one run, and the
    half_select row still holds the limit at all ten points.
