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
