Crossings
=========

The five sign-off corners pair slow process with low supply and cold, and fast
process with high supply and hot. The specification's ranges also allow the
crossings below, which we run once each, outside CI, from the configuration
``crossings/bulseg.toml`` (it includes ``signoff/bulseg.toml`` and adds the nine
corners). ``make crossings`` runs the hazard and offset benches at each crossing,
then the macro bench with at most four runs at once.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Res and cap
   * - x_ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - x_ff_hot_lowv
     - ff
     - 1.62
     - 105
     - high
   * - x_ss_hot_lowv
     - ss
     - 1.62
     - 105
     - high
   * - x_ff_cold_highv
     - ff
     - 1.98
     - -40
     - typical
   * - x_ss_hot_highv
     - ss
     - 1.98
     - 105
     - typical
   * - x_sf_hot_highv
     - sf
     - 1.98
     - 105
     - typical
   * - x_fs_cold_highv
     - fs
     - 1.98
     - -40
     - typical
   * - x_tt_hot_lowv
     - tt
     - 1.62
     - 105
     - typical
   * - x_tt_cold_highv
     - tt
     - 1.98
     - -40
     - typical

Results
-------

Runs: ``make crossings`` at commit 922ab32, which runs ``signoff sim
crossings/bulseg.toml hazard --corner C --samples 0`` and the same for ``offset``,
one per crossing (extracted rows, schematic periphery, no mismatch). Slow process at
1.62 V and 105 C with the passives high (x_ss_hot_lowv) was added later and run
alone with the same commands on commit 8137e4f. Every hazard figure
here is read at the stimulus's 0.1 ns largest step and so reads high (see the note
below the binary macro's table in the datasheet). The offset is
the nominal input offset of one latch, with no mismatch drawn. REF is the hazard
bench's REF at the latch decision, as a fraction of the supply, over its searches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hazard margin (mV)
     - Match margin (mV)
     - Decision to precharge (ns)
     - SAE after CLK (ns)
     - REF at the decision
     - Nominal offset (mV)
   * - x_ss_cold_rclow
     - 382.6
     - 1016
     - 1.07
     - 2.08
     - 0.63 to 0.65
     - 1.9
   * - x_ff_hot_lowv
     - 544.1
     - 901.2
     - 1.30
     - 1.58
     - 0.56 to 0.58
     - 2.0
   * - x_ss_hot_lowv
     - 495.8
     - 919.9
     - 0.88
     - 2.20
     - 0.57 to 0.59
     - 1.4
   * - x_ff_cold_highv
     - 618.9
     - 1108
     - 1.74
     - 1.00
     - 0.57 to 0.58
     - 3.5
   * - x_ss_hot_highv
     - 668.8
     - 1091
     - 1.29
     - 1.58
     - 0.56 to 0.58
     - 2.0
   * - x_sf_hot_highv
     - 729.9
     - 1077
     - 1.51
     - 1.31
     - 0.55 to 0.57
     - 3.6
   * - x_fs_cold_highv
     - 608.4
     - 1131
     - 1.58
     - 1.18
     - 0.58 to 0.59
     - 1.9
   * - x_tt_hot_lowv
     - 523.9
     - 908.1
     - 1.09
     - 1.86
     - 0.56 to 0.58
     - 1.4
   * - x_tt_cold_highv
     - 619.0
     - 1127
     - 1.62
     - 1.15
     - 0.58 to 0.59
     - 1.9

The hazard margin is at least 382 mV at all nine, the least at slow process, low
supply and cold with the passives low. Slow process, low supply and hot gives the
least decision to precharge, 0.88 ns against 0.97 ns at fs_hot. That crossing missed with the MIM-ratio REF
(147 mV and one false match), because the MIM corner moved REF's share of the supply.
REF is now a ratio of MOS capacitances (Design failures, REF's share moved with the
MIM corner), so the passive corner hardly moves it, and the crossing is a row of its
own in ``signoff/cam_row.toml`` (crossing_ss_cold_rclow), run by CI.

Macro bench, ``signoff sim crossings/bulseg.toml macro --corner C`` at every
crossing, from the same runs, with 10 fF on every MATCH, HIT and ADDR pin:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Flags correct (%)
     - Clock to flag (ns)
     - Match delay (ns)
   * - x_ss_cold_rclow
     - 100
     - 2.37
     - 1.29
   * - x_ff_hot_lowv
     - 100
     - 1.82
     - 1.01
   * - x_ss_hot_lowv
     - 100
     - 2.52
     - 1.38
   * - x_ff_cold_highv
     - 100
     - 1.16
     - 0.64
   * - x_ss_hot_highv
     - 100
     - 1.80
     - 1.00
   * - x_sf_hot_highv
     - 100
     - 1.50
     - 0.82
   * - x_fs_cold_highv
     - 100
     - 1.38
     - 0.76
   * - x_tt_hot_lowv
     - 100
     - 2.13
     - 1.18
   * - x_tt_cold_highv
     - 100
     - 1.34
     - 0.73

Every flag is right at every crossing (656 in each run of commit 922ab32, 671 at
x_ss_hot_lowv). Clock to flag is met at eight crossings and missed at x_ss_hot_lowv,
2.524 ns against 2.5 ns, where clock to ADDR is 3.276 ns against 3.3 ns. That
crossing is slower than ss_cold, the slowest sign-off corner (2.370 and 3.228 ns in
the CI run of 1198649). It is listed in ``signoff/pending`` and has not been
mended.
