Capspyk spiking-neuron IP
=========================

Capspyk turns a 4-bit synaptic weight into a spike rate. It is a refined Axon-Hillock neuron in
deep subthreshold on IHP SG13G2, with its own 0.30 to 0.40 V supply, and it hands every spike to
1.2 V logic as one full-swing pulse. The IP is one drawn cell of 429 um2 (layout configuration,
capspyk.area_um2) built from sg13_lv devices and one MIM capacitor.

Every figure in this datasheet names the bench and corner that made it and the view it was taken
on. "Extracted" is the netlist that `signoff` extracts from the drawn cell (`make layout`),
with its wiring capacitance, and every bench of the specification runs on it. Bench figures come
from one run of `.ci/run` on a clean clone (`signoff run signoff/capspyk.toml`). Model figures
come from the model bench of the same run, and the records of `make model-records` are of the
previous revision of the core, as their sections say. The plots are drawn by `capspyk/plots.py`
(`make plots`) from the codes bench of that run and from the model records, and each names its
source in its title.

Features
--------

- Spike rate set by a 4-bit weight, 1.03 MHz at code 15 and 91 kHz at code 1 at tt (codes bench,
  tt, extracted).
- 4.7 fJ a spike in the neuron domain at code 15, static power included (active bench, tt,
  extracted).
- One full-swing pulse on vddl per spike, into an sg13g2_buf_1 load.
- Code 0 cuts the neuron off. A change of code gives no missing, extra or partial pulse at tt
  (step bench, extracted). At fast a change to 0 just before out rises can leave a partial pulse
  on spike, which the load buffer can pass on, and at slow a change to 0 just as out rises hangs
  the cycle. Both cases are listed as not met.
- Either supply may come up first, and spike stays low while vddn is absent (order bench, every
  corner, extracted).
- Binary-weighted pMOS subthreshold DAC with 100 pA per LSB by design, drawn as a common-centroid
  array with a dummy ring.
- A Python model of the rate against code, supply and temperature, fitted at each corner from
  block simulations of the extracted cell, within 3.8 % of the transistors at codes 1, 8 and 15
  (model bench, every corner, extracted).

Block diagram
-------------

::

              vddn                                                        vddl
   iref ---->+-------------+  mem   +----------------------+  out, outn  +------------+
   w[3:0] -->| capspyk_dac |------->| capspyk_core         |------------>| capspyk_ls |---> spike
        |    +-------------+        | inv1, inv2, inv3, Cf |    foot     |            |
        |                           | reset, hold, boost   |------------>|            |
        +-------------------------->| code 0 cut-off       |<-- level ---+------------+
                                    +----------------------+

The DAC mirrors the reference current into the membrane node mem with a gain of code/10. The
membrane has no capacitor of its own. It is the input of inverter 1 with the drains and wiring
on it (8.3 fF at code 15 and tt, codes bench, cmem_c15_ff, extracted, with the DAC current taken
at its design gain). When mem reaches the trip of inverter 1, inverter 2 drives out high, and the
MIM capacitor Cf from out back to mem gives the positive feedback. The level shifter raises level
and spike, level enables the reset of mem through the reset nMOS, and a hold that follows level
keeps mem on the reset stack until the stack is off, after out has fallen. An interlock on levelb keeps inverter 1 from firing again
before level has fallen, so every cycle gives exactly one pulse however short its ramp. At code
0 foot rises toward vddl, so inverter 1 has no pull-down and the neuron cannot fire.

Pins
----

==========  =========  ==============  ========================================================
pin         direction  domain          description
==========  =========  ==============  ========================================================
vddn        supply     0.30 to 0.40 V  neuron supply
vddl        supply     1.08 to 1.32 V  logic supply of the level shifter and the code 0 cut-off
vss         ground                     common ground and substrate
iref        input      vddn            reference current as under Operating conditions, working
                                       down to 50 mV
w0 to w3    input      vddl            weight code, static CMOS levels
spike       output     vddl            one pulse a spike, into one sg13g2_buf_1 and 2 fF of wire
==========  =========  ==============  ========================================================

Stopping the neuron
~~~~~~~~~~~~~~~~~~~

