Bulseg datasheet
================

Bulseg is a 16-word by 16-bit binary CAM macro on SKY130 with one write port, one
search port and one latched match flag per word, at 200 MHz from 1.62 to 1.98 V and
-40 to 105 C. Every figure below names its run and its source: extracted means
cam_row and replica_row simulated from their extracted layout with the periphery
(timing, searchline and write drivers, decoder, input and sense latches) from its
schematic, and model means the timed SystemVerilog model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock; high and low phase each at least 2.25 ns. A write or a search starts
       at the rising edge
   * - WE, WADDR[3:0], WDATA[15:0]
     - in
     - write enable, word address, data
   * - SE, KEY[15:0]
     - in
     - search enable and key; KEY[3:0] is the NAND segment, KEY[0] at its ground end
   * - MATCH[15:0]
     - out
     - latched flag per word, held until the next search
   * - VDD, VDDML, VSS
     - supply
     - core supply, matchline supply at the VDD voltage, ground

Inputs are latched while CLK is high and must be stable from before the rising edge
until the clock buffer's delay after it. The set-up and hold times at each corner
are in the table below.

Operation
---------

A write (WE high at the rising edge) drives the addressed wordline for a
self-timed pulse that ends well before the earliest falling edge. A search (SE high)
drives the key onto the searchlines; MATCH[i] goes high when word i equals KEY and
low otherwise, and holds through cycles with SE low. WE and SE may both be set in one
cycle, in which case the written word's flag is undefined for that cycle. MATCH is
undefined until the first search.

REF, the sense latches' reference, is set by charge sharing in every clock cycle and
settles within a few cycles of the clock starting (the REF start-up row below). A
system must run the clock for 16 cycles after power-up before the first search.
Writes may take those cycles.

Characteristics
---------------

Run: ``.ci/run`` on a clean clone of commit f7fe123, which runs ``signoff run
signoff/bulseg.toml`` at the five sign-off corners. Source: extracted, except where
the row says model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - Every flag correct at 200 MHz (%)
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
   * - Clock to flag (ns)
     - 1.76
     - 2.48
     - 1.39
     - 2.06
     - 2.29
     - 2.5
   * - Clock to flag, model (ns)
     - 1.69
     - 2.37
     - 1.35
     - 1.97
     - 2.20
     - 2.5 (own row)
   * - Clock to matching ML at 50% (ns)
     - 0.99
     - 1.38
     - 0.80
     - 1.14
     - 1.37
     - 1.2 at tt (stretch)
   * - Match delay, model against transistors (%)
     - 3.2
     - 4.9
     - 2.0
     - 2.9
     - 4.8
     - 15
   * - Input set-up, model bench (ns)
     - -0.15
     - -0.17
     - -0.14
     - -0.20
     - -0.15
     -
   * - Input hold, model bench (ns)
     - 0.29
     - 0.39
     - 0.24
     - 0.37
     - 0.32
     -
   * - Shortest high phase, model (ns)
     - 0.83
     - 1.12
     - 0.64
     - 0.82
     - 1.21
     - 2.25 (pin table)
   * - Shortest low phase, model (ns)
     - 1.53
     - 1.21
     - 1.24
     - 1.00
     - 1.75
     - 2.25 (pin table)
   * - Hazard margin, nominal (mV)
     - 460
     - 312
     - 475
     - 385
     - 321
     - 250
   * - Hazard margin, least of 30 samples (mV)
     - 441
     - 304
     - 464
     - 353
     - 272
     - 250
   * - Latch decision to PREB falling, nominal (ns)
     - 1.34
     - 1.02
     - 1.54
     - 1.31
     - 0.91
     - 0.1 (own row)
   * - Latch decision to PREB falling, least of 30 samples (ns)
     - 1.31
     - 0.95
     - 1.52
     - 1.27
     - 0.86
     - 0.1 (own row)
   * - Sense-latch offset sigma, 30 samples (mV)
     - 8.4
     - 7.4
     - 9.4
     - 7.8
     - 8.1
     - 12
   * - Sense-latch input noise, estimate (uV rms)
     - 448
     - 418
     - 501
     - 390
     - 587
     -
   * - Matchline and controller energy per word per search (fJ)
     - 164.2
     -
     -
     -
     -
     - 75 at tt (missed)
   * - Macro power at 200 MHz, random keys (mW)
     - 2.47
     -
     -
     -
     -
     - 3 at tt

Energy and power are simulated at tt only. Clock to flag is met at every corner, at
ss_cold by about 20 ps (Clock-to-flag attempts, attempt 4). M2 and REF are refilled
in every low phase since that attempt, so ML no longer gets help from the level
restore device while it precharges, and the shortest low phase grew to 1.2 to
1.75 ns, still inside the pin table's 2.25 ns. Outside the five corners, at ss,
1.62 V and -40 C with the passives low, the hazard margin is 147 mV and the macro
bench reads one false match (Crossings). That case is listed in
``signoff/pending``.

Set-up and hold come from the model bench: hold is CLK rising to GN rising (the input
latches close), and set-up is the input latch's delay from pin to output, less that
time. A negative set-up means that data may arrive just after CLK rises. The
shortest high phase is the time by which every latch has decided, less CLK falling
to PREB falling, and the shortest low phase is CLK falling to ML back at 90% of the
supply. The pin table keeps 2.25 ns for both, the phases at which the macro bench
runs every corner.

The noise figure is an estimate, because ngspice has no periodic noise analysis. It
is the ``.noise`` input-referred noise of one input device of the sense latch
(5/0.24 um) at the bias it has while it integrates, from 1 kHz to 5 GHz, counted for
both devices of the pair (``signoff sim signoff/bulseg.toml noise --corner C``, at
commit 3b3fbf3). It is small against the offset sigma. A StrongARM held strobed at
DC has its input pair in triode, so the whole latch gives no usable figure there
(Design failures).

