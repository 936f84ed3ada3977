# Capspyk

Capspyk is a spiking-neuron IP block on IHP SG13G2. A 4-bit weight sets the current of a pMOS
subthreshold DAC (100 pA per LSB by design), which charges the membrane of a refined Axon-Hillock neuron in
its own 0.30 to 0.40 V domain. A Wilson current-mirror level shifter hands each spike to the 1.2 V
logic of the accelerator as one full-swing pulse. The membrane has no capacitor of its own: it is
the input of the threshold inverter, and one small MIM capacitor from the core output back to the
membrane gives the positive feedback. Every device is sg13_lv.

```
            vddn                                                      vddl          |  accelerator
 iref ---->+-------------+  mem   +---------------------+  out, outb  +------------+ |
 w[3:0] -->| capspyk_dac |------->| capspyk_core        |------------>| capspyk_ls |-+--> spike --> sg13g2_buf_1
           +-------------+        | inv1, inv2, Cf, MN3 |             +------------+ |
                                  | reset enable        |<----- ack (= spike) -------+
                                  +---------------------+                            |
```

## Results

Figures of the first whole circuit, from `signoff run signoff/capspyk.toml` on the schematic
(junction areas and the estimated wire loads of `ip/capspyk_wires.spice`; nothing is drawn yet).
A row marked extracted in the specification is judged on the schematic until the layout exists.
The verdict is SIGNOFF OPEN, and every row that is not met stands in `signoff/pending`.

| row | figure | limit | bench | corner | view | status |
|---|---|---|---|---|---|---|
| function_typ | 7 good spikes | at least 5 | function | tt | schematic | met |
| function | 4 good spikes | at least 5 | function | slow (tt 7, fast 9) | schematic | not met |
| regular | 1.65 % | at most 5 % | codes | slow, worst | schematic | met |
| one_pulse | 0 pulse errors | 0 | codes | every corner | schematic | met |
| pulse_high | 100.1 % of vddl | at least 90 % | codes | slow, worst | schematic | met |
| pulse_low | below 0.001 % of vddl | at most 10 % | codes | fast, worst | schematic | met |
| rate15_typ | 0.683 MHz | 1 to 3 MHz | codes | tt | schematic | not met |
| rate15 | 0.358 to 0.947 MHz | 0.3 to 6 MHz | codes | slow to fast | schematic | met |
| rises | 4.10 % | at least 1 % | codes | slow, worst | schematic | met |
| span | 7.82 | at least 10 | codes | slow (fast 14.2) | schematic | not met |
| code0 | 0 % | at most 5 % | codes | every corner | schematic | met |
| energy | 3.44 fJ | at most 12 fJ (stretch 5 fJ) | active | tt | schematic | met |
| standby | 9.91 nW | at most 5 nW | idle | fast | schematic | not met, out of reach |
| power | 47.0 nW | at most 150 nW | active | tt | schematic | met |
| mismatch | 7.49 % | at most 15 % (stretch 8 %) | mismatch, 30 seeds | tt | schematic with mismatch | met |
| supply | 10.3 % | at most 30 % | supply | tt | schematic | met |
| startup | 1.33 us | at most 50 us | startup | slow, worst | schematic | met |
| model | not measured | at most 10 % | model | | | not built |

The standby row counts the load buffer, which runs from vddl. The buffer alone draws 4.75 nW at
fast (devices bench, buf1_standby_pa, fast, schematic) and the 1 nA reference current 0.40 nW at
0.40 V, so the 5 nW limit cannot be met with this load. The
reasons for the other open rows are in `doc/design_notes.rst`.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| vddn | supply | 0.30 to 0.40 V | neuron supply |
| vddl | supply | 1.08 to 1.32 V | logic supply of the level shifter and the load buffer |
| vss | ground | | common ground and substrate |
| iref | input | vddn | 1 nA sink from the accelerator into the reference diode, working down to 50 mV |
| w0 to w3 | input | vddl | weight code, static CMOS levels, held by the accelerator |
| spike | output | vddl | one pulse per spike, into one sg13g2_buf_1 input and 2 fF of wire |

## Files

| path | contents |
|---|---|
| `ip/capspyk.spice` | top level, includes the blocks |
| `ip/capspyk_dac.spice`, `ip/capspyk_core.spice`, `ip/capspyk_ls.spice` | the three blocks, hand-written |
| `ip/capspyk_wires.spice` | estimated wire loads, removed block by block once drawn |
| `benches/` | ngspice decks: one per bench of the sign-off, block benches (dac, core, ls), the device sweep |
| `capspyk/measure.py` | turns the waveforms of a bench into its figures |
| `capspyk/budget.py` | error budget from the device and DAC benches (`doc/error_budget.rst`) |
| `capspyk/crossings.py` | crossings of the specification's ranges outside the locked corners |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, error budget |

## Tools

The project needs `signoff`, the sign-off command of this machine. It judges every row of the
specification from the benches and prints a verdict on its last line. Only SIGNOFF PASS is signed
off. It also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, and
pytest for the tests.

Two commands set the work up. The main bench (code 8, 20 us) at typical:

    make typical

The tests of the measurement and budget code:

    make test

Each bench finishes within 3 minutes at one corner on one thread (the longest, codes, took 166 s at
slow). `make check` is the test command of CI: it runs the tests, `signoff run signoff/capspyk.toml` and
prints `signoff/pending`. `.ci/run` installs the Python packages and calls it. `make budget` prints
the error budget, and `make crossings` runs the crossings once, outside CI.
