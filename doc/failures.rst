Design failures
===============

Each failure met while building the macro, with its cause and the fix now in the
design. Figures are from schematic runs at tt unless a corner is named.

Strobe too late for the clock's high phase
------------------------------------------

The first hazard run strobed 2.44 ns after CLK rose, after the shortest high phase
had ended, and the first macro run had 18.6% of its flags right. Every stage of the
search path was slow: the clock buffer's first inverter drove 13 um of gate, SLEN
came through three minimum inverters (0.31 ns after PREB), the 8-high NAND chain of
0.6 um compare devices took 0.64 ns, and the M2R detector was a weak inverter
driving a NAND gate. We widened the compare devices to 1 um, tapered the clock,
SLEN and SAE buffers, and strobed from M2R through two inverters alone. SAE now
rises 1.8 ns after CLK at tt.

REF frozen near the supply
--------------------------

REF's pull-down was a copy of a row's fast path, gated by M2R so that it would stop
once the replica had raced. M2R sags early by sharing its charge with VG, so the
pull-down was weak from the start and REF stood at 1.42 V at the strobe. REF is now
made by charge sharing: at the replica's NAND match, REF meets a dummy capacitance
that precharge emptied, and lands at a fixed fraction of the supply.

Latch kickback pulled REF below the input threshold
---------------------------------------------------

With the dummy sized for half the supply, REF stood at 0.79 V before the strobe and
the tails of 16 sense latches pulled it to 0.55 V. The REF input device was then
below its threshold, so full matches read 0. Raising REF to 1.2 V kept the flags
right at tt, but the kick still took REF to 0.6 V and a full match needed 0.7 ns to
resolve, which put clock to flag at 2.67 ns.

The kick is the channel charge that each input device gives up as the tail falls,
about Cox W L (V_in - Vt). Each input now also gates a copy of its input device
whose source and drain are SAE. As SAE rises, the copy's channel forms while SAE is
below V_in - Vt and takes the same charge from the input, so the two cancel at any
input level and corner. In the hazard bench at tt, REF now comes back to within a
few tens of millivolts of its level before the strobe once SAE is high, a full match
resolves in about 0.1 ns, and a held ML no longer drops by 0.3 V.
The copies double the SAE load, so the SAE buffer gained a stage (44/22 um at the
end).

REF ratio moved with the corner
-------------------------------

The first dummy was a MOS capacitor. Its capacitance depends on how far it is
inverted, so the REF fraction, 0.69 VDD at tt, rose at ss_cold, where every race
then read as a match (hazard margin -42 mV). The dummy is now a 12 x 12 um MIM
capacitor. Just before the strobe REF sits at 0.54 to 0.58 VDD over the five
corners, and the hazard margin holds at every corner.

Array cells without a supply
----------------------------

In the macro every cell sat with both storage nodes near 0 V and no write took. The
cells' VDD had become a floating node named ``{vdd}``: ngspice reads a subcircuit
port near the 100th place as a parameter when its name is also a parameter's, and
signoff defines ``vdd``. cam_array had 102 ports with VDD as the 100th. Its supplies
now lead the port list. The hazard bench, which has no cam_array, never showed it.

Race after misses that charged VG
---------------------------------

Two searches that miss the NAND segment and all 12 NOR bits leave VG near 1.1 V.
The race that follows recovered ML only to 0.84 V by the strobe (95 mV of margin),
because N3 had to empty VG before M2 could fall, while the replica, whose NAND
segment always matches, started every search with VG at 0 V. The replica's VG is
now precharged through an NMOS to VDD less a threshold, as repeated misses leave a
row's VG, so SAE waits for the slowest race. N3 went from 1.2 to 2 um in every row
and in the replica.

Sense-latch hysteresis
----------------------

The first StrongARM showed about 10 mV of hysteresis at tt because the SR latch's
input capacitance depended on its state. The NAND devices gated by DP and DN now
sit at the rail. Removing the reset devices on the input pair's drains saved SAE
load but left 3 to 4 mV of hysteresis, so they stay.

Offset read on an unresolved latch
----------------------------------

At ss_cold the offset bench first read Q while the SR latch was still resolving a
near-zero input, and the post-processor stopped on an undecided level. Q is now
read just before the next strobe, since the SR latch keeps resolving while the
StrongARM resets.

Precharge fought the compare paths
----------------------------------

