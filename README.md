# Bulseg

Bulseg is a 16-word by 16-bit binary CAM macro for the route lookup of a switch
chip, on SKY130. Every 5 ns cycle (200 MHz) it can write one word and search one
key, and it returns one latched match flag per word. Each word's matchline is a
hybrid: a 4-bit NAND segment must match before the 12-bit NOR segment may discharge
its compare node, so in most searches the NOR node never moves. It runs from 1.62
to 1.98 V and from -40 to 105 C. Every transistor is nfet_01v8 or pfet_01v8, and
the reference generator uses one of the kit's MIM capacitors.

```
 KEY[15:0] SE     WADDR[3:0] WE   WDATA[15:0]            CLK
     |                 |               |                  |
 in_latch x17      in_latch x5     in_latch x16      timing_ctrl --- PREB SLEN WLEN BLPREB GN
     |                 |               |               ^      |
 sl_driver x16     wl_decoder      write_driver x16    | M2R  | SAE
     | SL SLB          | WL[15:0]      | BL BLB        |      |
 +---v-----------------v---------------v-------+   +---+----------+       +---------------+
 | cam_array: 16 rows of 16 cam10t             |-->| ml_ctrl x16  |--ML-->| sense_latch   |--> MATCH[15:0]
 | + 1 race-replica row                        |   | replica_ctrl |--REF->| x16 StrongARM |
 | row: bits 0-3 NAND chain C1 C2 C3 M1,       |   +--------------+       | and SR latch  |
 |      bits 4-15 NOR on M2 with tail VG       |                          +---------------+
 +---------------------------------------------+
```

## Results

Figures from `signoff run signoff/bulseg.toml` at commit e2040fe (verdict SIGNOFF
OPEN), every one on the schematic with wire estimates at 0.2 fF/um. Nothing is
extracted yet and the model is not built yet. The unmet rows are in
`signoff/pending`.

| Row | Limit | Worst | Where | Source | Status |
| --- | --- | --- | --- | --- | --- |
| every flag correct at 200 MHz, typical | 100% | 100% (656 flags) | tt | schematic | met |
| every flag correct at 200 MHz | 100% | 100% (656 flags) | all five corners | schematic | met |
| search clock to latched flag | at most 2.5 ns | 3.29 ns | ss_cold (2.31 ns at tt) | schematic | missed |
| hazard margin, race and charge sharing | at least 250 mV | 324 mV | fs_hot | schematic | met |
| hazard margin, 30 mismatch samples | at least 250 mV | 295 mV | fs_hot, sample 17 | schematic | met |
| sense-latch offset sigma, 30 samples | at most 12 mV | 10.1 mV | ff_hot | schematic | met |
| matchline energy per word per search | at most 75 fJ | 120 fJ | tt | schematic | missed |
| macro power at 200 MHz | at most 3 mW | 2.13 mW | tt | schematic | met |
| model against transistors, match delay | at most 15% | | | model | not built |
| match delay (stretch) | at most 1.2 ns | 1.36 ns | tt | schematic | missed, gates nothing |
| self-test rows (bench, reset, slack, route, co-simulation) | | | | | not built |

The specification binds clock to flag, the mismatch margin and the typical function
row on the extracted array, so these stay open until cam_row and cam_array are drawn.
The Bulseg datasheet in doc/ gives the figures at each corner.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| CLK | in | 200 MHz clock. High phase and low phase each at least 2.25 ns. The rising edge starts a write or a search |
| WE, WADDR[3:0], WDATA[15:0] | in | write enable, word address and data |
| SE, KEY[15:0] | in | search enable and key. KEY[3:0] is the NAND segment, KEY[0] at its ground end |
| MATCH[15:0] | out | latched flag per word, held until the next search. Undefined until the first search, and for a word written in the same cycle as a search |
| VDD | supply | cells and periphery, 1.62 to 1.98 V |
| VDDML | supply | row controllers, replica controller and the last PREB driver, at the VDD voltage. Kept apart so that matchline energy can be measured |
| VSS | ground | |

Inputs pass through latches that are transparent while CLK is low, so they must be
set up before CLK rises and held for the clock buffer's delay after it.

## How a search works

While CLK is low every row precharges M1, the chain nodes C1 to C3, M2 and ML, both
lines of each searchline pair are low and the bitlines are precharged. At the rising
edge PREB goes high and SLEN follows; at the falling edge SLEN drops first and PREB
follows, so precharge never fights a compare path. The searchline drivers put the key out
(swapped in the NAND columns, so a NAND cell conducts on a match). A row whose NAND
segment matches pulls M1 low, which turns on the NOR tail N3 and the fast pull-down
N4/N5 of ML. If the NOR segment matches too, ML falls; if a NOR bit misses, M2 falls
and the level-restore PMOS lifts ML again before the strobe.

The replica row always matches its NAND segment and always misses its farthest NOR
bit, with its VG precharged as repeated misses leave a real row's VG, so its M2
(M2R) falls no sooner than the slowest race. timing_ctrl raises SAE once M2R is near
ground. At the replica's NAND match, REF meets an emptied MIM capacitor and settles
near 0.55 VDD at every corner, and the 16 StrongARM latches compare each ML with REF. Each latch input
also drives a copy of its input device whose channel is SAE, which cancels the
kickback of the latch tail on ML and REF.

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help`). Only a
run whose last line is `SIGNOFF PASS` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`. The kit's ngspice,
xschem and the SKY130 PDK under `$PDK_ROOT` are used as installed, and Tcl 8.6 with
tcltest comes from Debian.

## Use

On a fresh machine two commands do all the set-up:

- `make sim` netlists the schematics, writes the stimuli and runs the macro bench at
  typical (`signoff sim signoff/bulseg.toml macro --corner tt`).
- `make test` builds everything, runs the unit tests (`tclsh tests/all.tcl`) and runs
  `signoff run` on each configuration in `signoff/`. This is what `.ci/run` runs.

One run of each bench at tt takes this much CPU time on this machine:

| Bench | What one run holds | CPU time |
| --- | --- | --- |
| macro | whole macro, 43 cycles | 5.7 min at tt, 11 min at sf_cold |
| power | whole macro, 37 cycles | 4.3 min |
| hazard | one row, the replica, 16 latches, timing, 21 cycles | 0.5 min |
| offset | one sense latch, 161 strobes | 5 s |

A whole `signoff run` took 19 minutes on 8 cores (113 CPU minutes).

Most of the macro and power time is ngspice expanding the kit's transistor
subcircuits (each carries its own binned models), not the transient itself.

## Files

| Folder | Contents |
| --- | --- |
| xschem | leaf schematics |
| netlist | cam_row, replica_row, cam_array and bulseg in SPICE |
| bench | ngspice decks, their Tcl post-processors and the stimulus writer |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design review, design failures, attempts |
| tests | tcltest tests, and the bench sequences in tests/cases |
