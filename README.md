# TILSA

TILSA is a Tcl library of SKY130 layout primitives for inverter-based switched-capacitor circuits. Each primitive is a Tcl procedure in namespace `tilsa` that Magic runs in batch mode. It draws a new cell with every port labelled on metal and has an xschem symbol and schematic beside it.

| Procedure | Draws | State |
|---|---|---|
| `tilsa::inverter` | Long-channel inverter, an n row and a p row of fingers with optional dummy fingers, each row in its own guard ring | Signed off at its block size |
| `tilsa::transmission_gate` | Transmission gate folded into fingers, with optional half-size dummies | Signed off in three cells by role (summing node, driven plate, parking), with the first integrator's offset bench with unit capacitors in place of the cap array |
| `tilsa::guard_ring` | p+ tap ring, or n-well ring with n+ taps, around a box | Drawn inside the cells above and below |
| `tilsa::caparray` | Common-centroid cap_mim_m3_1 array with a ring of dummy units, every unit placed from the counts | Signed off with the modulator's counts and its ratio bench. Its coupling into v_n fails the first integrator's offset |
| `tilsa::comparator` | Clocked comparator: a copy of the inverter cell as preamplifier, a p input pair against V_R and a latch reset to vss outside phase 2 | Signed off at its block size, with its bench of threshold, hysteresis, decision time, kickback and current |
| `tilsa::moscap` | MOS bypass capacitor, a p device in accumulation with its fingers on one strip in an n-well ring, in a p+ tap ring | Signed off at its block size, with its bench of capacitance at V_R |
| `tilsa::shielded_route` | Route on metal 2, 3 or 4 with grounded shields beside it and a plate below, drawn into the calling cell | Signed off in its coupling test cell `route_coupling`, with its bench, but for LVS, which signoff refuses for a cell without devices |

The primitives that exist are described, with their ports, parameters and figures, in the note "Primitives" (doc/primitives.rst). signoff/tilsa.toml signs them off at their block sizes with the project's own rows, and signoff/variants.toml signs off the options that the block sizes leave out (series devices, the summing-node switch without dummies, a switch of one finger with dummies and a MOS capacitor of short fingers).

The behavioural model of the loop, with the spectrum and step measures that the benches use, is described with its figures in the note "Behavioural model". The note "Inverter sizing" (doc/sizing.rst) sets how many copies of the inverter cell each of the block's inverters gets, from the settling at ss_0 and the supply current at ff_60.

The library is proved on one block, `dsm`, the second-order single-bit delta-sigma modulator with a 3-tap FIR feedback DAC of "Ultralow-Power Inverter-Based Delta-Sigma Modulator for Wearable Applications". It runs from one 0.9 V supply at 9 kHz and OSR 256. Its FIR-less reference `dsm_nofir` is built by the same generator from the same primitives. The design is described in the note "Modulator" (doc/dsm.rst).

## Building and testing

On a fresh machine, run from the repository root:

    make        # builds every layout and netlist from source, the model's figures, runs signoff on every configuration and the sizing study
    make test   # runs the unit tests, the model, the same signoff runs and the sizing study
    make model  # the behavioural model's figures only, in build/model/figures.json and build/model/locus.png
    make sizing # the inverter sizing study, in build/sizing/inverter.json (after make signoff)

Built files go to build/ and are never committed.

The project needs `signoff`, the sign-off command, which is installed on the machine and is not part of this repository. It judges DRC, LVS, extraction and the specification of each configuration in signoff/. Only a configuration whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds one line for each item not met yet, with its reason. Items that signoff cannot see, such as a study or a planted fault not yet written, stand in the same file under keys starting with `project:`.

CI runs `.ci/run`, which installs the Debian packages below, calls `make test`, and then prints signoff/pending and the CPU-minutes of each part. It fails when any part fails.

## Tools

These tools are on the machine's PATH and are not installed by this repository. The versions are those of the current machine image.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | Sign-off |
| Magic | 8.3.629 | Layout generators, extraction |
| netgen | 1.5.321 | LVS |
| xschem | 3.4.7 | Schematics, symbols, testbenches |
| ngspice | 45 | Simulation |
| KLayout | 0.30.8 | Layout rule script, DRC |
| tclsh | 8.6.16 with tcllib 2.0 | Unit tests, sizing study, the sizing report's JSON |
| Python 3 | 3.11.7 with numpy 2.4.6 | Behavioural model, FFT and step measures |

`.ci/run` installs these Debian packages with `apt-get`: make, patch, time (for the CPU-time record), tcl and tcllib.

The Makefile makes a virtual environment in build/venv and installs the packages pinned in model/requirements.txt from PyPI (numpy, scipy, sympy, mpmath, and matplotlib with the packages it pulls in). The model and its tests run there. matplotlib draws the stability picture of the note "Behavioural model", which `python -m model.figures` writes to build/model/locus.png and `make doc/locus.png` copies into doc/. The committed picture is a generated file, and CI does not compare its bytes, since they depend on matplotlib's rendering. The sinad bench's post script, benches/fft.py, needs numpy only and runs on the machine's `python3`, as signoff calls it.

Two parts of the design have not been started and need tools beyond these. The Verilog-A view is to be compiled with OpenVAF. Debian has no OpenVAF package, so the flow uses OpenVAF-reloaded, which the machine has on PATH as `openvaf`. The datasheet uses CACE, which PyPI serves as `cace` and which is not installed yet.

The kit is read from `$PDK_ROOT` (sky130A), with the default set in the Makefile.

## Adding a primitive

A primitive is a generator in tilsa/, named in the list of parts that tilsa/tilsa.tcl sources, with parameter cases in tests/cases/generator_parameters.tcl. Its cell gets its block size in design/sizes.tcl, its schematic and symbol in xschem/, and its bench in benches/. The cell and its ports are declared once, as a `[[cell]]` table of signoff/primitives_spec.toml, with its `[[bench]]` and its rows. tilsa/build.tcl and xschem/netlist.sh read the cells from there, so a cell named after its generator needs nothing more in them, and a cell named `*_switch` is drawn by the transmission gate, a rule that `sizing::generator` holds for both. signoff takes the cells of a configuration only from its own `[library]` list, so signoff/tilsa.toml and signoff/variants.toml name the cell again. The note "Primitives" (doc/primitives.rst) and the table above describe it.

## Repository

| Folder | Contents |
|---|---|
| tilsa/ | The primitive library (Magic Tcl) |
| design/ | Block parameters and the top-level generator of dsm and dsm_nofir |
| xschem/ | Schematics, symbols and testbenches, with the project's xschemrc |
| model/ | Behavioural model (Python) |
| sizing/ | Runs of the benches on candidate sizes, the inverter sizing study, and the Tcl that reads the corners and limits and builds decks from the benches |
| benches/ | ngspice decks exported from the testbenches, the trip-point search they share, form parameters, the FFT post script |
| rules/ | Layout rule script |
| signoff/ | Configurations, the copy of the locked limits, pending |
| views/ | LEF, Verilog-A, datasheet sources |
| doc/ | Design notes, design_review.rst, reports of release runs |
| tests/ | cases/ (inputs we write), fixtures/ (files from elsewhere), faults/ (patches) |
| .ci/ | The CI script and the CPU-time helper that the Makefile calls |

signoff/dsm.limits.toml is a copy of the locked specification and is never edited. CI runs the short form of every bench. A release runs the full form with `signoff run signoff/dsm.toml -D form=full --release`.
