Design notes
============

These notes keep each design failure met on the way to the present circuit, with its cause and
fix. Figures name the bench and corner that made them. They are from the schematic with junction
areas unless a note says otherwise. Figures of the first circuit also carried the estimated wire
loads that the IP netlists held until the IP was drawn.

Neuron core
-----------

Hold and regeneration under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch row had been run at tt alone. At slow (ss, 0 C, 0.30 V) with the kit's mismatch
models some seeds ran far above the others at code 8, and o1 missed its row at code 1 (mismatch
and restart benches, slow, 30 seeds, schematic with mismatch, first row of the table below). An
exploration deck of the whole IP (the benches' fixture, schematic with mismatch, 80 us at code 8
and 60 us at code 1, seeds 1 to 30) that printed mem, o1, hold and levelb over each cycle traced
both to two races of the interlocked core that had no margin at slow.

Hold too late. The recovery boost lifts outb as soon as the reset stack conducts, and hold was a
copy of out made through outn. In that deck at slow, out fell before hold was fully up in two of 16
seeds (hold peaked at 0.16 V in seed 8), so xmk let go of mem at 70 to 90 mV, and the cycle ran at
569 and 585 kHz against 322 to 437 kHz for the others. Hold is now made from levelb by the same
inverter (xmn6, xmp6). It rises within one inverter delay of level, whatever the width of out's
pulse, and falls only after level, so the stack is off before xmk lets go. With this change alone
the code 8 spread over the same 16 seeds fell from 17.4 to 8.2 %, and the lowest mem of every seed
lay between -1 and -14 mV.

o1 left high. After the reset o1 decays through xmna, gated by outb, against xmpa, whose well sits
on foot and is forward-biased by vddn at every non-zero code. At slow xmna (0.15 x 0.25 um) was
barely the stronger, and o1 still stood at 100 to 210 mV when levelb rose in 7 of the same 16 seeds,
so xmnf pulled outb down as soon as the interlock released it. xmna is now 0.15 x 0.5 um, which
carries five times the current of 0.25 um at slow and 1.75 times at tt (reverse short-channel
effect, from a run that is not recorded). An nMOS from o1 to vss gated by level gave the same spread
in the same deck (8.0 % over the 16 seeds) but fights xmpa while outb is low, costing vddn current
in every reset, and adds a device to the drawing, so it was not kept.

The restart bench now prints the highest o1 from each rise of levelb to the next trip, at code 1
and slow over 30 seeds. At 30 mV xmnf carries 1.1 pA at slow against 45 pA from xmp1
(one-device operating points, schematic), which sets the project's row o1_release. Both rows of
the new core in the table below have xmna at 0.5 um.

==================================  ===============  ===============  ===============  ===============
run (30 seeds, schematic with        code 8, tt       code 8, slow     code 8, fast     o1 at code 1,
mismatch, make mismatch-schematic)                                                      slow, highest
==================================  ===============  ===============  ===============  ===============
interlocked core                                     13.7 %                            163.9 mV, 9
                                                                                        seeds above
                                                                                        30 mV
hold from levelb, xmn6 l=1 um       7.66 %           6.99 %           8.33 %           0.086 mV
hold from levelb, xmn6 l=0.13 um    8.11 %           6.94 %           8.27 %           0.079 mV
==================================  ===============  ===============  ===============  ===============

The interlocked core was run at slow alone. On the schematic without mismatch the change moves
code 15 and code 1 by +1.6 and +10.4 % at tt and by -1.7 and +2.1 % at slow (exploration deck,
codes 15 and 1 over 40 and 250 us), so the span falls at both corners. Most of it comes from hold,
which alone moved them by +2.8 and +11.3 % at tt. Mem is now still joined to the stack's top node
when the dummy on reset1 gives back its charge, and at code 1 and tt the ramp starts at -8.8 mV
instead of -13.1 mV, with reset1 at 69 mV instead of 36 mV (same deck). On the extracted
cell code 15 runs at 1.027 MHz and the span is 11.29 at tt (codes bench, tt, extracted,
clean-clone run), against 1.020 MHz and 11.7 before.

Gate current of the hold nMOS. Driven from levelb, the gate of xmn6 sits at vddl between pulses
and at code 0. At 0.15 x 1 um it draws 1.09 nA through the oxide at fast (one-device operating
point, 1.32 V, 70 C, whose view is not recorded), which took the IP's own standby from 1.88 to
3.31 nW (idle bench, fast, extracted). At 0.15 x 0.13 um it draws 0.01 nA in the same one-device
run, and the IP's share is back at 1.89 nW (idle bench, fast, extracted).

Operating point of the core bench. With hold on levelb, the core bench held only mem in its
operating point, which then converged only by ngspice's transient fallback, and with the planted
fault interlock_on_level it failed outright at slow (every node NaN), so the fault ran as a crash
rather than a catch. The bench now holds out, outb, outn, o1, hold and reset1 as the whole-IP
fixture does.

Window of the mismatch bench. The bench opened its window half a period before the third cycle. A
seed that runs fast at slow reaches it within 7 us, while the mean of iref over a cycle still moves
by 1.0 to 1.4 %, so the settle check refused 4 of 15 seeds. The mean overshoots by about 1 % before
it settles. The view of that run of the mismatch bench is not recorded. A window of 30 us from 20 us
on passed the check in each of 30 seeds of the exploration deck, so the window now opens at 30 us at
the earliest.

On the extracted cell with mismatch (clean-clone run of `.ci/run`, 30 seeds each) the code 8
spread is 8.86 % at tt, 5.78 % at slow and 8.31 % at fast, and at code 1 and slow o1 stays at or
below 16.7 mV after the release in every seed. That highest value falls within a few ns of the
rising edge of levelb, a kick through the wiring, and decays at once. The stretch of 8 % is missed
at tt and fast. At tt the spread was 7.09 % on the interlocked core and 7.58 % with xmn6 at
0.15 x 1 um (clean-clone run of that revision). In the exploration deck (tt, schematic with
mismatch, 30 seeds) the minimum xmn6 moved single seeds by -4.0 to +1.0 % and the spread from
7.7 to 8.1 %.

The rows listed as not met moved as follows (clean-clone runs, extracted): function at slow stays
at 4 good spikes, the span at slow fell from 6.72 to 6.38, standby at fast stays at 7.03 nW with
the IP's own 1.88 and 1.89 nW, and the step rows at slow still hang one cycle.

Interlocked core
~~~~~~~~~~~~~~~~

The drawn IP of the previous revision lost a quarter of its code 15 rate at tt to the wiring at
mem (codes bench, tt, extracted against schematic), and spent half of a code 15 cycle at slow
outside the ramp (codes bench, slow, extracted), with the hold waiting for level to fall after out
had fallen. Both follow from the figures in sections Core variants and Function and span at slow
on the first drawing. The interlocked core changed five things.

Interlock. An nMOS gated by levelb (xmni) sits in series with the pull-down of inverter 1, so
out cannot rise again until the level shifter has ended the last pulse. One pulse a cycle no
longer depends on the hold, so the hold can release mem as soon as the kick of Cf has been
returned, and the fall of level overlaps the next ramp.

Hold. A fourth inverter makes hold, a delayed copy of out, from outn. The hold device xmk joins
mem to the top of the reset stack while hold is high, which lasts until after out has fallen.
Neither xmk nor xmn3 is gated at vddl levels, so no level-gated device is on mem.

