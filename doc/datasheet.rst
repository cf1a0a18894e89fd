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
     - latched flag per word, held until the next search. The SR latch's output
       inverter drives the pin directly, and the timing holds with 10 fF on it. A
       heavier load needs a buffer
   * - HIT
     - out
     - at least one word matched, held until the next search. The timing holds
       with 10 fF on the pin, beyond 8 fF of wire inside the macro. A heavier load
       needs a buffer
   * - ADDR[3:0]
     - out
     - lowest matching word, 0 when HIT is 0, held until the next search. Loaded
       as HIT
   * - VDD, VDDML, VSS
     - supply
     - core supply, matchline supply at the VDD voltage, ground

Inputs are latched while CLK is high and must be stable from before the rising edge
until the clock buffer's delay after it. The set-up and hold times at each corner
are in the table below.

HIT and ADDR come from a static priority encoder on the flags, so they may glitch
while the flags change after the strobe. They are valid at most 3.3 ns after CLK
rises. In a cycle that writes a word and also searches, the written word's flag is
undefined, and so are HIT and ADDR.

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

Run: ``.ci/run`` on a clean clone of commit 1198649, which runs ``signoff run
signoff/bulseg.toml`` at the five sign-off corners. Source: extracted, except where
the row says model. The REF rows and the full-match decision come from the hazard
bench, and the REF start-up from the macro bench. The noise estimate is from the noise
deck run by hand, as given below the table, since no row runs it in CI.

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
     - 1.69
     - 2.37
     - 1.36
     - 1.99
     - 2.26
     - 2.5
   * - Clock to flag, model (ns)
     - 1.65
     - 2.31
     - 1.32
     - 1.95
     - 2.21
     - 2.5 (own row)
   * - HIT and ADDR correct after every judged search (%)
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100 (own row)
   * - Clock to ADDR and HIT (ns)
     - 2.25
     - 3.23
     - 1.78
     - 2.78
     - 2.86
     - 3.3 (own row)
   * - Clock to ADDR and HIT, model (ns)
     - 2.25
     - 3.25
     - 1.76
     - 2.78
     - 2.91
     - -
   * - Clock to matching ML at 50% (ns)
     - 0.93
     - 1.29
     - 0.74
     - 1.09
     - 1.26
     - 1.2 at tt (stretch)
   * - Match delay, model against transistors (%)
     - 3.9
     - 4.1
     - 2.1
     - 5.9
     - 4.5
     - 15
   * - Input set-up, model bench (ns)
     - -0.15
     - -0.17
     - -0.14
     - -0.20
     - -0.15
     - -
   * - Input hold, model bench (ns)
     - 0.29
     - 0.39
     - 0.24
     - 0.37
     - 0.32
     - -
   * - Shortest high phase, model (ns)
     - 0.77
     - 1.02
     - 0.60
     - 0.77
     - 1.18
     - 2.25 (pin table)
   * - Shortest low phase, model (ns)
     - 1.53
     - 1.20
     - 1.23
     - 1.00
     - 1.74
     - 2.25 (pin table)
   * - Hazard margin, nominal (mV)
     - 583
     - 365
     - 703
     - 411
     - 498
     - 250
   * - Hazard margin, least of 30 samples (mV)
     - 556
     - 363
     - 680
     - 388
     - 498
     - 250
   * - Match margin, nominal (mV)
     - 1021
     - 1019
     - 1073
     - 1006
     - 920
     - -
   * - Latch decision to PREB falling, nominal (ns)
     - 1.41
     - 1.08
     - 1.59
     - 1.37
     - 0.97
     - 0.1 (own row)
   * - Latch decision to PREB falling, least of 30 samples (ns)
     - 1.39
     - 1.04
     - 1.58
     - 1.33
     - 0.94
     - 0.1 (own row)
   * - REF at the decision, fraction of VDD
     - 0.572 to 0.588
     - 0.632 to 0.648
     - 0.551 to 0.570
     - 0.626 to 0.640
     - 0.569 to 0.592
     - -
   * - REF swing in a search, fraction of VDD
     - 0.117
     - 0.085
     - 0.126
     - 0.090
     - 0.121
     - 0.15
   * - Raced ML at the decision, least of 30 samples, fraction of VDD
     - 0.946
     - 0.943
     - 0.959
     - 0.941
     - 0.970
     - 0.85 at fs_hot
   * - Full-match decision after CLK (ns)
     - 1.60
     - 2.24
     - 1.28
     - 1.84
     - 2.17
     - -
   * - REF start-up (cycles)
     - 4
     - 3
     - 4
     - 3
     - 5
     - 16 (own row)
   * - Sense-latch offset sigma, 30 samples (mV)
     - 8.4
     - 7.3
     - 9.3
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
     - 147.9
     -
     -
     -
     -
     - 75 at tt (missed)
   * - Macro power at 200 MHz, random keys (mW)
     - 2.39
     -
     -
     -
     -
     - 3 at tt

