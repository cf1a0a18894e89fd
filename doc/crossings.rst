Crossings
=========

The five sign-off corners pair slow process with low supply and cold, and fast
process with high supply and hot. The specification's ranges also allow the
crossings below, which we run once each, outside CI, from the configuration
``crossings/bulseg.toml`` (it includes ``signoff/bulseg.toml`` and adds the eight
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

Runs: ``signoff sim crossings/bulseg.toml hazard --corner C --samples 0`` and the
same for ``offset``, one per crossing, on the design of this commit (extracted rows,
schematic periphery, no mismatch). The offset is the nominal input offset of one
latch, with no mismatch drawn.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hazard margin (mV)
     - Match margin (mV)
     - Decision to precharge (ns)
     - SAE after CLK (ns)
     - Nominal offset (mV)
   * - x_ss_cold_rclow
     - 225.4 (missed)
     - 1015
     - 0.88
     - 2.28
     - 1.9
   * - x_ff_hot_lowv
     - 510.2
     - 753.1
     - 1.08
     - 1.74
     - 2.0
   * - x_ff_cold_highv
     - 615.7
     - 970.5
     - 1.63
     - 1.10
     - 3.5
   * - x_ss_hot_highv
     - 602.6
     - 960.9
     - 1.07
     - 1.78
     - 2.0
   * - x_sf_hot_highv
     - 671.4
     - 944.1
     - 1.34
     - 1.46
     - 3.6
   * - x_fs_cold_highv
     - 538.5
     - 1063
     - 1.43
     - 1.32
     - 1.9
   * - x_tt_hot_lowv
     - 393.9
     - 851.1
     - 0.88
     - 2.06
     - 1.4
   * - x_tt_cold_highv
     - 651.5
     - 990.9
     - 1.47
     - 1.30
     - 1.9

The hazard margin is missed at slow process, low supply and cold with the passives
low (225 mV against 250 mV). With cap low the MIM dummy is smaller against REF's
load, so REF shares to a higher fraction of the supply and sits closer to a raced
matchline. The mend is the larger dummy that the clock-to-flag row also needs
(Clock-to-flag attempts, attempt 3); until then the case stands in
``signoff/pending``.

Macro bench, run ``signoff sim crossings/bulseg.toml macro --corner C`` at every
crossing, on the design of this commit:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Flags correct (%)
     - Clock to flag (ns)
     - Match delay (ns)
   * - x_ss_cold_rclow
     - 100
     - 2.83 (missed)
     - 1.38
   * - x_ff_hot_lowv
     - 100
     - 2.03
     - 1.09
   * - x_sf_hot_highv
     - 100
     - 1.66
     - 0.89
   * - x_ss_hot_highv
     - 100
     - 2.01
     - 1.07
   * - x_ff_cold_highv
     - 100
     - 1.25
     - 0.69
   * - x_fs_cold_highv
     - 100
     - 1.51
     - 0.81
   * - x_tt_hot_lowv
     - 100
     - 2.30
     - 1.29
   * - x_tt_cold_highv
     - 100
     - 1.48
     - 0.80

At x_ss_cold_rclow the slowest flags are the two full matches at the shortest low
phase, as at ss_cold, but they settle at 2.68 and 2.83 ns rather than 4.8 ns: with
cap low the dummy is smaller, so REF shares to a higher level. This supports the
cause given in the clock-to-flag attempts. Clock to flag is already pending.
