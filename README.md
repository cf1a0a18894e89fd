# Bulseg

Bulseg is a 16-word by 16-bit binary CAM macro for the route lookup of a switch
chip, on SKY130. Every 5 ns cycle (200 MHz) it can write one word and search one
key, and it returns one latched match flag per word. Each word's matchline is a
hybrid: a 4-bit NAND segment must match before the 12-bit NOR segment may discharge
its compare node, so in most searches the NOR node never moves. It runs from 1.62
to 1.98 V and from -40 to 105 C. Every transistor is nfet_01v8 or pfet_01v8, and
every capacitor in the macro is a MOS device.

```
 KEY[15:0] SE     WADDR[3:0] WE   WDATA[15:0]            CLK
     |                 |               |                  |
 in_latch x17      in_latch x5     in_latch x16      timing_ctrl --- PREB SLEN WLEN BLPREB GN
     |                 |               |               ^      |
 sl_driver x16     wl_decoder      write_driver x16    | M2R  | SAE
     | SL SLB          | WL[15:0]      | BL BLB        |      |
 +---v-----------------v---------------v-------+   +---+----------+       +---------------+
 | cam_array: 16 rows of 16 cam10t             |-->| ml_ctrl x16  |--ML-->| sense_latch   |--> MATCH[15:0]
 | + 1 race-replica row                        |   | replica_ctrl |       | x16 StrongARM |
 | row: bits 0-3 NAND chain C1 C2 C3 M1,       |   +--------------+       | and SR latch  |
 |      bits 4-15 NOR on M2 with tail VG       |     PREB --> ref_gen --REF-->+---------------+
 +---------------------------------------------+
```

## Results

Figures from `.ci/run` on a clean clone of commit 1198649 with `../shared` beside it
and an empty HOME (341 passed, 0 failed, 91 minutes on 8 cores), which runs `signoff
run` on every configuration, on transistors with the drawn rows extracted: every
bench of the binary macro simulates cam_row and replica_row from their extracted
layout, and the periphery (timing, ref_gen, searchline drivers, sense latches,
encoder, write path) from its schematic. `signoff/bulseg.toml` and
`signoff/bulseg_ternary.toml` ended SIGNOFF OPEN, with every miss on a row of
`signoff/pending`, and `signoff/cam_row.toml` and `signoff/cam_array.toml` ended
SIGNOFF PASS.

| Row | Limit | Worst | Where | Source | Status |
| --- | --- | --- | --- | --- | --- |
| every flag correct at 200 MHz, typical | 100% | 100% (671 flags) | tt | extracted rows | met |
| every flag correct at 200 MHz | 100% | 100% (671 flags) | all five corners | extracted rows | met |
| search clock to latched flag | at most 2.5 ns | 2.370 ns | ss_cold (1.694 ns at tt, 2.259 at fs_hot) | extracted rows | met |
| hazard margin, race and charge sharing | at least 250 mV | 365.3 mV | ss_cold | extracted rows | met |
| hazard margin, 30 mismatch samples | at least 250 mV | 363.1 mV | ss_cold, sample 3 | extracted rows | met |
| sense-latch offset sigma, 30 samples | at most 12 mV | 9.3 mV | ff_hot | schematic | met |
| matchline energy per word per search | at most 75 fJ | 147.9 fJ | tt | extracted rows | missed |
| macro power at 200 MHz | at most 3 mW | 2.39 mW | tt | extracted rows | met |
| model against transistors, match delay | at most 15% | 5.9% | sf_cold | model and extracted rows | met |
| match delay (stretch) | at most 1.2 ns | 0.93 ns | tt | extracted rows | met, gates nothing |
| self-test bench around the model, failures | 0 | 0 | 17 runs | model | met |
| self-test reset test, unknown outputs | 0 | 0 | | logic | met |
| self-test setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.191 and 0.214 ns | | routed layout | met |
| self-test routing violations | 0 | 0 | | routed layout | met |
| one-word self-test on the transistor macro | 1 | 1 | tt | extracted rows | met |
| clock to flag from the model (own row) | at most 2.5 ns | 2.306 ns | ss_cold | model | met |
| HIT and ADDR correct after every judged search (own row) | 100% | 100% | all five corners | extracted rows | met |
| search clock to valid HIT and ADDR (own row) | at most 3.3 ns | 3.228 ns | ss_cold (2.253 ns at tt) | extracted rows | met |
| decision to precharge (own row) | at least 0.1 ns | 0.97 ns | fs_hot | extracted rows | met |
| decision to precharge, 30 samples (own row) | at least 0.1 ns | 0.94 ns | fs_hot, sample 27 | extracted rows | met |
| REF start-up from the operating point (own row) | at most 16 cycles | 5 cycles | fs_hot | extracted rows | met |
| cam_array: M2 fall spread of the 16 word rows (own row) | at most 2% | 0.13% | fs_hot | extracted array | met |
| cam_array: replica M2R after the slowest M2 (own row) | at least 0 ps | 229 ps | ss_cold | extracted array | met |
| cam_row: hazard margin of the extracted row (own row) | at least 250 mV | 365.3 mV | ss_cold | extracted rows | met |
| cam_row: the ss, 1.62 V, -40 C, passives-low crossing (own row) | at least 250 mV | 365.3 mV | x_ss_cold_rclow | extracted rows | met |

