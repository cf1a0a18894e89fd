Clock-to-flag attempts
======================

The specification bounds search clock to latched match flag at 2.5 ns at the worst
corner. The figure is the slowest CLK (50%) to MATCH (50%) over every flag that
changes in a search of the macro bench.

Attempt 1: first cut
--------------------

Run: ``signoff sim signoff/bulseg.toml macro --corner tt --samples 0``, schematic.
Result: 2.672 ns at tt. SAE rose about 1.8 ns after CLK, and a full match then took
about 0.8 ns to resolve, because the tails of the 16 sense latches pulled REF from
1.2 V to 0.6 V, close to the input device's threshold.

Attempt 2: kickback cancel and a linear REF dummy
-------------------------------------------------

Each latch input gates a copy of its input device whose channel is SAE, the SAE
buffer gained a stage, and REF is shared onto a MIM capacitor. Run:
``signoff run signoff/bulseg.toml``, schematic, all five corners. Result: 2.22 ns
at tt, 1.80 ns at ff_hot, 2.65 ns at sf_cold, 2.94 ns at fs_hot and 3.18 ns at
ss_cold. At ss_cold SAE rises 2.7 ns after CLK: the searchline enable, the 8-high
NAND chain of the replica and its M2 discharge all slow by about 1.5x against tt, so
the strobe path itself, not the latch, is now the limit.

After the precharge change of the matchline energy attempts (attempt 2 there), the
same run at commit e2040fe gives 2.31 ns at tt, 1.86 ns at ff_hot, 2.75 ns at
sf_cold, 3.01 ns at fs_hot and 3.29 ns at ss_cold. The three-input SLEN gate and the
series PMOS of the PREB predriver probably account for the 90 ps lost at tt.

Attempt 3: the strobe path of Revision 1, on the extracted rows
----------------------------------------------------------------

Six changes, each in the schematics with its reason beside the device:

1. SLEN is NAND(CLKI, SE) and one inverter, and PREB is NAND(CLKB, DSLB), so
   both leave the clock buffer side by side and PREB, two gates from CLK, is high
   before any searchline moves.
2. PREB falls only once a dummy searchline (a searchline driver into one column's
   load) is below about 0.45 V.
3. The sense latch's inputs and kickback copies are 5/0.24 um (1.2 um2, W/L 21,
   14.9 fF on ML and on REF), and its match path through the SR latch is wider.
4. REF stays precharged from the rail through 2 um, the dummy MIM is 11.5 x 11.5 um
   and the restore PMOS is 2.0 um, sized at fs_hot.
5. The NAND chain uses 1.5 um compare devices (every cell, so the drawn cell stays
   one cell), the row and replica M1B pull-up is 1.5 um, the replica's M1B carries a
   row's load and its REF share switch has a NOR of its own, and the M2R detector is
   0.6/2.4 um so that it loads M2R no more than a row loads M2.
6. The strobe taper is lighter on DET (1.2/0.6, 4/2, 13/6.5, 44/22 um).

The rows, the replica and the array are now drawn and extracted, and every bench
runs on the extracted rows.

Stage times from the hazard bench (CLK at 50% to each node at 50%, latest over the
20 searches, shortest high phase), runs
``signoff sim signoff/cam_row.toml hazard --corner tt`` and
``signoff sim signoff/bulseg.toml hazard --corner ss_cold --samples 0``, extracted
rows with schematic periphery:

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (ns)
     - ss_cold (ns)
     - Budget at ss_cold (ns)
   * - SLEN
     - 0.26
     - 0.34
     - 0.35
   * - searchline, far column
     - 0.40
     - 0.55
     - 0.50
   * - replica M1
     - 0.81
     - 1.07
     - 1.00
   * - replica M1B
     - 0.91
     - 1.25
     - 1.12
   * - M2R
     - 1.18
     - 1.58
     - 1.42
   * - M2R detector
     - 1.32
     - 1.82
     - 1.57
   * - SAE
     - 1.64
     - 2.28
     - 1.77
   * - MATCH, full match, hazard bench
     - 1.99
     - 2.54 to 2.68
     - 2.05

SAE is latest in the first search after the idle cycle (2.28 ns at ss_cold); the
other searches strobe near 2.14 ns. A full match then decides 0.17 ns after SAE and
its flag follows 0.39 ns after SAE. The restore allowance (detector to SAE) is
0.36 ns at ss_cold and 0.40 ns at fs_hot, where the race keeps 318 mV of margin
(``signoff sim signoff/bulseg.toml hazard --corner fs_hot --samples 0``).

Against the budget, SLEN met it, and the time is lost in the chain and M1B
(0.13 ns, mostly the extracted chain nodes at twice the wire estimate), the
detector and the restore allowance (0.3 ns) and the flag (0.2 ns). The restore
allowance cannot shrink without losing the race margin at fs_hot, and REF's level
sets the flag's time at ss_cold. The macro bench's figures are in the next part.

The macro bench at ss_cold (``signoff sim signoff/bulseg.toml macro --corner
ss_cold``, extracted rows, this design before the SR latch's pull-downs were
balanced) reads every one of its 656 flags right. Of the 37 flags that change in a
search, 35 settle between 2.50 and 2.64 ns after CLK. Two full matches in the part
of the run at the shortest low phase (word 10 right after its charge-sharing search,
and word 15 after its races) settle only 4.69 and 4.77 ns after CLK, so clock to
flag is 4.77 ns there. In those cycles REF starts the search at about 1.23 V rather
than the rail, because the 2 um REF precharge device cannot refill REF in what is
left of a 2.25 ns low phase once PREB waits for the dummy searchline, and REF then
shares down to about 0.67 V, near the input device's threshold (Design failures, REF
not fully recharged in the shortest low phase at ss_cold). The row at tt was 1.89 ns
on an earlier state of the same design (dummy 12 x 12 um).