Hazard margins are read at the sequence decks' 0.1 ns largest step, which passes over
the lowest point of the sense window, so every figure reads high, by about a tenth at
tt (526.9 mV at a 20 ps step against 582.8 mV). At a 20 ps step the nominal margin is
526.9, 354.2, 662.0, 378.2 and 480.2 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot
(``make hazard-step`` on commit 8137e4f, extracted rows, no mismatch drawn). The
same step reads the latch's decision late, so clock to flag and clock to ADDR read
long and decision to precharge reads short, both on the safe side (Design failures,
the hazard margin read between time points).

Energy and power are simulated at tt only. The timing figures are taken with 10 fF
on every MATCH, HIT and ADDR pin, as the macro bench loads them, and a heavier load
needs a buffer. Clock to flag and clock to ADDR are met at the five sign-off corners,
at ss_cold, the slowest of them, with 0.13 ns and 72 ps to spare (Clock-to-flag
attempts, the part after attempt 4). Slow process at 1.62 V and 105 C with the
passives high is slower than ss_cold and lies inside the specification's ranges:
there the macro bench gives clock to flag 2.524 ns, above the 2.5 ns limit, and
clock to ADDR 3.276 ns (Crossings, x_ss_hot_lowv, run by hand). That crossing is
listed as unmet.

REF sits highest at the slow and cold corners, where its dummy D, whose gate charge
starts at the input device's threshold, takes the least charge. There the full match
decides sooner, and the race still keeps at least 359 mV in every sample. At the
nine crossings of the specification's ranges every flag is right and the hazard
margin is at least 382 mV (Crossings). These margins are read at the 0.1 ns step
too, so they read high in the same way.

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
     - 34.2
   * - replica row
     - 30.9
   * - REF generator (ref_gen)
     - 19.8
   * - total
     - 148.5

The shares of PREB, the replica and REF are paid once a search and split over 16
words, so they alone are 85 fJ a word against the 75 fJ limit. The matchline energy
attempts give the split of the rows' branch by kind of search.

.. image:: plots/energy.png

``make model-sweep`` ran 10,000 random searches of 16 random words through the model
with the parameters of the model bench at tt of the run above: 156.5 fJ a word on
average, sigma 13.5 fJ, from 135.7 to 177.6 fJ. The model prices each kind of search
from the core run, so its mean is 5% above the power bench's. The energy depends
almost only on KEY[3:0], so it takes few values. The whole self-test through the
model takes 1157 cycles (5.79 us at 200 MHz) and 4.85 nJ from VDDML.

Ternary variant
---------------

bulseg_ternary holds 16 words of 16 ternary bits on the binary macro's periphery. It
is built on the schematic with wire estimates and is not drawn yet. Its cell, cam16t,
holds two 6T cells X and Y on one wordline and cam10t's compare stack, with X gating
the device in series with SL and Y the one in series with SLB. Its rows use
ternary_ml_ctrl, ml_ctrl with the NOR tail, its M1B driver and M1's precharge sized
for the ternary row's longer VG and M2, and its replica uses ternary_replica_ctrl to
match.

.. list-table::
   :header-rows: 1

   * - Column
     - Stored 0
     - Stored 1
     - Don't care
     - Never written
   * - NOR (bits 4 to 15)
     - X=1 Y=0
     - X=0 Y=1
     - X=0 Y=0
     - X=1 Y=1 (always misses)
   * - NAND (bits 0 to 3)
     - X=1 Y=0
     - X=0 Y=1
     - X=1 Y=1
     - X=0 Y=0 (never matches)

A word is written with WDATA and WMASK, and a bit whose WMASK is 1 is stored as a
don't care. A search uses KEY and KMASK: a masked NOR bit drives both searchlines low,
so its column cannot miss, and a masked NAND bit drives both high, so its cell
conducts whatever it holds. MATCH[i] goes high when every bit of word i that is
neither stored nor searched as a don't care equals KEY. The replica's NAND bits and
its far miss take their searchlines from dummy columns that KMASK never reaches.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - WMASK[15:0]
     - in
     - with WE, 1 stores a don't care in that bit
   * - KMASK[15:0]
     - in
     - with SE, 1 leaves that key bit out of the search

Every other pin is the binary macro's, with the same timing. HIT and ADDR give the
lowest matching word, and with don't cares many words may match one key.

