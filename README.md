# Capspyk

Capspyk is a spiking-neuron IP block on IHP SG13G2. A 4-bit weight sets the current of a pMOS
subthreshold DAC (100 pA per LSB by design), which charges the membrane of a refined Axon-Hillock
neuron in its own 0.30 to 0.40 V domain. A Wilson current-mirror level shifter hands each spike to
the 1.2 V logic of the accelerator as one full-swing pulse. The membrane has no capacitor of its
own: it is the input of the threshold inverter, and one small MIM capacitor from the core output
back to the membrane gives the positive feedback. The reset current is set by the reset nMOS
against the pull-up of the second inverter. An interlock on the level shifter keeps the neuron
from firing again before its pulse has ended, a hold keeps the membrane at vss through the
downward kick of the feedback capacitor until the reset has ended, and at code 0 the weight bits cut
the neuron off once any cycle under way has finished. Every device is sg13_lv.

```
            vddn                                                       vddl          |  accelerator
 iref ---->+-------------+  mem   +----------------------+  out, outn  +------------+ |
 w[3:0] -->| capspyk_dac |------->| capspyk_core         |------------>| capspyk_ls |-+--> spike --> sg13g2_buf_1
      |    +-------------+        | inv1, inv2, inv3, Cf |    foot     |            | |
      |                           | reset, hold, boost   |------------>|            | |
      +-------------------------->| code 0 cut-off       |<-- level, --+------------+ |
                                  |                      |    levelb                  |
                                  +----------------------+                            |
```

## Results

Figures from `.ci/run` on a clean clone (`signoff run` on the three configurations). Every bench
of the specification runs on the netlist extracted from the drawn IP (`build/layout/capspyk.gds`,
capacitance only), with the load buffer and the weight drivers also extracted. Rows that the
specification marks schematic (power, mismatch, supply) are judged on the same extracted netlist.
The verdict is SIGNOFF OPEN for the specification's rows and SIGNOFF PASS for the layout and block
configurations, and every row that is not met stands in `signoff/pending`.

