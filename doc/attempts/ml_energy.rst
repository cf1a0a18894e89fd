Matchline energy attempts
=========================

The specification bounds matchline and controller energy at 75 fJ per word per
random search at tt, taken from VDDML. Each attempt below names its run.

Attempt 1: first cut
--------------------

Run: ``signoff sim signoff/bulseg.toml power --corner tt --samples 0`` on the
schematic, 32 random keys over 16 random words. Result: 158.5 fJ, with macro power
at 2.233 mW.

Splitting the VDDML current of that run by clock phase gives 8.5 fJ in the first
0.4 ns after CLK rises (the PREB driver), 6.2 fJ during the rest of the evaluation
and 143.8 fJ after CLK falls. The precharge phase holds REF's recharge (about 0.5 pF
from about 0.55 VDD, near 30 fJ a word), the replica's nodes and every row's partly
discharged chain nodes, and the current stays near 0.6 mA for 0.5 ns after its
peak. PREB falls before SLEN and the searchlines, so precharge devices fight
compare paths that still conduct at the start of the low phase.

Attempt 2: precharge only after the searchlines fall
----------------------------------------------------

SLEN now falls with CLK, and PREB is CLK or SLEN, so PREB falls only once SLEN has,
and no compare path still conducts when the precharge devices turn on. The replica's
M1B is forced low while PRE is high, so MNSH and N3 turn off at the start of
precharge and REF's precharge device no longer feeds the dummy's reset device.
Result on the power bench at tt: 120 fJ (macro power 2.125 mW).

A hand deck with four rows, the replica, timing_ctrl, the 16 sense latches and the
key latches, with one VDDML source for each block, reproduces the power bench within
1.5 fJ and splits the 120 fJ a word as follows.

.. list-table::
   :header-rows: 1

   * - Cause
     - Attempt 1 (fJ)
     - Attempt 2 (fJ)
   * - PREB driver, 102 precharge gates
     - 15.3
     - 14.3
   * - row chain nodes M1 and C1 to C3, partial matches and crowbar
     - about 55
     - 30.4
   * - row M2 and the rest of the row
     - about 23
     - about 23
   * - REF recharge, about 0.33 pF from 0.95 V
     - 30.7
     - 29.1
   * - replica M2R
     - 11.4
     - 9.8
   * - replica chain
     - 12.5
     - 8.0
   * - replica VG
     - 8.7
     - 3.9
   * - replica M1B and PRE inverters
     - about 2
     - 3.2

The 38 fJ saved was crowbar. There is no DC path on VDDML: the 20 to 50 uA floor is
REF and M2R still recharging at the end of the cycle.

Attempt 3: REF precharged to VDD less a threshold
-------------------------------------------------

REF was precharged through an NMOS gated by PRE, with the dummy cut to 6 x 6 um so
that the shared level stayed near the old one. On the hand deck above this saved
about 21 fJ (about 100 fJ a word), but the hazard bench at ss_cold gave a match
margin of -10 to -100 mV: REF sat at 0.96 V, a full match resolved in about 0.35 ns,
and at ss_cold the strobe fires about 0.5 ns after CLK falls, so ML had started to
precharge inside the sense window. The change was not kept.

Where this leaves the row
-------------------------

With the crowbar gone, what remains is switching that the architecture needs: REF's
recharge (29 fJ), the replica, which moves every search (22 fJ), the PREB gate load
(14 fJ), the chain nodes, precharged every cycle (30 fJ), and the rest of the rows
(23 fJ), about 118 fJ in all. The plan's 64 fJ budget counted 20 fJ for the whole
replica share. Reaching 75 fJ needs another way of making REF (a smaller REF load
than 16 latch inputs with their kickback copies, or a REF that is not recharged from
the rail every search) or a chain whose nodes are not all precharged every cycle, and
both reopen rows that are met now.

After Revision 1 and the drawn rows (no further attempt)
--------------------------------------------------------

The three attempts on this row are spent, so the strobe path of Revision 1 was
built for clock to flag and the energy is only recorded. Run: the whole
``signoff run signoff/bulseg.toml`` of ``.ci/run`` on a clean clone, power bench at
tt on the extracted rows with schematic periphery. Result: 156.2 fJ a word per
search (macro power 2.42 mW).

The rise from 120 fJ comes from the drawn rows and from the sizes that speed
needed, not from the precharge overlap, which is gone (PREB now falls only once the
dummy searchline is off). The extracted chain nodes, M2 and VG are about 1.3 to 2
times the 0.2 fF/um estimate, the compare devices went from 1 to 1.5 um, the fast
pull-down from 0.8 to 1.05 um, the restore PMOS from 1.2 to 2.0 um and the M1B
pull-up from 1 to 1.5 um.

Split by item
-------------

The model bench's core run gives each VDDML branch a source of its own: the PREB
drivers in timing_ctrl, the replica row with REF, and one extracted word row. It
searches the word once for each kind of search (the lowest mismatching NAND bit 0 to
3, a race, a full match) and twice with SE low. Run: ``signoff sim
signoff/bulseg.toml model --corner tt`` (extracted rows, schematic periphery). A word's
share in a random search weights the kinds by their odds (bit k is the lowest
mismatching NAND bit with odds 2^-(k+1), and a NAND match is a race all but one time
in 4096), and the drivers and the replica are shared by the 16 words.

