Bulseg datasheet
================

Bulseg is a 16-word by 16-bit binary CAM macro on SKY130 with one write port, one
search port and one latched match flag per word, at 200 MHz from 1.62 to 1.98 V and
-40 to 105 C. Every figure below names its run and its source. All of them come from
the schematic with wire estimates; nothing is extracted yet and the model is not
built yet.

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
until the clock buffer's delay after it. The set-up and hold times at each corner are
not characterised yet.

Operation
---------

A write (WE high at the rising edge) drives the addressed wordline for a
self-timed pulse that ends well before the earliest falling edge. A search (SE high)
drives the key onto the searchlines; MATCH[i] goes high when word i equals KEY and
low otherwise, and holds through cycles with SE low. WE and SE may both be set in one
cycle, in which case the written word's flag is undefined for that cycle. MATCH is
undefined until the first search.

Characteristics
---------------

From the whole ``signoff run signoff/bulseg.toml`` of ``.ci/run`` on a clean clone of
commit ec621e2, extracted rows with schematic periphery, at the
five sign-off corners.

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
     - 1.88
     - 4.79
     - 1.48
     - 4.34
     - 2.44
     - 2.5 (missed)
   * - Clock to matching ML at 50% (ns)
     - 0.99
     - 1.38
     - 0.80
     - 1.14
     - 1.37
     - 1.2 at tt (stretch)
   * - Hazard margin, nominal (mV)
     - 519
     - 419
     - 529
     - 491
     - 331
     - 250
   * - Hazard margin, least of 30 samples (mV)
     - 481
     - 351
     - 506
     - 446
     - 283
     - 250
   * - Latch decision to PREB falling, nominal (ns)
     - 1.23
     - 0.82
     - 1.44
     - 1.19
     - 0.73
     - 0.1
   * - Latch decision to PREB falling, least of 30 samples (ns)
     - 1.19
     - 0.61
     - 1.41
     - 1.17
     - 0.70
     - 0.1
   * - Sense-latch offset sigma, 30 samples (mV)
     - 8.4
     - 7.4
     - 9.4
     - 7.8
     - 8.1
     - 12
   * - Matchline and controller energy per word per search (fJ)
     - 156.2
     -
     -
     -
     -
     - 75 at tt (missed)
   * - Macro power at 200 MHz, random keys (mW)
     - 2.42
     -
     -
     -
     -
     - 3 at tt

Energy and power are simulated at tt only. Clock to flag is missed at ss_cold and
sf_cold: most flags there settle in 2.5 to 2.65 ns, and two full matches in the
part of the macro bench at the shortest low phase settle only after 4.3 to 4.8 ns,
because REF is not fully recharged in that low phase (Clock-to-flag attempts,
attempt 3). The matchline energy rose from 120 fJ on the wire estimates to 156 fJ on
the extracted rows; its split by item is not measured yet.

Input set-up and hold times at each corner are not characterised yet.

The sense latch's input noise has not been estimated yet. ngspice has no periodic
noise analysis, so it will be an estimate from ``.noise`` at the latch's input.

The macro has no feedback amplifier and no self-biased block. Every analog node is
a precharged dynamic node, a clocked latch or a capacitive divider reset in every
cycle, so no stability or start-up figure applies.

Area
----

From ``make layout`` (Magic, the drawn core): cam10t 3.05 x 6.1 um (18.6 um2),
cam_row 64.02 x 6.1 um (390.5 um2), cam_array 64.02 x 103.7 um (6639 um2). The
periphery (input latches, timing, searchline and write drivers, decoder, sense
latches) is not drawn, so the macro's area is not given yet.

.. image:: plots/cam_row.png

.. image:: plots/cam_array.png

.. image:: plots/race_tt.png

The race plot (``make plots``, hazard bench at tt on the schematic with wire
estimates, the design before Revision 1) shows
word 15. A search that misses the NAND segment and all 12 NOR bits leaves VG near
1.1 V, and the race on bit 15 that follows dips ML, which the restore device lifts
before SAE, so MATCH15 stays low.