Run: the ``.ci/run`` on a clean clone of commit 1198649 (``signoff run
signoff/bulseg_ternary.toml``), with the encoder's tap and output wires in the
whole-macro benches. Source: the schematic with wire estimates.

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
     - 100 (own row)
   * - Every flag of a word written with don't cares, searched right after (%)
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100 (own row)
   * - HIT and ADDR correct after every judged search (%)
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100 (own row)
   * - Clock to flag (ns)
     - 1.79
     - 2.56
     - 1.43
     - 2.16
     - 2.41
     - 2.5 (own row)
   * - Clock to ADDR and HIT (ns)
     - 2.36
     - 3.38
     - 1.85
     - 2.88
     - 2.99
     - 3.3 (own row)
   * - Clock to matching ML at 50% (ns)
     - 1.09
     - 1.50
     - 0.87
     - 1.24
     - 1.47
     - -
   * - Hazard margin, nominal (mV)
     - 545
     - 354
     - 680
     - 390
     - 494
     - 250 (own row)
   * - Hazard margin, least of 30 samples (mV)
     - 539
     - 293
     -
     -
     -
     - 250 at tt and ss_cold (own row)
   * - Latch decision to PREB falling, nominal (ns)
     - 1.32
     - 1.00
     - 1.54
     - 1.29
     - 0.85
     - 0.1 (own row)
   * - Latch decision to PREB falling, least of 30 samples (ns)
     - 1.29
     - 0.94
     -
     -
     -
     - 0.1 at tt and ss_cold (own row)
   * - SAE after CLK, hazard bench (ns)
     - 1.59
     - 2.23
     - 1.27
     - 1.85
     - 2.12
     - -
   * - Full-match decision after CLK (ns)
     - 1.72
     - 2.38
     - 1.37
     - 1.99
     - 2.33
     - -
   * - Clock to flag, ternary model (ns)
     - 1.76
     - 2.48
     - 1.41
     - 2.08
     - 2.35
     - 2.5 (own row)
   * - Clock to ADDR and HIT, ternary model (ns)
     - 2.36
     - 3.43
     - 1.86
     - 2.92
     - 3.05
     - 3.3 (own row)
   * - Macro power at 200 MHz, random keys (mW)
     - 2.969
     -
     -
     -
     -
     - 3 at tt (own row)
   * - Matchline and controller energy per word per search (fJ)
     - 181.7
     -
     -
     -
     -
     - 75 at tt (goal, gates nothing)

Clock to flag misses its 2.5 ns at ss_cold by 55 ps and is listed as unmet (Ternary
clock-to-flag attempts), because the ternary row is about 111 um long against 63.9 um
and its chain and NOR tail take longer. Clock to ADDR misses its 3.3 ns at ss_cold by
84 ps, since the flag's miss carries into it; a tap wide enough to meet it slowed the
sense latch's resolution (Ternary clock-to-ADDR attempts). The ternary model's clock
to ADDR at ss_cold is above its row too, its t_encode being taken pessimistically.

The ternary hazard margins are read at the same 0.1 ns largest step as the binary
ones and read high in the same way (see the note below the binary macro's table).

The power bench holds 16 random ternary words with a quarter of their 256 bits don't
care and 24 measured random searches. Its 181.7 fJ a word split by VDDML branch is
95.5 fJ for the word rows, 37.0 fJ for the replica, 19.8 fJ for REF and 29.4 fJ for
the PREB drivers. The rows take more than the binary rows (63.2 fJ) because of the
longer M2, VG and chain wires and because a ternary word's NAND segment matches more
often. Power is met at tt with 31 uW to spare.

Timed model
-----------

``model/bulseg.sv`` has the macro's pins, HIT and ADDR included, and runs in Icarus
(``-g2012``) together with ``model/bulseg_model.sv``, which holds the model itself. It
reads one parameter file per corner (plusarg ``+bulseg_params``), written by the model
bench from block runs at that corner, and adds named stage delays:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sum
   * - clock to flag
     - t_slen + t_searchline + t_chain + t_m1b + t_m2 + t_strobe + t_latch + t_flag
   * - clock to ADDR and HIT
     - clock to flag + t_encode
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

t_encode is the priority encoder's worst delay in a block run of its own, behind 16
sense latches whose taps each carry the macro's 12 fF tap wire, with 18 fF (wire and
next stage) on every output. Each step of the run sets every latch's ML to the core
run's matching level or to VDD and strobes once, and every step moves the lowest
match. The delay runs from the first MATCH of a step at 50% to the last crossing of
HIT or ADDR at 50%, glitches included. It is taken from MATCH rather than from QS, the
latch node that drives the tap, because a clearing flag's MATCH falls about 10 ps
before its QS. Taken from QS, t_encode would leave those picoseconds out of clock to
ADDR. Taken from MATCH, clock to flag + t_encode is at least the macro's clock to
ADDR wherever the model's clock to flag is at least the macro's slowest flag. At
ss_cold t_encode is 0.944 ns, against 0.787 ns in the encoder bench, whose patterns
lack the slowest step here (word 7 clears and word 8 becomes the lowest match, so
every ADDR bit flips). In one run each at ss_cold, the model gave clock to ADDR
3.255 ns and the macro bench 3.233 ns, although the model's clock to flag (2.31 ns)
is below the macro's (2.37 ns).

