Design review
=============

The plan was read against the specification before design work, and again after
the first whole circuit. Revision 2 was given a third reading by one reviewer, who
worked cases by hand and ran no simulation. Each finding below gives the failing
case, its severity, the fix and the run that covers it. Where the covering part is
not built yet, the finding says so and names the test that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Word 3 searched with bit 0 flipped, then with its own value: the row's
       chain nodes stay charged while the replica's start empty, so the strobe
       comes before row 3 has discharged.
     - blocks function
     - C1 to C3 precharge with M1 in every row and in the replica.
     - macro bench, searches 6997 then 6996 on word 10; hazard bench, charge
       sharing after a race and a race after charge sharing.
   * - 2
     - REF loaded by 16 latch inputs (about 110 fF) moves only 60 mV with a
       row-sized pull-down.
     - blocks hazard_margin
     - REF has its own generator sized against its own load. It is made by
       charge sharing with a MIM dummy, which sets its level by a ratio of
       capacitances (Design failures, REF ratio moved with the corner), and each
       latch input carries a kickback-cancel copy.
     - hazard bench, all 16 latches on REF; hazard_margin and
       hazard_margin_mismatch.
   * - 3
     - A strobe timed from a full-strength match replica fires while a race
       row's ML is still low.
     - blocks function, hazard_margin
     - The replica is a race replica with its farthest NOR bit always missing,
       and SAE follows its M2.
     - hazard bench, races on bits 15 and 4 of word 15; macro bench, the same
       races on words 0 and 15; clk_to_flag.
   * - 4
     - Word 4 written with 5555 and word 5 with AAAA back to back: latches open
       at the falling edge while WL[4] is still closing.
     - risks function, bist_cosim
     - WLEN is a self-timed pulse from the rising edge.
     - macro bench, complementary neighbours written back to back with inputs
       changed just after CLK falls.
   * - 5
     - After a NAND match, up to 12 inner nodes of matching NOR cells sit at 0 V
       on VG and refill from ML in the next search.
     - risks hazard_margin
     - The fast pull-down has its own tail N5, and the storage device of each
       compare pair sits at the compare node.
     - hazard bench, search A5A7 right after A5A5.
   * - 6
     - The matchline energy misses the PREB drivers and the replica.
     - verification gap
     - The last PREB driver, the row controllers and the replica controller are
       on VDDML.
     - power bench, ml_energy from VDDML.
   * - 7
     - A one-word self-test with the checkerboard compares words that were
       never written.
     - blocks bist_cosim
     - With fewer than 16 words, only those words are written and compared.
     - cosim bench: the one-word checkerboard on the transistor macro at tt
       ends with DONE and PASS high (bist_cosim).
   * - 8
     - The self-test bench never sees a failing word.
     - verification gap
     - A flag injector of the bench's own flips one word's flag.
     - bist bench: a clean run, then a wrong flag in word 0, 9 or 15 for each
       kind of search (bist_bench).
   * - 9
     - Flops launching on the rising edge race CLK into the input latches.
     - risks bist_cosim
     - CLK enters through one buffer; the self-test logic launches on the
       falling edge; bridges take the logic's clock-to-output delay.
     - one clock buffer in timing_ctrl, falling-edge launch in the self-test
       controller, and co-simulation bridges with the 0.33 ns clock-to-output
       delay of the kit's flip-flop (bist_cosim).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Repeated searches that miss the NAND segment and all 12 NOR bits charge
       VG to about 1.1 V, and the race that follows recovers ML late, while the
       replica starts every search with VG at 0 V. This held: the first hazard
       run with such searches gave 95 mV of margin.
     - blocks hazard_margin
     - The replica's VG is precharged through an NMOS to VDD less a threshold,
       so SAE waits for the slowest race, and N3 was widened to 2 um.
     - hazard bench, two searches of 5A57 before each race and before a charge
       sharing search, counted in both margin rows.
   * - 17
     - Rows that the specification binds on extracted layout are held on wire
       estimates.
     - verification gap
     - Once cam_row and cam_array are drawn, the macro and hazard benches take
       the extracted rows, replica and column.
     - the macro, hazard, power and model benches simulate the extracted rows,
       and the array bench the extracted array (signoff/cam_array.toml).
   * - 18
     - The pin table allowed any high phase from 2.25 ns and gave no minimum
       low phase, and no bench ran the shortest phases.
     - risks function
     - The pin table now also requires a low phase of at least 2.25 ns, and SAE
       no longer waits for the clock, so the latch keeps its full time.
     - macro bench, the first 17 cycles at a 2.25 ns high phase and the rest at
       a 2.25 ns low phase, at every corner.
   * - 19
     - Every write in the macro bench landed on the simulator's initial state,
       so a cell that cannot flip a held bit would pass.
     - risks function
     - Every cell starts at the complement of the first word written to it, and
       word 12 is overwritten with word 3's value.
     - macro bench, 256 bits flipped against a held state at every corner.