Regeneration. A small inverter (xmna, xmpa), skewed so that o1 rises early in the fall of outb,
drives an nMOS (xmnf) in parallel with the pull-down of inverter 1. It is off while outb is high,
so the static trip stays, and it is cut with the pull-down through xmni during the reset.

Recovery boost from reset1. The boost pMOS xmpb was gated by mem and carried 0.53 fF of the
membrane (AC run of the core at mem 0.08 V, tt, schematic). Its gate now sits on reset1, which
falls as soon as the stack conducts. Outb then rises during the reset rather than after it,
while xmk keeps mem on the stack until out has fallen.

Cut-off that lets a cycle finish. At code 0 only the off current of xmql (a pMOS with its gate at
vddl, about 1 nA at fast in a run that is not recorded) lifts foot toward vddl, and xmnk holds foot
down while out is high. A cycle whose out has risen therefore completes its pulse and its reset, and
the neuron stops at the bottom of the next ramp.

Supply order. With vddn absent, out and outn are both low and the Wilson mirror lifted level on the
off current of its out input, until spike rose by itself (about 100 us at tt, in a run that is not
recorded). An off nMOS of twice the input's size (xmn7) now holds level low at every corner.

Lumped-wiring check
^^^^^^^^^^^^^^^^^^^

Before the redraw, the schematic was run with the previous drawing's wiring as lumped
capacitors to vss (mem 2.70, outb 2.42, out 4.00, level 3.98 fF) and with the wiring budgets
(1.2, 1.0, 1.5, 1.5 fF), in an exploration deck of the whole IP that is not kept (the fixture of
the benches, codes 1 and 15, about ten cycles each). The slow overhead runs from the fall of outb
to the start of the next ramp.

==========================================  ========  ========  =====  ========  ========  =====  ========
core and wiring                             tt, c15   tt, c1    span   slow,     slow, c1  span   overhead,
                                                                       c15                        slow
==========================================  ========  ========  =====  ========  ========  =====  ========
previous core, previous wiring              831 kHz                    342 kHz   47.9 kHz  7.14   1.09 us
interlocked core, previous wiring           854 kHz   79.3 kHz  10.8   343 kHz   49.0 kHz  7.00   1.14 us
interlocked core, budget wiring             1024 kHz  93.1 kHz  11.0   420 kHz   59.8 kHz  7.02   0.89 us
as above, boost gated from reset1           1101 kHz  97.5 kHz  11.3   464 kHz   63.6 kHz  7.29   0.73 us
==========================================  ========  ========  =====  ========  ========  =====  ========

A span of 10 at slow is out of reach for this core. With Q1 near 1.5 fC and Q15 near 1.9 fC at
slow (trips of 179 and 250 mV), the span reaches 10 only with an overhead near 0.3 us, and the
cycle at slow is a chain of five transitions in the 0.30 V domain (out, reset, outb, out, outn)
of 100 to 250 ns each, every one of them set by a device gated at 0.30 V at ss and 0 C. The
interlock removed the wait for level (0.43 us), and the boost from reset1 overlapped the recovery
of outb with the reset, but the chain itself stays. The run that gave the charges, trips and
times of this paragraph is not recorded.

Variants
^^^^^^^^

Each row is one change to the core, run in the same exploration deck with the budget wiring.

==================================================================  ==========  ==========  ================================
variant                                                             tt, c15     slow, c15   result
==================================================================  ==========  ==========  ================================
regeneration gated by out instead of o1 (previous wiring)           787 kHz                 kept o1
regeneration inverter with an nMOS of 0.15 x 0.13 um                1020 kHz    940 kHz     o1 never fell at slow, the
                                                                                            neuron fired at mem 21 mV
regeneration inverter with an nMOS of 0.15 x 0.25 um (kept)         1015 kHz    421 kHz
xmpb 0.6 um wide, gate on mem                                       973 kHz     437 kHz     tt lost
xmn2 0.3 um wide                                                    1006 kHz                tt lost
xmp2 0.3 um wide                                                    1025 kHz    390 kHz     slow lost
xmp1 with its well on vddl (lower static trip)                      1068 kHz    419 kHz     span 8.2 at tt
xmn3 0.15 um wide                                                   1034 kHz    415 kHz     within 1 %
dummy on reset1 of 0.6 um instead of 0.3 um                         1082 kHz                span 9.1 at tt
xmn1 0.15 x 0.5 um                                                              400 kHz     slow lost
keeper on reset3 gated by levelb                                    1024 kHz    420 kHz     leakage spread doubled at fast
boost gated from reset1 (kept)                                      1101 kHz    464 kHz
==================================================================  ==========  ==========  ================================

Failures met
^^^^^^^^^^^^

- Keeper on reset3. A levelb-gated keeper on the bottom node of the reset stack gave the node a
  defined level, but it left two devices between reset1 and vss. At fast and code 1 with mismatch
  the seeds that leaked most ran at 58.8 and 69.5 kHz with it against 83.4 and 79.0 kHz without
  (seeds 30 and 8, in a run that is not recorded). The keeper was removed, and the dummy on reset1
  (xmd, gated by levelb) gives back most of the charge that the fall of level takes from the stack's
  top node.
- Operating point. With mem alone held at vss, the transient operating point failed at tt and slow
  (step and startup benches, schematic). reset1 floats between the off reset devices and the off
  stack. The fixture now holds reset1 at vss with mem.
- Time step at the regeneration. Whole-IP runs on the schematic stop with 'timestep too small' at
  node vddn during the fall of outb, where xmnf and the regeneration inverter act, in some runs and
  not in others (5 of 30 seeds at fast and code 1, the supply order bench at tt). Removing xmnf
  cleared four of four such seeds, and so did 0.3 fF on o1 in one deck. On the extracted netlist the
  same stops hit the codes bench at tt and fast, one mismatch seed and one core run of the model
  bench. A truncation error tolerance of 1 instead of 7 (trtol) cleared every one of them that was
  tried again, so the benches now run with it.
- Code change to 0 as out rises, at slow. When the code falls to 0 within about 0.1 us after out
  rises, the footer stacks release foot, and the forward-biased source junctions of the pMOS in the
  foot well lift it to about 0.13 V within the level shifter's delay (step bench, slow, extracted;
  exploration deck of the schematic with the drawn wiring lumped). The level shifter's input,
  sourced from foot, then stalls, and out stays partly up with no pulse. xmnk, gated at 0.30 V,
  carries about 0.1 nA at slow (a run that is not recorded) and cannot hold foot. A keeper on foot
  gated by level (0.15 x 0.13 um) let the level shifter finish 1.0 to 1.7 us after the edge and the
  cycle end with its reset in the same exploration deck. It needs a new device in the drawing and
  was not drawn in this revision, so the step rows stay listed at slow.
- Boost width. With the boost's gate on reset1, a 0.6 um boost no longer loads mem. In the
  exploration deck with the drawn wiring lumped it raised code 8 at slow from 271 to 287 kHz and
  left code 15 at tt unchanged, which would bring the function row at slow within reach. The wider
  device broke two spacing rules (M1.b, M2.b) in the drawing and was not kept.

Revised core
~~~~~~~~~~~~

The first circuit moved about 2.1 fC a cycle at tt and spent 1.4 us a cycle outside the ramp at slow
(codes bench, tt and slow, schematic). Three changes of the core address the two terms of the
charge, the kick and the recovery.