Hazard margins are read at the sequence decks' 0.1 ns largest step, which passes over
the lowest point of the sense window, so every figure reads high, by about a tenth at
tt (526.9 mV at a 20 ps step against 582.8 mV). At a 20 ps step the nominal margin is
354.2 mV at ss_cold, the least of the five corners (`make hazard-step`, outside CI;
the datasheet gives every corner). The same step reads the latch's decision late, so
the timing figures err on the long side.

Five of the six planted faults of the binary macro were caught in that run: the kickback copies
grounded, the REF dummy's discharge gated from the wrong phase, a NOR drain left off
M2 in cam_row's layout, the sense latch's tail at the minimum width and the self-test
keeping the last failing word. The sixth, the REF-side kickback copy at twice its
width, no longer takes the hazard margin below 250 mV (302.6 mV at worst, at sf_cold, in that run), because
ref_gen keeps its dummy and 200 fF of decoupling on REF through the latches' kick. It
stays in as a listed miss in `signoff/pending`. The datasheet (`doc/datasheet.rst`)
gives every figure at every corner.

The ternary macro's own rows (`signoff/bulseg_ternary.toml`), on the schematic with
wire estimates, from the same run:

| Row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| every flag and HIT and ADDR correct at 200 MHz | 100% | 100% | all five corners | met |
| search clock to latched flag | at most 2.5 ns | 2.555 ns | ss_cold (1.792 ns at tt) | missed |
| search clock to valid HIT and ADDR | at most 3.3 ns | 3.384 ns | ss_cold (2.355 ns at tt) | missed |
| hazard margin, race and charge sharing | at least 250 mV | 354.1 mV | ss_cold | met |
| hazard margin, 30 mismatch samples at tt and ss_cold | at least 250 mV | 292.6 mV | ss_cold, sample 19 | met |
| decision to precharge | at least 0.1 ns | 0.85 ns | fs_hot | met |
| decision to precharge, 30 samples at tt and ss_cold | at least 0.1 ns | 0.94 ns | ss_cold, sample 24 | met |
| macro power at 200 MHz, a quarter of the bits don't care | at most 3 mW | 2.969 mW | tt | met |
| energy per word per search (goal) | 75 fJ | 181.7 fJ | tt | missed, gates nothing |
| clock to flag from the ternary model | at most 2.5 ns | 2.481 ns | ss_cold | met |
| clock to HIT and ADDR from the ternary model | at most 3.3 ns | 3.426 ns | ss_cold | missed |

The ternary hazard margins are read at the same 0.1 ns step as the binary ones and
read high in the same way.

"Extracted rows" means cam_row and replica_row from their extracted layout with the
periphery from its schematic. Every timing figure is taken with 10 fF on each MATCH,
HIT and ADDR pin, as the macro bench loads them; a heavier load needs a buffer.
ss_cold is the slowest of the five sign-off corners, but slow process at 1.62 V and
105 C with the passives high, a crossing of the specification's ranges, is slower:
there the macro bench gives clock to flag 2.524 ns, above its 2.5 ns limit, and clock
to ADDR 3.276 ns (by hand, listed in `signoff/pending`). All nine crossings beyond the
five corners read every flag right with at least 382 mV of hazard margin, read at
the 0.1 ns step (doc/crossings.rst).

