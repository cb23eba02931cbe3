.. ---------------------------------------------------------------------------
.. datasheet.rst    SIRTEN macro datasheet
.. ---------------------------------------------------------------------------

==================================================
SIRTEN 256-bit near-threshold SRAM macro datasheet
==================================================

1. Description
==============

SIRTEN is a 256-bit SRAM macro on IHP SG13G2, built with the sg13_lv MOS
devices only. It stores 64 words of 4 bits, reads and writes at 0.55 to
0.75 V and 0 to 85 C with a 10 MHz clock, and holds its data in standby
at the same supply. It is meant for an always-on image-sensor chip, where
it keeps region-of-interest flags between frames.

The array is 16 rows of 16 ten-transistor cells, with four interleaved
4-bit words per row (bit b of word w sits in column 4b + w). Each cell has
two series write pass gates on each side, one on the row's WWL and one on
the word's WCOL, and a two-device single-ended read port. The read port
takes its source from its word's own virtual ground RWLM, which is pulled
low only for the selected word. A half-selected word in the selected row
therefore keeps its read bitlines at precharge and draws no read current.

Four StrongARM latches compare the selected read bitlines with VREF. Each
latch carries a 4-bit binary-weighted capacitive trim on its internal
nodes, and a SystemVerilog controller sets the four trims by successive
approximation after every reset. The macro signals the end of this search
on CAL_DONE.

The block diagram is shown below.

::

   A[3:0] WS[1:0] D[3:0] WE RE   CLK                RST_N
          |                       |                    |
   +------v-----------------------v------+     +-------v--------+
   | sirten_ctrl  input latches, clock   |<----| sirten_cal     |
   | gating, replica-timed SAE           |     | controller     |
   +---+--------------+-------------+----+     +--+---------^---+
       |              |             |   TRIM[15:0]|  CAL    | DEC = Q[3:0]
   +---v----------+ +-v----------+  |             |         |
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

2. Pins
=======

The macro's pins are listed in the following table. Logic levels are VDD
and VSS, and every input is loaded by one pin buffer.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 0.55 to 0.75 V; the array returns its current through its own
       ground VSSA, tied to VSS outside the macro
   * - CLK
     - input
     - 10 MHz, 50% duty
   * - RST_N
     - input
     - reset, active low; restarts calibration and leaves the data alone
   * - VREF
     - analog
     - read reference, VDD - 50 mV, sampled onto each latch's SREF during
       CLK low
   * - A[3:0]
     - input
     - row address
   * - WS[1:0]
     - input
     - word within the row
   * - D[3:0]
     - input
     - write data
   * - WE, RE
     - input
     - write and read strobes; a cycle with both, and every strobe before
       CAL_DONE, is ignored
   * - Q[3:0]
     - output
     - read data, held until the next read; undefined until the first read
       after power-up
   * - CAL_DONE
     - output
     - high once all four latches are trimmed

3. Operation and timing
=======================

A cycle starts at the rising edge of CLK, when the input latches close.
While CLK is low, every read bitline and the selected word's latch input
are precharged, every word line is low and every RWLM is at VDD. After the
rising edge only the selected word's four read bitlines are released from
precharge. For a read, the row's RWL rises and the word's RWLM falls, each
cell storing 1 discharges its bitline, and SAE fires after a self-timed
delay that copies the read stack. The latch compares SAIN with SREF, and
its SR latch drives Q. For a write, WWL of the row and WCOL of the word
rise together while the write drivers hold the bit's two write bitlines.
At the falling edge the word lines and drivers return first, and only then
do the input latches reopen, so an input may change from 5 ns after the
rising edge until the falling edge.