Hold path. An nMOS gated by outb (xmh) connects mem to the middle of the reset enable stack through
a switch gated by level (xmk). Outb rises before out falls, so mem is held at vss through the
downward kick of Cf, and the next ramp starts at about -16 mV instead of -85 mV (codes bench, code
15, tt, vlow_c15_mv). The view of the run that gave -16 mV is not recorded. On the present core the
same figure is -12.8 mV (codes bench, tt, extracted). Because the hold
path waits for the level shifter, a cycle cannot start before its pulse has ended.

Recovery boost. Inverter 1 keeps a weak pull-up (xmp1, 0.15 x 0.13 um, no body bias), which sets the
trip near 0.15 V at tt (codes bench, vtrip_c15_mv, schematic). While level is high, a wider pMOS
with forward body bias (xmpb) joins it through an nMOS switch gated by level, so outb rises in about
0.13 us at slow instead of 0.55 us (exploration deck of the core bench, described below, slow,
schematic).

Level shifter on outn. A third inverter makes outn from out, and the level shifter's second input
takes outn instead of outb. Level then falls only after out has fallen, which gives the hold path
its time, and outb carries no level shifter gate.

Every enable of the reset, the hold and the boost is driven from level, the level shifter's internal
node, rather than from spike. Level falls in about 2 ns at tt, against 0.2 ns at spike (same
exploration deck, tt, schematic), so the channel charge of those switches drains mostly to vss
instead of into mem.

Core variants
~~~~~~~~~~~~~

The variants were run on the schematic in an exploration deck of the core bench's form (1.5 nA
test current, 4.3 fF on mem for the DAC drains and wire, the level shifter and the load buffer),
which is not kept. The
charge is the test current times the ramp time, taken from the slope between 20 and 80 % of the
rise from the lowest mem to the trip.

=====================================================  ========  =========  ========  =========
variant                                                rate, tt  lowest     rate,     overhead,
                                                                 mem, tt    slow      slow
=====================================================  ========  =========  ========  =========
A: hold nMOS from mem to the stack, enables on spike   722 kHz   -43 mV     405 kHz   0.67 us
B: hold through a spike-gated switch on mem            748 kHz   -39 mV     393 kHz   0.90 us
C: as B, with every enable on level                    863 kHz   -12 mV     404 kHz   1.04 us
=====================================================  ========  =========  ========  =========

In A the hold device is on during the ramp, so its channel adds to the capacitance at mem, and with
a 0.3 x 1 um device C_mem rose from 9.1 to 12.2 fF (corner not recorded). A minimum device was too
weak to return the kick before spike fell. In B the channel charge of the switch on mem, released by
the sharp fall of spike, pulled mem to -31 mV after the kick had been returned (corner not
recorded). C keeps the switch but drives it from level. C is kept, with the sizes of the present
netlist (xmn2 0.15 x 1 um, xmn3 0.3 x 1 um, xmh 0.15 x 0.5 um, level shifter inputs 0.3 x 1 um). In
the same exploration deck with the real DAC, an ideal 1 nA reference and 1 fF of wire on mem, the
kept core gave 1.064 MHz at code 15 and tt and 425 kHz at slow, with a slow overhead of 0.88 us. In
the codes bench it gives 1.16 MHz at tt on the schematic and 0.866 MHz on the extracted netlist of
the drawn IP (section First drawing).

Charge and overhead at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic, in the exploration deck of the core bench with the real DAC and 1 fF of wire
on mem (slow), the slow overhead stays near 0.9 us (0.88 us for the kept core in section Core
variants) against a budget of about 0.3 us. Of it, about 0.3 us lies
before spike rises (the regeneration of inverter 1 at a slow ramp and the level shifter), and the
rest in the reset (0.15 us), the recovery of outb (0.13 us), the fall of out (0.10 us) and of outn
and level (0.3 us). The charge at slow is also larger than at tt (2.2 against 1.3 fC), because the
trip of inverter 1 with both devices at ss and 0 C lies near 0.23 V. Both keep the span at slow
below 10. The drawn IP is slower still (section Function and span at slow on the first drawing).

Cut-off during a cycle
~~~~~~~~~~~~~~~~~~~~~~

The step bench changes the code from 15 to 0 late in a ramp, where mem is within 20 mV of the
trip. With the series pMOS of the cut-off on vddn, foot rose over microseconds at slow, the
neuron kept half working, and a cycle caught by the edge either gave its pulse 2 us late or left
out high for 13 to 18 us (step bench, slow and tt, schematic). The series pMOS now run from vddl,
so foot reaches vddl in nanoseconds at code 0, and the clamp xmnz then holds out low. A cycle that
starts within the bench's 2 us allowance after the edge is stopped without any pulse at spike,
which the step measurement accepts, while a partial pulse there stays a fault. The price is
standby: at code 0 the footer stacks have vddl across them, and their drain-induced leakage adds
about 1.7 nW at fast (idle bench, fast, schematic: 7.56 nW total, of which the IP's own 2.39 nW,
against 5.82 and 0.65 nW with foot lifted to vddn).

First drawing
~~~~~~~~~~~~~

The first drawing of the IP carried about 2.7 fF of wiring at mem, 4.0 fF at out, 2.4 fF at outb and
4.0 fF at level (extracted netlist, capacitance only, summed per net by capspyk.wiring as in section
Compact drawing). Mem's wiring is the DAC drain strip, the run across the dummy column and the gap
between the wells, the poly line through inverter 1, and Cf's via stack to its top plate. The code
15 rate fell from 1.16 MHz on the schematic to 0.87 MHz at tt and from 0.51 to 0.33 MHz at slow
(layout_rate bench, extracted). At slow the rate moves about 7 % per fF at mem, 4 % at outb, 2.5 %
at out and 1.6 % at level, and a second placement that runs mem as one poly line through inverter 1
gained 0.3 fF. The runs that gave the sensitivities and the 0.3 fF are not recorded. Two more levers
were not taken in time: mem on Cf's bottom plate, so that it need not climb to TopMetal1, and a core
placed inside the DAC's dummy ring.

Compact drawing
~~~~~~~~~~~~~~~

The IP was redrawn around the interlocked core. The DAC's east dummy column moved to one poly
space from the bit rows, and the core abuts it: xmp1 in a bump of the DAC well, the mem poly line
through xmn1, the xmn3 and xmk drains on either side of the mem contact, and the reset stack
under xmn3. The level shifter's nMOS row and its vddl well follow under the core's rows, with the
code 0 cut-off in the same well. Each placement below passed LVS against the schematic of its
time. Wiring in this section is the sum of the extracted capacitors on each net (capspyk.wiring),
which is the same at every corner, and the rates are the layout_rate bench at code 15 (layout
configuration, extracted). Placement 5 is the drawing of the interlocked core. The wiring of the
present drawing, after the hold and regeneration changes, is given in the datasheet (section
Layout).

=========================================================  =====  =====  =====  =====  =========  =========
placement                                                  mem    outb   out    level  tt         slow
=========================================================  =====  =====  =====  =====  =========  =========
budget                                                     1.2    1.0    1.5    1.5
previous drawing, previous core                            2.70   2.42   4.00   3.98   0.866 MHz  0.328 MHz
1: core against the dummy column, mem on metal2 from the   2.50   1.75   4.00   2.97   0.952 MHz  no value
   last DAC drain, Cf east of the mem contact
