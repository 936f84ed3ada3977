Capspyk spiking-neuron IP
=========================

Capspyk turns a 4-bit synaptic weight into a spike rate. It is a refined Axon-Hillock neuron in
deep subthreshold on IHP SG13G2, with its own 0.30 to 0.40 V supply, and it hands every spike to
1.2 V logic as one full-swing pulse. The IP is one drawn cell of 457 um2 (layout configuration,
capspyk.area_um2) built from sg13_lv devices and one MIM capacitor.

Every figure in this datasheet names the bench and corner that made it and the view it was taken
on. "Extracted" is the netlist that `signoff` extracts from the drawn cell (`make layout`),
with its wiring capacitance, and every bench of the specification runs on it. Bench figures come
from one run of `.ci/run` on a clean clone (`signoff run signoff/capspyk.toml`). Model figures
come from the model bench and from `make model-records`. The plots are drawn by
`capspyk/plots.py` (`make plots`) from the codes bench of that run and from the model records,
and each names its source in its title.

Features
--------

- Spike rate set by a 4-bit weight, 0.87 MHz at code 15 and 74 kHz at code 1 at tt (codes bench,
  tt, extracted).
- 3.8 fJ a spike in the neuron domain at code 15, static power included (active bench, tt,
  extracted).
- One full-swing pulse on vddl per spike, into an sg13g2_buf_1 load.
- Code 0 cuts the neuron off, and a change of code gives no missing, extra or partial pulse (step
  bench, every corner, extracted).
- Binary-weighted pMOS subthreshold DAC with 100 pA per LSB by design, drawn as a common-centroid
  array with a dummy ring.
- A Python model of the rate against code, supply and temperature, fitted at each corner from
  block simulations of the extracted cell, within 2.9 % of the transistors at codes 1, 8 and 15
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
on it (9.5 fF at tt, model bench, extracted). When mem reaches the trip of inverter 1, inverter 2 drives out high,
and the MIM capacitor Cf from out back to mem gives the positive feedback. The level shifter
raises level and spike, level enables the reset of mem through the reset nMOS, and a hold path
keeps mem at vss until the pulse has ended. At code 0 the weight bits lift foot to vddl, so
inverter 1 has no pull-down and the neuron cannot fire.

Pins
----

==========  =========  ==============  ========================================================
pin         direction  domain          description
==========  =========  ==============  ========================================================
vddn        supply     0.30 to 0.40 V  neuron supply
vddl        supply     1.08 to 1.32 V  logic supply of the level shifter and the code 0 cut-off
vss         ground                     common ground and substrate
iref        input      vddn            1 nA sink into the reference diode, working down to 50 mV
w0 to w3    input      vddl            weight code, static CMOS levels
spike       output     vddl            one pulse a spike, into one sg13g2_buf_1 and 2 fF of wire
==========  =========  ==============  ========================================================

Stopping the neuron
~~~~~~~~~~~~~~~~~~~

Code 0 stops the neuron. The weight bits lift foot to vddl, and no cycle starts at any corner
(codes bench, rate0_pct, every corner, extracted). Removing the reference current does not stop
it. The reference diode then leaves iref near vddn, and the off units still put about 11 pA into
mem at tt (model bench, tt, extracted; design notes, section Reference pin at vddn), which the core integrates like a very
small code.

Operating conditions
--------------------

================================  =====================  ==========================================
condition                         range                  note
================================  =====================  ==========================================
neuron supply vddn                0.30 to 0.40 V
logic supply vddl                 1.08 to 1.32 V
temperature                       0 to 70 C
reference current                 1 nA                   from a 5 GOhm, 1 pF source
weight code                       0 to 15                changed at any time
load on spike                     one sg13g2_buf_1       the buffer runs from vddl
================================  =====================  ==========================================

The corners of the sign-off are tt (27 C, vddn 0.35 V, vddl 1.2 V), slow (ss, 0 C, 0.30 V,
1.08 V, Cf at wcs) and fast (ff, 70 C, 0.40 V, 1.32 V, Cf at bcs).

Electrical characteristics
--------------------------

All figures are from the extracted cell, at the corner named in the column.

