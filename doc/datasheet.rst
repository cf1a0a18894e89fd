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

From ``signoff run signoff/bulseg.toml`` at commit e2040fe, schematic with wire
estimates.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - Clock to flag (ns)
     - 2.31
     - 3.29
     - 1.86
     - 2.75
     - 3.01
     - 2.5
   * - Clock to matching ML at 50% (ns)
     - 1.36
     - 1.89
     - 1.10
     - 1.59
     - 1.84
     - 1.2 at tt (stretch)
   * - Hazard margin, nominal (mV)
     - 494
     - 360
     - 551
     - 379
     - 324
     - 250
   * - Hazard margin, least of 30 mismatch samples (mV)
     - 459
     - 331
     - 511
     - 353
     - 295
     - 250
   * - Sense-latch offset sigma, 30 samples (mV)
     - 9.1
     - 8.2
     - 10.1
     - 8.5
     - 9.0
     - 12
   * - REF just before the strobe (fraction of VDD)
     - 0.55
     - 0.54
     - 0.56
     - 0.54
     - 0.58
     -
   * - Matchline energy per word per search (fJ)
     - 120
     -
     -
     -
     -
     - 75 at tt
   * - Macro power at 200 MHz, random keys (mW)
     - 2.13
     -
     -
     -
     -
     - 3 at tt

Energy and power are simulated at tt only. Area is not reported until the array is
drawn.

.. image:: plots/race_tt.png

The plot (``make plots``, hazard bench at tt on the schematic, same design) shows
word 15. A search that misses the NAND segment and all 12 NOR bits leaves VG near
1.1 V, and the race on bit 15 that follows dips ML, which the restore device lifts
before SAE, so MATCH15 stays low.
