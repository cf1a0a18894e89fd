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
from 0.7 VDD, near 30 fJ a word), the replica's nodes and every row's partly
discharged chain nodes, and the current stays near 0.6 mA for 0.5 ns after its
peak. PREB falls before SLEN and the searchlines, so precharge devices fight
compare paths that still conduct at the start of the low phase.