2: level shifter input in the core's nMOS row              2.50   1.75   3.35   3.09   0.948 MHz
3: level on one metal2 line, outn on metal4                2.50   1.75   3.76   2.98   0.943 MHz  0.348 MHz
4: first DRC-clean cut, out bar over the long gates        2.50   1.75   3.75   2.83   0.945 MHz  0.348 MHz
5: boost gated from reset1, mem line ending at xmn1,       2.40   1.77   3.38   2.77   1.019 MHz  0.396 MHz
   outn on metal2 over the nMOS rail
=========================================================  =====  =====  =====  =====  =========  =========

The operating point of placement 1 at slow failed, as did those of several benches at tt and slow
until the fixture held the core's state at the bottom of a cycle (section Interlocked core). A
trial of mem on the bottom plate of Cf, with the plate over the DAC's east column, gave mem 2.46
and out 3.91 fF, so mem stays on the top plate.

None of the wiring budgets is met. Of the 2.40 fF on mem, about 0.55 fF is the drain line inside
the DAC, 0.22 fF the metal2 crossing to the core, 0.9 fF the gate line and the two drains in the
core, and 0.7 fF the Cf branch, of which 0.28 fF is the PCell's plate and the rest the TopMetal1
strap (1.64 um wide at least) and its via stack. Without the DAC's share mem still carries about
1.8 fF, so 1.2 fF is out of reach in this arrangement. Out is set by a 5.4 um metal4 run from the
xmn3 gate to the inverter 2 drains and its coupling to foot (0.57 fF) and, through Cf's edge, to
mem (0.36 fF). The run that split the wiring into these parts is not recorded.

Function and span at slow on the first drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted netlist code 8 spikes at 237 kHz at slow (codes bench, slow), and the function
row needs about 275 kHz for five closed cycles in its 20 us window. The charge a cycle at code 15
and slow is 2.34 fC (C_mem 9.1 fF, mem rising to 0.25 V before outb falls, lowest mem -8 mV), and
the overhead 1.50 us, of which 1.03 us after spike rises. A sizing search was run in an
exploration deck of the whole IP (not kept) with the drawn wiring added as lumped capacitors
(2.7 fF at mem, 2.4 fF at outb, 4.0 fF at out and at level), which reads 222 kHz at code 8 and slow
and 842 kHz at code 15 and tt against 237 and 866 kHz extracted.

=============================================================  =============  ==============
change                                                         code 8, slow   code 15, tt
=============================================================  =============  ==============
present sizes                                                  222 kHz        842 kHz
xmn1 0.6 um wide, xmpb 0.6 um, xmn2 0.3 um, xmn3 0.6 um        243 kHz        777 kHz
as above, level shifter outn input 0.6 um, inverter 3 doubled  244 kHz        765 kHz
as above, xmp2 0.9 um                                          234 kHz        753 kHz
xmn1 0.6 um, xmp1 on foot (forward body bias)                  231 kHz        764 kHz
=============================================================  =============  ==============

No sizing gains more than 10 % at slow, and each costs the rate at tt, so the present sizes were
kept. Every wider device on mem or outb adds about as much charge as it saves in time. The charge at
slow is set by the trip of inverter 1 at ss and 0 C together with its slow regeneration (about
0.4 us from the trip to outb at half swing, in a run that is not recorded), and the overhead by the
chain reset, recovery of outb, fall of out and outn, and fall of level, each loaded by 2 to 4 fF of
wiring. A lower trip at slow without more gate on mem, and a core placed inside the DAC's dummy ring
to cut the wiring, are the open levers.

Open-bit sources after the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common sources of the open bits float. The operating point, taken with mem held at vss,
leaves them near 15 mV at slow, while in spiking they settle near 0.2 V. Until they have charged,
their units take current from mem, and the interval shrinks by up to 5 % over about 60 us at code
2 and over 100 us at code 1 (codes bench, slow, schematic). The codes bench therefore opens no
window before 120 us / code. On the extracted netlist the sources carry more capacitance and the
drift lasts longer, so the regularity at slow reads higher there (codes bench, slow, extracted).
A real weight change sees the same settling.

Simulator time step at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some whole-IP runs at fast still stop with 'timestep too small' at node vddn, on the schematic more
often than on the extracted netlist, and not repeatably: the same deck passes when its stop time
or history changes. A shunt of 1e12 ohm, a step limit of 5 ns or first-order integration each
cleared one failing deck, but first-order integration took four times longer and the shunt
disturbs the floating open-bit sources, so none was kept. Such a run is reported as failed, never
as a pass.

Charge per cycle twice Cf x vddn (first circuit)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core (inverter 1 with L 0.13 um devices, MP2 of 2 um, MN3 of 0.3/1 um, Cf of 1.3 x 1.3 um)
reached 0.73 MHz at 1.5 nA in the core bench at tt (schematic with the estimated wire loads),
against about 1.6 MHz expected from I / (Cf x vddn). The charge per cycle was 1.8 fC. The waveform
shows the cause: the reset pulls mem down to vss in a few ns, far faster than inverter 1 can follow,
and mem sits clamped at 0 V until outb rises and out falls. A cycle therefore moves Cf x vddn plus
Ctot x Vup, where Vup is the trip point (about 0.17 V at tt on the schematic, from a run that is not
recorded) and Ctot all the capacitance at mem. The fix so far is the smallest legal MIM (1.15 x 1.15
um, 2.2 fF), minimum gates on mem and the narrow DAC units below. The whole circuit still moves
about 2.1 fC a cycle at tt (codes bench, tt, schematic, rate15_mhz 0.683), so the rate at code 15
misses the specification's 1 MHz at typical. It stays listed as unmet.

Three attempts are recorded for this row. The first core gave 0.73 MHz at 1.5 nA in the core bench.
The second (the core of the first circuit, with the narrow DAC) gave 0.670 MHz in the whole circuit
(codes bench, tt, schematic), and 0.683 MHz in the same bench with the lighter level shifter input
described below. The third was a search over the core on the schematic in a variant of the core
bench (since removed) at tt, slow and fast with 4.3 fF of DAC and wire load on mem, summarised
below. No variant with the reset to vss moved less than 2.2 fC a cycle at tt, because the clamp and
not the reset current sets the charge. The candidate of that search (inverter 1 with an nMOS of 0.15
x 2 um and a pMOS of 0.30 x 0.25 um) shortens the out-high time at slow from 1.1 us to 0.69 us at
5 % of the code 15 rate at tt.

Half-on latch at slow
~~~~~~~~~~~~~~~~~~~~~

With L 0.13 um inverters the core stuck at slow (ss, 0 C, 0.30 V) with mem near 0.15 V, out near
0.2 V and ack high, both from the operating point and after a current step. At slow those
inverters carry about 100 pA, so inverter 1 answers in microseconds, while MN3 closes a negative
feedback loop on mem with a conductance set by the input current (about 50 nS at 1.5 nA). The
negative loop is the faster one, and the equilibrium in which MN3 sinks exactly the input current
is stable. The fix uses the reverse short-channel effect of the kit's nMOS (an L 0.5 um device
carries about 80 times an L 0.13 um one at slow) and puts the core pMOS in a well tied to vss.
These figures are from the schematic, and the runs that gave them are not recorded.

Weak pMOS at slow
~~~~~~~~~~~~~~~~~

