DAC design notes
================

The synaptic DAC is a binary-weighted pMOS mirror. A reference diode of 10 units carries the 1 nA
iref, and 1, 2, 4 and 8 output units source the bits into mem. Each bit is switched at the common
source of its units by two minimum nMOS in series, gated by w[i] at vddl levels, and a minimum nMOS
held off (the source bleeder) pulls the common source of an open bit towards vss. Every unit is
0.53 x 2.45 um and every device is its own instance.

The unit size is a compromise between three limits. The ratio W/L sets the iref pin voltage at
slow, which must stay at or above 50 mV. The area W x L sets the mismatch at code 8, with a target
of 3 % (1 sigma). The width alone sets the code 0 leakage into mem at fast, because both leakage
paths on the drain side of a unit run along its gate edge.

Design failures
---------------

Code 0 leakage at fast
~~~~~~~~~~~~~~~~~~~~~~

The first cut (units of 1.5 x 3 um, no bleeders) leaked 41 pA into mem at code 0 and mem 0 V, and
27 pA at 0.2 V, at fast. The per-device operating point of one bit 3 unit at mem 0 V split its
2.75 pA into three parts of similar size:

======================================================  ===========
part of one unit's current into mem (fast, mem 0 V)     first cut
======================================================  ===========
channel, from the floating unit source                  0.81 pA
drain junction to the n-well (gate-edge component)      1.01 pA
gate to drain overlap tunnelling (iref to mem)          0.93 pA
======================================================  ===========

The area and sidewall parts of the junction are below 0.3 fA, so the drain area and perimeter do
not matter. The junction and the tunnelling parts are both proportional to W and do not depend on
L. The channel part is set by the floating source: with the switches open, the source junction
and the gate-to-source tunnelling charge the source node until it sits near 0.25 V (about 0.11 V
below the gate), where the unit channels carry that same current into mem. The switches themselves
leak about 70 fA a bit.

Two changes were made. The units were narrowed to 0.53 um, which cuts the drain-side parts in
proportion. The source bleeders were added, so the source-side current goes to vss and the
floating sources settle near 17 mV at fast. At mem 0 V the channel part falls to 0.14 fA a unit.

A single bleeder, and two or three in series, gave the same leakage at fast within 0.01 pA. The
single device was kept. Its side effects were measured as follows.

- Once mem rises above about 0.22 V at fast (0.11 V at tt), the open units conduct backwards from
  mem into the parked sources, so the code 0 current turns negative (out of mem). It is -8.4 pA at
  0.25 V at fast and -7.2 pA at 0.25 V at tt. A stack of three bleeders cuts the tt figure to a
  third.
- At code 0 and fast the switch stacks see the whole of vddn, and the supply current of the DAC
  rises from 1.081 nA to 1.267 nA (74 pW more at 0.4 V).
- With a bit closed, each bleeder draws about 170 pA from vddn through the switches at fast and
  2 pA at tt.

Leakage against mismatch and compliance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drain-side leakage at fast is 1.22 pA per um of unit width at mem 0 V and 1.56 pA per um at
-0.1 V. With 15 output units, 10 pA at -0.1 V needs W of 0.43 um or less. A unit that narrow must
be shorter than 2.2 um to hold iref at 50 mV at slow, which gives a code 8 mismatch near 3.5 %. The
chosen 0.53 um holds the leakage to 10 pA or less from mem -0.01 V to 0.25 V. The limit of 10 pA
over the whole range from -0.1 V to 0.25 V is not met: the worst case is 12.4 pA at mem -0.1 V.

============  ============  ===========================  ===============
unit (um)     iref, slow    sigma at code 8, tt (bench)  leakage at fast
============  ============  ===========================  ===============
0.50 x 2.2    52.8 mV       3.18 %                       9.1 pA at 0 V
0.53 x 2.35   53.1 mV       2.99 %                       9.7 pA at 0 V
0.53 x 2.45   52.1 mV       2.93 %                       9.7 pA at 0 V
0.55 x 2.3    54.8 mV       2.96 %                       10.1 pA at 0 V
============  ============  ===========================  ===============