Code 0 stops the neuron. With no weight bit set, the footer stacks release foot, the off current
of a pMOS lifts it toward vddl over microseconds, and inverter 1 then has no pull-down, so no
cycle starts at any corner (codes bench, rate0_pct, every corner, extracted). A cycle whose out
has already risen holds foot down until it has ended, so at tt it finishes its pulse and its
reset (step bench, extracted). At fast a change to 0 just before out rises can leave a partial
pulse on spike, and at slow a change to 0 within about 0.1 us after out rises leaves out partly
up with no pulse (step bench, slow, extracted). Both stay listed under Rows not met. A ramp that the change stops keeps its charge, and the next non-zero code continues it.
Removing the reference current is not a way to stop the neuron, and no bench runs that case: the
reference diode then leaves iref near vddn, and the off current of the units still flows into
mem, which the core integrates like a very small code.

Supply order
~~~~~~~~~~~~

Either supply may come up first. While vddn is absent, an off nMOS holds the level shifter's
internal node low, so spike stays low without any help from the 0.30 V domain.

==========================================  ==========  ==========  ==========
case (code 8, order bench, extracted)       tt          slow        fast
==========================================  ==========  ==========  ==========
vddl up, vddn held at 0 for 500 us:         0.0005 %    0.0007 %    0.0005 %
highest spike after vddl is up
the same, vddl current over the last        0.27 nA     0.018 nA    9.00 nA
100 us
vddl 30 us ahead: vddl current, 3 to        0.36 nA     0.05 nA     9.00 nA
30 us
vddn 30 us ahead: vddn current, 3 to        4.51 nA     2.32 nA     10.8 nA
30 us
pulse errors once both are up               0           0           0
==========================================  ==========  ==========  ==========

During its own 1 us ramp from 0 V, with vddn absent, vddl lets spike reach 6.3 % (fast) to 24 %
(slow) of its final level for a moment (order bench, vddn_absent_spike_pct, extracted). Once both supplies are up, every membrane cycle gives one pulse. A cycle may
fire while the later supply is still ramping. After power-up the rate runs above its steady value
until iref has settled on its 1 pF, over tens of microseconds, and rates are valid only after
that.

Operating conditions
--------------------

================================  =====================  ==========================================
condition                         range                  note
================================  =====================  ==========================================
neuron supply vddn                0.30 to 0.40 V
logic supply vddl                 1.08 to 1.32 V
temperature                       0 to 70 C
reference current                 1 nA                   in parallel with 5 GOhm and 1 pF to vss
weight code                       0 to 15                changed at any time
load on spike                     one sg13g2_buf_1       the buffer runs from vddl
================================  =====================  ==========================================

Every rate in this datasheet is taken with this source, and rates scale with the current that
iref draws, so with a sink of exactly 1 nA the code 15 rate at tt falls below 1 MHz.

The corners of the sign-off are tt (27 C, vddn 0.35 V, vddl 1.2 V), slow (ss, 0 C, 0.30 V,
1.08 V, Cf at wcs) and fast (ff, 70 C, 0.40 V, 1.32 V, Cf at bcs).

Electrical characteristics
--------------------------

All figures are from the extracted cell, at the corner named in the column.

==========================================  ===========  ===========  ===========  ==========  =============================
parameter                                   tt           slow         fast         limit       bench
==========================================  ===========  ===========  ===========  ==========  =============================
rate at code 15                             1.027 MHz    0.383 MHz    1.230 MHz    0.3 to 6    codes (rate15_mhz)
rate at code 8                              613 kHz      278 kHz      655 kHz                  codes (rate_c8_khz)
rate at code 1                              91.0 kHz     60.1 kHz     84.0 kHz                 codes (rate_c1_khz)
span, code 15 over code 1                   11.3         6.38         14.7         at least    codes (span)
                                                                                   10
smallest rise from one code to the next     5.6 %        3.2 %        7.1 %        at least 1  codes (min_step_pct)
irregularity, worst code                    0.22 %       2.97 %       0.19 %       at most 5   codes (irregularity_pct)
code 0 rate over code 1 rate                0 %          0 %          0 %          at most 5   codes (rate0_pct)
lowest pulse top                            101.0 %      100.3 %      101.0 %      at least    codes (pulse_high_min_pct)
                                            of vddl      of vddl      of vddl      90
