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

The clean-clone CI run of commit "Cint start follows the settled levels with
the redrawn servo" (996e591; `bash .ci/run` with an empty HOME on 8 cores,
started at 03:03 UTC on 2026-12-25) had not finished when this commit was
made 57 minutes later, so this README carries no results table of it and
none from an earlier run, whose circuits have changed. By then its log showed the spec
group of signoff/ancvcx.toml passed, 18 of 18 items in 3476 s, with the
planted faults and signoff/outcore.toml still to run, so the run is past
the 25 minutes aimed at. The figures of this build below come from signoff sim
runs of single benches on the same circuits. Every whole-readout figure
simulates the extracted output core with the other blocks on schematics
with estimated wire loads.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Settling at x = +-0.9, Cp = 10 pF (%, limit 40) | 22.07 | 23.35 | 22.25 | `make settling` (doc/settling.rst) |
| Servo current change within a half, Cp = 10 pF (nA, budget 16) | 1.6 | 1.8 | 1.3 | `make settling` (doc/settling.rst) |
| Servo loop phase margin (deg, limit 45) | 54.7 | 52.7 | 57.3 | signoff sim of the servo bench |
| Amplitude at x = 0.9, Cp = 10 pF, 300 us from the bench start (mV) | 108.188 | 117.457 | 100.009 | `make long` (doc/long_runs.rst) |
| Supply current (mA, limit 1) | 0.538 | | | `make supply-blocks` |

The plate row over mismatch is the project's own, from the offset bench's
30 samples at tt and ss_cold. It reads each sample's plate mean at 55 to
60 us, which two ss_cold samples run for 200 us show to be 7 to 8% above the
settled mean (doc/failures.rst, section 5.18).

A 100 us transient of the whole
readout from the bench start at tt, with the extracted core, is the speed
bench (`signoff sim signoff/ancvcx.toml speed --corner tt`, which prints
ngspice's rusage; no row uses it, so CI does not run it). Before the servo
was redrawn it took 258 s of one core with one or two other simulations on
the machine, of which 200 s load the devices at 15,707 accepted and 5,887
rejected time points. With the redrawn servo it accepts 15,733 points and
took 360 s of user time on a machine running about twelve simulations. The
aim is 60 s. The edge stall that the step control guards against is traced
to the PHD switching (doc/failures.rst, section 7.1), and signoff/pending
carries the cost with six attempts. The supply current at tt is 0.538 mA
against the 0.5 mA aimed at.

The records below were run again on the circuits of this build on
2026-12-25, on the circuits and benches of commit 9af75bc, which differ from those
of the CI run only in the Cint start of the bench fixture (2.226 V then, 2.205 V now at tt
and Cp = 0, read from make dc-levels). Their 300 us runs show the amplitude
at 50 us within 0.016% of that at 300 us from the earlier start.

| Record | Target | Made on |
|---|---|---|
| doc/long_runs.rst | `make long` | circuits of 9af75bc |
| doc/crossings.rst | `make crossings` | circuits of 9af75bc |
| doc/supply_blocks.rst | `make supply-blocks` | circuits of 9af75bc |
| doc/noise.rst | `make noise` | circuits of 9af75bc |
| doc/waveform.png | `make curves` | circuits of 9af75bc |
| doc/sweep_linearity.rst, .png | `make sweep-linearity` | circuits of 9af75bc |
| doc/sweep_cp.rst, .png | `make sweep-cp` | circuits of 9af75bc |
| doc/settling.rst | `make settling` | circuits of 9af75bc |
| doc/dc_levels.rst | `make dc-levels` | circuits of 9af75bc, dclevels deck of 996e591 |

The 10 to 5 pF step of Cp was run once on the ss_cold mismatch sample
farthest from VMID (seed 5, plate mean 77.9 mV among the offset samples of
that CI run), from the CI run's cpstep deck with that sample's model header
(tools/reseed.tcl, as make cpstep-worst does; ngspice and tools/cpstep.tcl,
03:53 to 04:00 UTC on 2026-12-25). The amplitude recovers within 1% in
25 us after the step up and after the step down (100 us allowed), with no
overshoot, to 118.34 and 118.56 mV.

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
