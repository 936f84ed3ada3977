Neuron core, charge per cycle
=============================

The candidate core (capspyk_core in the next-core netlist) keeps the refined Axon-Hillock
topology of the present core: inverter 1, inverter 2, one 1.15 x 1.15 um cap_cmim from out to
mem, MN3 gated by out and three minimum nMOS gated by ack. Only inverter 1 is resized. Its pMOS is
twice as wide, so outb rises twice as fast after the reset at slow, and its nMOS is 2 um long,
which carries more current at slow (reverse short-channel effect) and keeps the slow trip low.

=======  ===================  =================  ======================================
device   present (W x L, um)  candidate          role
=======  ===================  =================  ======================================
mn1      0.15 x 0.5           0.15 x 2           inverter 1 pull-down
mp1      0.15 x 0.25          0.30 x 0.25        inverter 1 pull-up, well on vss
mn2      0.15 x 0.5           0.15 x 0.5         inverter 2 pull-down
mp2      0.60 x 0.25          0.60 x 0.25        inverter 2 pull-up, well on vss
mn3      0.30 x 1             0.30 x 1           reset, gated by out
ms1-3    0.15 x 0.13          0.15 x 0.13        reset enable, gated by ack
=======  ===================  =================  ======================================

Charge per cycle
----------------

The core_next testbench drives mem from an ideal test current with 4.3 fF to ground for the DAC
drains and the membrane wire, and loads the core with the level shifter, the sg13g2_buf_1 and
2 fF. The charge per cycle is q_cycle = itest x (period - high), and high is the out-high time.
With itest at 50 pA or less the testbench instead runs 20 us and reports where mem parks and the
supply currents. All figures are from the schematic.

At tt the membrane charges to the up trip, out rises and Cf lifts mem by about 0.09 V, ack rises
after the level shifter delay and MN3 pulls mem to 0 V within about 8 ns. Mem then waits at 0 V
until outb and out have switched, and the fall of out kicks it to about -0.085 V. The waveform
gives a membrane load of 8.1 fF, so each cycle moves q = 8.1 fF x (Vup + 0.085 V), of which only
Cf x vddn (about 0.7 fC) is the feedback charge.

===================  ======  ======  ======  ======  ======  ======
figure               tt      tt      slow    slow    fast    fast
itest (nA)           1.5     0.1     1.5     0.1     1.5     0.1
===================  ======  ======  ======  ======  ======  ======
period_ns            1675    22653   2623    24085   1902    33695
high_ns              41.5    47.6    688     698     14.4    14.4
spike_delay_ns       25.6    32.4    181     255     10.8    10.8
q_cycle_fc           2.45    2.26    2.90    2.34    2.83    3.37
mem_min (V)          -0.082  -0.088  -0.038  -0.073  -0.093  -0.095
mem_max (V)          0.264   0.241   0.366   0.272   0.271   0.266
spikes_per_cycle     1       1       1       1       1       1
===================  ======  ======  ======  ======  ======  ======

The present core in the same testbench gives periods of 1589, 21050, 3029, 24910, 1541 and
25650 ns in the same order, and out-high times of 44, 51, 1096, 1083, 14 and 14 ns. The candidate
shortens the out-high time at slow from 1.1 us to 0.69 us and raises the ratio of the code 1 to
the code 15 period at slow from 8.2 to 9.2, at the cost of 5 % of the code 15 rate at tt and 19 %
at fast.

=====================  ======  ======  ======
idle, itest = 0        tt      slow    fast
=====================  ======  ======  ======
mem park (mV)          7.3     12.7    0.7
vddn current (nA)      0.13    0.004   6.49
vddl current (nA)      0.13    0.02    5.10
=====================  ======  ======  ======

With 9 pA into mem (the DAC leakage at code 0 and fast) mem parks at 8 mV at fast and the vddn
current is 7.06 nA. The present core draws 6.39 nA. Mem never reaches the trip in 20 us at any
corner.

The charge per cycle at tt stays above the 1.3 fC target. The present topology cannot reach it
for the reasons below.

Design failures
---------------

Reset clamped at 0 V
~~~~~~~~~~~~~~~~~~~~

Apart from the long MN3 below, the variants with MN3 to ground gave 2.24 to 2.55 fC at tt, because the charge is set by the
clamp and not by the reset current. With Vup at 0.17 to 0.21 V and 8 to 9 fF on mem the clamp
alone costs 1.4 to 1.7 fC. A lower trip (mn1 0.6 x 0.5 or 0.15 x 2, mp1 0.15 x 0.5 or 0.15 x 1)
lowered Vup by up to 30 mV but added as much gate load, and q stayed at 2.24 to 2.32 fC. MN3 at
0.15 x 0.5 um gave 2.24 fC at tt and stretched the out-high time at slow to 1.5 us.

Long reset device
~~~~~~~~~~~~~~~~~

MN3 at 0.15 x 8 um has the smallest spread of current from slow to tt (about 8), but its gate
couples out to mem like a second feedback capacitor. The kick fell to -0.15 V and q rose to
3.04 fC at tt.

Diode-connected limiter
~~~~~~~~~~~~~~~~~~~~~~~

An nMOS with gate and drain on mem, in series with MN3, slows the reset as mem nears the trip.
At tt it gave 1.40 fC (0.3 x 0.5 um) and 1.58 fC (0.6 x 0.5 um), but the out-high time grew to
357 and 264 ns, because inverter 1 switches slowly with mem only 25 mV below its trip. At slow the
neuron did not complete seven membrane cycles. The limiter stops where it carries the input current, and
that level follows the nMOS threshold (high at ss and 0 C), whereas the trip of inverter 1 follows
the ratio of nMOS to pMOS and stays between 0.14 and 0.18 V. At slow the present inverter 1 carries about
30 pA at its trip, 50 times less than the code 15 current, so no limiter that holds mem near the
trip can sink that current there.

Weak inverter 2 pull-up
~~~~~~~~~~~~~~~~~~~~~~~

An mp2 of 0.15 x 0.25 or 0.15 x 1 um limits the reset through the displacement current of Cf.
At tt it left q at 2.24 to 2.27 fC, and at slow the neuron did not complete seven membrane cycles.

Reset to outb
~~~~~~~~~~~~~

A reset path ending on outb instead of vss stops at the self-bias point of inverter 1, which is
its trip. It was not run. At code 0 outb sits at vddn, so the off path would carry the leakage of
the enable stack into mem instead of out of it, and at slow mn1 must carry the code 15 current
with mem near its trip, which holds out high.

Wider inverter 1
~~~~~~~~~~~~~~~~

An mp1 of 0.45 um gave the shortest out-high time at slow (603 ns) and 2.55 fC at tt. The
candidate takes 0.30 um as the compromise.

Load on outb
------------

Most of the outb load is the level shifter input pair (two nMOS of 0.3 x 1 um). The outb rise after
the reset at slow sets most of the out-high time, so a smaller outb input in the level shifter
would shorten it more than any change in the core.