An ss pMOS at 0 C carries 1.7 nA per um at a Vsg of 0.30 V (L 0.25 um, the best length), so no
static pull-up in the 0.30 V domain lifts a few fF by 0.3 V in less than about 120 ns at any width,
because its own drain junction grows with its current. The rise of out and of outb after the reset
set the out-high time at slow to 1.1 to 1.3 us (schematic, from runs that are not recorded). The
pMOS of both inverters now have their wells on vss (forward body bias of vddn). In the devices bench
(p_fbb_on, p_fbb_off and p_fbb_well at L 0.25 um, schematic) this raises the on current 6.9 times at
slow, 5.5 times at tt and 2.5 times at fast, and costs about 17 pA of well diode current a minimum
device at fast. It also raises the off current at fast 20 times, to 3.1 nA a minimum device, which
the standby below pays for. The out-high time at slow fell to about 0.6 us with a behavioural
stand-in for the level shifter (an exploration deck that is not kept) and to 0.95 us with the real
level shifter and 4.3 fF of DAC and wire load on mem (core bench, slow, schematic).

Core leakage at fast
~~~~~~~~~~~~~~~~~~~~

In the first circuit the core drew about 6.5 nA from vddn at code 0 and fast (a core bench variant
with a test current of 0, since removed, schematic). The off current of MP2 with its forward-biased
well and of the L 0.5 um nMOS of inverter 1 (the reverse short-channel effect that makes it strong
at slow also makes it leak at fast) carried most of it. The idle bench at fast read 3.18 nW from
vddn on the schematic. The code 0 cut-off below removes both.

Whole-circuit benches
---------------------

Operating point of the idle neuron
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 0 the DAC's open unit sources, the reset stack and mem carry only femtoamperes, and ngspice
found no operating point. It then fell back to a transient operating point that leaves iref far from
its DC level (3.7 nA instead of 1.04 nA through the pin at tt, on the schematic, in a run that is
not recorded), which the settle check caught. The fixture now sets rshunt to 1e13 ohm (at most 40 fA
a node), gives first guesses for the floating nodes and allows more gmin and source steps. The
operating point is taken at code 0 at every corner and the weight is applied 100 ns later through
the kit inverters.

Operating point at the bench's own code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches take the operating point at their own code with mem held at vss. With the revised
core, Newton's method from the first guesses failed at some codes and not at others (codes 7, 3 and
2 at slow in one run, code 14 in the next, after a change of one first guess), so the fixture
starts gmin stepping at once (noopiter), which converged at every code at tt, slow and fast. The
first membrane cycle differs from the rest, so every window opens at the third cycle or later.

Settle check on a spiking neuron
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The membrane edges couple into the iref pin through the gate-to-drain capacitance of the output
units, with spikes far larger than the 1 nA current. A sample-by-sample settle check therefore never
passed. The check now compares the mean pin current of each membrane cycle with the last one,
within 1 %, and keeps the sample check for an idle run.

Time step too small
~~~~~~~~~~~~~~~~~~~

Long runs stopped with 'timestep too small' at node vddn, most often at fast as mem reached the
trip after a long quiet ramp, with step limits of 20 ns and more, with trapezoidal integration, and
once with tighter abstol and vntol. A bare 1 ohm rail made it worse. The benches now run gear
integration with chgtol 1e-16 (the charges of fF nodes) and a step limit of 10 ns, the IP carries
10 fF of estimated rail capacitance, and each bench pin 1 pF of supply decoupling behind the 1 ohm.
The full codes bench at fast then ran clean, where the same deck with a 20 ns limit failed three of
its sixteen runs.

Standby with the load buffer on vddl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked corners name vddl the supply of the level shifter and the buffer, so the benches feed
sg13g2_buf_1 from vddl and count it. Its standby at fast is 3.6 nA at 1.32 V (devices bench,
buf1_standby_pa, schematic), which is 4.75 nW. The 1 nA of iref at 0.40 V adds 0.40 nW, so the row's
5 nW is exceeded before any device of the IP draws current. The row stays unmet, and the idle bench
prints the IP's own share (p_ip_nw, the total less the buffer and the reference) beside it. Three
attempts were made, all in the idle bench at fast on the schematic.

=========================================================  ========  ==========
attempt                                                    total     IP's own
=========================================================  ========  ==========
1: first circuit, core pMOS wells on vss                   9.91 nW   4.8 nW
2: wells on foot, lifted to vddn at code 0                 8.84 nW   3.66 nW
3: as 2, with inverter 1, inverter 3 and the level         5.82 nW   0.65 nW
   shifter's out input sourced from foot
as 3, foot lifted to vddl, out clamp at code 0             7.56 nW   2.39 nW
present: foot lifted by the off current of xmql            7.03 nW   1.88 nW
=========================================================  ========  ==========

In attempt 2 the forward-biased wells stop leaking at code 0, but the L 1 um nMOS of inverter 1 and
of the third inverter, off with vddn across them, still carry about 3 nA each (a run that is not
recorded). Attempt 3 puts their sources on foot as well, so at code 0 they have no voltage across
them. The two minimum nMOS in series on each weight bit and the series pMOS that lift foot leak
about 0.1 nA together (also from a run that is not recorded). The neuron cannot fire at code 0 then,
because inverter 1 has no pull-down. The present circuit lifts foot to vddl instead, for a clean
cut-off during a cycle (section Cut-off during a cycle), and gives back 1.7 nW of attempt 3. The
present core lifts foot only by the off current of xmql, which gives back 0.5 nW of it (idle bench,
fast, extracted; the row above it is the schematic). Three footer devices in series per bit instead
of two are the next step to win it back.

Search for a lower charge per cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The variants below were run on the schematic in that core bench variant, which drives mem from an
ideal test current with 4.3 fF to ground for the DAC drains and the membrane wire, and loads the
core with the level shifter, the load buffer and 2 fF. The charge per cycle is the test current
times the period less the out-high time.

Reset clamped at 0 V
^^^^^^^^^^^^^^^^^^^^

Apart from the long MN3 below, the variants with MN3 to ground gave 2.24 to 2.55 fC at tt, because
the charge is set by the clamp and not by the reset current. With Vup at 0.17 to 0.21 V and 8 to
9 fF on mem the clamp alone costs 1.4 to 1.7 fC. A lower trip (mn1 0.6 x 0.5 or 0.15 x 2, mp1 0.15 x
0.5 or 0.15 x 1) lowered Vup by up to 30 mV but added as much gate load, and q stayed at 2.24 to
2.32 fC. The corner of the Vup, trip and capacitance figures in this paragraph is not recorded. MN3
at 0.15 x 0.5 um gave 2.24 fC at tt and stretched the out-high time at slow to 1.5 us.

Long reset device
^^^^^^^^^^^^^^^^^

MN3 at 0.15 x 8 um has the smallest spread of current from slow to tt (about 8), but its gate
couples out to mem like a second feedback capacitor. The kick fell to -0.15 V and q rose to
3.04 fC at tt.

Diode-connected limiter
^^^^^^^^^^^^^^^^^^^^^^^