The pin timing is given in the following table, at the specification's
slow corner (ss, 0.55 V, 0 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - clock period
     - 100 ns
     - 50% duty
   * - input setup to CLK rising
     - 50 ns
     - address, word select, data and strobes; inputs change at the
       falling edge before, as in the function and pattern benches
   * - input hold after CLK rising
     - 5 ns
     - inputs may then change until the falling edge
   * - read access, RWLM fall to valid Q
     - 37.39 ns
     - ``access`` bench, extracted array (Section 4)
   * - calibration, reset release to CAL_DONE
     - 11 cycles
     - limit 64 cycles

At ss, inputs valid only from 5 ns before to 2 ns after the rising edge are
not captured.

4. Electrical characteristics
=============================

The figures below come from the clean-clone CI run named in the README's
results table, unless a row names another run. Each figure gives its bench,
its corner and its netlist. "Extracted array" means the whole drawn array
extracted by Magic with capacitance only, with the periphery, the read mux
and the latches as schematics. The sign-off corners are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 25

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistor, capacitor
   * - tt
     - typical
     - 0.55 V
     - 27 C
     - typical
   * - ss
     - slow
     - 0.55 V
     - 0 C
     - worst case
   * - ff
     - fast
     - 0.75 V
     - 85 C
     - best case
   * - sf
     - slow N, fast P
     - 0.55 V
     - 0 C
     - typical
   * - fs
     - fast N, slow P
     - 0.55 V
     - 85 C
     - typical

A row held at 0.55 V runs every corner at that supply, the ff corner
then at 0.55 V and 85 C. A row held at 0.55 and 0.75 V runs each corner
at both supplies.

The rows of the specification and the project's own rows are listed in
the following table, with the worst figure over the points named.

.. list-table::
   :header-rows: 1
   :widths: 18 12 24 22 24

   * - Row
     - Limit
     - Figure
     - Points
     - Bench and netlist
   * - read_access
     - at most 50 ns
     - 37.39 ns
     - ss, 0.55 V, 0 C
     - ``access``, extracted array
   * - half_select
     - at most 10 mV
     - 4.36 mV (tt, 0.75 V); 0.84 mV and up at the other points
     - every corner, 0.55 and 0.75 V
     - ``halfselect``, extracted array
   * - hold_margin
     - at least 70 mV
     - 170.9 mV (fs)
     - every corner, 0.55 V, 200 samples, mean minus 3 sigma
     - ``cell``, extracted cell
   * - write_margin
     - at least 40 mV
     - 72.5 mV (sf)
     - every corner, 0.55 V, 200 samples, mean minus 3 sigma
     - ``cell``, extracted cell
   * - standby_leakage
     - at most 400 nA
     - 222.6 nA
     - ff, 0.75 V, 85 C
     - ``standby``, extracted array
   * - active_current
     - at most 50 uA
     - 10.65 uA
     - tt, 0.6 V, 27 C
     - ``active``, extracted array
   * - trim_span
     - at least 40 mV
     - 45.1 mV (ss, 0.55 V)
     - every corner, 0.55 and 0.75 V
     - ``trimspan``, schematic latch and mux
   * - offset_calibrated
     - at most 5 mV
     - 7.875 mV, not met
     - ss, 0.55 V, 40 samples
     - ``trim``, schematic latch and mux, bitlines cut from the extracted array
   * - offset_raw (reported)
     - none
     - sigma 5.49 mV
     - ss, 0.55 V, 40 samples
     - ``trim``, schematic latch and mux, bitlines cut from the extracted array
   * - function_tt
     - 0 bit errors
     - 0 of 32 bits
     - tt, 0.55 V
     - ``function``, whole macro, extracted array
   * - pattern
     - 0 bit errors
     - no figure in CI (Section 8)
     - every corner, 0.55 and 0.75 V
     - ``pattern``, whole macro, extracted array
   * - model_agreement
     - at most 15%
     - 8.6% (fs)
     - every corner, 0.55 V
     - ``model``, model against extracted read path
   * - fail_probability (stretch)
     - below 1e-6
     - 0 (printed as 0)
     - ss, 0.55 V
     - ``model``, model
   * - cell_hold_current (reported)
     - none
     - 2.9 pA (ss) to 385 pA (ff, 85 C)
     - every corner, 0.55 V
     - ``model``, extracted cell, median of 100
   * - read_signal_ones (own)
     - at least 20 mV
     - 190.4 mV (sf); 215.2 mV at ss
     - ss and sf, 0.55 V
     - ``access``, extracted array, VREF minus the bitline at SAE on a
       1111 read
   * - write_node_disturb (own)
     - at most 70 mV
     - 33.9 mV (ff); 28.0 mV at fs
     - ff and fs, 0.75 V, 85 C, 200 samples, mean plus 3 sigma
     - ``writenode``, extracted cells and the row driver
   * - write_node_state (own)
     - every sample keeps its state
     - 400 of 400
     - ff and fs, 0.75 V, 85 C, 200 samples
     - ``writenode``, extracted cells and the row driver
   * - read_current (own)
     - at least 0.5 uA
     - 1.118 uA
     - ss
     - ``bitcell_read``, extracted cell
   * - rbl_capacitance (own)
     - at most 30 fF
     - 27.87 fF
     - ss
     - ``array_rbl``, extracted array

The figures of the rows held at every corner are given in the following
table, from the same CI run. The margins are the mean less 3 sigma over
200 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - tt
     - ss
     - ff
     - sf
     - fs
   * - half_select, 0.55 V (mV)
     - 1.94
     - 0.84
     - 2.87
     - 1.10
     - 2.43
   * - half_select, 0.75 V (mV)
     - 4.36
     - 3.45
     - 4.07
     - 4.07
     - 4.10
   * - trim_span, 0.55 V (mV)
     - 80.88
     - 45.12
     - 144.75
     - 66.62
     - 123.25
   * - trim_span, 0.75 V (mV)
     - 170.88
     - 119.75
     - 238.75
     - 153.88
     - 214.50
   * - hold_margin, mean - 3 sigma (mV)
     - 212.8
     - 222.5
     - 184.3
     - 205.1
     - 170.9
   * - write_margin, mean - 3 sigma (mV)
     - 133.9
     - 74.9
     - 206.3
     - 72.5
     - 216.1
   * - model_agreement (%)
     - 0.7
     - 1.0
     - 6.9
     - 2.1
     - 8.2
   * - cell_hold_current (pA)
     - 7.18
     - 2.9
     - 385
     - 3.65
     - 137

The hold current of one cell against corner, at 0.55 V, is plotted below
(``model`` bench, median of 100 extracted cells with mismatch).

.. image:: cell_leakage.png
   :width: 60%

The read of a word of ones and then of zeros at ss, 0.55 V is plotted
below (``access`` bench, extracted array). RWLM of the read word falls,
the bitline and SAIN discharge through the cells storing 1, and SAE fires
on the replica; SREF holds the sampled VREF until the latch's kickback.

.. image:: read_waveform.png
   :width: 70%

5. Calibration
==============

Each latch's trim adds capacitance to one of its two internal nodes
through four binary-weighted groups of 1.9 um MIM units (codes 0 to 15,
mid code 1000). A higher code lowers the latch's trip point. The bottom
plate of a group that is in is grounded by an NMOS, and that of a group
that is out is pulled to VDD while SAE is low, so it follows its node down
in a decision and the trip point does not depend on earlier decisions. After reset release the
controller waits two cycles in its synchroniser, spends one cycle for CAL
to reach the analog side, and then searches the four latches in parallel,
MSB first. Each trial code is held for one cycle before its decision is
used, because at the fast corners the code settles only a fraction of a
nanosecond before SAE. While CAL is high, each latch's inputs sit on VREF
through a copy of the reference path, and a half-LSB unit on one side
centres the search, so that a sign-only search ends within half an LSB of
zero. CAL_DONE rises 11 cycles after reset release. The trims are found at
the supply and temperature of the last reset. After VDD has moved, assert
RST_N again before reading.

The trim transfer of one latch at ss, 0.55 V is plotted below (``trimspan``
bench, schematic latch and mux, trip points at codes 0, 7, 8 and 15). The
transfer is monotonic but not symmetric at ss: codes 0 to 7 move the trip
point about 12.7 mV per code and codes 8 to 15 about 6.1 mV.

.. image:: trim_transfer.png
   :width: 60%

The offsets of the four latches of the model bench's own calibrated run
at each corner (0.55 V) are given in the following table, beside the
specification's row at ss.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - calibrated offset at ss, 0.55 V, worst of 40 samples
     - 7.875 mV, 3 of 40 above 5 mV, median 0.25 mV (limit 5 mV, not
       met; ``trim`` bench)
   * - raw offset at ss, 0.55 V, sigma of 40 samples
     - 5.49 mV (``trim`` bench)
   * - residual rms of four latches, ``model`` bench
     - 5.08 mV (tt), 0.12 mV (ss), 13.39 mV (ff), 4.11 mV (sf), 8.39 mV (fs)
   * - calibration time
     - 11 cycles after reset release (limit 64)

6. Layout
=========

The cell and its 16 x 16 tiling are drawn by a short KLayout script under
the kit's ordinary rules, with each row mirrored about its neighbour. The
read bitline runs alone on Metal3, and the row lines and the four RWLM
lines of a row run on Metal5. The cell box is 5.5 um by 6.01 um
(37.6 um2 with the mirror's share of its edges), and the array's bounding
box is 8,924 um2. Both blocks are DRC clean and match their schematics in
LVS in the clean-clone CI run.

.. image:: layout_bitcell.png
   :width: 40%

.. image:: layout_array.png
   :width: 60%

The hold butterfly of the extracted cell at ss, 0.55 V with no mismatch is
plotted below (``cell`` bench, hold noise margin 242.4 mV in that run).

.. image:: hold_butterfly.png
   :width: 50%

The controller is synthesised, placed and routed by the kit's stock
OpenROAD flow (ORFS) with the stock standard cells, at a 100 ns clock. The
stock libraries are characterised only at their own supplies (slow at
1.08 V and 125 C, fast at 1.32 V and -40 C), not at 0.55 V, so the flow's
slack, area and power hold at those supplies and say nothing of the
controller's speed at the macro's supply. Its figures are given in the
following table (``flow`` bench).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Condition
   * - worst setup slack, slow library
     - 48.68 ns
     - 1.08 V, 125 C, late derate 1.05
   * - worst setup slack, fast library
     - 49.35 ns
     - 1.32 V, -40 C, late derate 1.05
   * - worst hold slack, slow library
     - 0.375 ns
     - early derate 0.95
   * - worst hold slack, fast library
     - 0.130 ns
     - early derate 0.95, a register-to-register path on ``trim[1]``
   * - router violations
     - 0
     - detailed router's report and log
   * - standard-cell area
     - 2,117 um2
     - 132 cells (24 flip-flops) in a 70 um by 70 um core
   * - power
     - 14.15 uW
     - slow library, 10 MHz, OpenSTA's default activity of 0.1
       transitions per clock period on each input

7. Read-margin model
====================

The read-margin model predicts the differential between the read bitline
and VREF at sense enable, for a bitline discharged through a 1111 word,
for a holding bitline and for a cell 4.75 sigma weak in read current, and
the probability that a bit reads wrong. It is Python (``model/``), fitted
at each corner from block runs that the ``model`` bench makes at that
corner, and compared there with the extracted read path. It is not used
for any other row.

7.1 Equations
-------------

A cell storing 1 sinks its read current through its two port devices into
its word's ground RWLM. Near threshold the current depends on the bitline
voltage V and on the word ground g as

::

    I(V, g) = k_t * I0 * (1 + lambda * (V - VDD)) * exp(-g / V_g)

The word ground of a word with n ones settles where the cells' current
meets the conductance of the word's NAND pull-down::

    n * I(VDD, g) = G_word * g

Released from precharge, the bitline steps up by V_k (the gate kick of its
precharge device) and then discharges on its capacitance C::

    C dV/dt = -I(V, g),  V(0) = VDD + V_k

    V(t_s) = VDD + V_k - (1 - exp(-lambda * I0' * t_s / C)) / lambda

with I0' the current at V = VDD + V_k. The sense time t_s runs from the
word ground's fall to within 10% of its settled level to SAE at half
supply. k_t is the read current averaged over that window in a transient
of row-driver slices, each with its word's four cells, against the DC
figure at the solved word ground: the NAND's kick above VDD as WSE rises
and the read node's fall couple the data gate's gate down, and only the
cell's weak pull-up restores it. A cell storing 0 leaves the bitline at
``VDD + V_k - I_leak * t_s / C``. The differential is D = V(t_s) - VREF.

A 1 is read right when D + Z < 0 and a 0 when D + Z > 0, where Z is the
latch's input-referred error, normal with the rms of the calibrated
residual offsets and the latch noise added in quadrature. With the read
current and the leakage lognormal over the cells (x standard normal), the
failing-bit probability is the worse of

::

    P1 = integral phi(x) Phi(D1(I0 exp(sigma x)) / sigma_Z) dx
    P0 = integral phi(x) Phi(-D0(I_leak exp(sigma_leak x)) / sigma_Z) dx

7.2 Inputs
----------

Each input comes from one block run of the ``model`` bench at the corner,
as given in the following table. Nothing is carried from one corner or run
to another.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Input
     - Block run
   * - I0, sigma of ln I0
     - 200 extracted cells storing 1, each its own mismatch draw, RWL high,
       RWLM at 0 V, RBL at VDD (DC)
   * - lambda, V_g
     - the same cells with RBL 0.25 V lower, and with RWLM 30 mV up
   * - I_leak, its sigma
     - 200 extracted cells storing 0 with RWL high
   * - hold current
     - 100 idle extracted cells, each on its own supply
   * - G_word
     - one row driver slice, RWLM of the selected word held 20 mV up
   * - k_t
     - 50 row driver slices, each with its word's four extracted cells,
       mismatch on, transient read, window current against DC
   * - V_k, C
     - RBL15 of the extracted array with its column storing ones, its
       precharge, mux and latch; release kick, then a sink of the median
       read current over the first 200 mV
   * - residual offset
     - four latches behind one controller, each its own mismatch draw,
       the controller's search, then each trip point bisected
   * - latch noise
     - ``.noise`` of one latch biased as at the start of its integration,
       integrated to the bandwidth of its integration window. ngspice has
       no periodic noise analysis and its devices are silent in transient,
       so this figure is an estimate.
   * - t_s and the transistor differentials
     - the extracted read path (core with the extracted array), the far
       column RBL15 read through a 1111 word and RBL14 holding

7.3 Agreement
-------------

The model and the extracted read path are compared at every corner at
0.55 V (the ``ff`` corner there is fast MOS at 85 C). D1 is the far
column's bitline read through a 1111 word and D0 a holding bitline, each
against VREF at SAE. The error is the larger of the two, against the read
path's figure. The figures come from the clean-clone CI run of commit
36c2765.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - I0 (uA)
     - 4.2
     - 1.13
     - 11.9
     - 2.05
     - 8.83
   * - sigma of ln I0
     - 0.104
     - 0.170
     - 0.067
     - 0.139
     - 0.075
   * - k_t
     - 0.824
     - 0.889
     - 0.831
     - 0.885
     - 0.788
   * - C (fF)
     - 40.1
     - 38.2
     - 42.6
     - 41.6
     - 39.6
   * - V_k (mV)
     - 11.2
     - 11.8
     - 8.7
     - 11.2
     - 10.7
   * - g, model (mV)
     - 33.6
     - 21.8
     - 49.8
     - 26.1
     - 45.1
   * - g, read path (mV)
     - 29.8
     - 19.0
     - 43.4
     - 23.8
     - 36.5
   * - t_s (ns)
     - 5.96
     - 20.28
     - 2.13
     - 11.03
     - 3.35
   * - I_leak (pA)
     - 15.6
     - 0.676
     - 1.07e+03
     - 1.25
     - 483
   * - residual rms (mV)
     - 5.08
     - 0.12
     - 13.39
     - 4.11
     - 8.39
   * - noise, estimate (mV)
     - 0.53
     - 0.30
     - 0.94
     - 0.37
     - 0.84
   * - D1, model (mV)
     - -206.2
     - -211.9
     - -204.4
     - -186.2
     - -247.5
   * - D1, read path (mV)
     - -207.8
     - -215.2
     - -188.7
     - -190.4
     - -233.6
   * - D0, model (mV)
     - 61.2
     - 61.8
     - 58.7
     - 61.2
     - 60.7
   * - D0, read path (mV)
     - 61.7
     - 62.7
     - 57.2
     - 62.6
     - 55.9
   * - error (%)
     - 0.8
     - 1.6
     - 8.3
     - 2.3
     - 8.6
   * - D1 of a 4.75 sigma weak cell (mV)
     - -106.4
     - -65.6
     - -135.6
     - -71.1
     - -160.1
   * - failing-bit probability
     - 2.3e-33
     - 0
     - 6.2e-06
     - 1.1e-24
     - 3e-13

The model meets the specification's 15% at every corner, with 8.6% at fs
the closest. With the 4 um word ground, RWLM of a 1111 word sits 19 to
43 mV up in the read path, and the model's solved word ground lies 3 to
9 mV above that. The discharge differential agrees within 1.5% at tt and
ss, 2.2% at sf, 6.0% at fs and 8.3% at ff, where it sets that corner's
error. The holding bitline, set by the release kick alone, agrees within
2.6% except at fs, where its 8.6% sets that corner's error.

The failing-bit probability at ss, the specification's stretch row, is far
below 1e-6 and prints as 0. It is highest at ff, 6.2e-6, where the
residual offset of the model's own four calibrated latches is 13.4 mV
rms, because the trim step there exceeds twice 5 mV (Section 8). At ss the
four latches of that run all ended 0.125 mV from their trip points, inside
the zone where a read makes no decision before SAE falls (about 2.5 mV
either side), so the 0.12 mV rms there understates the spread that the
trim bench shows.

8. What is not met
==================

The rows below are not met, and stand on the project's pending list with
their reasons.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Status
   * - pattern, cal_cycles
     - A whole pattern run costs 45 to 77 minutes of one core, so CI stops
       each at 3 minutes and the rows have no CI figure. Outside CI the
       whole pattern read 0 of 260 bits wrong with calibration in 11 cycles
       at tt and ss, 0.55 V and at ff, 0.75 V.
   * - pattern_0v50 (stretch)
     - No figure in CI, for the same reason.
   * - offset_calibrated
     - 7.875 mV at ss, 0.55 V (3 of 40 samples above 5 mV). Each miss is a
       search that ended one code from the nearest, because at ss a read
       within about 2.5 mV of the trip point makes no decision before SAE
       falls and the search takes the last Q.
   * - offset_calibrated_fast (own)
     - 25.4 mV at ff, 0.75 V: half the trim step at ff exceeds 5 mV with a
       4-bit trim that must span 40 mV at ss.

Q is undefined from power-up until the first read. The controller's timing
is signed off only at the stock libraries' own supplies (Section 6).