==========================================  ===========  ===========  ===========  ==========  =============================
parameter                                   tt           slow         fast         limit       bench
==========================================  ===========  ===========  ===========  ==========  =============================
rate at code 15                             0.866 MHz    0.328 MHz    1.106 MHz    0.3 to 6    codes (rate15_mhz)
rate at code 8                              510 kHz      237 kHz      585 kHz                  codes (rate_c8_khz)
rate at code 1                              74.1 kHz     50.9 kHz     62.3 kHz                 codes (rate_c1_khz)
span, code 15 over code 1                   11.7         6.46         17.8         at least    codes (span)
                                                                                   10
smallest rise from one code to the next     5.8 %        3.5 %        7.1 %        at least 1  codes (min_step_pct)
irregularity, worst code                    0.20 %       2.89 %       0.17 %       at most 5   codes (irregularity_pct)
code 0 rate over code 1 rate                0 %          0 %          0 %          at most 5   codes (rate0_pct)
lowest pulse top                            100.7 %      100.1 %      100.7 %      at least    codes (pulse_high_min_pct)
                                            of vddl      of vddl      of vddl      90
good spikes in 20 us at code 8              9            4            11           at least 5  function (good_spikes)
first pulse after power-up, code 15         0.94 us      1.29 us      0.92 us      at most 50  startup (first_spike_us)
charge a cycle at code 15                   1.60 fC      2.34 fC      1.43 fC                  codes (q_c15_fc)
trip of inverter 1 at code 15               158 mV       249 mV       152 mV                   codes (vtrip_c15_mv)
overhead a cycle at code 15                 33 ns        839 ns       7 ns                     codes (overhead15_ns)
code changes 0, 15, 0, 15, 0                0 errors     0 errors     0 errors     0           step (pulse_errors)
==========================================  ===========  ===========  ===========  ==========  =============================

Energy and power
~~~~~~~~~~~~~~~~

===================================================  ========  ======  ==========  =============================
parameter                                            value     corner  limit       bench
===================================================  ========  ======  ==========  =============================
energy a spike in the neuron domain, code 15         3.79 fJ   tt      at most 12  active (e_spike_fj)
power of both supplies, code 15                      70.9 nW   tt      at most     active (p_total_nw)
                                                                       150
  of which the load buffer on vddl                   21.1 nW   tt                  active (p_load_nw)
  of which the 1 nA reference                        0.36 nW   tt                  active (p_ref_nw)
  of which the IP                                    49.4 nW   tt                  active (p_ip_nw)
standby of both supplies, code 0                     7.51 nW   fast    at most 5   idle (p_total_nw)
  of which the load buffer on vddl                   4.72 nW   fast                idle (p_load_nw)
  of which the 1 nA reference                        0.43 nW   fast                idle (p_ref_nw)
  of which the IP                                    2.37 nW   fast                idle (p_ip_nw)
===================================================  ========  ======  ==========  =============================

Of the IP's 49.4 nW at code 15, 46.5 nW is drawn from vddl (active bench, tt, extracted,
p_vddl_nw less p_load_nw), mainly by the level shifter. The spike edges at
tt are 0.73 ns rising and 0.36 ns falling (active bench, edge_rise_ns and edge_fall_ns).

.. image:: energy_code.png

The energy a spike against code (codes bench, every corner, extracted) counts the vddn supply
over each cycle. At fast and 70 C the leakage of a long code 1 period dominates it.

Supply and mismatch
~~~~~~~~~~~~~~~~~~~

The rate at code 8 moves by at most 5.1 % over vddn 0.30 to 0.40 V at tt (supply bench, tt,
extracted; 515, 509 and 483 kHz at 0.30, 0.35 and 0.40 V), against a limit of 30 %. Over 30
fixed mismatch seeds the rate at code 8 has a mean of 502 kHz and a sigma over mean of 6.0 %
(mismatch bench, tt, extracted with mismatch), against a limit of 15 % and a stretch of 8 %.

Rate against code
-----------------

.. image:: rate_code.png

The solid lines are the codes bench on the extracted cell at each corner. The dashed lines are
the model at the same corners (`make model-records`).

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
codes 1, 8 and 15 (model bench, each corner, extracted; `signoff sim` in `make model-records`, the
same bench that CI runs).