The bench estimates the mismatch from gm/Id and the Pelgrom coefficient of the threshold alone. A
run of 100 seeds (1 to 100) of code 8 at tt with the kit's tt mismatch models, outside the bench,
gave 2.99 % for the chosen unit against the bench's 2.93 %, and 1.59 % for the first cut against
1.57 %. The width and mobility spreads of the kit add little at these sizes.

LSB at fast
~~~~~~~~~~~

The LSB at fast is now 1.32 times the 100 pA LSB, below the 1.5 to 2 times that the Capspyk
architecture (section Budgets) expects. The first cut read 177 pA, of which 34 pA was code 0
leakage that the code 1 figure carries. The mirror gain at fast itself (code 1 minus code 0) is
125 pA.

Testbench pitfalls
~~~~~~~~~~~~~~~~~~

- A vector made with ``let`` after an analysis lives in that analysis's plot and is gone after
  the next ``op``. Every vector is therefore declared before the first analysis.
- The PSP model reports its operating-point currents with source and drain swapped once the drain
  terminal sits above the source in a pMOS. Above the parked source, the part of the current at
  the mem side is read from the source-side outputs (``isb``, ``igs``), and the channel current
  changes sign.

Testbench figures
-----------------

The DAC testbench drives iref from 1 nA in parallel with 5 GOhm and 1 pF, drives w[3:0] from kit
inverters on their own vddl source and holds mem at a fixed voltage. Codes are read at mem 0.1 V.
The figures below are from the last runs of the DAC testbench at tt, slow and fast.

=======================  ===========  ===========  ===========  ========================================
figure                   tt           slow         fast         meaning
=======================  ===========  ===========  ===========  ========================================
lsb_pa                   104.2        100.9        131.9        code 1 current
iref_mv                  185.9        52.1         343.7        iref pin voltage
min_step_pct             7.14         7.15         7.09         smallest rise from one code to the next
i_c15_pa                 1558         1513         1871         code 15 current
i15_dev_pct              0.52         0.28         5.82         code 15 against 15 LSB, worst of three
                                                                mem voltages
i15_mem_dev_pct          1.62         1.07         3.19         spread of code 15 over mem 0 V to
                                                                i15_memtop_mv
i15_memtop_mv            250          200          300          top of that sweep, 0.3 V or vddn - 0.1 V
gm_over_id               31.96        35.44        27.32        of the units at code 8 (1/V)
sigma_code8_pct          2.93         3.25         2.50         code 8 mismatch estimate (1 sigma)
i_c0_pa                  0.23         -0.07        7.21         code 0 at mem 0.1 V
leak_c0_mem0_pa          0.56         0.05         9.71         code 0 at mem 0 V
leak_c0_mem150_pa        -0.58        -0.14        5.73         code 0 at mem 0.15 V
leak_c0_mem020_pa        -3.87        -0.20        2.75         code 0 at mem 0.2 V
leak_c0_worst_pa         7.17         0.27         12.42        largest magnitude over mem -0.1 to 0.25 V
unit_channel_mem0_fa     0.18         0.73         0.14         one bit 3 unit at mem 0 V, into mem
unit_junction_mem0_fa    3.72         0.10         344.9
unit_gate_mem0_fa        33.29        2.28         302.1
unit_channel_mem020_fa   -195.3       -6.61        -152.9       the same at mem 0.2 V
unit_junction_mem020_fa  1.71         0.04         181.8
unit_gate_mem020_fa      -2.66        -5.84        154.8
=======================  ===========  ===========  ===========  ========================================

Every code step rises, code 15 is within 10 % of 15 LSB and the LSB is within 10 % of 100 pA at
tt and slow. The leakage at fast meets 10 pA at mem 0 V and 0.2 V but not at -0.1 V. The slow
corner's mismatch estimate exceeds 3 %, because gm/Id is highest there. The crossings of the
corners were not run with this testbench.
