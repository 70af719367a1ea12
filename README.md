# ancvcx

ancvcx is a switch-free readout IP for differential capacitive pressure and
displacement sensors on IHP SG13G2, built from sg13_hv devices for one supply
of 3.0 to 3.6 V over -40 to 125 C. A clocked square-wave current drives the
sensor's common plate. Second-generation voltage conveyors (VCII) take the
plate currents at low-impedance inputs, a loop supplies the current that the
stray capacitance Cp on the common plate takes, and VOUT carries a square wave
of amplitude 2·Rg·Iref·x (108 mV at x = 0.9) whose phase is the sign of x.
The technique follows "A VCII-Based Stray Insensitive Analog Interface for
Differential Capacitance Sensors" (Sensors 2019, 19(16), 3545), section 3.

The readout has no logic. The clock comes from outside through CLK, its
buffer is a chain of sg13_hv inverters in the analog netlist, and nothing is
synthesised. On-chip synchronous demodulation into the downstream ADC is
future work. doc/datasheet.rst is the datasheet.

## Block diagram

```
 CLK --> clkbuf --PH/PHB--> XEXC (8 uA + Icorr, steered) --> EXC --+-- C1 --> CIN1 --> VCII1 --XA--+
              |                                                     +-- C2 --> CIN2 --> VCII2 --XA--+
              +--PHD/PHDB--> XREF (2Iref, steered) ------------------------------------------------> node A
                                                                                                      |
                  Icorr <-- Rint <-- FVF <-- Cint <-- steered legs of VCII6 (integrator) <-----------+
                                                                                                     
 VCII1 --XB--> VCII5 ------------------------------> node B --Rg--> VRG
 VCII2 --XB--> VCII3 --> VCII4 --------------------> node B
                          VCII4 Z -----------------> VOUT (5 pF)
 servo: filters EXC, compares it with VMID, returns a proportional current into EXC
 bias:  IREF (10 uA) --> NB, NC, PB, PC, VMID, 8 uA and 10 uA sinks
```

## Results