Review of Revision 1
--------------------

The first whole circuit was read netlist by netlist, its hazard bench was run again
at tt and ss_cold with more nodes saved, and Revision 1 (the strobe path, the sense
latch's load and the drawn core) was read for faults between its budgets. Findings
10 to 15 are that reading's, in its numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss_cold with the shortest high phase, SAE rose 0.5 ns after CLK fell,
       so a full match was read while its ML was already precharging.
     - blocks function, clk_to_flag
     - SLEN and PREB leave the clock buffer side by side, PREB falls only once a
       dummy searchline is off, and the strobe path was rebuilt (Revision 1
       changes 1 to 6). Every latch now decides at least 0.74 ns before PREB
       falls in the hazard bench at every corner.
     - ``sense_lead`` and ``sense_lead_mismatch`` rows (hazard bench, every corner
       and 30 mismatch samples).
   * - 11
     - The hazard bench stood in for the other 15 rows with 9 um of gate per
       searchline, from a compare width of 0.6 um, 40% light once the cell had
       1 um devices.
     - verification gap
     - The stand-in is 15 times the cell's compare width, read from the cam10t
       netlist (bench/compare.tcl); the cell now has 1.5 um compare devices.
     - hazard bench at every corner; the macro bench, which has every row.
   * - 12
     - An input device of 2/0.6 um cannot decide a full match with REF at its
       floor in 0.2 ns at ss_cold.
     - blocks clk_to_flag
     - 5/0.24 um inputs and kickback copies: the same 1.2 um2 as 8/0.15 um, W/L 21,
       and 14.9 fF of small-signal load on ML and on REF. A 4/0.3 um pair was
       tried first and read full matches wrongly at ss_cold (Design failures).
     - offset bench at every corner (9.3 mV sigma at ff_hot); hazard bench match
       margin and decision time at ss_cold.
   * - 13
     - REF's window between ss_cold (decision speed) and fs_hot (race ceiling)
       is about 0.1 V.
     - blocks hazard_margin_mismatch or function
     - The restore PMOS went from 1.2 to 2.0 um (sized at fs_hot, limited by the
       drawn controller), the dummy MIM is 11.5 x 11.5 um, and the race margin at
       fs_hot is 318 mV nominal.
     - hazard_margin_mismatch at fs_hot; hazard match margin at ss_cold.
   * - 14
     - On the falling edge PREB turned on before the searchlines were off.
     - blocks ml_energy
     - PREB is NAND(CLKB, DSLB), where DSLB detects the dummy searchline below
       about 0.45 V, so precharge starts only once no compare path conducts.
     - power bench at tt (matchline energy recorded in the matchline energy
       attempts).
   * - 15
     - The energy budget sat below what must physically move.
     - blocks ml_energy
     - The budget is now a table of floors; the row stays pending after its
       three attempts and is judged again on the extracted rows.
     - power bench on the extracted rows; the split by item is not measured yet.

Review of Revision 2
--------------------

Revision 2 (REF, matchline energy, the priority encoder and ternary storage) was
read against the specification and the whole plan, with every case worked by hand.
Findings 16 to 23 are that reading's, in its numbering, which repeats the numbers of
the second reading's 16 to 19. The ternary macro is built on the schematic with wire
estimates, so the findings on it are covered there and not yet on a drawn array.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - In the ternary macro, KMASK[15] drives both searchlines of column 15 low
       and removes the replica's only missing cell, so M2R never falls, SAE never
       fires and MATCH keeps the last search's flags. With KMASK[3:0] set, the
       replica's tie cells conduct through both pairs, and SAE comes about 0.2 ns
       early at ss_cold.
     - blocks function, hazard_margin
     - The replica's cells take their searchlines from dummy drivers that KMASK
       never reaches, driven and loaded as a far column.
     - ternary macro bench (KMASK[15] on words 4 and 5, KMASK[3:0] on words 2
       and 3, which hold 0 and 1 in their NAND bits, with and without the miss at
       bit 15 alone) at every corner, and the ternary hazard bench (race far with
       KMASK[3:0], charge sharing with KMASK[3:1], full match and race near with
       KMASK[15]) at every corner and in mismatch at tt and ss_cold. The replica
       takes bits 0 to 3 and 15 from ternary_dummy_column.
   * - 17
     - The priority encoder's two gate inputs and 25 to 100 um of wire put 9 to
       24 fF on MATCH, which moves clock to flag at ss_cold from 2.481 ns to 2.51
       to 2.55 ns. An encoder rippling along the column keeps MATCH light but puts
       ADDR near 3.7 ns.
     - blocks clk_to_flag
     - Each flag reaches the encoder through a small inverter of its own on the
       SR latch's other output, so MATCH keeps its 10 fF. Every change on the
       strobe path is given its time at ss_cold before it lands.
     - macro bench, clk_to_flag at MATCH with the encoder on the taps, and the
       row clk_to_addr at every corner.
   * - 18
     - REF's window is empty. At ss_cold REF at 0.574 of the supply, from a larger
       dummy, already starved the latch, while at fs_hot the worst sample's race
       ML at today's restore allows at most 0.56 of the supply after the 50 mV
       guard. PMOS inputs of the same 1.2 um2 would take the pair's sigma from 4.3
       to 9.5 mV, and PMOS inputs large enough to hold the offset triple the load
       on ML and REF.
     - blocks hazard_margin_mismatch or function
     - NMOS inputs stay on the sense latch. REF now comes from a new block,
       ref_gen. In every low phase REF is lifted by sharing with a MOS dummy H
       charged to VDD, and early in every high phase it shares with a MOS dummy D
       made of the latch input's own 5/0.24 um device, its gate swept up from
       ground with source and drain low. REF's level is then a ratio of MOS
       capacitances that follows VDD, with no MIM capacitor in it. The
       level-restore PMOS is sized at fs_hot.
     - hazard bench at every corner, which prints REF at the decision as a
       fraction of the supply, the race ML at the decision and the full-match
       decision time. hazard_margin_mismatch at fs_hot and the match margin at
       ss_cold. The restore PMOS stays 2.0 um, since the least raced ML of the 30
       samples at fs_hot is 0.97 of the supply at the decision.
   * - 19
     - The first draft of the ternary rows held the hazard margin in mismatch at
       tt only, where the binary macro has 191 mV in hand, and not at fs_hot,
       where it has 22 mV, although ternary words race in 15% of searches against
       6%. It had no decision-to-precharge or power row.
     - verification gap
     - The ternary rows mirror the locked rows where they apply, with mismatch at
       tt and at the corner with the least nominal margin, decision to precharge
       and macro power.
     - the ternary configuration's own rows at the five corners: function, HIT
       and ADDR, clock to flag and to ADDR, hazard margin and decision to
       precharge at every corner and over 30 mismatch samples at tt and ss_cold
       (the least nominal margin, 353 mV on the schematic), and macro power with
       the energy as a goal at tt.
   * - 20
     - The ternary macro, hazard, power and model runs at the binary benches'
       lengths add about 80 CPU-minutes to today's 216, which brings CI to about
       40 minutes, and to about 55 with mismatch at every corner. The operating
       point alone takes about 290 s at sf_cold.
     - risks the CI time
     - The ternary benches run shorter sequences from initial conditions on the
       storage nodes. Each bench's CPU time is listed with CI's measured time, an
       overrun is written down with its cause, and no row, corner or sample is
       dropped for time.
     - the README's table of benches, with each bench's CPU time and CI's
       measured time. The ternary macro and power runs hold about 5.8 GB each, so
       they pass the start gate of the whole-macro runs, three at a time.
   * - 21
     - REF's swing of about 0.42 of the supply on 0.36 pF is 30.6 fJ a word at
       1.8 V, not 42, so the rest of the shared branch, about 42 fJ, is the
       replica's. The first draft's energy budgets sat below what their levers
       reach.
     - verification gap
     - The energy table gives what each lever reaches (95 to 110 fJ in all). The
       power bench's random-key run splits the VDDML current by branch (word
       rows, replica row, REF generator, PREB drivers), and the ledger is the
       fourth of the matchline energy attempts.
     - power bench at tt, whose four VDDML sources are its whole VDDML current, so
       the ledger's branches are its total; the rows' branch is split by kind of
       search from the model bench's core run.
   * - 22
     - Words 2 and 7 hold K, and one cycle writes word 2 and searches K. MATCH[2]
       is undefined, so ADDR can be 2 or 7, and if only word 2 held K, HIT is
       undefined as well.
     - risks function
     - The pin table gives HIT and ADDR as undefined in a cycle with both WE and
       SE, as the written word's flag already is, and benches do not judge them
       there.
     - macro bench, whose sequence writes word 3 while searching the value that
       words 3 and 12 hold. The flag of word 3, HIT and ADDR are left unjudged in
       that cycle, and the next search is judged in full.
   * - 23
     - Without a precharge, C1 carries history. The replica's C1 starts every
       search at ground, while a row whose last search missed bit 0 and matched
       bit 1 starts with C1 near half the supply. That row's M1 crosses half the
       supply about 40 ps after the replica's at ss_cold, so the strobe is early.
     - blocks hazard_margin
     - C1 is discharged in every low phase through an NMOS gated by PRE, in every
       row and in the replica, so every search starts with C1 at ground.
     - hazard bench, the charge-sharing searches (bit 0 missing, bits 1 to 3
       matching) at every corner and in the mismatch samples.