The first power run drew 158.5 fJ a word from VDDML, and 144 fJ of it came after CLK
fell. PREB fell before SLEN and the searchlines, so for a few hundred picoseconds
the precharge devices fed rows whose chains and NOR cells still conducted, and in
the replica, whose chain conducts in every search, REF's precharge device fed the
dummy's reset device through the share switch. SLEN now falls with CLK and PREB is
CLK or SLEN, so precharge starts only once SLEN is low, and the replica's M1B is held
low while PRE is high. That removed about 38 fJ a word.

Input pair too weak for a full match at ss_cold
-----------------------------------------------

With 4/0.3 um input devices and their kickback copies, the latch put 14 fF on ML
(small-signal, against 17.4 fF for 8/0.15 um) but, at W/L 13, a full match at
ss_cold with REF near 0.95 V took 1.2 ns to resolve and read as a miss (hazard
bench, match margin -650 mV). The inputs are now 5/0.24 um: the same 1.2 um2, W/L
21, 14.9 fF on ML and on REF, and a full match decides in about 0.17 ns at ss_cold.
The SR latch's match path (QS pull-up, QB pull-down, output pull-up) was widened at
the same time, since a match passes three gates after the decision.

Extracted rows are heavier than the wire estimates
--------------------------------------------------

Once the rows were drawn, the chain nodes carried about twice the 0.2 fF/um
estimate (M1 6.5 fF, C1 to C3 5.1 to 7.5 fF), VG 19.5 fF against 12.8 fF (about
5 fF of it coupling to WL below it) and each searchline column 22 to 24 fF against
about 10 fF. A full match at ss_cold then still had ML near 0.5 V at the strobe.
The fast pull-down N4/N5 went from 0.8 to 1.05 um (the widest that the drawn
controller takes without folding), the searchline driver's last stage from 3/1.5 to
5/2.5 um and its NAND from 0.84 to 1.26 um.

REF not fully recharged in the shortest low phase at ss_cold
------------------------------------------------------------

In the macro bench at ss_cold, the cycles that run at the 2.25 ns low phase started
with REF at about 1.23 V instead of the rail, because PREB falls only once the
dummy searchline is off and REF's 2 um precharge device could not refill REF, its 16
latch inputs and the share switch in what is left. REF then shared down to about
0.67 V, near the input device's threshold, and one full match (word 10 right after
its charge-sharing search) resolved 4.7 ns after CLK. An earlier try with a 4 um
device alone refilled REF but left the race 166 mV of margin at ss_cold. With M2
refilled as well (next entry), REF's precharge is now 4 um and the dummy's discharge
1.68 um, the race keeps 337 mV at ss_cold, and the 4.7 ns flags are gone
(Clock-to-flag attempts, attempt 4).

M2 not refilled in the shortest low phase at ss_cold
----------------------------------------------------

After any search that discharged it, a row's M2 climbed back through its 0.6 um
precharge device at about 0.6 V/ns and stood near 1.0 V when the next search began
at ss_cold. With M2 low, the fast pull-down's upper device was weak and the level
restore PMOS, whose gate is M2, was partly on, so a full match that followed a miss
or a race fell slowly. In mismatch sample 4 at ss_cold its ML was still at 1.19 V
when SAE fired, and the latch decided only 0.087 ns before PREB fell (sense_lead
row). The replica's M2R had the same fault, which made SAE early in just those
cycles. Both M2 precharge devices are now 1.8 um, and M2 is back at the rail at
every corner before CLK rises. Sample 4 now decides 0.80 ns ahead of PREB.

A larger dummy starves the latch at ss_cold
-------------------------------------------

The race margin at the ss, 1.62 V, -40 C crossing with passives low fell to 166 mV
once REF was refilled, and to 147 mV with the earlier strobe, where the macro bench
reads one false match. The low MIM corner raises REF's share of the supply there.
A dummy of 12.7 x 12.7 um (one 29.9 x 5.4 um strip) lowered REF to 0.93 V at ss_cold,
but there the REF-side input device has only about 0.2 V of overdrive, and a full
match's latch took until after PREB fell to decide (match margin -681 mV). The
dummy stays 11.5 x 11.5 um. REF's window at ss and -40 C lies between the input
device's threshold and the race, and the MIM's own spread over the passive corners
is wider than that window, so the crossing stays open. A dummy made of the latches'
own gate capacitance would follow the latch inputs instead of the MIM corner.

Hazard probes after extraction
------------------------------

