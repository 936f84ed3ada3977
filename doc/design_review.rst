Design review
=============

The plan was read against the specification and the locked limits, and each fault below was worked
as a concrete case. The table keeps the failing case, its severity, the fix, and the test or run
that covers it. Cases R1 to R7, S1 and S2 came from the review of the first plan, R8 to R19
from the review of the first whole circuit and of the revised plan, and R20 to R37 from the review of the
first drawing and of the plan revised after it. R24 to R28, R30 and R34 concern the model and the
measurements and are not answered in this revision. Every case is closed by a fix
with a covering test or run, or stays listed in `signoff/pending` with its best figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Code 0 at fast: the load buffer (sg13g2_buf_1) alone draws 3.6 nA at 1.32 V (devices bench,
       buf1_standby_pa, fast, schematic), so 4.7 nW of the 5 nW standby limit.
     - high
     - The buffer is the IP's load. Its supply is vddl, as the corners define it, so the idle and
       active benches count it (see case S1 below). The datasheet states its share.
     - idle bench at fast (standby row); devices bench figure buf1_standby_pa; datasheet, section
       Energy and power
   * - R2
     - Codes 1 and 15 at slow with Cf at wcs: an overhead of 250 ns or more per cycle breaks the
       span of 10.
     - high
     - MN3 sized for 32 nA at slow (devices bench, slow, schematic), the smallest legal Cf, and a level shifter with a small mirror
       node. The overhead is printed.
     - codes bench (span row and overhead15_ns at every corner); the span at slow reads 6.46 on
       the drawn IP and stays listed
   * - R3
     - Code 15 at typical: a slow edge on spike adds crowbar energy in the load buffer and breaks the
       power limit.
     - high
     - The level shifter ends in two inverters on vddl, with a spike edge below 1 ns at typical
       (active bench, tt, schematic: 0.71 ns rising, 0.30 ns falling).
     - active bench (power row, edge_rise_ns and edge_fall_ns)
   * - R4
     - 1 pF on iref against the diode's small conductance settles slowly, so an early window reads
       a drifting DAC current.
     - medium
     - Benches start from the operating point at their own code and check that the mean pin current
       of every membrane cycle in the window is within 1 % of the last one.
     - settle check in capspyk.measure and its tests (test_unsettled_iref, the ripple tests); every
       windowed bench
   * - R5
     - Code 1 at fast with a two-device reset enable: its leakage spread cancels the LSB in some
       neurons.
     - medium
     - Three minimum devices in series, in series with MN3, which is off while out is low. The
       revised core's hold path bypasses MN3 during the ramp, so the stack alone sets the leakage.
       Code 1 at fast with 30 seeds read 17.4 % sigma over mean on the first drawing (make
       crossings, fast, extracted), one seed at about a quarter of the mean rate; R23 gives the
       figures of the present core, and the case is listed.
     - make crossings (mismatch_fast_code1; design notes, section Crossings); signoff/pending
   * - R6
     - A saturated reference diode at fast and 50 mV of iref compliance at slow cannot both hold.
     - low
     - Units are sized for the slow compliance, and the fast LSB is allowed to rise (1.47 times in
       the DAC bench at fast, schematic). The datasheet gives the 50 mV compliance of iref in its pin
       table and states that code 0 stops the neuron and that removing iref does not.
     - dac bench (iref_mv at slow, lsb_pa at fast); rate15 row at fast; make crossings
       (ff_70c_0v30); datasheet, sections Pins and Stopping the neuron
   * - R7
     - The level shifter at ss and 0 C with vddl 1.32 V swings 22 % further than at the slow
       corner.
     - low
     - Crossing added.
     - make crossings at ss, 0 C, vddn 0.30 V and vddl 1.32 V (span 6.42 on the drawn IP, no pulse
       error; design notes, section Crossings)
   * - S1
     - Code 0 at fast: with the buffer on a third source, the standby row passes while vddl, which
       the corners define as the supply of the level shifter and the buffer, carries 4.7 nW more.
     - high
     - The bench feeds the buffer from vddl and counts it in idle and active. The standby row is
       then out of reach by the buffer alone and stays listed as unmet.
     - idle and active benches; signoff/pending
   * - S2
     - The capacitor crossings repeat the sign-off corners (ss with wcs, ff with bcs), so the
       opposite pairs, ss with the smaller Cf and ff with the larger, are never run.
     - medium
     - The crossings add ss with cap bcs and ff with cap wcs at codes 1 and 15. At ss with the
       smaller Cf the span reads 6.66 on the drawn IP, short of 10 as at the slow corner, and is
       listed.
     - make crossings (design notes, section Crossings); signoff/pending
   * - R8
     - Code 15 at tt: a cycle moves C_mem x V_trip + Cf x vddn (2.1 fC, codes bench, tt, schematic),
       2.8 times Cf x vddn, because the reset clamps mem at vss before inverter 1 follows and out
       then kicks mem below vss. Code 15 reached 0.683 MHz in the same run.
     - high
     - Hold path (xmk, xmh) that keeps mem at vss through the kick, enables driven from level, a
       weak inverter 1 pull-up with a recovery boost. The codes bench prints the charge and its
       terms. 1.2 fC at code 15 and tt (codes bench, tt, schematic, 1.16 MHz). The drawn IP adds
       2.7 fF of wiring at mem (capspyk.wiring, extracted) and reads 0.866 MHz (codes bench, tt,
       extracted), so the row stays listed.
     - codes bench (rate15_typ, q_c15_fc, cmem_c15_ff, vtrip_c15_mv, vlow_c15_mv); design notes,
       sections Revised core and Core variants
   * - R9
     - Code 8 at slow: the first circuit spent 1.4 us a cycle outside the ramp, so span (7.82) and
       function (4 spikes) missed (codes and function benches, slow, schematic).
     - high
     - Recovery boost, level shifter on outn, lighter outb. The slow overhead is still about 0.9 us
       on the schematic (exploration deck of the core bench, slow, not kept) and 1.5 us extracted at
       code 15 (codes bench, slow), and the trip of inverter 1 at ss and 0 C stays near 0.2 V, so
       span (6.46) and function (4 spikes) at slow remain listed (codes and function benches, slow,
       extracted).
     - codes bench (span, overhead_before_c15_us, overhead_after_c15_us); function bench at slow
   * - R10
     - Power-up at slow, code 15: spike stays high while out rises four times under it, and the
       start-up figure only looked for the first full-swing pulse.
     - high
     - The start-up measurement judges every membrane cycle from power-up and fails, naming the
       cycle, on a missing or shared pulse. With the hold path each cycle ends only after its
       pulse, and no cycle shares a pulse at any corner (startup bench, tt, slow and fast,
       extracted; first pulse 1.29 us at slow).
     - startup bench at every corner; test_startup_merged_pulse_fails and the other start-up
       tests
   * - R11
     - Code 0 at 6 % of the code 1 rate gives about 2.7 cycles in the old window and passes, and a
       lone or last cycle is never judged.
     - medium
     - The code 0 window is 100 code 1 periods, at least 4 cycles at 5 %, and every cycle of every
       window is judged.
     - codes bench (code0, one_pulse); tests of the code 0 path in tests/test_measure.py
   * - R12
     - Code 0 at sf, 70 C: mem creeps above the trip and the vddn current grows.
     - medium
     - At code 0 the weight cut-off lifts foot, so inverter 1 has no pull-down and the neuron cannot
       fire wherever mem parks. The parking level is printed against the trip. On the first drawing
       mem parks 68 mV above the trip at sf and 67 mV below it at fs (make crossings, 70 C, 0.40 V,
       extracted), with no cycle at either, and both miss the 100 mV margin of the plan, so they are
       listed.
     - make crossings (code0_sf, code0_fs); the idle window opens once mem has parked
   * - R13
     - Code 0 at fast: the IP's own standby is 4.8 nW (idle bench, fast, schematic) on top of the
       load's 5.15 nW.
     - medium
     - Code 0 cut-off through foot (three recorded attempts in the design notes). The idle bench
       prints the IP's share beside the total. The row stays out of reach with this load.
     - idle bench at fast (standby, p_ip_nw, p_load_nw)
   * - R14
     - A rejected core candidate sat in the product tree.
     - low
     - Removed. The design notes keep its figures.
     - reading the tree
   * - R15
     - Code 15 at tt with exactly 1.3 fC: the rate target needs 1.1 fC and a separate 0.1 us
       overhead budget.
     - high
     - Budgets taken as revised. The codes bench prints the charge and the overhead.
     - codes bench (q_c15_fc, overhead_c15_us)
   * - R16
     - The charge budget could not be met with most of the kick left on mem.
     - high
     - Hold path, as in R8. The lowest mem at code 15 and tt is -12.8 mV on the present core
       (codes bench, vlow_c15_mv, tt, extracted), against -85 mV before the hold path.
       The hold path bypasses MN3 during the ramp, so the enable stack alone sets the leakage out
       of mem.
     - codes bench (vlow_c15_mv); make crossings (mismatch_fast_code1)
   * - R17
     - Standby and the slow overhead ruled each other out with every stage gated in the 0.3 V
       domain.
     - high
     - Four weight-gated footer stacks pull foot to vss when any bit is set, and series pMOS
       from vddl lift it at code 0. A clamp (xmnz) holds out low at code 0. The step bench changes
       the code 0 to 15 and back, with the falling edge placed late in a cycle.
     - step bench (pulse_errors, code0_cycles); idle bench at fast
   * - R18
     - The corrected start-up figure still passed a merged pulse at 3 us followed by clean cycles.
     - high
     - The figure is the first pulse and the measurement fails on any missing or shared pulse
       from power-up on.
     - test_startup_merged_pulse_fails (a merged pulse at 3 us followed by clean cycles); startup
       bench at tt, slow and fast
   * - R19
     - The plan's bench text put the load buffer on its own source.
     - medium
     - The buffer runs from vddl through its own 0 V ammeter, and the idle and active benches
       print its share.
     - idle and active benches (p_load_nw, p_ip_nw)
   * - R20
     - Code 15 at slow on the first drawing: 1.50 of 3.04 us lies outside the ramp. The hold
       stayed on after out had fallen, waiting only for level, and mem overshot to 249 mV
       (vtrip_c15_mv), higher than at code 1 (codes bench, slow, extracted).
     - high
     - Interlock on levelb in the pull-down of inverter 1, hold released from a copy of out made
       from outn, regeneration within inverter 1, and the recovery boost gated from reset1. The
       slow overhead at code 15 fell to 1.09 us, still above the 0.4 us budget, and code 15 still
       trips 71 mV above code 1 at slow (codes bench, slow, extracted). Span and function at
       slow stay listed.
     - codes bench (overhead_before_c15_us, overhead_after_c15_us, vtrip_c1_mv, vtrip_c15_mv,
       vtrip_static_mv); span and function rows at slow; design notes, section Interlocked core
   * - R21
     - Code 15 at tt: 2.70 fF of wiring at mem (capspyk.wiring, extracted) took the rate from
       1.16 MHz on the schematic to 0.866 MHz extracted (codes bench, tt).
     - high
     - The IP was redrawn with the core against the DAC's dummy column. Before the hold and
       regeneration changes, mem carried 2.40 fF, outb 1.77, out 3.38 and level 2.77 fF (wiring
       bench, extracted, the same at every corner), against budgets of 1.2, 1.0, 1.5 and 1.5 fF,
       which the arrangement cannot reach (design notes, section Compact drawing). Code 15 then
       ran at 1.02 MHz at tt (codes bench, extracted).
     - wiring bench of the layout configuration; rate15_typ (codes bench, tt, extracted)
   * - R22
     - Code 15 at tt: the ramp started below vss, because the level-gated switches on mem left
       their channel charge there.
     - medium
     - No level-gated device is on mem. The lowest mem at code 15 is -12.8 mV at tt (codes bench,
       vlow_c15_mv, extracted), most of it the kick of out's fall before the hold has returned it,
       so the 5 mV budget is still missed.
     - codes bench (vlow_c15_mv at every corner)
   * - R23
     - Code 1 at fast: the node between the hold switch and the stack was kicked below vss by
       each fall of level, and the switch on mem then leaked a large share of the LSB.
     - high
     - The hold device's gate is at vddn levels, and a levelb-gated dummy gives back the charge at
       the stack's top node. Code 1 at fast with 30 seeds gives 12.7 % sigma over mean over the 25
       seeds that ran, lowest seed at 0.79 of the mean (exploration deck of the schematic with the
       budget wiring lumped, not kept). The DAC alone gives 10.7 % (DC run of the DAC at mem 80 mV,
       fast, 30 seeds, view not recorded), so the 10 % budget is out of reach, and the case stays
       listed.
     - crossing_mismatch_fast_code1 in signoff/pending; design notes, section Interlocked core
   * - R29
     - Code 0 at fast: the IP's own standby was 2.37 nW (idle bench, fast, extracted), of which
       the footer stacks with vddl across them took about 1.7 nW (idle bench, fast, schematic).
     - low
     - Foot is now lifted only by the off current of xmql. The IP's own share is 1.89 nW at fast
       (idle bench, p_ip_nw, extracted), above the 1 nW budget. The case stays open, and the
       standby row stays out of reach with the load counted.
     - idle bench at fast (standby, p_ip_nw)
   * - R31
     - The slow overhead budget of 0.6 us could not close the span once the drawing is compact.
     - high
     - The lumped-wiring check was run before the redraw: with the budget wiring the span at slow
       is 7.0 to 7.3 (design notes, section Lumped-wiring check), so the span row takes the route
       of recorded attempts.
     - span row; design notes, sections Lumped-wiring check and Variants
   * - R32
     - Releasing the hold early could merge pulses in the start-up burst, where a ramp can be
       shorter than the fall of level.
     - high
     - The interlock on levelb keeps out from rising until level has fallen, so a ramp shorter
       than the fall of level waits. Every cycle from power-up gives one pulse at every corner
       (startup bench, extracted; first pulse 1.29 us at slow).
     - startup bench at tt, slow and fast; step bench
   * - R33
     - Code 15 at tt: the charge budget did not close, and new devices on mem were not budgeted.
     - high
     - The boost pMOS moved off mem (0.53 fF, AC run of the core, tt, schematic), the regeneration
       devices sit on outb, and the codes bench prints C_mem, the static trip and the trips at codes
       1 and 15. C_mem is 8.3 fF and the charge 1.43 fC at code 15 and tt (codes bench, extracted,
       with the DAC current at its design gain), against 8 fF and 1.15 fC, and code 15 trips 43 mV
       above code 1 at tt (159 against 116 mV).
     - rate15_typ; codes bench (cmem_c15_ff, q_c15_fc, vtrip_static_mv)
   * - R35
     - The rate window reached beyond the power row, and the work order beyond three hours.
     - medium
     - Rate budget 1.1 to 1.5 MHz at tt. Power at code 15 is 82.8 nW at tt (active bench,
       extracted).
     - power row (active bench)
   * - R36
     - A code change to 0 between out rising and spike rising dropped that spike's pulse and left
       mem high without a reset.
     - medium
     - Foot is lifted only by the off current of xmql, and xmnk holds it down while out is high. The
       step bench places a falling edge between out rising and spike rising at every corner. At tt
       and fast the pulse follows and mem ends reset. At slow the forward-biased wells lift foot to
       about 0.13 V (step bench, slow, extracted) once the footers release it, the level shifter's
       input stalls, and out stays up with no pulse; a keeper on foot gated by level cleared it in
       the lumped-wiring deck and was not drawn in time.
     - step bench at every corner (caught_edges, edge_after_out_ns, code0_mem_mv); step rows in
       signoff/pending
   * - R37
     - With vddn absent, level rose on the mirror's leakage until spike went high by itself.
     - high
     - An off nMOS of twice the level shifter's out input (xmn7) holds level low. With vddl up and
       vddn held at 0 for 500 us, spike stays below 0.001 % of vddl at every corner, and the
       vddl current is 8.99 nA at fast (order bench, extracted).
     - order bench (order_absent and order_pulses rows)
   * - R38
     - Code 8 at slow with mismatch: some seeds started a cycle early, with mem not reset or o1
       still high as the interlock released.
     - high
     - Hold made from levelb, xmna at 0.5 um.
     - mismatch_corners and o1_release rows