The same reading found no fault in the encoding of data and mask, in either KMASK
rule in the word rows, or in a word whose four NAND bits are all don't care. The
encoder's choice among several matches and with none was found sound, and so was
the 0.8 ns from flag to ADDR, about six gates at ss_cold. With C1 at ground, M1
droops by about 23% in the charge-sharing search (about 30% with masked NAND bits)
and stays above M1B's switching point. REF's kick with many words matching and M2R
stopping once the detector has fired were also checked.

Found in the benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At the 0.1 ns largest step the sense window's dip falls between time
       points: 582.8 mV at tt against 526.9 mV at 20 ps.
     - verification gap
     - Figures marked as reading high; 10 ps does not fit CI's time.
     - make hazard-step.
   * - B2
     - Clock to flag is timed with 10 fF on MATCH, and slow process at 1.62 V and
       105 C, slower than ss_cold, was never run.
     - risks clk_to_flag
     - Pin table gives the load; crossing x_ss_hot_lowv added, 2.524 ns, listed.
     - make crossings.
   * - B3
     - BLPREB follows CLK but WL falls 0.6 to 0.7 ns later, so a just-written
       cell holds both bitlines precharged high at a cell ratio of 1 (ternary
       write bench, tt).
     - risks a write
     - Not yet mended. Every written word reads right at the five corners.
     - Nothing over mismatch yet.