Result: clock to flag is missed at the slow corners after three attempts. The row
stays in ``signoff/pending`` with the figures of the last sign-off run. What is
left is known: a REF precharge that completes in the shortest low phase together
with a dummy of about 15 x 15 um (two MIM strips over the replica row) to hold REF's
ratio, which removes the 4.7 ns cases, and about 0.15 ns more from the chain and
the flag path to bring the ordinary flags at ss_cold under 2.5 ns with room for
mismatch.

Attempt 4: refilling M2 and REF, and an earlier strobe
------------------------------------------------------

With every part of the specification built, the slow-corner cases were taken up
again. The hazard bench's waveforms at ss_cold showed that after any search that
discharged it, a row's M2 came back through its 0.6 um precharge device to only
about 1.0 V before the next search (Design failures, M2 not refilled in the
shortest low phase at ss_cold). A full match after a miss then fell slowly, and in
one mismatch sample its latch decided only 0.087 ns before precharge. REF was not
refilled either. Four sizes changed, in the schematics and the drawn controllers:

1. The M2 precharge of every row and of the replica went from 0.6 to 1.8 um.
2. REF's precharge went from 2 to 4 um.
3. The dummy's discharge went from 0.84 to 1.68 um.
4. The M2R detector's widths were exchanged (pull-up 2.4 um, pull-down 0.6 um), so
   that it trips near mid-supply instead of near 0.45 V.

The rows are 0.44 um wider (64.46 um) and pass DRC and LVS in
``signoff/cam_row.toml``. With the first three changes alone, runs ``signoff sim
signoff/bulseg.toml macro --corner ss_cold`` (and ``sf_cold``, ``fs_hot``) on the
extracted rows with schematic periphery gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 3 (ns)
     - Refills only (ns)
   * - ss_cold
     - 4.79
     - 2.69
   * - sf_cold
     - 4.34
     - 2.21
   * - fs_hot
     - 2.44
     - 2.44

Every flag was right, and the 4.7 ns full matches were gone. At ss_cold SAE then
rose 2.28 ns after CLK in every search, since M2R too starts each search from the
rail, and the flag followed about 0.4 ns later. The detector's late trip held back
more than the race needs: exchanging its widths moves SAE 0.155 ns earlier at
ss_cold and 0.17 ns at fs_hot and costs the race 25 and 10 mV there (hazard bench,
``signoff sim signoff/bulseg.toml hazard --corner ss_cold --samples 0``: 312 mV).
The macro bench at ss_cold then gives 2.481 ns with every flag right.

A larger dummy to lower REF was tried and dropped, since at ss_cold it left the
REF-side latch input too little overdrive to decide a full match (Design failures,
A larger dummy starves the latch at ss_cold).

Result: clock to flag is met at the five corners, at ss_cold by about 20 ps (the
sign-off run's figures are in the README). The price is paid outside them: at the
ss, 1.62 V, -40 C crossing with passives low the race margin fell from 225 to
147 mV, and the macro bench there reads one false match (Crossings). That crossing
stands in ``signoff/pending``.

After REF from MOS dummies, C1 emptied and the replica stop
-----------------------------------------------------------

The row is met, so this is not an attempt. Three changes of the architecture's
Revision 2 touch the strobe path, and each was given its time at ss_cold before it
was kept. Stage times from the hazard bench at ss_cold (CLK at 50% to each node at
50%, latest over the 20 searches, extracted rows with schematic periphery): before,
``signoff sim signoff/bulseg.toml hazard --corner ss_cold --samples 0`` on the design
of the last sign-off (6a1f16c); after, the same bench in ``.ci/run`` on a clean clone
of commit 10d4a5d.

.. list-table::
   :header-rows: 1

   * - Stage
     - Before (ns)
     - After (ns)
     - Change (ps)
   * - SLEN
     - 0.346
     - 0.346
     - 0
   * - searchline, far column
     - 0.547
     - 0.547
     - 0
   * - replica M1
     - 1.067
     - 0.975
     - -92
   * - replica M1B
     - 1.244
     - 1.121
     - -123
   * - M2R
     - 1.580
     - 1.505
     - -75
   * - M2R detector
     - 1.700
     - 1.648
     - -52
   * - SAE
     - 2.126
     - 2.076
     - -50
   * - full-match decision
     - 2.316
     - 2.239
     - -77

By change:

- C1 emptied in the low phase (replica and rows): the replica's chain starts with C1
  at ground, so M1 falls 92 ps sooner and M1B rises 123 ps sooner.
- The replica stop (MNST in the tail of N3, opened by its own detector): M1B to the
  M2R detector went from 0.456 to 0.527 ns, 71 ps slower, from the series device and
  the stop detector's gate on M2R. Gated straight from M2R the stop had cost about
  0.2 ns (Design failures, Replica stop on the strobe path).
- REF from ref_gen: REF sits at 0.63 to 0.65 of the supply at the decision at ss_cold
  (0.55 to 0.62 before), so a full match decides 0.163 ns after SAE instead of
  0.190 ns, 27 ps sooner.
- The priority encoder's tap is not built yet.

The macro bench at ss_cold in the same CI run gives clock to flag 2.370 ns (2.481 ns
before) with every one of its 656 flags right.