.. list-table::
   :header-rows: 1

   * - Item
     - Per search (fJ)
     - Per word (fJ)
     - Floor (fJ)
   * - REF recharge and the replica's M2R, chain, VG and M1B (one branch)
     - 1070
     - 66.9
     - 41
   * - PREB drivers and the 102 precharge gates
     - 275
     - 17.2
     - 12.5
   * - row chain nodes, with M2 recharged after charge sharing onto VG
     - 
     - 72.5
     - 21
   * - row M2, VG, ML, M1B and the restore in searches whose NAND segment matches
     - 
     - 24.7
     - 12.5
   * - total
     - 
     - 181.3
     - 87

REF and the replica share one branch, so their split is not measured. The block
sum is 16% above the power bench's 156.2 fJ. The core run searches at the shortest
high phase and its stand-in loads for the other 15 rows are estimates, where the
power bench runs the whole macro with random keys, so the power bench's figure is the
one the row is judged on. Every item is above its floor, and the chain item most
(3.5 times). A word whose bit 0 misses still draws 55 fJ, because the NOR cells that
miss join M2 to VG when the searchlines rise, even with the NAND segment off, and M2
is recharged in the next precharge.

After the refills of clock-to-flag attempt 4
--------------------------------------------

No further attempt was made on this row. The clock-to-flag work that followed
widened every M2 precharge device (0.6 to 1.8 um) and REF's precharge (2 to 4 um),
so that M2 and REF are back at the rail before each search, and the figure moved
with it: 164.2 fJ from the power bench at tt (``.ci/run`` on a clean clone of commit
f7fe123, extracted rows). The model bench's block sum at tt in the same run is
185.0 fJ, of which 90.2 fJ is the fixed share (PREB, the replica and REF's
recharge), 69.3 fJ the row in searches whose NAND segment misses and 25.5 fJ the row
in searches whose NAND segment matches. The row stays in ``signoff/pending``.

Attempt 4: REF from MOS dummies, C1 emptied, the replica stopped
-----------------------------------------------------------------

With the whole specification built, the row was worked again with the levers of the
architecture's Revision 2 (Matchline energy by item):

1. REF comes from ref_gen. H, charged to VDD, lifts REF to about 0.68 VDD in the low
   phase, and REF then shares with D early in the high phase, so REF swings 0.09 to
   0.13 of the supply (hazard bench, every corner) instead of about 0.42. The levels
   are ratios of MOS capacitances and no static current flows.
2. C1 is emptied in every low phase by an NMOS gated by PRE, in every row and in the
   replica, and is no longer precharged. Each row makes its own PRE with a minimum
   inverter on PREB.
3. The replica's M2R and VG stop at 0.2 to 0.35 V once its own stop detector has
   tripped, instead of falling to ground.

The power bench now feeds each VDDML branch from a source of its own (the macro's
core subcircuit keeps the branches apart, and the product subcircuit ties them to its
one VDDML pin), so its random-key run gives the ledger directly. Run: ``signoff sim
signoff/bulseg.toml power --corner tt`` inside ``.ci/run`` on a clean clone of commit
10d4a5d, 32 measured random searches over 16 random words, extracted rows with
schematic periphery. Result: 148.5 fJ a word per search (164.2 fJ before), macro
power 2.381 mW. The four branches are the power bench's
total by construction, since they are its only VDDML sources.

.. list-table::
   :header-rows: 1

   * - Item
     - Revision 2, now (fJ)
     - Revision 2, reaches (fJ)
     - Attempt 4 (fJ)
   * - REF with its source (ref_gen: the swing, H, D, the 200 fF decoupling and the
       phase logic)
     - about 31
     - 9 to 12
     - 19.8
   * - replica row: chain, M2R, VG, M1B, PRE and the stop detector
     - about 42
     - about 30
     - 30.9
   * - PREB drivers in timing_ctrl, the precharge gates and the rows' PRE inverters
     - 17.2
     - about 15
     - 34.2
   * - word rows, NAND segment misses (chain nodes C2, C3 and M1, and M2 after it
       shares with VG)
     - about 48
     - about 30
     - 45.2
   * - word rows, NAND segment matches (M2, VG, ML, M1B and the restore)
     - about 25
     - about 20
     - 18.4
   * - total
     - 164
     - 95 to 110
     - 148.5

The rows' branch (63.6 fJ) is split between its two items by the model bench's core
run at tt (the model bench of the same CI run), which feeds
one extracted word row from a source of its own and searches it once for each kind
of search. Weighted by the random-key odds of each kind, that run gives 59.6 fJ for the
misses and 24.3 fJ for the matches, 83.9 fJ in all. Its shares (71% and 29%) are
applied to the power bench's branch. The core run's own block sum, 156.6 fJ, is 5.5%
above the power bench, because it searches each kind once after a full match, which
leaves VG low. The per-node split inside a row is not measured, since the drawn row
feeds every precharge device from one VDDML rail.

PREB's 34.2 fJ is twice the 17.2 fJ of the earlier split. That figure came from the
core run, whose stand-in for the other 15 rows' PREB gates is one PMOS gate without
the extracted column wire. In the whole macro PREB carries about 170 fF (17 rows of
seven precharge and inverter gates, the column wire and the driver), charged from
VDDML once a cycle. It is now the largest shared item.

REF reaches 19.8 fJ rather than 9 to 12, because the 16 um PMOS half of the D join and
the 200 fF decoupling on REF, which the race margin needs at ss_cold (Design
failures, REF lifted by the latches' kick), add about 5 fJ of gate and swing charge,
and the 8 um H join, which completes the share in the shortest low phase at ss_cold,
adds about 0.7 fJ.

Result: 148.5 fJ against the 75 fJ limit. The row stays in ``signoff/pending`` with
this figure. No met row was traded for it. What is left is shared by only 16 words
(PREB, the replica and REF, 85 fJ a word) or is the row's own switching (64 fJ), so
this architecture does not reach 75 fJ at 16 words.