## Drawn core

The 16 by 16 cell array with its replica row and the 17 row controllers is drawn by
the Magic Tcl scripts in `layout/` (`make layout`), with straight wires and no
router. The CAM cells are painted as three shared-diffusion strips, since the kit's
device generators cannot share diffusion between devices; the row controllers use
the kit's device generators. The rows and the array pass the
KLayout deck and Magic's full rules with no error and match their schematics in
LVS (`signoff/cam_row.toml`, `signoff/cam_array.toml`).

| Cell | Size (um) | Area (um2) |
| --- | --- | --- |
| cam10t, cam_tie1, cam_tie0 | 3.05 x 6.1 | 18.6 (the architecture budgeted 12) |
| ml_ctrl, replica_ctrl (devices) | 13.0 x 6.1 | 79.3 |
| cam_row, replica_row | 63.9 x 6.1 | 389.8 |
| cam_array | 63.9 x 103.7 | 6626 |

Areas are from `make layout`. The row pitch is 6.1 um, and the row's met2 tracks (from the
bottom: VDD, storage VSS, WL, VG, C1, M2, C2, C3, M1, VSS) are set in
`layout/lib.tcl`. Pictures: `doc/plots/cam_row.png` and `doc/plots/cam_array.png`
(`make layout-plots`).

The macro has no feedback amplifier, so no stability row applies. Every analog node
is a precharged dynamic node or a clocked latch, except REF, which ref_gen sets by
charge sharing in every cycle and which carries a little of each cycle into the
next. REF therefore has a start-up, which the macro bench measures from the
operating point (row ref_startup, at most 16 cycles).

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| CLK | in | 200 MHz clock. High phase and low phase each at least 2.25 ns. The rising edge starts a write or a search |
| WE, WADDR[3:0], WDATA[15:0] | in | write enable, word address and data |
| SE, KEY[15:0] | in | search enable and key. KEY[3:0] is the NAND segment, KEY[0] at its ground end |
| MATCH[15:0] | out | latched flag per word, held until the next search. Undefined until the first search, and for a word written in the same cycle as a search. Driven straight from the SR latch's output inverter; the timing holds with 10 fF on the pin, and a heavier load needs a buffer |
| HIT | out | at least one word matched, held with the flags. Undefined where a flag is. The timing holds with 10 fF on the pin, beyond 8 fF of wire inside the macro; a heavier load needs a buffer |
| ADDR[3:0] | out | lowest matching word, 0 when HIT is 0, held with the flags. Undefined where a flag is. Loaded as HIT |
| VDD | supply | cells and periphery, 1.62 to 1.98 V |
| VDDML | supply | row controllers, replica controller, REF generator and the last PREB driver, at the VDD voltage. Kept apart so that matchline energy can be measured |
| VSS | ground | |

Inputs pass through latches that are transparent while CLK is low, so they must be
set up before CLK rises and held for the clock buffer's delay after it.

## How a search works

While CLK is low every row precharges M1, the chain nodes C2 and C3, M2 and ML and
empties C1 (so every search starts alike), both lines of each searchline pair are
low and the bitlines are precharged. At the rising
edge PREB goes high and SLEN follows; at the falling edge SLEN drops first and PREB
follows, so precharge never fights a compare path. The searchline drivers put the key out
(swapped in the NAND columns, so a NAND cell conducts on a match). A row whose NAND
segment matches pulls M1 low, which turns on the NOR tail N3 and the fast pull-down
N4/N5 of ML. If the NOR segment matches too, ML falls; if a NOR bit misses, M2 falls
and the level-restore PMOS lifts ML again before the strobe.

The replica row always matches its NAND segment and always misses its farthest NOR
bit, with its VG precharged as repeated misses leave a real row's VG, so its M2
(M2R) falls no sooner than the slowest race. timing_ctrl raises SAE once M2R has
passed mid-supply, and a detector of the replica's own then opens its tail, so M2R
stops at 0.2 to 0.35 V instead of ground. The 16 StrongARM latches compare each ML with REF. Each latch input also
drives a copy of its input device whose channel is SAE, which cancels the
kickback of the latch tail on ML and REF.

