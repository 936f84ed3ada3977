DAC design notes
================

The synaptic DAC is a binary-weighted pMOS mirror. A reference diode of 10 units carries the 1 nA
iref, and 1, 2, 4 and 8 output units source the bits into mem. Each bit is switched at the common
source of its units by two minimum nMOS in series, gated by w[i] at vddl levels. Every unit is
0.30 x 0.95 um and every device is its own instance. Adjacent units share one drain diffusion, so
each of a pair is given half of the drain area and perimeter. The reference diode has five such
pairs and the output units seven, and the bit 0 unit has a drain of its own.

The unit size is set by four limits. The width sets the capacitance and the code 0 leakage at mem,
because both are drain-side quantities that run along the gate edge. The ratio W/L sets the iref
pin voltage at slow, which must stay at or above 50 mV. The area W x L sets the mismatch at code 8,
which may take 8 % (1 sigma) of the 15 % that the specification allows for the rate. The length
does not change the capacitance at mem.

Capacitance at mem
------------------

The DAC testbench biases mem at 0.1 V from a source with a 1 V AC component and reads
C = imag(I) / (2 pi f) at 1 MHz. The capacitance is the same at code 15 and code 0 within 0.1 aF,
because it comes from the drain junctions and the gate-to-drain overlap, not from the channel. The
wire load cw_dac_mem (1 fF) is placed at the top level and is not part of these figures.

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
---------------

Capacitance target of 2.5 fF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A capacitance at mem of 2.5 fF or less at tt is not met. The chosen unit gives 3.03 fF. At the
iref limit the length must shrink with the width, and at widths below 0.5 um faster than the width,
because the narrow pMOS carries less current per square. The capacitance scales with W and the
mismatch with roughly 1/W, so their product stays between 21 and 24 fF % at slow. A capacitance of
2.5 fF needs units near 0.24 um wide, which miss both the iref limit and the mismatch limit (first
row below).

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
chosen unit.

A run with the well of all units tied to iref instead of vddn, with the well junction to the
substrate left out, held iref at 61.8 mV at slow with 0.20 x 2.0 um units and read 2.18 fF at mem.
The forward body bias raises the current per square. It was not taken, because it needs a separate
n-well on iref whose junction to the substrate, capacitance and leakage included, is not in the
kit's MOS model and would load iref.

Source bleeders with short units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The previous unit had a minimum nMOS held off (a source bleeder) on the common source of each bit,
which parks the sources of an open bit near 0 V at fast. With 0.28 x 0.80 um units the bleeders
gave -15.0 pA at code 0, mem 0.25 V and fast, because the short units conduct backwards from mem
into the parked sources once mem is above them. Without the bleeders the sources float (0.20 V at
fast and 0.12 V at tt with mem at 0.1 V) and the worst code 0 leakage from mem 0 to 0.25 V is
8.7 pA at fast, at mem 0 V. The bleeders were removed. This also removes the 74 pW that the switch
stacks drew into them at code 0 and fast with the previous unit.

Code 0 leakage at fast
~~~~~~~~~~~~~~~~~~~~~~

The first cut (units of 1.5 x 3 um, no bleeders) leaked 41 pA into mem at code 0 and mem 0 V at
fast. Its leakage had three parts of similar size at the drain side of each unit: the channel
current from the floating unit source, the gate-edge component of the drain junction, and the
gate-to-drain overlap tunnelling from iref. The last two scale with W and not with L, and the
junction area and sidewall parts are below 0.3 fA a unit. The narrow units cut all three, so the
leakage now meets 10 pA over mem 0 to 0.25 V without bleeders. At mem -0.1 V it is 10.2 pA at
fast.

Mismatch estimate
~~~~~~~~~~~~~~~~~

The testbench estimates the code 8 mismatch from gm/Id of the units and the kit's mismatch
coefficients: the threshold (2.2 mV um), the mobility (0.33 % um) and the width (4 nm). The
threshold term is 99 % of the total at the chosen unit. The estimate read 6.86 % at slow and
6.15 % at tt, against 7.12 % and 6.34 % from the 200-seed runs, so it reads 3 to 4 % low.

Testbench pitfalls
~~~~~~~~~~~~~~~~~~

- A vector made with ``let`` after an analysis lives in that analysis's plot and is gone after
  the next ``op``. Every vector is therefore declared before the first analysis.
- The PSP model reports its operating-point currents with source and drain swapped once the drain
  terminal sits above the source in a pMOS. Above the floating source, the part of the current at
  the mem side is read from the source-side outputs (``isb``, ``igs``), and the channel current
  changes sign.
- The AC magnitudes of vmem and vprobe are parameters, so only one of them is driven in each AC
  analysis. With both driven, the overlap capacitance from mem to iref would enter both figures.

Testbench figures
-----------------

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