good spikes in 20 us at code 8              11           4            12           at least 5  function (good_spikes)
first pulse after power-up, code 15         0.91 us      1.29 us      0.91 us      at most 50  startup (first_spike_us)
static trip of inverter 1                   112 mV       173 mV       148 mV                   codes (vtrip_static_mv)
trip of inverter 1 at code 1                116 mV       182 mV       148 mV                   codes (vtrip_c1_mv)
trip of inverter 1 at code 15               159 mV       253 mV       153 mV                   codes (vtrip_c15_mv)
lowest mem at code 15                       -12.8 mV     -5.3 mV      -18.8 mV                 codes (vlow_c15_mv)
code changes 0, 15, 0, 15, 0                0 errors     2 cycles     0 errors     0           step (pulse_errors,
                                                         hung                                  code0_cycles)
==========================================  ===========  ===========  ===========  ==========  =============================

The charge, capacitance and overhead figures of the codes bench take the DAC current at its
design gain (code/10 of iref), which the LSB at fast exceeds by about 40 % (DAC bench, fast,
schematic of the DAC block: 147 pA a unit, with iref at 357 mV drawing 1 nA plus 0.07 nA through
the 5 GOhm), so they are printed by the bench but not given here.

Energy and power
~~~~~~~~~~~~~~~~

===================================================  ========  ======  ==========  =============================
parameter                                            value     corner  limit       bench
===================================================  ========  ======  ==========  =============================
energy a spike in the neuron domain, code 15         4.66 fJ   tt      at most 12  active (e_spike_fj)
power of both supplies, code 15                      85.7 nW   tt      at most     active (p_total_nw)
                                                                       150
  of which the load buffer on vddl                   25.1 nW   tt                  active (p_load_nw)
  of which the 1 nA reference                        0.36 nW   tt                  active (p_ref_nw)
  of which the IP                                    60.2 nW   tt                  active (p_ip_nw)
standby of both supplies, code 0                     7.03 nW   fast    at most 5   idle (p_total_nw)
  of which the load buffer on vddl                   4.72 nW   fast                idle (p_load_nw)
  of which the 1 nA reference                        0.43 nW   fast                idle (p_ref_nw)
  of which the IP                                    1.89 nW   fast                idle (p_ip_nw)
===================================================  ========  ======  ==========  =============================

Of the IP's 60.2 nW at code 15, 55.8 nW is drawn from vddl (active bench, tt, extracted,
p_vddl_nw less p_load_nw), mainly by the level shifter. The spike edges at tt are 0.68 ns rising
and 0.30 ns falling (active bench, edge_rise_ns and edge_fall_ns).

.. image:: energy_code.png

The energy a spike against code (codes bench, every corner, extracted) counts the vddn supply
over each cycle. At fast and 70 C the leakage of a long code 1 period dominates it.

Supply and mismatch
~~~~~~~~~~~~~~~~~~~

The rate at code 8 moves by at most 4.7 % over vddn 0.30 to 0.40 V at tt (supply bench, tt,
extracted; 598, 612 and 583 kHz at 0.30, 0.35 and 0.40 V), against a limit of 30 %. Over 30
fixed mismatch seeds at each corner the rate at code 8 spreads as below, against a limit of 15 %
and a stretch of 8 % (mismatch bench, 30 seeds).

======  ==================  ================================  ===================================
corner  mean, extracted     sigma over mean, extracted with   sigma over mean, schematic with
                            mismatch                          mismatch (make mismatch-schematic)
======  ==================  ================================  ===================================
tt      616 kHz             8.86 %                            8.11 %
slow    270 kHz             5.78 %                            6.94 %
fast    660 kHz             8.31 %                            8.27 %
======  ==================  ================================  ===================================

At code 1 and slow no seed restarts a cycle without the DAC. Between the release of the interlock
and the next trip, o1 of the regeneration stage stays at or below 16.7 mV in every one of 30
seeds (restart bench, slow, extracted with mismatch), where xmnf carries a small fraction of the
pull-up of inverter 1.

Rate against code
-----------------

