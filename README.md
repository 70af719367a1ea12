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
with an empty HOME on a clean clone of commit "DC levels and the output
waveform from the new circuits", eabe2d1). That run exited non-zero:
signoff/ancvcx.toml ended SIGNOFF FAIL on two items. Settling read 78.86%
at ff_hot, and the settled plate mean at the end of power-up (a few mV) was
refused as not printed in mV. The startup bench now declares that figure as
printed, and settling stands in signoff/pending, so the same figures end
SIGNOFF OPEN; no clean-clone run was made after those two changes.
signoff/outcore.toml ended SIGNOFF PASS. Every whole-readout figure comes
from the extracted output core with the other blocks on schematics with
estimated wire loads, at the three locked corners; signoff names such a run
"on the schematic" because not every block is drawn. The block-bench rows of
the Y loop (20 cases of each conveyor cell and the clock buffer's replica),
the servo and the integrator gain come from schematics, and the FVF row
holds the extracted core's VCII4 and VRG buffers beside the integrator's FVF
on its schematic. The model rows come from the Verilog-A model with
parameters from block runs at the same corner, compared in the model row
with the whole readout at x = 0.5. The plate row over mismatch is the
project's own, from the offset bench's 30 samples at tt and ss_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplitude at x = 0.9, Cp = 10 pF, typical (108 mV +-5%) | at least 102.6, at most 113.4 | 108.18 | mV | tt | 108.18 | 108.18 | met on the schematic |
| Amplitude at x = 0.9, Cp = 10 pF, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 117.56 | mV | ss_cold | 99.611 | 117.56 | met on the schematic |
| Amplitude change from Cp = 0 to Cp = 10 pF at x = 0.9 | at least -3, at most 3 | -0.11089 | % | ss_cold | -0.11089 | 0.037661 | met on the schematic |
| Linearity error, seven points of x from -0.9 to 0.9, Cp = 10 pF | at most 1.5 | 0.0541 | %FS | ff_hot | 0.0229 | 0.0541 | met on the schematic |
| Signed amplitude follows the sign of x at \|x\| = 0.05 | at least 0 | 5.4885 | mV | ff_hot | 5.4885 | 6.516 | met on the schematic |
| Signed amplitude at x = 0, mean +-3 sigma over mismatch | at least -1.5, at most 1.5 | -0.5118 | %FS | ss_cold, 3sigma of 30 samples | -0.5118 | 0.49396 | met on the schematic |
| Output settling to 1% after each edge, share of the half period | at most 40 | 78.86 | % | ff_hot | 22.19 | 78.86 | missed on the schematic |
| Phase margin of the regulated Y loop, worst instance and load | at least 50 | 58.886 | deg | ff_hot | 58.886 | 82.069 | met on the schematic |
| Phase margin of the FVF buffer, worst instance and load | at least 50 | 63.504 | deg | ff_hot | 63.504 | 73.909 | met on the schematic |
| Phase margin of the common-plate servo loop | at least 45 | 56.957 | deg | ss_cold | 56.957 | 72.924 | met on the schematic |
| Power-up to amplitude within 1% of final, x = 0.9, Cp = 10 pF | at most 100 | 50 | us | ss_cold | 30 | 50 | met on the schematic |
| Recovery to 1% after a 5 pF step of Cp, both directions | at most 100 | 25 | us | ss_cold | 20 | 25 | met on the schematic |
| Overshoot of the amplitude after a 5 pF step of Cp | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Supply current at 3.3 V and 27 C, clock running | at most 1 | 0.5349 | mA | tt | 0.5349 | 0.5349 | met on the schematic |
| Model against transistors, amplitude at x = 0.5, Cp = 10 pF | at least -2, at most 2 | 0.5831 | % | ff_hot | 0.0858 | 0.5831 | met on the schematic |
| Model linearity error, x from -0.9 to 0.9 | at most 0.5 | 0.0317 | %FS | tt | 0.0108 | 0.0317 | met on the schematic (stretch) |
| Model gain error against 2*Rg*Iref*x with Cp = 20 pF | at least -3, at most 3 | -0.2401 | % | ff_hot | -0.2401 | -0.0483 | met on the schematic (stretch) |
| Plate mean from VMID at x = 0, Cp = 10 pF, mean +-3 sigma over mismatch | at least -150, at most 150 | 51.342 | mV | ss_cold, 3sigma of 30 samples | -44.558 | 51.342 | met on the schematic |
| Integrator DC loop gain beta6*R_X/(Rint + 1/gm), Icorr near 8 uA | at least 300 | 796.63 | V/V | ff_hot | 796.63 | 1722.8 | met on the schematic |
| Plate mean from VMID at the end of power-up, Cp = 0 and 10 pF, worse case | at most 150 |  | mV |  |  |  | not measured |

The last row was not measured in that run for the reason above. In the
startup runs of the schematic readout (signoff sim, 2026-12-24, before the
servo change) it read 41.4 mV at tt, 79.9 mV at ss_cold and 5.6 mV at ff_hot,
and in the 300 us runs of doc/long_runs.rst (make long, after the servo
change) the plate mean stays within 3.0 mV of VMID.

The drawn core, judged alone in signoff/outcore.toml on its extracted netlist,
has zero DRC errors, matches its schematic in LVS, and gives this row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output-core amplitude for the plate currents of x = 0.9, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 118.23 | mV | ss_cold | 100.48 | 118.23 | met |

All three planted faults were caught in that run (swapped_steering by
amplitude_tt, swapped_bias_sinks by model_agreement, the layout fault
crossed_sink_unit by LVS). The spec group of signoff/ancvcx.toml took 2126 s
with other simulations sharing the 8 cores, so the whole run took longer than
the 30 minutes aimed at; its wall time was not printed, because the run
stopped at the failure. A 100 us transient of the whole readout from the
bench start at tt, with the extracted core, is the speed bench
(`signoff sim signoff/ancvcx.toml speed --corner tt`, which prints ngspice's
rusage; no row uses it, so CI does not run it). On 2026-12-24 it took 259 s
of one core (user time from /usr/bin/time, with one or two other
simulations on the machine; 147 s and 141 s in earlier measurements), of
which 200 s load the devices at 15,707 accepted time points. The aim is
60 s, and signoff/pending carries the miss with its attempts. The supply current at
tt is 0.535 mA against the 0.5 mA aimed at.

doc/settling.rst records the settling parts at each corner, and
doc/long_runs.rst the 300 us runs from the bench start at every corner after
this change. doc/crossings.rst, doc/noise.rst, doc/sweep_linearity.rst and
doc/sweep_cp.rst come from the circuits before the conveyor split, the new
output buffer and the new servo, and were not run again. doc/failures.rst
lists the failures met on the way.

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
| `make settling` | runs the settleparts and settling benches at three corners and Cp = 0, 10 and 20 pF into doc/settling.rst |
| `make cpstep-worst` | runs the 10 to 5 pF step of Cp on the ss_cold mismatch sample whose plate mean lies farthest from VMID |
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
