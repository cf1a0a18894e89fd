Ternary clock-to-flag attempts
==============================

The ternary macro holds the binary macro's clock-to-flag limit, 2.5 ns at every
corner, as a row of its own. Its strobe path is the binary one, but the ternary
row is about 111 um long against 63.9 um, so M2, VG and the chain nodes carry
longer wires, and the replica, which copies a ternary row, strobes later. Every
figure below is on the schematic with wire estimates at ss_cold, the slowest
corner. The quick figure is the hazard bench's full-match decision after CLK
(``signoff sim signoff/bulseg_ternary.toml ternary_hazard --corner ss_cold
--samples 0``), which runs in about a minute. The macro bench's flag comes about
0.12 ns after it.

First cut
---------

Ternary leaves and rows with the binary row controllers, first wire estimates.
Macro bench at ss_cold: 2.742 ns (tt 1.979 ns), every flag right. Hazard bench:
SAE 2.456 ns and the decision 2.621 ns after CLK, against 2.076 and 2.239 ns for
the binary rows. By stage, against the binary hazard bench at ss_cold:

.. list-table::
   :header-rows: 1

   * - Stage (ns after CLK, 50%)
     - Binary, extracted rows
     - Ternary, first cut
   * - SLEN
     - 0.346
     - 0.368
   * - searchline
     - 0.547
     - 0.602
   * - replica M1 falls
     - 0.975
     - 1.221
   * - replica M1B rises
     - 1.121
     - 1.390
   * - M2R falls
     - 1.505
     - 1.873
   * - detector
     - 1.648
     - 2.040
   * - SAE
     - 2.076
     - 2.456
   * - full-match decision
     - 2.239
     - 2.621

The chain (searchline to M1, 0.62 against 0.43 ns) and M2R's fall (0.48 against
0.38 ns) take most of the 0.38 ns.

Attempt 1: stronger searchline drivers
--------------------------------------

The ternary searchline driver's NAND2 and output stage doubled (10/5 um output),
then the output stage alone doubled. Decision 2.628 and 2.476 ns (the second on
top of attempt 3). The larger NAND2 loads SLEN, which comes 65 ps later, and the
larger output stage slows its own input by as much as it gains on the line. The
searchline is not where the time goes. The output stage was later set to 6/3 um
for the ternary column's load (the ternary searchline driver's schematic gives
the reason), which changes little.

Attempt 2: a wider compare stack
--------------------------------

The compare devices of cam16t and of the tie cells widened from 1.5 to 2.5 um, in
the rows, the replica and the column loads alike. Decision 2.503 ns, 118 ps
earlier, with the hazard margin at 342.5 mV. The extra gate load on all 32
searchlines adds about 0.37 pF a search, about 0.24 mW at tt (an estimate from
gate capacitance; the power run of this variant was stopped by the kernel for
memory before it ended), which would take macro power from 2.92 mW past the 3 mW
limit. Widening the NAND columns alone gave 2.393 ns but a hazard margin of
217 mV: with KMASK[3:1] the masked bits conduct through both paths, and the
larger junctions on C1 to C3 take more of M1's charge in the charge-sharing
search. Neither is kept.

Attempt 3: the NOR tail sized for the ternary row
-------------------------------------------------

ternary_ml_ctrl and ternary_replica_ctrl are ml_ctrl and replica_ctrl with the
tail device that empties VG doubled (4 um), its M1B driver doubled (3 um) and the
replica's M2R stop doubled (8 um), in every row and in the replica alike, so the
replica keeps tracking its row. Decision 2.465 ns (156 ps earlier), hazard
margin 348.2 mV at ss_cold and 548.2 mV at tt, so the race is not made worse.
Doubling once more (8 um tail) gave only 33 ps more, as the larger M1B load slows
M1B's own rise. Kept at 4 um.

With attempt 3 and the wire estimates taken from what extraction adds to the
binary schematics (the ternary row's netlist gives them), the decision is
2.372 ns and SAE 2.212 ns at ss_cold, with the hazard margin at 350 mV.

The doubled M1B driver raised M1B's trip point, and with M1's 0.42 um precharge
device ML stayed low into the next search after a full match in the shortest low
phase (four false matches in the macro bench at ss_cold, recorded in the failure
notes). M1's precharge device is 0.84 um in the ternary controllers, and the
ternary hazard bench now runs the shortest low phase as well.

Result: macro bench at ss_cold (``signoff sim signoff/bulseg_ternary.toml
ternary_macro --corner ss_cold``, schematic with wire estimates), every flag right,
clock to flag 2.545 ns, 45 ps over the limit. The hazard bench gives the decision
at 2.383 ns and a margin of 353.2 mV there. Tripling the tail instead (6 um, M1B
driver 4.5 um, M1 precharge 1.26 um) moved the decision only 22 ps more, to
2.361 ns, so the figure would still be about 2.52 ns.

The row stays open at 2.545 ns. What is left lies in the ternary row's length: the
chain from searchline to M1 takes 0.58 ns at ss_cold against 0.43 ns in the binary
row, and widening it costs either the charge-sharing margin under KMASK or the
searchlines' power. The wire estimates carry the row's length as drawn cells would
have it at 6.1 um each. A narrower cam16t, with the second 6T cell over the first
rather than beside it, would shorten every row wire and lengthen the columns; that
is a choice for the drawn ternary array.

Since then the ternary macro carries the encoder's tap and output wires (12 fF on each
tap, 8 fF on HIT and each ADDR bit), which the binary macro already had. The macro
bench at ss_cold by hand then gives clock to flag 2.555 ns, 55 ps over; no new attempt
was made on this row.
