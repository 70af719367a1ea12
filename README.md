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

The table below is that of the clean-clone CI run of commit 1d16bcc
(which adds section 7.7 of the failure log): `bash .ci/run` with an empty
HOME on a fresh clone and 8 cores, started at 16:21 UTC on
2026-12-25 with nothing else running. make check took 1692 s (the wall
time that .ci/run prints), against the 25 minutes aimed at. The tcltest
suite passed 300 of 300. signoff/ancvcx.toml ended SIGNOFF PASS (lock;
spec 18 of 18 items in 1496 s; faults 2 of 2 in 171 s) and
signoff/outcore.toml SIGNOFF PASS (lock, lvs, pex, spec, drc and faults).
The commits after it change only documentation and the text of the speed
row of signoff/pending. Four earlier clean-clone CI runs, the same way,
printed the same tables, both configurations SIGNOFF PASS, tcltest 300 of
300: of commit 815762a ("Operating point without the failed direct Newton
iterations", 06:05 UTC) in 3312 s (spec 2999 s, faults 272 s), of 4ea386e
(08:19 UTC) in 3521 s, of 2f2a72e (10:59 UTC) in 4042 s (spec 3707 s,
faults 286 s) and of 2c08b04 (12:11 UTC) in 3600 s (spec 3254 s, faults
306 s), each on the machine of its session. The commits from 815762a to
1d16bcc change only documentation, records, the text of the speed row and
one sentence that tools/sweeps.tcl writes into the linearity sweep record
(its "|x|" read as an rst substitution). The same work took half the wall
time in the run of 1d16bcc while the speed bench's one-core time (below)
moved by 13%, so most of the difference lies in how much each session's
machine gave to 8 runs at once; why the earlier machines gave less was not
found (doc/failures.rst, section 7.7).

The source column says what was simulated: readout is the whole readout
with the extracted output core and every other block on its schematic with
estimated wire loads, schematic a block bench on schematics, ext core the
extracted output core alone (signoff/outcore.toml), and model the Verilog-A
model with parameters from block runs at the same corner. The status is
signoff's own wording. Offset and the plate mean over mismatch are mean
+-3 sigma of 30 fixed-seed samples at tt and ss_cold.

| Row | Limit | Worst (where) | Least to greatest | Unit | Source | Status |
|---|---|---|---|---|---|---|
| Amplitude at x = 0.9, Cp = 10 pF, typical (108 mV +-5%) | at least 102.6, at most 113.4 | 108.19 (tt) | 108.19 | mV | readout | met on the schematic |
| Amplitude at x = 0.9, Cp = 10 pF, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 117.45 (ss_cold) | 100.01 to 117.45 | mV | readout | met on the schematic |
| Amplitude change from Cp = 0 to Cp = 10 pF at x = 0.9 | at least -3, at most 3 | -0.18464 (ff_hot) | -0.18464 to -0.051909 | % | readout | met on the schematic |
| Linearity error, seven points of x from -0.9 to 0.9, Cp = 10 pF | at most 1.5 | 0.0567 (ff_hot) | 0.0176 to 0.0567 | %FS | readout | met on the schematic |
| Signed amplitude follows the sign of x at \|x\| = 0.05 | at least 0 | 5.5325 (ff_hot) | 5.5325 to 6.5135 | mV | readout | met on the schematic |
| Signed amplitude at x = 0, mean +-3 sigma over mismatch | at least -1.5, at most 1.5 | 0.44426 (ss_cold, 3sigma of 30 samples) | -0.44016 to 0.44426 | %FS | readout | met on the schematic |
| Output settling to 1% after each edge, share of the half period | at most 40 | 23.45 (ss_cold) | 22.08 to 23.45 | % | readout | met on the schematic |
| Phase margin of the regulated Y loop, worst instance and load | at least 50 | 58.886 (ff_hot) | 58.886 to 82.069 | deg | schematic | met on the schematic |
| Phase margin of the FVF buffer, worst instance and load | at least 50 | 63.504 (ff_hot) | 63.504 to 73.909 | deg | schematic, ext core | met on the schematic |
| Phase margin of the common-plate servo loop | at least 45 | 52.725 (ss_cold) | 52.725 to 57.283 | deg | schematic | met on the schematic |
| Power-up to amplitude within 1% of final, x = 0.9, Cp = 10 pF | at most 100 | 55 (ss_cold) | 35 to 55 | us | readout | met on the schematic |
| Recovery to 1% after a 5 pF step of Cp, both directions | at most 100 | 25 (tt) | 20 to 25 | us | readout | met on the schematic |
| Overshoot of the amplitude after a 5 pF step of Cp | at most 10 | 0 (tt) | 0 | % | readout | met on the schematic |
| Supply current at 3.3 V and 27 C, clock running | at most 1 | 0.53812 (tt) | 0.53812 | mA | readout | met on the schematic |
| Model against transistors, amplitude at x = 0.5, Cp = 10 pF | at least -2, at most 2 | 0.3442 (ss_cold) | 0.3113 to 0.3442 | % | model, readout | met on the schematic |
| Model linearity error, x from -0.9 to 0.9 | at most 0.5 | 0.0117 (tt) | 0.005 to 0.0117 | %FS | model | met on the schematic (stretch) |
| Model gain error against 2*Rg*Iref*x with Cp = 20 pF | at least -3, at most 3 | -0.0946 (ff_hot) | -0.0946 to 0.0903 | % | model | met on the schematic (stretch) |
| Plate mean from VMID at x = 0, Cp = 10 pF, mean +-3 sigma over mismatch | at least -150, at most 150 | 101.21 (ss_cold, 3sigma of 30 samples) | -78.433 to 101.21 | mV | readout | met on the schematic |
| Integrator DC loop gain beta6*R_X/(Rint + 1/gm), Icorr near 8 uA | at least 300 | 796.63 (ff_hot) | 796.63 to 1722.8 | V/V | schematic | met on the schematic |
| Plate mean from VMID at the end of power-up, Cp = 0 and 10 pF, worse case | at most 150 | 12.981 (ff_hot) | 8.367 to 12.981 | mV | readout | met on the schematic |
| Output-core amplitude for the plate currents of x = 0.9, every corner (108 mV +-20%) | at least 86.4, at most 129.6 | 118.23 (ss_cold) | 100.48 to 118.23 | mV | ext core | met |

The planted faults were caught: tests/faults/swapped_steering.patch by
spec:amplitude_tt (155.9 mV at tt), tests/faults/swapped_bias_sinks.patch
by spec:model_agreement (25.5% at ff_hot), and
tests/faults/crossed_sink_unit.patch by lvs:outcore. The drawn output core
measures 33,735 um² (outcore.area_um2 of the same run).

The plate row over mismatch is the project's own. It reads each sample's
plate mean at 55 to 60 us, which two ss_cold samples run for 200 us show to
be 7 to 8% above the settled mean (doc/failures.rst, section 5.18).

A 100 us transient of the whole readout from the bench start at tt, with
the extracted core, is the speed bench (`signoff sim signoff/ancvcx.toml
speed --corner tt`, which prints ngspice's rusage; no row uses it, so CI
does not run it). On the circuits and options of the tree it took 138.5 s
of one core on an otherwise idle machine (16:56 UTC, 2026-12-25, a clean
clone of 1d16bcc): 134.7 s of analysis, 15,745 accepted and 6,006 rejected
time points, the same points as runs at 07:07 UTC and 14:05 UTC that took
226.6 s and 159.1 s on the machines of those sessions. The aim is 60 s. The
step control stays tight because a step across the PHD switching ends in a
NaN from the transistor model's junction term (doc/failures.rst, sections
7.1 to 7.4), and signoff/pending carries the cost with eleven attempts.
Looser charge and truncation tolerances stall in runs that do not follow
the tolerance in order (section 7.5). Scratch runs with parts of the clock
path replaced by ideal phases place the first hazard at XREF's transistors
switching at the detected PHD, at a moment that no source marks, and a
later PHD flip stalls once XREF is slowed; with PHD from ideal phases,
trtol = 7 would scale CI to about 43 minutes, and only a clock buffer of no
cost to about 21, scaling the 3521 s of the run of 4ea386e (about 21 and 10
minutes scaling the 1692 s of the run of 1d16bcc; section 7.6). The Newton
iterate of a failing step diverges across the whole readout before the
first invalid root, and the kit's PSP103 model has no limiting that ngspice
could apply (section 7.6). Weighed part by part at trtol = 1, a clock
buffer cut to its input pair, with every other stage replaced by ideal
phases, still takes 74% of the Newton iterations. Scaled by that share,
make check would take 41 to 50 minutes on the CI times of the earlier
sessions' machines, but about 21 minutes on the 1692 s of the run of
1d16bcc, so whether a redrawn buffer at the kept tolerances could reach the
aim depends on the machine that the aim is read on (section 7.7). The
supply current at tt is 0.538 mA against the 0.5 mA aimed at.

