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
 servo: senses EXC against VMID, returns a slow DC current into EXC
 bias:  IREF (10 uA) --> NB, NC, PB, PC, VMID, 8 uA and 10 uA sinks
```

## Results

RESULTS_TABLE

## Using it

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice, tclsh and the ihp-sg13g2 kit under `$PDK_ROOT`. `signoff run`
judges every row of the specification, and only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only
on the items listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | simulates the readout at typical and prints its amplitudes at Cp = 0 and 10 pF |
| `make check` | everything CI runs: the tcltest suite, `signoff run` on every configuration in signoff/, and the pending list |
| `make test` | the tcltest suite of the Tcl measurements alone |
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
| tests/ | tcltest files, tests/cases/ (inputs written here) and tests/faults/ (planted bugs) |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| doc/ | datasheet, design review, failure log, DC levels |
