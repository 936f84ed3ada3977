Error budget
============

The rate of the neuron is I_DAC over the charge moved per cycle, which the architecture puts near Cf
x vddn, so the error of the code 8 rate splits into the error of the DAC current, the spread of the
threshold inverter, the leakage at the membrane and the supply. The budget takes its device currents
from the one-transistor sweep of the devices testbench at tt, slow and fast, and the DAC current and
code 0 leakage from the DAC testbench at slow and fast. It was run with::

   python3 -m capspyk.budget

which simulates each testbench through ``signoff sim`` into ``build/budget`` and prints the tables
below. ``--reuse`` reads the runs already there. A missing figure or a failed simulation stops the
budget with an error.

Contributors
------------

Mismatch of the DAC is the Pelgrom spread of one pMOS unit (2.2 mV um over the square root of W L)
times gm/Id of the unit at its own bias, averaged over the 8 output units of code 8 and the 10
units of the reference diode. gm/Id is the local slope of the swept pMOS current at the Vsg that
carries one tenth of iref, so the slope factor n is the kit's and not an assumed 1.3. The stacked
source switches are gated at vddl and their drop is neglected.

The trip point of inverter 1 moves by the slope-weighted mean of its nMOS and pMOS threshold
shifts. The table states that spread over the membrane swing of 0.8 x vddn. Note that this is a
bound, because the charge and the reset of the membrane end at the same inverter, so a common shift
of both switching points cancels to first order.

Hot leakage is taken at fast. The reset path leaks out of mem through three minimum nMOS in series,
and the DAC at code 0 leaks into mem. The two flow in opposite directions, and their sum is used as
the bound. The 3 sigma figure scales the stack current by exp(3 sigma(ln I)), with sigma(ln I) the
subthreshold slope times the Vt spread of one device over the square root of 3.

The supply line assumes a DAC current that does not depend on vddn, so the rate follows 1 / vddn
from 0.30 to 0.40 V at 27 C.

The sigma limit of 15 % (stretch 8 %) and the supply limit of 30 % are the specification's. The
budget column holds the design targets of the Capspyk architecture (section Budgets).

Printed tables
--------------

The tables below were printed from schematic runs at the tt, slow and fast corners with the block
sizes listed at the end. The devices and DAC testbenches ran at those corners only, and the
crossings were not run.

