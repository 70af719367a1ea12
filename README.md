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
on a clean clone of commit "Pending list: settling at ff_hot and speed with
their attempts", which passed: signoff/ancvcx.toml ended SIGNOFF OPEN and
signoff/outcore.toml SIGNOFF PASS). Every whole-readout figure comes from the
extracted output core with the other blocks on schematics with estimated wire
loads, at the three locked corners; signoff names such a run "on the
schematic" because not every block is drawn. The block-bench rows of the Y
loop, the servo and the integrator gain come from schematics, and the FVF row
holds the extracted core's VCII4 and VRG buffers beside the integrator's FVF
on its schematic. None comes from the model.
Rows that still miss are listed with their figures and attempts in
signoff/pending, which CI prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplitude at x = 0.9, Cp = 10 pF, typical (108 mV +-5%) | at least 102.6, at most 113.4 | 106.07 | mV | tt | 106.07 | 106.07 | met on the schematic |
| Amplitude at x = 0.9, Cp = 10 pF, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 97.621 | mV | ff_hot | 97.621 | 115.44 | met on the schematic |
| Amplitude change from Cp = 0 to Cp = 10 pF at x = 0.9 | at least -3, at most 3 | -0.36996 | % | ff_hot | -0.36996 | -0.1531 | met on the schematic |
| Linearity error, seven points of x from -0.9 to 0.9, Cp = 10 pF | at most 1.5 | 0.0543 | %FS | ff_hot | 0.0183 | 0.0543 | met on the schematic |
| Signed amplitude follows the sign of x at \|x\| = 0.05 | at least 0 | 5.399 | mV | ff_hot | 5.399 | 6.4035 | met on the schematic |
| Signed amplitude at x = 0, mean +-3 sigma over mismatch | at least -1.5, at most 1.5 | -0.60488 | %FS | ss_cold, 3sigma of 30 samples | -0.60488 | 0.55787 | met on the schematic |
| Output settling to 1% after each edge, share of the half period | at most 40 | 44.26 | % | ff_hot | 32.04 | 44.26 | missed on the schematic |
| Phase margin of the regulated Y loop, worst instance and load | at least 50 | 59.69 | deg | ff_hot | 59.69 | 82.981 | met on the schematic |
| Phase margin of the FVF buffer, worst instance and load | at least 50 | 76.627 | deg | ff_hot | 76.627 | 83.533 | met on the schematic |
| Phase margin of the common-plate servo loop | at least 45 | 52.104 | deg | ss_cold | 52.104 | 55.726 | met on the schematic |
| Power-up to amplitude within 1% of final, x = 0.9, Cp = 10 pF | at most 100 | 55 | us | ss_cold | 35 | 55 | met on the schematic |
| Recovery to 1% after a 5 pF step of Cp, both directions | at most 100 | 25 | us | ss_cold | 20 | 25 | met on the schematic |
| Overshoot of the amplitude after a 5 pF step of Cp | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Supply current at 3.3 V and 27 C, clock running | at most 1 | 0.59705 | mA | tt | 0.59705 | 0.59705 | met on the schematic |
| Model against transistors, amplitude at x = 0.5, Cp = 10 pF | at least -2, at most 2 |  | % |  |  |  | not measured |
| Model linearity error, x from -0.9 to 0.9 | at most 0.5 |  | %FS |  |  |  | not measured (stretch) |
| Model gain error against 2*Rg*Iref*x with Cp = 20 pF | at least -3, at most 3 |  | % |  |  |  | not measured (stretch) |
| Integrator DC loop gain beta6*R_X/(Rint + 1/gm), Icorr near 8 uA | at least 300 | 792.75 | V/V | ff_hot | 792.75 | 1711.5 | met on the schematic |
| Plate mean from VMID at the end of power-up, Cp = 0 and 10 pF, worse case | at most 150 | 74.424 | mV | ss_cold | 7.21 | 74.424 | met on the schematic |

The drawn core, judged alone in signoff/outcore.toml on its extracted netlist,
has zero DRC errors, matches its schematic in LVS, and gives this row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output-core amplitude for the plate currents of x = 0.9, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 118.23 | mV | ss_cold | 100.46 | 118.23 | met |

That CI run took 1289 s of wall time on 8 cores. A 100 us transient of the
whole readout from the bench start at tt, with the extracted core, takes 133 s
of one core (measured with /usr/bin/time on 2026-12-24 on an otherwise idle
machine). The aim is 60 s, and signoff/pending carries the miss with its
attempts. doc/long_runs.rst records 300 us runs from the bench start at every
corner, doc/crossings.rst each block's shortest bench at the crossing corners,
and doc/failures.rst the failures met on the way.

## Using it

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice, tclsh and the ihp-sg13g2 kit under `$PDK_ROOT`. `signoff run`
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
| `make lock` | copies the locked limits from ../shared/lock |

.ci/run installs the Debian packages it uses, checks the machine's tools and
runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top ancvcx |
| benches/ | ngspice decks and their shared stimulus fixture.sp |
| tools/ | Tcl measurements run as bench posts, and the deck and table generators |
| layout/ | Magic Tcl script of the output core, its marker pass, the rule measures and the plot writer |
| tests/ | tcltest files, tests/cases/ (inputs written here) and tests/faults/ (planted bugs) |
| signoff/ | the configurations (ancvcx.toml, outcore.toml, crossings/ outside CI), the copies of the locked limits, and pending |
| doc/ | datasheet, design review, failure log, DC levels, long runs, crossings, layout plot |