The macro has no feedback amplifier, so no stability figure applies. Every analog
node is a precharged dynamic node or a clocked latch, except REF. ref_gen sets REF by
charge sharing in every cycle, and each cycle carries about half of REF's error into
the next, so REF has a start-up: its shared level comes within 2% of the supply of
its settled level in the cycles that the REF start-up row gives. A system must give
the macro 16 clock cycles after power-up before its first search.

.. image:: plots/clk_to_flag.png

Energy by item
--------------

The power bench feeds each VDDML branch of the macro's core from a source of its own,
so its random-key run at tt splits the matchline energy by branch. The branches are
the whole VDDML current. Run: the power bench at tt of the run above. Source:
extracted.

.. list-table::
   :header-rows: 1

   * - Branch
     - fJ per word per search
   * - word rows (precharge of M1, C2, C3, M2 and ML, the row's PRE inverter, M1B
       and the restore)
     - 63.6
   * - PREB drivers in timing_ctrl, with the precharge gates they drive
     - 34.3
   * - replica row
     - 30.8
   * - REF generator (ref_gen)
     - 19.1
   * - total
     - 147.7

The shares of PREB, the replica and REF are paid once a search and split over 16
words, so they alone are 84 fJ a word against the 75 fJ limit. The matchline energy
attempts give the split of the rows' branch by kind of search.

.. image:: plots/energy.png

``make model-sweep`` ran 10,000 random searches of 16 random words through the model
with the parameters of that tt run: 184.8 fJ a word on average, sigma 13.9 fJ, from
162.6 to 207.3 fJ. The energy depends almost only on KEY[3:0], so it takes few values.
The whole self-test through the model takes 1157 cycles (5.79 us at 200 MHz) and
5.35 nJ from VDDML.

Timed model
-----------

``model/bulseg.sv`` has the macro's pins and runs in Icarus (``-g2012``). It reads one
parameter file per corner (plusarg ``+bulseg_params``), written by the model bench
from block runs at that corner, and adds named stage delays:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sum
   * - clock to flag
     - t_slen + t_searchline + t_chain + t_m1b + t_m2 + t_strobe + t_latch + t_flag
   * - match delay
     - t_slen + t_searchline + t_chain + t_m1b + t_ml
   * - ML recovery, from CLK falling
     - t_preb + t_precharge
   * - energy of a search
     - e_fixed + the sum over the words of e_miss0..3, e_race or e_match

A flag becomes unknown on a set-up or hold violation, a high phase too short for
the latches to decide before PREB falls, a low phase too short for ML to recover, or
a hazard margin at or below zero. The model bench checks it against a short run of
the transistor macro at every corner.

Self-test controller
--------------------

``rtl/bist.sv`` takes the write and search ports while TEST_EN is high. For each
pattern (checkerboard, its inverse, walking one, walking zero) it writes every word,
then searches each word with its stored value, with bit 0 flipped and with each
other bit flipped. It drives the macro from falling-edge registers and samples MATCH
one cycle after each search edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, RST_N
     - in
     - the macro's clock, asynchronous reset (low)
   * - TEST_EN
     - in
     - starts the test; results hold while it stays high
   * - SYS_WE, SYS_WADDR, SYS_WDATA, SYS_SE, SYS_KEY
     - in
     - the system's write and search ports, passed through while TEST_EN is low
   * - CAM_WE, CAM_WADDR, CAM_WDATA, CAM_SE, CAM_KEY
     - out
     - to the macro's pins
   * - CAM_MATCH
     - in
     - the macro's flags
   * - DONE, PASS, FAIL_WORD[3:0]
     - out
     - end of test, no wrong flag, first word whose flag was wrong

Parameters WORDS (1 to 16) and PATTERNS (1 to 4) shorten the test. With one word
and the checkerboard it runs on the transistor macro through d_cosim at tt and ends
with DONE and PASS high (``signoff sim signoff/bulseg.toml cosim --corner tt``,
extracted rows). Through the kit's
OpenROAD flow for sky130hd at 200 MHz (slow library at 1.60 V and -40 C, fast at
1.95 V and -40 C, 5% derate), the run above gave 0.191 ns setup slack, 0.214 ns hold
slack and no routing violation, in about 13,900 um2. The flow's budgets assume the
system drives the SYS ports 0.1 to 0.5 ns after CLK falls, TEST_EN 0.1 to 1.0 ns
after CLK rises, and MATCH arriving 1.0 to 2.5 ns after CLK rises.

Area
----

From ``make layout`` (Magic, the drawn core): cam10t 3.05 x 6.1 um (18.6 um2),
cam_row 63.9 x 6.1 um (389.8 um2), cam_array 63.9 x 103.7 um (6626 um2). The
periphery (input latches, timing, searchline and write drivers, decoder, sense
latches) and the self-test controller are not drawn. As an estimate, the periphery
holds 1,422 transistors, and at about 4 um2 each with their wiring (twice the cell
array's 1.9 um2 a transistor, since its devices are wider) it takes about 5,700 um2,
which puts the macro near 12,400 um2. The self-test controller adds about
13,900 um2 of standard cells in the flow's own layout.

.. image:: plots/cam_row.png

.. image:: plots/cam_array.png

.. image:: plots/race_tt.png

The race plot (``make plots``, hazard bench at tt, extracted) shows word 15. A search
that misses the NAND segment and all 12 NOR bits leaves VG near 1.1 V, and the race
on bit 15 that follows dips ML to about 0.5 V, which the restore device lifts
before SAE, so MATCH15 stays low.
