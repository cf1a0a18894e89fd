Ternary clock-to-ADDR attempts
==============================

The ternary macro holds a row of its own, clock to valid HIT and ADDR at most 3.3 ns
at every corner. Its latches, encoder tap and priority encoder are the binary
macro's. Once the ternary macro carries the binary macro's encoder wires (12 fF on
every tap, 8 fF on HIT and each ADDR bit; Design failures), the ternary macro bench
at ss_cold (``signoff sim signoff/bulseg_ternary.toml ternary_macro --corner
ss_cold``, by hand, schematic with wire estimates, the ternary netlist with the
encoder wires and the 1/0.15 and 0.5/0.15 tap) gives every flag, HIT and ADDR right, clock to flag
2.555 ns and clock to ADDR 3.384 ns, 84 ps over. Clock to ADDR is clock to flag
plus the tap and encoder, so the 55 ps by which the ternary flag misses its own
limit carries into it; the binary macro, whose flag comes at 2.370 ns, gives
3.228 ns.

The quick figure is the encoder bench at ss_cold (``signoff sim signoff/bulseg.toml
encoder --corner ss_cold``): from QS through the tap and its 12 fF wire to the last
output, 0.787 ns with the 1/0.15 and 0.5/0.15 tap. Where the tap was varied by hand,
its copies in the bench were changed alike.

Attempt 1: a wider tap, 3/0.15 and 1.5/0.15
-------------------------------------------

The tap is the slow stage: a 0.5 um pull-down into 12 fF and the encoder's
inputs. Widening only its pull-up or only its pull-down gave nothing (0.787 and
0.784 ns), since the lowest match moves with one flag setting and another
clearing; both together gave 0.677 ns at 2/1 and 0.648 ns at 3/1.5. Macro
benches at ss_cold by hand with 3/1.5: ternary clock to ADDR 3.231 ns (met) and
clock to flag 2.568 ns; binary 3.080 ns and 2.408 ns (2.370 before), every flag,
HIT and ADDR right. QS is on the match path (QS rises, then QB falls and MATCH
rises), so its load slows the flag. The ternary model then gave clock to ADDR
3.291 ns and clock to flag 2.504 ns (2.481 before).

It failed in the ``.ci/run`` of commit 272c29b: in the offset bench at sf_cold,
mismatch sample 4, the strobe whose input lies at the latch's offset left the SR
latch balanced, and it resolved only in the reset phase that follows, with Q at 42%
of the supply at the read point, just before the next strobe. The bench reads that
as undecided, and latch_offset_sigma gave no value. With the 1/0.5, 2/1 and
2.5/1.25 taps that sample decides (``signoff sim signoff/bulseg.toml offset --corner
sf_cold --samples 4``, by hand). Between strobes, DP and DN are high and the SR
latch resolves through its feedback devices alone (0.42 um pull-ups), so 4.5 um of
tap gate on QS slows that resolution. The CI run was stopped there.

Attempt 2: 2.5/0.15 and 1.25/0.15
---------------------------------

Offset bench at all five corners over 30 mismatch samples each (150 runs, by hand
in a scratch worktree): sample 4 at sf_cold now decides, but ss_cold sample 11
leaves Q at 57% at the read point. The ternary model gave clock to ADDR 3.299 ns
and clock to flag 2.499 ns at ss_cold; the ternary macro would have fallen between
the 2/1 figure (3.276 ns, clock to flag 2.560 ns) and the 3/1.5 one. A tap heavy
enough to meet clock to ADDR slows the SR latch's resolution past what the offset
bench allows; whether a given sample trips depends on how close one strobe of the
0.5 mV ramp lands to the offset, so a lighter tap that passes 150 samples would pass
by chance, not by margin. The tap stays 1/0.15 and 0.5/0.15.

Attempt 3: a three-stage tap that leaves QS as it was
-----------------------------------------------------

The 1/0.5 inverter on QS followed by two more, 2/1 and 4/2 (or 5/2.5), so that QS
carries what it did and the last stage drives the wire (encoder bench by hand, tap
copies changed alike): 0.740 ns (0.743 ns with 5/2.5, 0.749 ns with 1.5/0.75 then
4/2), 47 ps sooner than the one-stage tap, against the 84 ps needed. The two added
stages take back most of what the stronger last stage gains. Not kept.

Result
------

The row stays open at 3.384 ns at ss_cold. What is left: the ternary flag itself
(its row pending, Ternary clock-to-flag attempts), and an encoder input stage and
SR latch sized together, with the latch's feedback devices wide enough to resolve
a balanced state within a reset phase while QS drives a stronger tap. That is a
change to the shared sense latch, whose offset, kickback and hazard figures would
all need to be run again.