REF comes from ref_gen, a charge-sharing reference clocked by PREB. In the low phase
REF shares with a dummy H that was charged to VDD, which lifts REF to about
0.68 VDD. Early in the high phase, well before the strobe, REF shares with a dummy D
that was emptied, which takes it down by 0.09 to 0.13 VDD. D is made of the sense
latch's own input device, its gate swept from ground with source and drain low as
the inputs' are in the decision, so REF's share follows the inputs over process and
temperature, and every level is a ratio of MOS capacitances that follows VDD. REF
settles within a few cycles of the clock starting (the macro bench measures it), so
a system must give the macro 16 clock cycles before its first search.

Each sense latch also drives a small inverter (its tap) from the SR latch's other
output, so MATCH keeps the load that clock to flag was timed with. The sixteen taps
feed priority_encoder, a static CMOS leaf that finds the lowest matching word in four
groups of four and then picks the lowest group, and drives HIT and ADDR[3:0]. Software
places the longest prefix at the lowest address, so the lowest match is the route.

## Model and self-test

`model/bulseg.sv` is a timed real-number model of the macro for the chip's own
simulations, and `model/bulseg_ternary.sv` is that of the ternary variant. Both are
thin shells around `model/bulseg_model.sv`, which must be compiled with them. The
binary model's delays, energies and hazard margin come from one parameter file per
corner, which the model bench (`bench/model.tcl`) writes from block runs at that
corner: the critical row with the replica, timing and searchline drivers, the sense
and input latches, and the priority encoder. The same bench runs a short sequence on
the model and on the transistor macro and compares the match delay. The ternary
model reads a parameter file of the same names, which the same bench writes in its
ternary view (`tclsh bench/model.tcl ternary`) from the ternary hazard bench's core
path and the shared latches and encoder, then runs the ternary model on a short
sequence with masks. The models' equations are in the datasheet.

`rtl/bist.sv` is the self-test controller that the production tester drives with
TEST_EN. It writes the checkerboard, its inverse, walking one and walking zero, and
searches every word with its stored value, the charge-sharing key and each one-hot
miss, then reports DONE, PASS and FAIL_WORD. Its bench runs it around the model with
a flag injector (`tb/bist_tb.sv`), its reset test runs in Icarus, `flow/bist_flow.tcl`
takes it through the kit's OpenROAD flow for sky130hd, and `bench/cosim.tcl` runs
its one-word checkerboard (25 cycles with reset and tail) on the transistor macro
through ngspice's d_cosim and Icarus. ngspice's ivlng bridge passes at most 32 bits
a port, so the co-simulation wrapper has one input vector and two output vectors.

## Ternary variant

`bulseg_ternary` is a second macro of 16 words by 16 ternary bits on the same
periphery, so far as a schematic with wire estimates (`netlist/bulseg_ternary.spice`).
Its cell, cam16t, holds two 6T cells X and Y on one wordline and cam10t's compare
stack, with X gating the device in series with SL and Y the one in series with SLB. A
word's bit is written as follows:

| Column | Stored 0 | Stored 1 | Don't care |
| --- | --- | --- | --- |
| NOR (bits 4 to 15) | X=1 Y=0 | X=0 Y=1 | X=0 Y=0 |
| NAND (bits 0 to 3) | X=1 Y=0 | X=0 Y=1 | X=1 Y=1 |

A masked key bit drives both searchlines low in a NOR column, so that the column
cannot miss, and both high in a NAND column, so that the cell conducts whatever it
holds. The write and searchline drivers (ternary_write_driver, ternary_sl_driver) take
the don't-care level on a tie input, low in the NOR columns and high in the NAND
columns. The replica row's NAND bits and its far miss take their searchlines from
five dummy columns (`netlist/ternary_dummy_column.spice`) that no key mask reaches,
so that a masked bit 15 cannot remove the replica's miss and masked NAND bits cannot
bring the strobe early.

cam16t is estimated at 6.1 x 6.1 um (two of cam10t's storage strips side by side over
one compare strip), so the row tracks are about twice as long as in cam_row. Each row
node carries what extraction adds to the binary schematic, measured at 1 GHz, plus
0.2 fF/um for the added track. Columns carry 0.2 fF/um over 17 rows.

| Pin | Direction | Function |
| --- | --- | --- |
| WMASK[15:0] | in | with WE, 1 stores a don't care in that bit |
| KMASK[15:0] | in | with SE, 1 leaves that key bit out of the search |