======  ====  ==========  ===========  =======
corner  code  model       transistors  error
======  ====  ==========  ===========  =======
tt      1     74.6 kHz    74.1 kHz     +0.62 %
tt      8     510.1 kHz   509.6 kHz    +0.11 %
tt      15    873.0 kHz   866.6 kHz    +0.74 %
slow    1     49.3 kHz    50.8 kHz     -2.92 %
slow    8     232.5 kHz   237.4 kHz    -2.07 %
slow    15    334.9 kHz   328.8 kHz    +1.86 %
fast    1     62.6 kHz    62.3 kHz     +0.54 %
fast    8     590.2 kHz   585.2 kHz    +0.86 %
fast    15    1112.3 kHz  1106.3 kHz   +0.55 %
======  ====  ==========  ===========  =======

The worst error is 2.92 % at slow and code 1, against the limit of 10 %. The fitted terms at tt are
C_mem 9.5 fF, C_f 2.7 fF, V_m 116 mV, t_d 260 ns and a unit of 104 pA at mem 0.1 V.

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

.. image:: rate_conditions.png

The records are the model fitted again at each condition on the tt extracted cell
(`make model-records`). Where a transistor run checks a record it is named, with its figure.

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

The spreads come from 30 fixed seeds of block runs on the tt extracted cell with the kit's
mismatch models (`make model-records`). The DAC current is taken at mem 50 mV and the trip of
inverter 1 from a DC sweep of mem with out held low.

====  =====================  ==================  ==================  ===========================================
code  sigma of DAC current   sigma of the trip   sigma over mean of  run that checks it
      over mean                                  the rate (model)
====  =====================  ==================  ==================  ===========================================
1     13.3 %                 8.3 mV              13.6 %              none at tt
8     5.4 %                  8.3 mV              6.8 %               mismatch bench, tt, 30 seeds, extracted
                                                                     with mismatch: 6.0 %
15    4.5 %                  8.3 mV              6.1 %               none
====  =====================  ==================  ==================  ===========================================

The model reads 0.8 % above the mismatch bench at code 8, because it adds the spreads as if they
were independent of the overhead and of each other.

Layout
------

.. image:: capspyk_layout.png

The cell is 25.6 x 17.9 um (457 um2) with 67 fF of wiring capacitance in all, 2.70 fF of it at
mem (`signoff run signoff/capspyk_layout.toml`, capspyk.area_um2 and capspyk.wiring_fF). It is
DRC clean and matches its schematic. The DAC is a common-centroid array of 0.3 x 0.95 um units
with a ring of dummies. The pins are labels on metal 1 (supplies and weights), metal 2 (iref)
and metal 3 (spike, at the east edge).

Rows not met
------------

================  ==============================  ==========  ============================================
row               best figure                     limit       reason
================  ==============================  ==========  ============================================
function          4 good spikes at slow           at least 5  the trip of inverter 1 at ss and 0 C lies
                  (function bench, extracted)                 near 0.2 V and the drawn wiring adds 2.7 fF
                                                              at mem, so a slow cycle moves 2.3 fC and
                                                              spends 0.8 us outside the ramp
rate15_typ        0.866 MHz at tt (codes bench,   1 to 3 MHz  the wiring at mem, out and outb lowers the
                  extracted)                                  rate by about a quarter against the
                                                              schematic's 1.16 MHz
span              6.46 at slow (codes bench,      at least    same cause as the function row at slow
                  extracted)                      10
standby           7.51 nW at fast (idle bench,    at most     out of reach, because the load buffer on
                  extracted)                      5 nW        vddl draws 4.72 nW and the reference
                                                              0.43 nW before the IP draws 2.37 nW
================  ==============================  ==========  ============================================

Three attempts are recorded for each in the design notes. The crossings outside the locked corners
that miss are listed in `signoff/pending`: both ss crossings miss the span, code 1 at fast with 30
seeds reads 17.4 % sigma over mean with one seed near 15 kHz, and code 0 at sf and fs parks less
than 100 mV from the trip with no cycle (`make crossings`, extracted).