An nMOS with gate and drain on mem, in series with MN3, slows the reset as mem nears the trip. At tt
it gave 1.40 fC (0.3 x 0.5 um) and 1.58 fC (0.6 x 0.5 um), but the out-high time grew to 357 and 264
ns, because inverter 1 switches slowly with mem only 25 mV below its trip. At slow the neuron did
not complete seven membrane cycles. The limiter stops where it carries the input current, and that
level follows the nMOS threshold (high at ss and 0 C), whereas the trip of inverter 1 follows the
ratio of nMOS to pMOS and stays between 0.14 and 0.18 V (corners not recorded). At slow the present
inverter 1 carries about 30 pA at its trip, 50 times less than the code 15 current, so no limiter
that holds mem near the trip can sink that current there.

Weak inverter 2 pull-up
^^^^^^^^^^^^^^^^^^^^^^^

An mp2 of 0.15 x 0.25 or 0.15 x 1 um limits the reset through the displacement current of Cf.
At tt it left q at 2.24 to 2.27 fC, and at slow the neuron did not complete seven membrane cycles.

Reset to outb
^^^^^^^^^^^^^

A reset path ending on outb instead of vss stops at the self-bias point of inverter 1, which is
its trip. It was not run. At code 0 outb sits at vddn, so the off path would carry the leakage of
the enable stack into mem instead of out of it, and at slow mn1 must carry the code 15 current
with mem near its trip, which holds out high.

Wider inverter 1
^^^^^^^^^^^^^^^^

An mp1 of 0.45 um gave the shortest out-high time at slow (603 ns) and 2.55 fC at tt. The
candidate takes 0.30 um as the compromise.

Load on outb
^^^^^^^^^^^^

Most of the outb load is the level shifter input pair (two nMOS of 0.3 x 1 um). The outb rise after
the reset at slow sets most of the out-high time, so a smaller outb input in the level shifter
would shorten it more than any change in the core.

The input pair of the level shifter on outb was then halved to 0.15 x 1 um. This raised the span at
slow from 7.50 to 7.82 and the code 15 rate at tt from 0.670 to 0.683 MHz, with no pulse error at
any corner (codes bench, tt, slow and fast, schematic, sign-off runs before and after the change).
With the candidate inverter 1 as well, the span at slow read 9.10 and the code 15 rate at tt
0.646 MHz (span bench, tt, slow and fast, schematic). The candidate was not taken into the IP,
because it trades the rate at typical for the span at slow and meets neither row.

Crossings
---------

The crossings that the locked corners do not reach were run once with ``make crossings``
(capspyk.crossings, 30 minutes on one thread) on the revised circuit, drawn and extracted. The
script takes a deck as signoff writes it at the nearest locked corner and changes the capacitor
library, the process, vddn or vddl, the code or the seed in a copy. The span crossings use the span
bench (codes 1 and 15).

========================================  =========  ==========  =====  ============
crossing                                  code 1     code 15     span   pulse errors
========================================  =========  ==========  =====  ============
ss, 0 C, 0.30 V, 1.08 V, cap bcs          51.0 kHz   0.339 MHz   6.66   0
ff, 70 C, 0.40 V, 1.32 V, cap wcs         60.4 kHz   1.071 MHz   17.72  0
ff, 70 C, 0.30 V, 1.32 V, cap bcs         94.0 kHz   1.480 MHz   15.75  0
ss, 0 C, 0.30 V, 1.32 V, cap wcs          49.0 kHz   0.315 MHz   6.42   0
========================================  =========  ==========  =====  ============

Both ss crossings miss the span of 10 for the same reason as the slow corner, and are listed.

Code 1 at fast with mismatch (seeds 1 to 30) gave a mean of 59.0 kHz and a sigma over mean of
17.4 % over 29 seeds, lowest 37.7 kHz (seed 25), with no pulse error. Seed 20 reached its third
membrane cycle only at 182 us, about 15 kHz, so its 200 us run gave no figure and is counted as
failed. The hold path bypasses MN3 during the ramp, so the reset enable stack alone sets the
leakage out of mem, and at fast its spread takes a large share of the 150 to 200 pA LSB. The case
is listed. A fourth device in the stack, or a longer first device, is the next step.

Code 0 at 70 C, 0.40 V and vddl 1.32 V, over 2 ms:

=======  ===========  ===============  ===================  ========  ======
process  mem parked   drift, last 0.5  trip (code 1 run)    margin    cycles
=======  ===========  ===============  ===================  ========  ======
sf       282 mV       17.5 mV          214 mV               -68 mV    0
fs       13 mV        0.0 mV           80 mV                67 mV     0
=======  ===========  ===============  ===================  ========  ======

At sf the DAC's pMOS leak in more than the nMOS of the reset path leak out, and mem climbs past
the trip. No cycle occurs, because foot cuts inverter 1 off at code 0, but the margin budget of
100 mV is missed at both, and a change from code 0 to another code at sf fires at once. Both are
listed.

Synaptic DAC
------------

The synaptic DAC is a binary-weighted pMOS mirror. A reference diode of 10 units carries the 1 nA
iref, and 1, 2, 4 and 8 output units source the bits into mem. Each bit is switched at the common
source of its units by two minimum nMOS in series, gated by w[i] at vddl levels. Every unit is
0.30 x 0.95 um and every device is its own instance. Adjacent units share one drain diffusion, so
each of a pair is given half of the drain area and perimeter. The reference diode has five such
pairs and the output units seven, and the bit 0 unit has a drain of its own.

The figures of this section are from the schematic of the DAC block (ip/capspyk_dac.spice, which
the DAC testbench includes) unless a note says otherwise.

The unit size is set by four limits. The width sets the capacitance and the code 0 leakage at mem,
because both are drain-side quantities that run along the gate edge. The ratio W/L sets the iref
pin voltage at slow, which must stay at or above 50 mV. The area W x L sets the mismatch at code 8,
which may take 8 % (1 sigma) of the 15 % that the specification allows for the rate. The length
does not change the capacitance at mem.

Capacitance at mem
~~~~~~~~~~~~~~~~~~

The DAC testbench biases mem at 0.1 V from a source with a 1 V AC component and reads C = imag(I) /
(2 pi f) at 1 MHz. The capacitance is the same at code 15 and code 0 within 0.1 aF (corner not
recorded), because it comes from the drain junctions and the gate-to-drain overlap, not from the
channel. The wire load cw_dac_mem (1 fF) is placed at the top level and is not part of these
figures.

With the previous unit (0.53 x 2.45 um, separate drains) the testbench read 6.64 fF at tt. Runs
with the drain area and perimeter of the output units set to zero split it as follows.

===========================================  ========
part of the capacitance at mem (tt)          fF
===========================================  ========
gate edge (overlap and gate-edge junction)   3.92
drain junction area                          2.14
drain junction perimeter                     0.58
===========================================  ========

The gate-edge part is 0.49 fF per um of unit width. With shared drains, the capacitance at mem is
close to 15 x 0.65 fF per um of width.

The iref pin capacitance is read in the same way. The sink capacitor is raised to 1 F, so its node
is an AC ground, and vprobe (0 V in series with the pin) drives iref. It fell from 78.3 fF to
20.5 fF at tt with the new unit, which shortens the internal time constant of iref to about 0.65 us
(the 1 pF of the testbench sink still dominates the settling there).

Design failures
~~~~~~~~~~~~~~~

Capacitance target of 2.5 fF
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A capacitance at mem of 2.5 fF or less at tt is not met. The chosen unit gives 3.03 fF (DAC
testbench, tt). At the iref limit the length must shrink with the width, and at widths below 0.5 um
faster than the width, because the narrow pMOS carries less current per square. The capacitance
scales with W and the mismatch with roughly 1/W, so their product stays between 21 and 24 fF % at
slow. A capacitance of 2.5 fF needs units near 0.24 um wide, which miss both the iref limit and the
mismatch limit (first row below).