HIT and ADDR follow the flags after t_encode, and an unknown flag makes them unknown
only where it matters. HIT is 1 when any flag is a known 1 and 0 when all are known 0.
ADDR is known when the lowest known 1 has only known 0s below it, or when every flag is
a known 0. For example, when one cycle writes word 4 and searches a key that words 4,
5 and 6 hold, the model gives MATCH[4] unknown, HIT 1 and ADDR unknown, while with the
write to word 6 instead it gives ADDR 5.

``model/bulseg_ternary.sv`` is the ternary macro's model, on the same
``model/bulseg_model.sv``, with WMASK and KMASK and its own parameter file (plusarg
``+bulseg_ternary_params``). Every cell of either model is held as the two bits X and Y
of the ternary cell, and a binary word is stored as X = not D, Y = D. A ternary word
starts never written (X = Y = 1 in the NOR bits, X = Y = 0 in the NAND bits), so it
misses every key until it is written, while a binary word starts unknown. The
ternary model prices a search with the binary model's energy classes, its NAND
segment matching by the ternary rule.

The ternary parameter file comes from the model bench's ternary view (``tclsh
bench/model.tcl ternary``, bench ternary_model_timing), on the ternary schematic with
wire estimates. Its core run is the ternary hazard bench's circuit (the critical
ternary row, the ternary replica with its unmasked dummy columns, timing, the ternary
searchline drivers with KMASK, ref_gen and 16 latches) on one search of each kind,
with word 15 holding don't cares in two NOR bits. The latch and encoder runs are the
binary view's, since both macros use the same sense_latch, in_latch, encoder tap and
priority_encoder. The view runs no whole ternary macro, so the ternary model is not
compared with transistors. The figures below are from the ``.ci/run`` of commit
1198649.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - Clock to flag, ternary model (ns)
     - 1.76
     - 2.48
     - 1.41
     - 2.08
     - 2.35
     - 2.5 (own row)
   * - t_encode (ns)
     - 0.59
     - 0.94
     - 0.44
     - 0.83
     - 0.70
     - -
   * - Clock to ADDR and HIT, ternary model (ns)
     - 2.36
     - 3.43
     - 1.86
     - 2.92
     - 3.05
     - 3.3 (own row)
   * - Shortest low phase, ternary model (ns)
     - 1.67
     - 2.52
     - 1.34
     - 2.33
     - 1.88
     - 2.75 at 200 MHz with a 2.25 ns high phase

The ternary model meets clock to flag at every corner and misses clock to ADDR at
ss_cold, through its t_encode. It is about 60 ps early on clock to flag at ss_cold
against the ternary macro, because its stage delays come from the hazard bench's
single row. The ternary row's ML only starts to recover when PREB falls, so the core
run looks for ML's recovery up to the next search's SLEN rather than to the end of
the cycle.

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

From ``make layout`` (Magic, the drawn core): cam10t 3.05 x 6.1 um (18.6 um2,
against the architecture's budget of 12 um2), cam_row 63.9 x 6.1 um (389.8 um2),
cam_array 63.9 x 103.7 um (6626 um2). Area is not bound. The periphery (input
latches, timing, searchline and write drivers, decoder, sense latches, ref_gen) and
the self-test controller are not drawn. As an estimate, the periphery holds 1,446
transistors, and at about 4 um2 each with their wiring (twice the cell array's
1.9 um2 a transistor, since its devices are wider) it takes about 5,800 um2, plus
about 120 um2 of MOS capacitance in ref_gen, which puts the macro near 12,500 um2. The self-test controller adds about
13,900 um2 of standard cells in the flow's own layout.

.. image:: plots/cam_row.png

.. image:: plots/cam_array.png

.. image:: plots/race_tt.png

The race plot (the hazard bench at tt in the CI run of 10d4a5d, extracted, drawn by
``make plots``) shows word 15. A search that misses the NAND segment and all 12 NOR
bits leaves VG near 1.1 V, and the race on bit 15 that follows dips ML to about
0.3 V, which the restore device lifts before SAE, so MATCH15 stays low. REF rises to
about 1.2 V in each low phase and shares down to about 1.02 V early in each high
phase, and the latches' kick lifts it briefly as SAE rises.
