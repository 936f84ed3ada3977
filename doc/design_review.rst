Design review
=============

The plan was read against the specification and the locked limits, and each fault below was worked
as a concrete case. The table keeps the failing case, its severity, the fix, and the test or run
that covers it. Where the covering run belongs to a later step of the sequence (corners and
crossings, layout, model), the step is named.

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
     - idle bench at fast (standby row); devices bench figure buf1_standby_pa
   * - R2
     - Codes 1 and 15 at slow with Cf at wcs: an overhead of 250 ns or more per cycle breaks the
       span of 10.
     - high
     - MN3 sized for 32 nA at slow (devices bench, slow, schematic), the smallest legal Cf, and a level shifter with a small mirror
       node. The overhead is printed.
     - codes bench (span row and overhead15_ns at every corner); the slow corner is closed in the
       corners step
   * - R3
     - Code 15 at typical: a slow edge on spike adds crowbar energy in the load buffer and breaks the
       power limit.
     - high
     - The level shifter ends in two inverters on vddl, with a spike edge below 1 ns at typical
       (active bench, tt, schematic: 0.71 ns rising, 0.30 ns falling).
     - active bench (power row, edge_rise_ns and edge_fall_ns)
   * - R4
     - 1 pF on iref against the diode's conductance settles in about 40 us, so an early window reads
       a drifting DAC current.
     - medium
     - Benches start from the operating point at their own code and check that the mean pin current
       of every membrane cycle in the window is within 1 % of the last one.
     - settle check in capspyk.measure and its tests (test_unsettled_iref, the ripple tests); every
       windowed bench
   * - R5
     - Code 1 at fast with a two-device reset enable: its leakage spread cancels the LSB in about
       5 % of neurons.
     - medium
     - Three minimum devices in series, in series with MN3, which is off while out is low.
     - mismatch run at fast and code 1, in the corners step
   * - R6
     - A saturated reference diode at fast and 50 mV of iref compliance at slow cannot both hold.
     - low
     - Units are sized for the slow compliance, and the fast LSB is allowed to rise (1.47 times in
       the DAC bench at fast, schematic).
     - dac bench (iref_mv at slow, lsb_pa at fast); rate15 row at fast
   * - R7
     - The level shifter at ss and 0 C with vddl 1.32 V swings 22 % further than at the slow
       corner.
     - low
     - Crossing added.
     - make crossings at ss, 0 C, vddn 0.30 V and vddl 1.32 V (span 7.88, no pulse error; design
       notes, section Crossings)
   * - S1
     - Code 0 at fast: with the buffer on a third source, the standby row reads about 3.4 nW and
       passes while vddl, which the corners define as the supply of the level shifter and the
       buffer, carries 4.7 nW more.
     - high
     - The bench feeds the buffer from vddl and counts it in idle and active. The standby row is
       then out of reach by the buffer alone and stays listed as unmet.
     - idle and active benches; signoff/pending
   * - S2
     - The capacitor crossings repeat the sign-off corners (ss with wcs, ff with bcs), so the
       opposite pairs, ss with the smaller Cf and ff with the larger, are never run.
     - medium
     - The crossings add ss with cap bcs and ff with cap wcs at codes 1 and 15. At ss with the
       smaller Cf the span reads 7.79, short of 10 as at the slow corner, and is listed.
     - make crossings (design notes, section Crossings); signoff/pending