The records below were made with make on the circuits, benches and
options of 815762a (its bench fixture differs from the tree of these runs
only in a comment), on 2026-12-25.

| Record | Target | Run |
|---|---|---|
| doc/long_runs.rst | `make long` | 05:29 to 06:02 UTC |
| doc/dc_levels.rst | `make dc-levels` | 05:29 to 05:51 UTC |
| doc/supply_blocks.rst | `make supply-blocks` | 05:51 to 05:52 UTC |
| doc/waveform.png | `make curves` | 05:52 to 05:58 UTC |
| doc/crossings.rst | `make crossings` | 07:11 to 07:19 UTC |
| doc/settling.rst | `make settling` | 07:11 to 07:41 UTC |
| doc/noise.rst | `make noise` | 07:11 to 07:12 UTC |
| doc/sweep_linearity.rst, .png | `make sweep-linearity` | 07:12 to 07:14 UTC, rst text again at 07:43 UTC |
| doc/sweep_cp.rst, .png | `make sweep-cp` | 07:14 to 07:16 UTC |

With the corrected Cint start, the 300 us runs of make long hold the
amplitude at 50 us within 0.003% of that at 300 us at every corner, and
the plate mean at 9.4 to 11.7 mV above VMID.

The 10 to 5 pF step of Cp was run once on the ss_cold mismatch sample
farthest from VMID (seed 5, plate mean 77.9 mV among the offset samples of
the CI run of 996e591), from that run's cpstep deck with the sample's
model header (tools/reseed.tcl, as make cpstep-worst does; ngspice and
tools/cpstep.tcl, 03:53 to 04:00 UTC on 2026-12-25). Its circuits are
those of 815762a; its options lacked noopiter, which changes only how the
operating point is searched (doc/failures.rst, section 7.4). The amplitude
recovers within 1% in 25 us after the step up and after the step down
(100 us allowed), with no overshoot, to 118.34 and 118.56 mV.

doc/failures.rst lists the failures met on the way.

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