The rows are extracted flat, so a controller's M1B is ``xctrl_m1b`` and a cell's
storage node ``xb3_d``. The stimulus writer now names the storage nodes that way,
and the hazard bench probes ``xreplica.xctrl_m1b``. A probe of an inner node of a
drawn row fails whenever its LVS fails, so the planted circuit fault sits in a
schematic block (the sense latch) and the layout fault is caught by LVS.

Model's high-phase rule stricter than the circuit
-------------------------------------------------

The first model made every flag unknown when the search had not decided by CLK
falling. At ss_cold the model bench's stage sum put the decision at 2.29 ns, past
the 2.25 ns shortest high phase, so every flag of the model's short run was
unknown while the transistor macro read them all correctly. Precharge starts when
PREB falls at the rows, which comes t_preb (about 1.06 ns at ss_cold) after CLK
falls, and Revision 1 times the decision against that edge. The model now
requires the decision before CLK falling plus t_preb, and the model bench prints
that difference as the shortest high phase.

ML back before PREB falls
-------------------------

The model bench first timed ML's recovery from PREB falling to ML at 90% of the
supply. At sf_cold ML is already above 90% when PREB falls, because the searchlines
are off by then and the fast pull-down has let go, so the measure found the dip of
the next cycle and gave 1.44 ns. Recovery is now timed from CLK falling, and the
precharge stage is the part of it after PREB falls (zero where ML is back first).

Sense-latch noise at a strobed operating point
----------------------------------------------

A .noise run of the whole sense latch held strobed (SAE high, inputs equal) gave
73 mV. At that DC point XP and XN sit near ground, so the input pair is in triode
and nearly no gain is left to refer the output noise through. Holding SAE part way
up instead kept the pair in saturation, but the figure moved by a factor of 5 with
the chosen SAE level and reached 19 to 40 mV at sf_cold, where the tail barely
conducts. The estimate is now made on the input device alone at the bias it has
while it integrates, which gives 0.4 to 0.6 mV at the five corners.

Self-test flow at the kit's 1.40 V slow library
-----------------------------------------------

The first flow of the self-test controller used the sky130_fd_sc_hd slow library at
1.40 V and ended at about -6.5 ns of setup slack at 200 MHz. That supply is below
the macro's 1.62 V floor, so the slow corner is now the library at 1.60 V and
-40 C, which was slower than the hot one at that supply. TEST_EN also reaches the
sequencer through two registers now (one on each edge), which adds a cycle before
the first write and gives the port mux's path a whole cycle.

Co-simulation port wider than 32 bits
-------------------------------------

A co-simulation wrapper with one 44-bit output vector stopped ngspice (no progress
in 120 s), while a 32-bit port worked. ngspice's ivlng bridge passes at most 32 bits
per port, so the wrapper has one input vector and two output vectors
(``dout_search`` and ``dout_write``), each under 32 bits.

REF's share moved with the MIM corner
-------------------------------------

REF was the share of the supply left on REF once it met an emptied MIM dummy, a
ratio of MOS to MIM capacitance. At the ss, 1.62 V, -40 C crossing with the passives
low that ratio moved REF toward a raced matchline (147 mV of margin and one false
match of 656), and REF swung about 0.42 of the supply on about 0.36 pF every search
(about 31 fJ a word). REF now comes from ref_gen, which shares REF with two MOS
dummies in every cycle. H, charged to VDD in the high phase, lifts REF to about
0.68 VDD in the low phase, and early in the high phase REF shares with D, which
is the latch input's own device (5/0.24 um fingers) with its gate swept from ground.
Every level is a ratio of MOS capacitances, so it follows VDD and no MIM is in it.

REF lifted by the latches' kick
-------------------------------

The first ref_gen joined D to REF through a 2 um transmission gate. At the end of
the share that gate is nearly off, so as SAE rose the kick of the 16 latches'
cancel copies lifted REF by about 0.4 V with only REF's own 0.35 pF to absorb it,
and the race margin at ss_cold fell to 218 mV (hazard bench, schematic rows). The
PMOS half of the D join is now 16 um, which conducts hard once the kick lifts REF
above D, and a 200 fF MOS capacitor sits on REF. The same run gives 355 mV.

REF unsettled in the first searches
-----------------------------------

REF starts at whatever the operating point gives and settles by a factor of about
two a cycle. The hazard bench, with one idle cycle before its first search, saw REF
near 0.77 VDD in its first two searches. The short benches (hazard, array) now start
REF and H at 0.7 VDD, close to where they settle, and the macro bench, which starts
from the operating point, shows the start-up itself: REF's shared level comes within
2% of the supply of its settled level in a few cycles (row ref_startup, at most 16),
and the datasheet asks for 16 clock cycles before the first search.