The sizes below were run with the DAC testbench at slow (ss, 0.30 V, 0 C), with shared drains.

============  ==========  ===========================  ==========================
unit (um)     iref, slow  sigma at code 8, slow        capacitance at mem, slow
============  ==========  ===========================  ==========================
0.24 x 0.60   48.9 mV     9.4 %                        2.51 fF
0.26 x 0.70   50.5 mV     8.4 %                        2.71 fF
0.28 x 0.80   51.8 mV     7.6 %                        2.91 fF
0.30 x 0.95   51.9 mV     6.8 %                        3.11 fF
0.36 x 1.30   53.1 mV     5.4 %                        3.70 fF
============  ==========  ===========================  ==========================

The 0.28 x 0.80 um unit was rejected, because a run of 200 seeds (1 to 200) of code 8 at slow with
the kit's mismatch models gave 7.99 %. The same run gave 7.12 % at slow and 6.34 % at tt for the
chosen unit. The deck of that run is not recorded.

A run with the well of all units tied to iref instead of vddn, with the well junction to the
substrate left out, held iref at 61.8 mV at slow with 0.20 x 2.0 um units and read 2.18 fF at mem (a
run that is not recorded). The forward body bias raises the current per square. It was not taken,
because it needs a separate n-well on iref whose junction to the substrate, capacitance and leakage
included, is not in the kit's MOS model and would load iref.

Source bleeders with short units
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The previous unit had a minimum nMOS held off (a source bleeder) on the common source of each bit,
which parks the sources of an open bit near 0 V at fast. With 0.28 x 0.80 um units the bleeders gave
-15.0 pA at code 0, mem 0.25 V and fast (a run that is not recorded), because the short units
conduct backwards from mem into the parked sources once mem is above them. Without the bleeders the
sources float (0.20 V at fast and 0.12 V at tt with mem at 0.1 V, in a run that is not recorded) and
the worst code 0 leakage from mem 0 to 0.25 V is 8.7 pA at fast, at mem 0 V (DAC testbench, fast).
The bleeders were removed. This also removes the 74 pW that the switch stacks drew into them at code
0 and fast with the previous unit (a run that is not recorded).

Code 0 leakage at fast
^^^^^^^^^^^^^^^^^^^^^^

The first cut (units of 1.5 x 3 um, no bleeders) leaked 41 pA into mem at code 0 and mem 0 V at fast
(a run that is not recorded). Its leakage had three parts of similar size at the drain side of each
unit: the channel current from the floating unit source, the gate-edge component of the drain
junction, and the gate-to-drain overlap tunnelling from iref. The last two scale with W and not with
L, and the junction area and sidewall parts are below 0.3 fA a unit (run and corner not recorded).
The narrow units cut all three, so the leakage now meets 10 pA over mem 0 to 0.25 V without
bleeders. At mem -0.1 V it is 10.2 pA at fast (DAC testbench, fast).

Mismatch estimate
^^^^^^^^^^^^^^^^^

The testbench estimates the code 8 mismatch from gm/Id of the units and the kit's mismatch
coefficients: the threshold (2.2 mV um), the mobility (0.33 % um) and the width (4 nm). The
threshold term is 99 % of the total at the chosen unit (corner not recorded). The estimate read
6.86 % at slow and 6.15 % at tt (DAC testbench), against 7.12 % and 6.34 % from the 200-seed runs,
so it reads 3 to 4 % low.

Testbench pitfalls
^^^^^^^^^^^^^^^^^^

- A vector made with ``let`` after an analysis lives in that analysis's plot and is gone after
  the next ``op``. Every vector is therefore declared before the first analysis.
- The PSP model reports its operating-point currents with source and drain swapped once the drain
  terminal sits above the source in a pMOS. Above the floating source, the part of the current at
  the mem side is read from the source-side outputs (``isb``, ``igs``), and the channel current
  changes sign.
- The AC magnitudes of vmem and vprobe are parameters, so only one of them is driven in each AC
  analysis. With both driven, the overlap capacitance from mem to iref would enter both figures.

Testbench figures
~~~~~~~~~~~~~~~~~

The DAC testbench drives iref from 1 nA in parallel with 5 GOhm and 1 pF, drives w[3:0] from kit
inverters on their own vddl source and holds mem at a fixed voltage. Codes are read at mem 0.1 V.
The figures below are from the DAC testbench at tt, slow and fast with the chosen unit.

=======================  ========  ========  ========  ==========================================
figure                   tt        slow      fast      meaning
=======================  ========  ========  ========  ==========================================
lsb_pa                   104.6     100.9     146.9     code 1 current
iref_mv                  192.2     51.9      356.6     iref pin voltage
min_step_pct             7.14      7.15      7.11      smallest rise from one code to the next
i_c15_pa                 1563      1512      2099      code 15 current
i15_dev_pct              0.67      0.36      5.10      code 15 against 15 LSB, worst of three
                                                       mem voltages
i15_mem_dev_pct          2.16      1.53      3.56      spread of code 15 over mem 0 V to
                                                       i15_memtop_mv
i15_memtop_mv            250       200       300       top of that sweep, 0.3 V or vddn - 0.1 V
gm_over_id               31.25     34.90     26.64     of the units at code 8 (1/V)
sigma_code8_pct          6.15      6.86      5.25      code 8 mismatch estimate (1 sigma)
i_c0_pa                  0.38      -0.03     7.37      code 0 at mem 0.1 V
leak_c0_mem0_pa          0.53      0.03      8.72      code 0 at mem 0 V
leak_c0_mem150_pa        0.19      -0.06     6.66      code 0 at mem 0.15 V
leak_c0_mem020_pa        0.00      -0.09     5.69      code 0 at mem 0.2 V
leak_c0_worst_pa         0.53      0.13      8.72      largest magnitude over mem 0 to 0.25 V
leak_c0_memneg100_pa     0.66      0.06      10.20     code 0 at mem -0.1 V
unit_channel_mem0_fa     13.55     0.75      208.3     one bit 3 unit at mem 0 V, into mem
unit_junction_mem0_fa    2.01      0.06      186.2
unit_gate_mem0_fa        18.41     1.22      169.4
c_mem_c15_ff             3.03      3.11      2.93      capacitance at mem, code 15, 1 MHz
c_mem_c0_ff              3.03      3.11      2.93      the same at code 0
c_iref_ff                20.50     19.79     21.59     capacitance at iref, code 15, 1 MHz
c_iref_c0_ff             19.55     18.88     20.62     the same at code 0
=======================  ========  ========  ========  ==========================================

Every code step rises, code 15 is within 10 % of 15 LSB and the LSB is within 10 % of 100 pA at
tt and slow. The code 8 mismatch is below 8 % at tt and slow, and the code 0 leakage meets 10 pA
from mem 0 to 0.25 V at fast. The capacitance at mem misses its 2.5 fF target. The LSB at fast is
1.47 times 100 pA, just below the 1.5 to 2 times that the Capspyk architecture (section Budgets)
expects. The crossings of the corners were not run with this testbench.

Level shifter
-------------

Design
~~~~~~