The tables below are spec/table.md of the CI run of 2026-12-24 (`bash .ci/run`
with an empty HOME on a clean clone of commit "Bench start of Cint follows
the settled levels with the resized replica load", which
passed: signoff/ancvcx.toml ended SIGNOFF OPEN, with only the settling row
failing and listed in signoff/pending, and signoff/outcore.toml SIGNOFF
PASS). Every whole-readout figure comes from the extracted output core with
the other blocks on schematics with estimated wire loads, at the three
locked corners; signoff names such a run "on the schematic" because not
every block is drawn. The block-bench rows of the Y loop (the five conveyors'
cases and the clock buffer's replica), the servo and the integrator gain come
from schematics, and the FVF row holds the extracted core's VCII4 and VRG
buffers beside the integrator's FVF on its schematic. The three model rows
come from the Verilog-A model with parameters from block runs at the same
corner, compared in the model row with the whole readout at x = 0.5.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplitude at x = 0.9, Cp = 10 pF, typical (108 mV +-5%) | at least 102.6, at most 113.4 | 108.26 | mV | tt | 108.26 | 108.26 | met on the schematic |
| Amplitude at x = 0.9, Cp = 10 pF, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 117.51 | mV | ss_cold | 100.1 | 117.51 | met on the schematic |
| Amplitude change from Cp = 0 to Cp = 10 pF at x = 0.9 | at least -3, at most 3 | -0.24565 | % | ff_hot | -0.24565 | -0.079078 | met on the schematic |
| Linearity error, seven points of x from -0.9 to 0.9, Cp = 10 pF | at most 1.5 | 0.0527 | %FS | ff_hot | 0.017 | 0.0527 | met on the schematic |
| Signed amplitude follows the sign of x at \|x\| = 0.05 | at least 0 | 5.5265 | mV | ff_hot | 5.5265 | 6.515 | met on the schematic |
| Signed amplitude at x = 0, mean +-3 sigma over mismatch | at least -1.5, at most 1.5 | -0.6197 | %FS | ss_cold, 3sigma of 30 samples | -0.6197 | 0.56451 | met on the schematic |
| Output settling to 1% after each edge, share of the half period | at most 40 | 42.21 | % | ss_cold | 34.94 | 42.21 | missed on the schematic |
| Phase margin of the regulated Y loop, worst instance and load | at least 50 | 59.69 | deg | ff_hot | 59.69 | 82.981 | met on the schematic |
| Phase margin of the FVF buffer, worst instance and load | at least 50 | 76.627 | deg | ff_hot | 76.627 | 83.533 | met on the schematic |
| Phase margin of the common-plate servo loop | at least 45 | 52.104 | deg | ss_cold | 52.104 | 55.726 | met on the schematic |
| Power-up to amplitude within 1% of final, x = 0.9, Cp = 10 pF | at most 100 | 55 | us | ss_cold | 35 | 55 | met on the schematic |
| Recovery to 1% after a 5 pF step of Cp, both directions | at most 100 | 25 | us | ss_cold | 20 | 25 | met on the schematic |
| Overshoot of the amplitude after a 5 pF step of Cp | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Supply current at 3.3 V and 27 C, clock running | at most 1 | 0.598 | mA | tt | 0.598 | 0.598 | met on the schematic |
| Model against transistors, amplitude at x = 0.5, Cp = 10 pF | at least -2, at most 2 | 0.128 | % | ss_cold | 0.1007 | 0.128 | met on the schematic |
| Model linearity error, x from -0.9 to 0.9 | at most 0.5 | 0.0089 | %FS | ss_cold | 0.0036 | 0.0089 | met on the schematic (stretch) |
| Model gain error against 2*Rg*Iref*x with Cp = 20 pF | at least -3, at most 3 | -0.2637 | % | ff_hot | -0.2637 | -0.0241 | met on the schematic (stretch) |
| Integrator DC loop gain beta6*R_X/(Rint + 1/gm), Icorr near 8 uA | at least 300 | 792.75 | V/V | ff_hot | 792.75 | 1711.5 | met on the schematic |
| Plate mean from VMID at the end of power-up, Cp = 0 and 10 pF, worse case | at most 150 | 76.124 | mV | ss_cold | 4.444 | 76.124 | met on the schematic |

The drawn core, judged alone in signoff/outcore.toml on its extracted netlist,
has zero DRC errors, matches its schematic in LVS, and gives this row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output-core amplitude for the plate currents of x = 0.9, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 118.23 | mV | ss_cold | 100.46 | 118.23 | met |

Both planted circuit faults were caught in that run (swapped_steering by
amplitude_tt, swapped_bias_sinks by model_agreement), and the planted layout
fault by LVS. The run took 1322 s of wall time on 8 cores. A 100 us transient
of the whole readout from the bench start at tt, with the extracted core,
takes 141 s of one core (measured with /usr/bin/time on 2026-12-24 on an
otherwise idle machine); the aim is 60 s, and signoff/pending carries the
miss with its attempts. doc/long_runs.rst records 300 us runs from the bench
start at every corner, doc/crossings.rst each block's shortest bench at the
crossing corners, doc/sweep_linearity.rst and doc/sweep_cp.rst the long
sweeps on the model, and doc/failures.rst the failures met on the way.

## Using it

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice, openvaf, Magic, Netgen, KLayout, tclsh and the ihp-sg13g2 kit
under `$PDK_ROOT`. `signoff run`
judges every row of the specification, and only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only
on the items listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | simulates the readout at typical and prints its amplitudes at Cp = 0 and 10 pF |
| `make check` | everything CI runs: the tcltest suite, the drawn core and its rule measures, `signoff run` on every configuration in signoff/, and the pending list |
| `make test` | the tcltest suite of the Tcl measurements alone |
| `make layout` | draws the output core with Magic into build/layout/outcore.gds |
| `make rules` | measures LU.b and the wide-line spacing on the drawn core (layout/rules.tcl) |
| `make plot` | rewrites doc/outcore_layout.png from the drawn core |
| `make long` | runs 300 us of the readout from the bench start at each corner, clock on time and 0.37 ns late, into doc/long_runs.rst |
| `make crossings` | runs each block's shortest bench at the crossing corners into doc/crossings.rst |
| `make dc-levels` | rewrites doc/dc_levels.rst from the dclevels bench at three corners |
| `make decks` | rewrites the generated loop-margin benches yloop.sp and fvf.sp |
| `make sweep-linearity` | runs the model at 39 points of x at the three corners into doc/sweep_linearity.rst and .png |
| `make sweep-cp` | runs the model at Cp from 0 to 60 pF at the three corners into doc/sweep_cp.rst and .png |
| `make curves` | simulates VOUT at x = 0.9 and -0.9 at tt into doc/waveform.png |
| `make supply-blocks` | writes the supply current of each block at tt into doc/supply_blocks.rst |
| `make noise` | writes the output noise estimate from .noise into doc/noise.rst |
| `make lock` | copies the locked limits from ../shared/lock |

.ci/run installs the Debian packages it uses, checks the machine's tools and
runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top ancvcx |
| model/ | the Verilog-A model of the readout, ancvcx.va, compiled by openvaf into build/model/ |
| benches/ | ngspice decks and their shared stimulus fixture.sp |
| tools/ | Tcl measurements run as bench posts, the model bench (model.tcl), and the deck, table and plot generators |
| layout/ | Magic Tcl script of the output core, its marker pass, the rule measures and the plot writer |
| tests/ | tcltest files, tests/cases/ (inputs written here) and tests/faults/ (planted bugs) |
| signoff/ | the configurations (ancvcx.toml, outcore.toml, crossings/ outside CI), the copies of the locked limits, and pending |
| doc/ | datasheet, design review, failure log, generated records (DC levels, long runs, crossings, sweeps, supply by block, noise) and the PNG plots |