::

   Rate error at code 8

   contributor            error    kind     corner  budget  specification
   ---------------------  -------  -------  ------  ------  ------------------
   DAC mismatch           5.99 %   1 sigma  tt      5 %
   trip-point spread      3.27 %   1 sigma  tt      3 %
   mismatch total         6.83 %   1 sigma  tt              15 % (stretch 8 %)
   hot leakage            4.64 %   nominal  fast    10 %
                          12.01 %  3 sigma  fast    10 %
   supply 0.30 to 0.40 V  16.67 %  worst    tt      15 %    30 %

   DAC mismatch: sigma(Vt) 4.12 mV a unit, gm/Id 30.6 /V (n 1.26) at Vsg 163 mV,
     8 output units against 10 diode units.
   Trip point: sigma 9.2 mV over a 280 mV membrane swing (0.8 x vddn).
   Hot leakage: reset path 43.4 pA (126 pA at 3 sigma) plus DAC code 0 8.7 pA,
     against code 8 1124 pA (DAC bench).
   Supply: rate against 1 / vddn, +16.7 % at 0.30 V, -12.5 % at 0.40 V.

   Device windows

   window             corner  condition              value    budget
   -----------------  ------  ---------------------  -------  -------------
   reset nMOS on      slow    Vgs 0.30 V, Vds 0.2 V  32.5 nA  >= 20 nA
   reset path off     fast    stack, Vds 0.2 V       43.4 pA
                      fast    stack, 3 sigma         126 pA   <= 30 pA
   reset on over off                                 750
   iref pin           slow    diode Vsg 267 mV       33 mV    >= 50 mV
                      slow    DAC bench              52 mV    >= 50 mV
   DAC LSB            fast    diode Vsg 33 mV        148 pA   150 to 200 pA
                      fast    DAC bench              147 pA   150 to 200 pA

   Level shifter input nMOS, W 0.15 um, on at slow (Vgs 0.30 V, Vds 1.08 V) and off at fast (Vgs 0, Vds 1.32 V)

   L (um)  on, slow  off, fast  on over off
   ------  --------  ---------  -----------
   0.13    0.215 nA  0.291 nA   0.738
   0.25    2.9 nA    1.45 nA    2
   0.5     12.6 nA   3.29 nA    3.84
   1       21.5 nA   3.69 nA    5.82
   2       22.6 nA   2.97 nA    7.61
   8       13.6 nA   1.3 nA     10.4

   The off current is of one device, an upper bound for a stack. The level shifter's standby share of 2.5 nW
   allows 1.89 nA at 1.32 V.

   Overhead a cycle at slow

   item                                                       value
   ---------------------------------------------------------  --------
   Cf, typical                                                2.17 fF
   Cf, wcs                                                    2.37 fF
   Q = Cf x 0.30 V                                            0.710 fC
   limit Q / (27 x 100 pA) for a span of 10                   263 ns
   budget: reset 40 ns, out rise 30 ns, level shifter 150 ns  220 ns
   reset, Q over the reset nMOS current                       22 ns

   Sizes used (um)

   device           W/L          note
   ---------------  -----------  --------------------------------------------------
   DAC unit         0.3/0.95     10 diode units, 8 at code 8
   DAC switch       0.15/0.13    two in series a bit, gated at vddl, drop neglected
   inverter 1 nMOS  0.15/0.5
   inverter 1 pMOS  0.15/0.25
   reset nMOS       0.3/1
   reset enable     0.15/0.13    3 in series
   Cf               1.15 x 1.15  cap_cmim

   Corners: tt 0.35 V 27 C, slow 0.30 V 0 C, fast 0.40 V 70 C.

Reading the results
-------------------

The mismatch total of 6.8 % (budget run, tt, schematic) meets the specification's sigma limit of
15 % and its stretch limit of 8 %. The DAC now takes 6.0 % of it, above the 5 % target, because
its units were narrowed to keep the membrane light (see the design notes). The first circuit with
the kit's mismatch models read 7.46 % over 30 seeds before the lighter level shifter input
(mismatch bench, tt, schematic with mismatch), close to the budget. The trip-point line of 3.3 %
is a bound, as noted above.

The supply line of 16.7 % (budget run, tt, schematic) is the 1 / vddn bound. The supply bench of
the first circuit read 9.57 % at tt before the lighter level shifter input (schematic), because
the charge per cycle does not scale with vddn alone.

The reset path leaks 43 pA at fast with Vds of 0.2 V, and 126 pA at 3 sigma (budget run,
schematic), against the 30 pA target. In the circuit MN3 is in series with that stack and is off
whenever out is low, so the path leakage out of mem is far below this bound, and the code 0 row
reads 0 % at every corner (codes bench, schematic). The hot leakage line is therefore a bound as
well.

At slow the scaled sweep of the budget run puts iref 33 mV above ground, below the 50 mV
compliance, while the DAC testbench finds 52 mV (both on the schematic). The scaled sweep ignores
the narrow-width effect of the 0.3 um units, so the DAC testbench figure stands, with 2 mV of
margin. At fast the DAC testbench gives an LSB of 147 pA.

A single input device of the level shifter never reaches an on over off ratio above 11 across the
supplies, so its input devices are stacked. The devices testbench has no stack at vddl, so the
off column bounds a stack from above.

The overhead window assumes that a cycle moves Cf x vddn. The first circuit with the lighter level
shifter input moved about three times that (2.1 fC at tt), because the reset clamps mem at vss
before inverter 1 switches, and its out-high time at slow was 0.92 us (overhead15_ns) against the
220 ns budgeted. Both parts of the window miss, and the span at slow read 7.82. These three
figures are from the codes bench on the schematic. The design notes keep the causes.