Every other pin is the binary macro's. The supplies lead the port lists of the macro,
its core, the array and the row, since ngspice reads a port near the 100th place as a
parameter when its name is also a parameter's.

The macro bench (`bench/ternary_macro.spice`, configuration `signoff/bulseg_ternary.toml`)
writes 16 words and runs 14 searches (`tests/cases/ternary_macro_sequence.txt`). Words
and keys are written as 16 characters of 0, 1 and X, MSB first, with underscores
allowed. The hazard bench (`bench/ternary_hazard.spice`) holds word 15 with don't cares
in both segments against the race and charge-sharing patterns, with and without key
masks, at the shortest high phase and then at the shortest low phase. The power bench
(`bench/ternary_power.spice`) searches 16 random ternary words, a quarter of whose bits
are don't care. The write bench (`bench/ternary_write.spice`) writes word 15 five times
through the write port (`netlist/ternary_write_port.spice`), with don't cares in both
segments, its NAND bits all don't care and every bit don't care, and searches each write
right after it; it holds the planted fault nand_dont_care_low without the whole macro.
Its bitlines carry the drain junctions of the other 15 rows' access devices and the
column wire. It gave every one of its 15 flags correct at all five corners, and the
faults check caught nand_dont_care_low on it, 46.67% of the flags right at every
corner with the fault patched in (`.ci/run` of commit 1198649). On the schematic with wire
estimates, from the `.ci/run` of commit 1198649:

| Corner | Flags correct | HIT and ADDR correct | Clock to flag | Clock to ADDR | Hazard margin | Decision to precharge |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 100% | 100% | 1.792 ns | 2.355 ns | 545.0 mV | 1.32 ns |
| ss_cold | 100% | 100% | 2.555 ns, above the 2.5 ns limit | 3.384 ns, above the 3.3 ns limit | 354.1 mV | 1.00 ns |
| ff_hot | 100% | 100% | 1.431 ns | 1.854 ns | 679.6 mV | 1.54 ns |
| sf_cold | 100% | 100% | 2.156 ns | 2.881 ns | 389.9 mV | 1.29 ns |
| fs_hot | 100% | 100% | 2.411 ns | 2.994 ns | 494.2 mV | 0.85 ns |