The level shifter (capspyk_ls) is a Wilson current mirror on vddl. A stack of two long nMOS gated by
out pulls the mirror node down, xmp3 then charges the level node at twice the stack current (xmp1 is
twice xmp2), and a stack gated by outb discharges it. Two inverters on vddl restore the level node
and drive spike. In both static states the mirror carries no current beyond leakage, because the
loop ends once the level node has settled.

Failures met
~~~~~~~~~~~~

The figures in this table are from the schematic of the level shifter. The runs that gave them,
and the corners of the two capacitances, are not recorded.

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - No spike at slow with the stand-in driver of nMOS W 0.3 L 0.13 and pMOS W 0.6 L 0.13
     - Both devices carry well under 1 nA at ss, 0 C and 0.30 V, so out barely moved within a pulse.
     - The driver was resized to nMOS W 0.6 L 0.5 and pMOS W 4 L 0.25. The pMOS rise stays near
       120 ns at slow at any width, because its own drain junction grows with its current.
   * - Standby at fast of 2.9 nA with a stack of two L 2 devices
     - The mirror loop returns the stack leakage through xmp3, so the leakage was drawn twice.
     - The stack is now two L 3 devices, and xmp6 (an off pMOS) supplies most of the stack leakage
       at fast, which is negligible at slow.
   * - Level node slow to charge at slow
     - The gate of an L 0.5 pMOS in the first inverter and a wide outb stack loaded it with about 3 fF.
     - The first inverter is minimum size and xmp1 is twice xmp2.
   * - Input capacitance of 7 to 12 fF with L 4 input devices
     - The gate area of the out stack.
     - L 3 devices, which keep most of the on to off ratio.

Results
~~~~~~~

Figures of the last runs of the level shifter testbench (ls), which runs the schematic of the
level shifter block (ip/capspyk_ls.spice). The corner ss, 0 C, vddn 0.30 V and
vddl 1.32 V was run once by editing the vddl parameter in a copy of the slow run deck.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - ss, vddl 1.32 V
   * - delay_rise_ns
     - 26.6
     - not valid
     - 10.6
     - not valid
   * - delay_fall_ns
     - 14.3
     - not valid
     - 5.8
     - not valid
   * - delay_held_ns
     - 24.0
     - 213
     - 10.6
     - 216
   * - edge_rise_ns
     - 0.79
     - 3.3
     - 0.62
     - 2.8
   * - edge_fall_ns
     - 0.25
     - 1.9
     - 0.13
     - 1.6
   * - pulses (4 expected)
     - 4
     - 2
     - 4
     - 2
   * - spike_high_pct
     - 100
     - not valid
     - 100
     - not valid
   * - i_standby_na
     - 0.073
     - 0.072
     - 1.50
     - 0.073
   * - i_high_na
     - 0.23
     - 0.061
     - 9.9
     - 0.073
   * - q_spike_fc
     - 32.7
     - not valid
     - 57.8
     - not valid
   * - c_in_ff
     - 5.5
     - 1.7
     - 8.7
     - 1.7
   * - meas_failed
     - 0
     - 4
     - 0
     - 4

delay_held_ns is the rising delay of a pulse on out that is held high. At slow the level shifter
answers about 210 ns after out crosses vddn/2, of which about 60 ns is the rest of the driver's
rise. The train of 150 ns pulses is therefore too short at slow, two of the four pulses are missed,
and the train figures at slow are not valid (meas_failed is not zero). The delay target of 150 ns at
slow is not met. A stack of two L 2 devices with xmp1 three times xmp2 met it (150 ns held, four
pulses) but drew 3.2 nA in standby at fast (schematic, in a run that is not recorded). The on to off
ratio of the input stack (slow on at 0.30 V against fast off) is near 8 at every length that keeps
the out load small, so speed at slow and standby at fast cannot both be met with the input charge
that this topology needs.

The charge per spike at typical (33 fC) is mostly crowbar current of the first inverter while the
level node ramps. The input capacitance is the charge drawn from out over a rising edge and includes
the Miller charge of the mirror node. It is larger at fast because the long input devices invert.

Lighter outb input
~~~~~~~~~~~~~~~~~~

The input pair on outb was halved to 0.15 x 1 um after the whole-circuit runs, because the rise of
outb after the reset sets most of the out-high time at slow and the pair was most of its load. The
level shifter bench (schematic) then gave a rising delay of 25.8 ns and a falling delay of 19.9 ns
at tt, edges of 0.70 ns and 0.30 ns, and a standby of 0.073 nA. At fast it gave 10.2 ns and 7.0 ns,
0.60 ns and 0.13 ns, and 1.50 nA. At slow the 150 ns pulses of its train are still too short for the
level shifter, its measures find nothing and the bench stops, as in the figures above; the whole
circuit at slow gives one full pulse per cycle (codes bench, pulse_errors 0).

Rate model
----------

The first whole run of the model bench (`capspyk/model.py`, `capspyk/fit.py`) on the extracted cell
read 11.4 % at code 1 and tt (model bench, tt, extracted). The failures below were found on the way
to the fit of the first drawing, whose worst error was 2.9 % at slow and code 1 (model bench, every
corner, extracted). The datasheet gives the fit of the present core.

Held membrane
~~~~~~~~~~~~~

A DC sweep of mem on the whole cell fired the core as soon as mem passed the DC trip of inverter 1
(about 0.12 V at tt), so the sweep read the reset current of several hundred nA (dac run of the
model bench, tt, extracted), and its first
point often found no operating point. Out and outb are now held at their ramp levels while mem is
swept, so the core stays as it is during a ramp, and the sweeps converge in about a second.

Reference pin at vddn
~~~~~~~~~~~~~~~~~~~~~

The core runs turn the DAC off and charge mem from a test current. With the reference pin at vddn
the off units still put about 11 pA into mem at tt (sweep of mem with the pin at vddn, model
bench, tt, extracted), which made the core run at one unit 10 % faster than the model assumed.
The pin is now held 0.2 V above vddn, where the units and the core together move less than 1 pA
at tt (off sweep of the model bench, tt, extracted), and that remainder is swept and added to the
test current.

Leakage at code 0
~~~~~~~~~~~~~~~~~

The first leakage sweep was taken at code 0, where the cut-off lifts foot, so it mixed the open
units with a core that is not as it is during a ramp. The sweep of the open bits now holds foot
at vss, and a separate sweep with every unit off at its gate gives the core's own leakage, so the
model keeps the two apart. At fast the change is small, -40.4 against -39.5 pA at mem 0.1 V (open
and first leakage sweeps of the model bench, fast, extracted), and the 5 % error at code 1 and
fast (model bench, fast, extracted) remained until the overhead was redefined as below.

Overhead against the ramp integral
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The overhead was first taken as the cycle less the charge over the mean current, while the model
integrates the ramp over a current that changes along it. At fast the leakage changes from
+12 pA at mem 0 V to -40 pA at 0.1 V (off sweep of the model bench, fast, extracted), and the
model read 5.1 % below the transistors at code 1 (model bench, fast, extracted), against 0.5 %
after the change. The
overhead is now what is left of each core run's cycle after the model's own ramp integral.

Operating points and windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core run at slow (model bench, slow, extracted) found no operating point with gmin stepping from
the first guess, and does with plain Newton, so a failed operating point is tried once more without
it. With the planted fault the neuron at code 8 runs eight times slower than the model, and the
first window held too few cycles for the settle check, which then reads single samples of iref. A
window that holds too few cycles is lengthened up to twice, each time four times longer.