Replica stop on the strobe path
-------------------------------

The first M2R stop was an NMOS in series with the replica's N3, gated by M2R
itself. It weakened as M2R fell, so M2R reached the detector's mid-supply trip late
and SAE came 0.12 ns later at ss_cold than before (hazard bench, extracted rows,
2.249 ns). The stop device now has its own detector beside the replica, which
trips near mid-supply with the strobe's detector and opens the stop two gates
later. SAE is then 2.04 ns at ss_cold, and M2R stops at 0.2 to 0.35 V.

Whole-macro run stopped for memory in CI
----------------------------------------

In the first CI run after the hazard bench's 14 shared sense latches became 14
instances, the kernel stopped the macro bench's run at ff_hot (out of memory). Each
hazard run now holds about 1 GB, and cam_row's configuration, run beside the bulseg
one on every core, started its six hazard runs while the five whole-macro runs held
about 17.5 GB. cam_row now runs beside on one core.

Ternary row read VDD as a parameter
-----------------------------------

The first ternary_row listed its 128 bitline and searchline ports ahead of the
supplies, which put VDD at the 100th place, and ngspice read it as the parameter
``vdd``, as cam_array once did. The ternary row, array and macro now list their
supplies first.

Ternary strobe path slower than the binary one
----------------------------------------------

The ternary row is about 111 um long against 63.9 um, so M2, VG and the chain nodes
carry longer wires, and the replica, which copies a ternary row, strobes later. With
the binary row controllers the ternary macro gave 2.742 ns clock to flag at ss_cold
(macro bench, schematic with wire estimates), against the 2.5 ns that its own row
holds. The ternary rows now have controllers of their own, with the tail device that
empties VG and its M1B driver doubled, and the wire estimates are taken from what
extraction adds to the binary schematics. The attempts and their figures are in the
ternary clock-to-flag attempts.

Ternary ML left low in the shortest low phase
---------------------------------------------

Doubling M1B's PMOS driver raised M1B's trip point, and M1B keeps ML's fast
pull-down on until M1 passes it. With M1's 0.42 um precharge device, ML was still
low at the next clock edge after a full match in the 2.25 ns low phase at ss_cold,
and the macro bench saw four false matches (words 14, 5 and 6, in the searches after
their match). The hazard bench ran only the shortest high phase, so it showed 348 mV.
Run with the shortest low phase, it gave -190 mV in the charge-sharing search after a
full match. M1's precharge device is now 0.84 um in the ternary controllers (353 mV
at ss_cold), and the ternary hazard bench runs both phases.

Latch-column wires estimated for a shorter array
------------------------------------------------

The macro netlist's wire estimates were set before the core was drawn, for 51 um
columns, and gave REF, SAE and the dummy searchline 10 fF each. The drawn array is
103.7 um tall, so the latch column and the dummy column are about 104 um long, and
the three nets now carry 21 fF in the macro, the hazard and array benches and the
ternary macro. PREB's column part is in the extracted rows of the binary macro, but
not in the ternary macro's schematic rows, where PREB now carries 31 fF.

Ternary macro run stopped for memory in CI
------------------------------------------

The first CI run with the ternary configuration let three ternary whole-macro runs
(about 5.8 GB each) start through the start gate, which then asked for 7 GB free.
signoff started the hazard bench's mismatch runs (about 1.3 GB each) on the other
cores beside them, and the kernel stopped the ternary macro run at ss_cold (out of
memory), so that row gave no figure. The gate then asked for 12 GB free, so at most two
ternary whole-macro runs went at once, with room for six hazard runs beside them.

In the same run two more ternary macro runs (sf_cold and fs_hot) gave up at the gate:
it polls for free memory at most 1200 times, 10 minutes, and they waited behind runs
of 12 to 14 minutes. Their command then reported a missing log instead of the gate's
message. The ternary runs now poll for up to 40 minutes, and a run that never
started says so.

Ternary macro without the encoder's wires
-----------------------------------------

The ternary macro's netlist took the priority encoder without the wire estimates the
binary macro gives it: 12 fF on every tap (52 um along the 104 um latch column and
10 um across) and 8 fF on HIT and each ADDR bit. Its clock to ADDR, 3.193 ns at
ss_cold by hand, was therefore too good. With the wires, the ternary macro bench at
ss_cold gives 3.384 ns against 3.3 and clock to flag 2.555 ns, every flag, HIT and
ADDR right. The model's t_encode already had the wires.