.. image:: rate_code.png

The lines are the codes bench on the extracted cell at each corner. The model records were not
made again for the present core, so the plot shows the transistors alone.

Model
-----

The model (`capspyk/model.py`) gives the rate from the equations of one cycle. The membrane
ramps from its lowest level to the trip on the net current of the DAC, then spends an overhead
in the pulse and the reset:

.. math::

   I(\mathrm{code}, V) = \mathrm{code}\,I_{on}(V) + (15 - \mathrm{code})\,I_{open}(V) + I_{core}(V)

   V_{trip} = V_m + t_d\,\frac{I(V_{trip})}{C_{mem}}

   Q = C_{mem}\,(V_{trip} - V_{reset}) + (1 - r)\,C_f\,V_{DDN}

   T = \int_{V_{trip} - Q/C_{mem}}^{V_{trip}} \frac{C_{mem}}{I(\mathrm{code}, V)}\,dV + t_{over}

I_on is a unit that is on, I_open a unit of an open bit and I_core the leakage of the core at mem,
each taken from DC sweeps of mem on the extracted cell. C_f is the capacitance from mem to out
from an AC run. C_mem, the trip, the reset level, the share r of the fall of out that the reset
path returns, and the overhead come from core runs of the extracted cell with the DAC turned off
and a test current of 1, 4 and 15 units into mem. The overhead and the reset terms are
interpolated against the current at the trip. The sigma of the rate combines the spread of the
DAC current at each code and the spread of the trip of inverter 1, both from 30 fixed seeds of
block runs, and takes the overhead as matched.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench fits the blocks at the run's corner and simulates the whole extracted cell at
codes 1, 8 and 15 (model bench, each corner, extracted, in the clean-clone run of `.ci/run`; the
same bench runs through `signoff sim` in `make model-records`).

======  ====  ==========  ===========  =======
corner  code  model       transistors  error
======  ====  ==========  ===========  =======
tt      1     91.6 kHz    91.0 kHz     +0.75 %
tt      8     625.3 kHz   612.8 kHz    +2.04 %
tt      15    1036.6 kHz  1027.4 kHz   +0.89 %
slow    1     57.8 kHz    60.1 kHz     -3.81 %
slow    8     268.6 kHz   278.4 kHz    -3.52 %
slow    15    387.2 kHz   383.4 kHz    +1.00 %
fast    1     84.4 kHz    84.0 kHz     +0.52 %
fast    8     669.3 kHz   654.6 kHz    +2.24 %
fast    15    1238.7 kHz  1231.1 kHz   +0.62 %
======  ====  ==========  ===========  =======

The worst error is 3.81 % at slow and code 1, against the limit of 10 %. The fitted terms at tt
are C_mem 8.9 fF, C_f 2.7 fF, V_m 116 mV, t_d 249 ns and a unit of 104 pA at mem 0.1 V. The
overhead is what remains of each core run's cycle after the model's ramp, and it reads -13 ns at
15 units, so the model's agreement at codes 1 and 15 is partly by construction; the design
review's case R24 covers it.

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

.. image:: rate_conditions.png

The records are the model fitted again at each condition on the tt extracted cell of the
previous revision of the core (`make model-records`), which was not run again on the present core;
the transistor figures that check them are of that revision too. Where a transistor run checks a
record it is named, with its figure.

=====  ======  =========  =========  ==========  ==============================================
temp   vddn    code 1     code 8     code 15     transistor run that checks it
=====  ======  =========  =========  ==========  ==============================================
0 C    0.35 V  72.5 kHz   453.2 kHz  767.2 kHz   none
27 C   0.35 V  74.6 kHz   510.1 kHz  873.0 kHz   codes bench, tt: 74.1, 509.6 and 866.0 kHz
70 C   0.35 V  75.4 kHz   571.7 kHz  1024.7 kHz  none
27 C   0.30 V  85.1 kHz   516.0 kHz  845.4 kHz   supply bench, tt, code 8: 514.7 kHz
27 C   0.40 V  65.4 kHz   484.8 kHz  853.8 kHz   supply bench, tt, code 8: 483.1 kHz
=====  ======  =========  =========  ==========  ==============================================