The ternary macro has not been run at the crossing of slow process, 1.62 V and 105 C,
where the binary macro is slower than at ss_cold. Clock to flag misses its 2.5 ns at
ss_cold by 55 ps (Ternary clock-to-flag attempts),
and clock to ADDR its 3.3 ns by 84 ps, since the flag's miss carries into it
(Ternary clock-to-ADDR attempts: a tap wide enough to meet it slowed the sense
latch's resolution). The longer row tracks slow the replica's chain and NOR tail and so the
strobe; the ternary rows and replica therefore have row controllers of their own
(ternary_ml_ctrl, ternary_replica_ctrl) with the tail sized for them. The same
estimates put a binary schematic replica about 80 ps behind its extracted layout at
tt, so part of the ternary macro's extra time belongs to the estimate. The datasheet
gives every ternary figure at every corner.

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help`). Only a
run whose last line is `SIGNOFF PASS` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`. The kit's ngspice,
xschem, Magic and KLayout and the SKY130 PDK under `$PDK_ROOT` are used as
installed, as are Icarus Verilog (iverilog, vvp and ngspice's ivlng code model),
Yosys and the OpenROAD flow scripts under `$FLOW_HOME`. Tcl 8.6 with tcltest and
tcllib comes from Debian, and the datasheet plots need Debian's gnuplot-nox.

## Use

On a fresh machine two commands do all the set-up:

- `make sim` netlists the schematics, writes the stimuli and runs the macro bench at
  typical (`signoff sim signoff/bulseg.toml macro --corner tt`).
- `make test` builds everything, runs the unit tests (`tclsh tests/all.tcl`) and runs
  `signoff run` on each configuration in `signoff/`. This is what `.ci/run` runs.

Each bench is a plain ngspice deck or a command in `bench/`, run by signoff at the
corners its rows name. The times below are the wall time of one run inside the
`.ci/run` of commit 1198649, where up to nine runs and the whole-macro runs' threads
share the eight cores, and the memory is the largest resident size that a sample
every 30 s saw in that run.

| Bench | Deck or command | What one run holds | Figures | Runs in CI | Memory | One run at tt | Slowest corner |
| --- | --- | --- | --- | --- | --- | --- | --- |
| macro | `bench/heavy_deck.tcl` with `bench/macro.spice` | whole macro, 44 cycles, through the start gate | flags, HIT and ADDR, clock to flag and to ADDR, match delay, REF start-up | 5 corners | 3.7 GB | 11.5 min | 22.0 min (sf_cold) |
| hazard | `bench/hazard.spice` | one extracted row, the replica, ref_gen, 16 latches, timing, 21 cycles | hazard and match margin, decision to precharge, REF's window, strobe stages | 5 corners and 150 mismatch samples (bulseg), 6 corners (cam_row) | 0.8 GB | 61 s | 1.2 min (ff_hot), samples 57 s on average |
| hazard_step | `bench/hazard_step.spice` from `sweeps/hazard_step.toml` | the hazard bench's circuit, run at the stimulus's largest step and again at a fifth of it | least hazard margin at both steps, their difference | none (`make hazard-step`, 5 corners) | 0.8 GB | 2.7 min by hand, five runs at once | 2.9 min (sf_cold) |
| power | `bench/heavy_deck.tcl` with `bench/power.spice` | whole macro, 37 cycles, one VDDML source a branch, through the start gate | matchline energy and its ledger, macro power | tt | 3.7 GB | 8.5 min | |
| encoder | `bench/encoder.spice` | the encoder through copies of the latch's tap, 17 flag patterns | outputs against the flags, QS to the last output | none | | 10 s by hand | |
| offset | `bench/offset.spice` | one sense latch, 161 strobes | input offset | 150 mismatch samples | 0.05 GB | 7 s on average | |
| model | `bench/model.tcl` | core path, latches, then the whole macro for 7 cycles, and the model | model parameters, model against transistors | 5 corners | 3.7 GB | 2.2 min | 7.9 min (sf_cold) |
| model_timing | `bench/model.tcl timing` | the same without the whole macro | model clock to flag | 5 corners | 0.8 GB | 18 s | 24 s (sf_cold) |
| ternary_model_timing | `bench/model.tcl ternary` | ternary core path as in the ternary hazard bench, latches, encoder and the ternary model, no whole macro | ternary model clock to flag and to ADDR | 5 corners (bulseg_ternary) | 1.3 GB | 24 s | 24 s (sf_cold) |
| ternary_macro | `bench/heavy_deck.tcl` with `bench/ternary_macro.spice` | whole ternary macro, 31 cycles (16 writes, 14 searches), through the start gate | flags, HIT and ADDR, clock to flag and to ADDR under the ternary rule | 5 corners (bulseg_ternary) | 6.0 GB | 11.6 min | 18.8 min (sf_cold) |
| ternary_hazard | `bench/ternary_hazard.spice` | one ternary row, the ternary replica with its dummy columns, ref_gen, 16 latches, timing, 28 cycles | as the hazard bench | 5 corners and 60 mismatch samples (bulseg_ternary) | 1.3 GB | 2.3 min | samples 2.6 min on average |
| ternary_write | `bench/heavy_deck.tcl` with `bench/ternary_write.spice`, through the start gate | one ternary row written through the write port, the decoder, the ternary replica with its dummy columns, ref_gen, 16 latches, timing, 16 cycles | flags of the written word under the ternary rule | 5 corners and the fault nand_dont_care_low (bulseg_ternary) | 2.0 GB | 2.0 min | 2.2 min (sf_cold) |
| ternary_power | `bench/heavy_deck.tcl` with `bench/ternary_power.spice` | whole ternary macro, 29 cycles | matchline energy and its ledger, macro power | tt | 6.0 GB | 12.5 min | |
| cosim | `bench/cosim.tcl` | whole macro with the self-test logic, 25 cycles, one thread | one-word self-test pass | tt | 3.7 GB | 11.3 min | |
| array | `bench/array.spice` | the extracted array, ref_gen, timing, 16 latches, 3 cycles | M2 spread, replica lag | 5 corners (cam_array) | 2.9 GB | 48 s | 2.8 min (sf_cold) |
| bist, bist_reset | `bench/bist.tcl`, `bench/bist_reset.tcl` | Icarus, 17 runs of the whole self-test around the model | failures, unknown outputs | once | | 8 s | |
| bist_flow | `flow/bist_flow.tcl` | OpenROAD flow of the self-test controller | slack, route violations | once | | 2.1 min (4 threads) | |

`make signoff` runs bulseg_ternary, bulseg and cam_array one after another on eight
job slots, with cam_row beside them on one. Every whole-macro run passes one start
gate for memory (`bench/lib/heavy.tcl`): a ternary one waits for 10 GB free and a
binary one for 7.5 GB, and each keeps the gate while it grows (to 5 of its 6.0 GB, or
2.5 to 3.2 of its 3.7 GB), so that the next start sees most of what it takes. Once started, the runs of
`bench/heavy_deck.tcl` and the model bench's whole-macro run take four threads, with
idle threads asleep, and the co-simulation keeps one. The threads give the same
waveforms (the hazard deck's data file on four threads equals the one on one thread).
On an earlier tree with the same circuit the binary macro at tt took 672.8 s with
1011 s of CPU on four threads, against 893.5 s on one (`signoff sim` of both side by
side). The signoff target also puts ngspice's heap on transparent huge pages
(`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, for a kernel that offers them on request).
The hazard bench at tt with its 30 samples then took 1598 s of CPU against 2040 s,
with every run folder byte for byte the same (`signoff sim` by hand, with and without
the setting).

The `.ci/run` of commit 1198649 took 91 minutes here, and that of commit 1f2cf97
(documents only after it) 80 minutes with the same figures. That meets the 120
minutes that a landing allows but not the plan's 60. The times below are from the
first. bulseg_ternary took 43 minutes: its six
whole-macro runs of 11.6 to 18.8 min went two or three at a time, and its 65
mismatch and corner runs of the hazard bench ran beside them. bulseg took 46 minutes.
Its five macro runs took the first 22 (sf_cold the longest), the power, model and
co-simulation runs, which signoff starts after the hazard and offset runs, took ten
with few runs beside them, and the planted faults, four runs at a time, took the last
five. cam_array took 3 minutes. The runs' own wall times add up to about 580
minutes. No row, corner or sample was dropped for CI's time. Leaving searches out of
the ternary hazard's mismatch samples, as the plan proposes, was not done, because
over the 60 samples of that run the least margin came from eight different searches
(search 17 in 21 samples, 14 in 15, 2 in 13, and 4, 7, 8, 11 and 19 in the rest), and
those searches with the ones that set them up make up nearly the whole sequence.

`make crossings` runs the crossings outside CI, `make model-sweep
MODEL_PARAMS=FILE` runs 10,000 random searches and the whole self-test through the
model, and `make plots` remakes the datasheet's plots from the last sign-off run.

A whole-macro run spends about 17 s expanding and parsing the kit's models (with
signoff's hsa mode, which keeps only the bins in use) and holds about 3.4 GB. The
rest is the operating point and the transient. At sf_cold the operating point needs
dynamic gmin stepping and takes about 290 s of a macro run, which is why the sf_cold
runs are the longest (rusage of the macro deck at tt and sf_cold, run by hand).
Initial conditions on both storage nodes of every cell were tried, outside CI, to
shorten that operating point, and made it slower: ngspice clears the matrix row of
each held node in every iteration, at about 1 ms a node for the macro's 23,437
equations, so 256 more held nodes cost more than the iterations they save.

## Files

| Folder | Contents |
| --- | --- |
| layout | Magic Tcl scripts of the cells, rows, controllers and array |
| crossings | the crossing corners, a configuration outside signoff/ (`make crossings`) |
| xschem | leaf schematics |
| netlist | cam_row, replica_row, cam_array and bulseg in SPICE, their ternary counterparts and the ternary write port |
| bench | ngspice decks, their Tcl post-processors and the stimulus writer |
| signoff | the configurations (macro, drawn rows, drawn array), the copy of the locked limits and the pending list |
| doc | datasheet, design review, design failures, attempts, crossings |
| model | the timed SystemVerilog models of the binary and ternary macros |
| rtl | the self-test controller |
| tb | Icarus testbenches of the model and the self-test controller, and the co-simulation wrapper |
| flow | the OpenROAD flow script of the self-test controller |
| tests | tcltest tests, the bench sequences in tests/cases and the planted faults in tests/faults |