| row | figure | limit | bench | corner | view | status |
|---|---|---|---|---|---|---|
| function_typ | 11 good spikes | at least 5 | function | tt | extracted | met |
| function | 4 good spikes | at least 5 | function | slow (tt 11, fast 12) | extracted | not met |
| regular | 2.97 % | at most 5 % | codes | slow, worst | extracted | met |
| one_pulse | 0 pulse errors | 0 | codes | every corner | extracted | met |
| pulse_high | 100.3 % of vddl | at least 90 % | codes | slow, worst | extracted | met |
| pulse_low | below 0.001 % of vddl | at most 10 % | codes | every corner | extracted | met |
| rate15_typ | 1.027 MHz | 1 to 3 MHz | codes | tt | extracted | met |
| rate15 | 0.383 to 1.230 MHz | 0.3 to 6 MHz | codes | slow to fast | extracted | met |
| rises | 3.17 % | at least 1 % | codes | slow, worst | extracted | met |
| span | 6.38 | at least 10 | codes | slow (tt 11.3, fast 14.7) | extracted | not met |
| code0 | 0 % | at most 5 % | codes | every corner | extracted | met |
| energy | 4.66 fJ | at most 12 fJ (stretch 5 fJ) | active | tt | extracted | met, stretch met |
| standby | 7.03 nW (IP's own 1.89 nW) | at most 5 nW | idle | fast | extracted | not met, out of reach |
| power | 85.7 nW (load buffer 25.1 nW) | at most 150 nW | active | tt | extracted | met |
| mismatch | 8.86 % | at most 15 % (stretch 8 %) | mismatch, 30 seeds | tt | extracted with mismatch | met, stretch not met |
| mismatch_corners (own) | 5.78 % at slow, 8.31 % at fast | at most 15 % (stretch 8 %) | mismatch, 30 seeds | slow and fast | extracted with mismatch | met, stretch not met at fast |
| o1_release (own) | 16.7 mV, highest of 30 seeds | at most 30 mV | restart, code 1, 30 seeds | slow | extracted with mismatch | met |
| supply | 4.74 % | at most 30 % | supply | tt | extracted | met |
| startup | 1.29 us | at most 50 us | startup | slow, worst | extracted | met |
| model | 3.81 % | at most 10 % | model (codes 1, 8, 15) | slow, worst (tt 2.04 %, fast 2.24 %) | model fitted on the extracted cell, against the extracted cell | met |
| step_pulses (own) | 0 pulse errors at tt and fast; at slow a change to 0 just as out rises leaves out up with no pulse; at fast a change to 0 in a short window just before out rises, which the bench's edges miss, can leave a partial pulse on spike that the load buffer can pass on | 0 | step | every corner | extracted | not met at slow; the fast case lies outside the bench |
| step_code0 (own) | 0 cycles at tt and fast; 2 at slow (the slow case above) | 0 | step | every corner | extracted | not met at slow |
| order_absent (own) | 0.86 % of vddl | at most 10 % | order | tt, worst | extracted | met |
| order_pulses (own) | 0 pulse errors | 0 | order | every corner | extracted | met |
| rate15 (layout configuration) | 0.383 to 1.229 MHz | 0.3 to 6 MHz | layout_rate | slow to fast | extracted | met |
| wiring (layout configuration, stretch) | mem 2.40, outb 1.84, out 3.36, level 2.78 fF | 1.2, 1.0, 1.5, 1.5 fF | wiring | | extracted | not met, printed only |
| core_cycles (block configuration) | 11 to 26 cycles | at least 8 | core | every corner | schematic blocks | met |

The locked mismatch rows name no corner, and `signoff` runs a row with samples at tt alone unless
the row names its corners, so the project's row mismatch_corners carries the same limits at slow
and fast. The restart bench runs code 1 and prints each seed's rate and the highest o1 from each
rise of levelb to the next trip, while xmnf could pull outb down without the DAC. Its seeds run at
41.4 to 80.2 kHz at slow (restart bench, slow, extracted with mismatch, over the first 100 us,
while iref is still settling). On the schematic with mismatch, `make mismatch-schematic` (outside
CI, 30 seeds) gives 8.11 % at tt, 6.94 % at slow and 8.27 % at fast at code 8, and at most
0.079 mV on o1 at code 1 and slow.

The standby row counts the load buffer, which runs from vddl. The buffer alone draws 4.72 nW at
fast (idle bench, p_load_nw, fast, extracted) and the 1 nA reference current 0.43 nW at 0.40 V, so
the 5 nW limit cannot be met with this load. The reasons for the other open rows are in
`doc/design_notes.rst`.

Three planted faults, each a patch in `tests/faults/` that the sign-off applies to a copy, are
caught in that run. A via missing on the gate of the hold device fails LVS (layout
configuration). The interlock device gated by level instead of levelb stops the core, which fails
the core block row (block configuration). The weight bits w0 and w3 crossed at the DAC, in the
schematic and the drawing alike so that LVS passes, move the model row to 371 to 697 % at
the three corners (main configuration).

The drawn IP is one cell of 429 um2 (25.4 x 16.9 um, `signoff run signoff/capspyk_layout.toml`,
figure capspyk.area_um2). It is DRC clean in the kit's deck, whose antenna rules are not run, and
matches its schematic. A picture is in `doc/capspyk_layout.png`.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| vddn | supply | 0.30 to 0.40 V | neuron supply |
| vddl | supply | 1.08 to 1.32 V | logic supply of the level shifter, the code 0 cut-off and the load buffer |
| vss | ground | | common ground and substrate |
| iref | input | vddn | reference current from the accelerator, as under Operating conditions in the datasheet (1 nA in parallel with 5 GOhm and 1 pF to vss), working down to 50 mV |
| w0 to w3 | input | vddl | weight code, static CMOS levels, held by the accelerator |
| spike | output | vddl | one pulse per spike, into one sg13g2_buf_1 input and 2 fF of wire |

## Files

| path | contents |
|---|---|
| `ip/capspyk.spice` | top level, includes the blocks |
| `ip/capspyk_dac.spice`, `ip/capspyk_core.spice`, `ip/capspyk_ls.spice` | the three blocks, hand-written |
| `layout/capspyk.py` | KLayout script that places the kit's PCells and draws the whole IP (`make layout`) |
| `layout/plot.py` | draws `doc/capspyk_layout.png` from the GDS |
| `benches/` | ngspice decks: one per bench of the sign-off, the step and supply order benches, block benches (dac, core, ls), the device sweep |
| `capspyk/measure.py` | turns the waveforms of a bench into its figures |
| `capspyk/layout_rules.py` | own measurement of LU.b and the wide-metal spacing rules on the GDS |
| `capspyk/wiring.py` | wiring capacitance of mem, outb, out and level from the extracted netlist |
| `capspyk/budget.py` | error budget from the device and DAC benches (`doc/error_budget.rst`) |
| `capspyk/crossings.py` | crossings of the specification's ranges outside the locked corners |
| `capspyk/model.py` | the rate model, written as the equations of one membrane cycle |
| `capspyk/fit.py` | block runs on the extracted cell that fit the model, and the model bench against the whole IP |
| `capspyk/records.py` | the model's records at 0, 27 and 70 C, 0.30 to 0.40 V and with mismatch (`make model-records`) |
| `capspyk/plots.py` | the datasheet's plots from the runs and the records (`make plots`) |
| `signoff/capspyk.toml` | the specification's rows on the drawn IP |
| `signoff/capspyk_layout.toml` | DRC, LVS and extraction of the drawn IP, with a code 15 row on it alone and the wiring of the core nets |
| `signoff/capspyk_blocks.toml` | the core and level shifter blocks from `ip/` on their own |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | datasheet with its plots, design review, design notes, error budget, layout picture |

## Tools

The project needs `signoff`, the sign-off command of this machine. It judges every row of the
specification from the benches and prints a verdict on its last line. Only SIGNOFF PASS is signed
off. It also needs ngspice 45, KLayout's Python module, Magic and Netgen (through `signoff`), the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest for the tests, and matplotlib for
`make plots` only.

The main bench (code 8, 20 us) at typical:

    make typical

The tests of the measurement, rule, budget, model and plot code:

    make test

`make check` is the test command of CI. It runs the tests, builds the layout from source, measures
LU.b and the wide-metal rules on it, runs `signoff run` on the three configurations in `signoff/`,
and prints `signoff/pending`. `.ci/run` installs the Python packages and calls it, and took
70 minutes on a clean clone of this revision with 8 cores and an empty HOME, over the 30 minutes
that CI aims at. The longest parts in that run are the codes bench at each corner (18 to 25
minutes on one thread each, sharing the cores; signoff gives each of its runs 90 minutes, as the
tt run once passed the default 30 on a slower machine), the mismatch bench at three corners (90
runs of about 100 s each) and the planted model fault (18 minutes, the model bench at three
corners on a patched copy). `make budget`
prints the error budget, `make crossings` runs the crossings once, outside CI, and
`make mismatch-schematic` runs the mismatch and restart benches on the schematic with mismatch at
the corners of their rows (about 20 minutes on 8 cores).

`make model-records` runs the model bench at tt, slow and fast through `signoff sim`, fits the
model again at 0 and 70 C and at 0.30 and 0.40 V, and draws 30 fixed mismatch seeds of the block
runs. It writes `build/model/records.csv` (rate against code, each record with the transistor run
that checks it, or none), `checks.csv`, `spreads.csv` and `failures.txt`, and took about 8 minutes
with three simulations at a time. `make plots` then draws the datasheet's plots from those records
and from the codes bench of the last `make signoff`. The datasheet is `doc/datasheet.rst`.

One test case fails and is kept as a listed miss (xfail): a factor of 2 in Cf alone moves the
model's rate by 7.6 % at code 1, under the 10 % of the model row, because the reset path returns
most of the kick of Cf (`tests/test_model.py`, test_factor_of_2_is_caught, c_f doubled). In the
fitted model the returned share is taken from the same Cf, so the product is what the core runs
measure.