The rate at code 1 falls with the supply, because the trip of inverter 1 rises from 97 mV at
0.30 V to 139 mV at 0.40 V while the unit current moves by 2 %. At code 15 the rate rises with
temperature, because inverter 1 answers faster when warm. The overshoot of the trip (t_d of 324 ns
at 0 C and 141 ns at 70 C) and the overhead (135 and 16 ns) both shrink. These terms are from the
same records.

Mismatch
~~~~~~~~

The spreads come from 30 fixed seeds of block runs on the tt extracted cell of the previous
revision of the core with the kit's mismatch models (`make model-records`, not run again on the
present core). The DAC current is taken at mem 50 mV and the trip of
inverter 1 from a DC sweep of mem with out held low.

====  =====================  ==================  ==================  ===========================================
code  sigma of DAC current   sigma of the trip   sigma over mean of  run that checks it
      over mean                                  the rate (model)
====  =====================  ==================  ==================  ===========================================
1     13.3 %                 8.3 mV              13.6 %              none at tt
8     5.4 %                  8.3 mV              6.8 %               mismatch bench, tt, 30 seeds, extracted
                                                                     with mismatch: 6.0 % (previous core)
15    4.5 %                  8.3 mV              6.1 %               none
====  =====================  ==================  ==================  ===========================================

The model reads 0.8 % above the mismatch bench at code 8, because it adds the spreads as if they
were independent of the overhead and of each other.

Layout
------

.. image:: capspyk_layout.png

The cell is 25.4 x 16.9 um (429 um2, layout configuration, capspyk.area_um2). The core abuts the
DAC's dummy column, so that mem runs from the DAC's output drains to inverter 1 and Cf over a
few microns, and the level shifter follows under the core. The wiring capacitance of the core
nets (wiring bench of the layout configuration, extracted) is:

=====  =======  =======
net    wiring   budget
=====  =======  =======
mem    2.40 fF  1.2 fF
outb   1.84 fF  1.0 fF
out    3.36 fF  1.5 fF
level  2.78 fF  1.5 fF
=====  =======  =======

The cell is clean in the kit's DRC deck, whose antenna rules are not run, and matches its
schematic. The DAC is a common-centroid array of 0.3 x 0.95 um units with a ring of dummies. The
pins are labels on metal 1 (supplies and weights), metal 2 (iref) and metal 3 (spike).

Rows not met
------------

================  ==============================  ==========  ============================================
row               best figure                     limit       reason
================  ==============================  ==========  ============================================
function          4 good spikes at slow           at least 5  code 8 runs at 278 kHz at slow, and five
                  (function bench, extracted)                 closed cycles in 20 us need about 300 kHz;
                                                              the slow cycle spends 1.1 us outside the
                                                              ramp at code 15 (codes bench, slow,
                                                              extracted)
span              6.38 at slow (codes bench,      at least    the same slow overhead, and code 15 trips
                  extracted)                      10          71 mV above code 1 at slow
standby           7.03 nW at fast (idle bench,    at most     out of reach, because the load buffer on
                  extracted)                      5 nW        vddl draws 4.72 nW and the reference
                                                              0.43 nW before the IP draws 1.89 nW
step rows         a change to 0 just as out       0           once the footers release foot, the
                  rises hangs the cycle at slow               forward-biased wells lift it, and the
                  (step bench, extracted); at                 level shifter's input, sourced from
                  fast a change to 0 just before              foot, stalls instead of regenerating
                  out rises can leave a partial
                  pulse on spike, which the
                  load buffer can pass on
mismatch,         8.86 % at tt and 8.31 % at      at most     the spread at code 8 of the present core; met
stretch           fast (mismatch bench, 30        8 %         at slow with 5.78 %; a stretch row, printed
                  seeds, extracted with                       and gating nothing
                  mismatch)
================  ==============================  ==========  ============================================

The attempts for each are recorded in the design notes. The crossings outside the locked corners
are listed in `signoff/pending` with figures of the previous drawing, except code 1 at fast with
30 seeds, which was run on the schematic of the previous revision of the core with the budget
wiring lumped (12.7 % sigma over mean, lowest seed at 0.79 of the mean).