A wider encoder tap met clock to ADDR (3.231 ns at 3/0.15 and 1.5/0.15), but its gate
on QS slowed the SR latch's resolution of a balanced state: in the ``.ci/run`` of
commit 272c29b the offset bench left Q undecided at sf_cold, mismatch sample 4, and
at 2.5/1.25 at ss_cold, sample 11. The tap is back at 1/0.15 and 0.5/0.15, and the
row is pending (Ternary clock-to-ADDR attempts).

Ternary macro with no operating point at sf_cold
------------------------------------------------

The whole ternary macro at sf_cold never reached its transient: the operating point's
first iteration failed, as it does for the binary macro there, and dynamic gmin
stepping then ran for over 25 minutes without a result (by hand, killed at 25
minutes; the binary macro's takes about 290 s). The CI run of 59874ab had no figure
there, since that run had given up at the start gate. Skipping gmin and source
stepping for a 5 ns transient from zero at 10 ps failed with "timestep too small";
the same transient with the supplies ramped over 2 ns (``optran 1 0 0 10p 5n 2n``)
found the operating point in about 8 minutes, and the run then read every flag, HIT
and ADDR right. The ternary macro and power decks now set that. Where the first
iteration converges, nothing changes.

The same look at the gate's timing showed that a ternary run may wait up to 40
minutes behind the others and then take up to 17, more than the bench's 40-minute
limit, so the last of six would have been stopped; the ternary macro and power
benches now have 60 minutes each.

Hazard margin read between time points
--------------------------------------

The stimulus writer gives every sequence deck a largest step of 0.1 ns. The hazard
margin is the least ML - REF between SAE at 50% and the latch's decision, a window
of 100 to 150 ps in which ngspice then takes three or four points about 50 ps apart.
The lowest point of the window, about 50 ps long, comes while the latches' kick
lifts REF and the latch's input pair pulls ML down, and it falls between those
points. The hazard deck at tt with nothing changed but the largest step gives
582.8 mV at 0.1 ns, 541.3 mV at 25 ps, 526.9 mV at 20 ps, 522.1 mV at 10 ps and
519.9 mV at 2.5 ps (by hand, extracted rows, one thread each), so the hazard
figures read about a tenth high at tt. The decision is read late in the same way:
decision to precharge is 1.405 ns at 0.1 ns and 1.458 ns at 10 ps.

A row that held the deck's own step against a quarter of it to 2% was missed at
7.67% and has been dropped. `make hazard-step` now runs the deck at its own step and
at a fifth of it at the five corners, outside CI, and the documents say beside the
hazard rows that they read high. A largest step of 10 ps in the decks that read a
figure inside the window is not in, because of its cost: a hazard run takes 3.15 times
as long at 10 ps (262 s against 83 s at tt) and a ternary hazard run 2.75 times
(531 s against 193 s), and these runs with their 210 mismatch samples are already
about half of CI's work. ngspice has no largest step for part of a run. A tighter
truncation tolerance (trtol of 1 or 0.25) and breakpoints every 25 ps through the
part of each high phase where a window can fall both cost 2 to 3 times as much and
still left steps of 13 to 18 ps in the window. A 20 ps step costs 1.8 times.

The rows still hold at 10 ps where they were run: the hazard bench's nominal margin
is 339.8 mV at ss_cold, its least corner, and the ternary hazard bench at ss_cold
gives 339.0 mV nominal and 308.5 mV at its least of 30 samples (292.6 mV at 0.1 ns).
The step reads timing long as well. The whole macro at tt with a 10 ps step gives
clock to flag 1.635 ns against 1.694 ns, clock to ADDR 2.178 ns against 2.253 ns and
match delay 0.901 ns against 0.926 ns, but the run took 62 minutes against 15 (by
hand, beside other runs), past the macro bench's 25-minute limit, so the whole-macro
decks keep the 0.1 ns step and their timing figures err on the long side.


Stored words lost in the ternary macro's ramped operating point
---------------------------------------------------------------

To shorten CI, the ternary macro bench was cut from 31 cycles to 18 by writing only
words 0, 1 and 15 (between them a stored 0, 1 and don't care in both kinds of
column, four NAND don't cares, and every bit don't care) and starting words 2 to 14
stored by `.ic`, as the power bench does. By hand at tt (`signoff sim`, one thread)
the run took 18 minutes and read 87.9% of the flags right: every search of a stored
word gave 0 where 1 was due. The first iteration of the operating point failed with
the extra held nodes, ngspice went on to the ramped transient of `optran`, and that
ramp starts from zero supplies and does not hold the `.ic` values, so each stored
cell settled where its own offsets took it. The bench keeps its 16 writes. The
ternary power bench starts all 16 words stored and keeps them, because its operating
point at tt converges on the first iteration (no ramped transient in its log in the
CI run of the same deck).

CI past its time with the configurations one after another
-------------------------------------------------------------

The `.ci/run` that added the hazard step row did not finish within the 120 minutes
that a landing allows. signoff ran the configurations one after another. bulseg took
61 minutes, because its five macro decks started together outside the start gate
and its whole-macro commands then waited for them, and bulseg_ternary had not
finished when the time ran out: its six whole-macro runs of 5.8 GB went two at a
time, with the other cores idle once its mismatch runs were done, and its planted
fault reran the whole ternary macro at tt, alone, after everything else.

The configurations now run side by side in two lanes of job slots (bulseg on eight,
bulseg_ternary on eight followed by cam_row and cam_array on one each). Every
whole-macro run passes one start gate, the binary macro and power decks included,
and the largest waiting run starts first. In the first side-by-side run a waiting
ternary run held the gate's lock until 12 GB was free, and five binary runs waited
behind it with 8 GB free and half the cores idle, so a waiting run no longer holds
the lock. In the next, the binary runs took the memory each time a ternary run ended,
so the ternary runs, the longest chain, waited behind them, and the binary smaller
runs now wait while a larger one does. The ternary fault is aimed at a short write
bench (one ternary row written through the write port) instead of the whole macro.
In the `.ci/run` that followed, the binary macro runs at tt and ss_cold
then gave up at the gate after 80 minutes, since signoff started the ternary power
run, whose rows followed the hazard rows, only after the ternary mismatch runs. The
power rows now follow the macro rows, and a run waits at the gate for up to two
hours. In the same run the kernel stopped the ternary macro run at fs_hot for memory
when five ternary write runs of about 2 GB, which did not pass the gate, started
beside the ternary mismatch runs; the write runs now pass the gate too. In the next
run a ternary run let in at 9 GB free made three beside the mismatch runs, with less
than 1 GB left, so a ternary run again waits for 12 GB free.

The `.ci/run` submitted with those changes did not finish within the
120 minutes either. A scheduling estimate of those lanes and that gate, by a script
kept outside the project, gave about 127 minutes here, because a ternary run waits
for 12 GB free while the ternary mismatch runs of its own lane hold that memory, and
every binary whole-macro run holds a job slot while it waits behind the ternary
ones. The same estimate gave about 106 minutes for the next tree, which took 153, so it
reads short. The machine has also become slower: the hazard deck of commit 10d4a5d,
which took 32 s inside that commit's CI, took 75 s alone here on the day of the next
run. The runs of heavy_deck.tcl and the model bench's whole-macro run now take four
threads (the co-simulation keeps one), and cam_array and cam_row more slots.
Its `.ci/run` passed and took 153 minutes here, since its binary macro
runs started only after the ternary ones, from 71 to 90 minutes, and the one at
sf_cold then took 40. Its runs add up to about 725 CPU-minutes at this speed (binary
hazard runs about 220, ternary hazard runs about 220, whole-macro runs about 200),
so eight cores need at least about 91 minutes, and no lane or gate can bring CI
within the 60 minutes that the plan allows.

The configurations now run one after another again, bulseg_ternary first, with
cam_row beside them on one slot. The ternary whole-macro runs wait for 10 GB free instead of 12. Worked
through from the sizes (5.8 GB a ternary whole-macro run, 1.3 GB a ternary hazard
run), every finished whole-macro run hands its job slot to a hazard run, so the free
memory would not reach 12 GB again for the last pair. The binary macro and power
decks keep the gate until they have grown to 3.2 GB of their 3.7 GB, so that the next
start sees nearly all they take. ngspice's heap goes on transparent huge pages, which
takes about a fifth off every run's CPU time and changes no waveform. The machine was
also faster that day: the binary macro at tt on four threads took 7.3 minutes by hand
beside the ternary macro, with huge pages, against 11.2 minutes beside a one-thread
run, without them, the day before. The `.ci/run` of commit 1198649 passed in 91
minutes here, with every figure as before, and that of commit 1f2cf97 in 80. The gate reads the free memory between
one run's end and the next one's growth, so in that run a third ternary whole-macro
run started in such a moment, and the free memory then fell to 2.6 GB, without a
stop.
