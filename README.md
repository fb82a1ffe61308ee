# kabcellkit

kabcellkit is a Python library of parameterised sky130A layout primitives (differential pairs, mirrors, MiM capacitor arrays, poly resistor strings, PNP arrays, guard rings) and of the analog blocks built from them. Each primitive writes its SPICE subcircuit from a Jinja2 template and its layout as Magic Tcl, so one set of parameters gives both views. The first block is a duty-cycled baseband VGA on the self-compensated triode technique. A SAR ADC and a resistor-bank gain option follow.

## 1 Getting started

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | creates `.venv`, installs `requirements.txt`, renders every netlist and layout from source into `build/`, and runs `signoff run signoff/vga.toml` |
| `make test` | creates `.venv` where it is missing, builds the netlists and layouts (the ac bench's tests extract vga) and runs the tests with pytest |

Before sign-off, `make` runs the project's two layout checks on every built cell: `make check-rings` (one closed p-tap ring in the band around each DiffPair and PnpArray, from the list of cells, pairs and PNP arrays that the layout build writes) and `make check-mim` (rule capm.10, no edge of nwell, diffusion, tap, poly, li or met1 under a MiM plate, which signoff's deck does not hold).

`make study` reruns the sizing study of doc/study.rst and writes its results to `build/study/`. It is not part of `make`, because the committed sizes, not the study, feed the netlists. `make crossings` runs the units' and the bias cell's own benches, and the ac bench on the whole block, on the extracted cells at the crossed corners of `signoff/crossings.toml` (passives moved against the transistors), outside CI. `make bias-temperature` runs the bias_ptat bench from -40 to 85 C at three corners and redraws the bias figure of doc/study.rst. `make supply-resistance` extracts VDD and VSS of `build/gds/vga.gds` with Magic's resistance extraction alone and prints the resistance from each supply pin to the units' tails and follower drains, with the drop when every unit draws its ff_hot tail current. `make figures` redraws the committed plots of doc/ from the runs of the last `make`, and prints the chain's figures beside twice the VGU's. `make floorplan` draws the top-level instances and MiM plates of vga from `build/gds/vga.gds` into `doc/figures/floorplan.png` and prints each instance's box with the block's bounding box. `make clean` removes `build/`.

The tools below must be on the machine. The Python packages come from `requirements.txt`.

| Tool | Version | Used for |
|---|---|---|
| `signoff` | 1.6 | DRC, LVS, extraction and the specification, the project's sign-off |
| ngspice | 45 | the study and every testbench |
| Magic | 8.3 | layout from the generated Tcl, with the PDK's device generators |
| netgen | 1.5 | LVS, called by `signoff` |
| KLayout | 0.30 | DRC, called by `signoff` |
| sky130A PDK | under `$PDK_ROOT` | models, device generators and rule decks |

## 2 Sign-off

`signoff run signoff/vga.toml` judges the built block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, each with its reason, so the block is not signed off yet. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.

The specification table `signoff/vga.limits.toml` is a locked copy and is never edited here. `signoff/vga.toml` includes it and adds the cells, benches and faults. `signoff lock` compares the copies with the locked originals.

## 3 Repository

The folders below hold the project.

| Folder | Contents |
|---|---|
| `kabcellkit/` | the library: `primitives/`, `templates/`, `magic.py`, `spice.py`, `sizing/`, `measure/`, `checks/`, `build.py` |
| `blocks/vga/` | the committed sizes, the block's cells and their floorplans |
| `benches/` | ngspice testbenches, run by `signoff` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds inputs the project writes, `fixtures/` files from elsewhere, `faults/` planted faults |
| `doc/` | the study, the design review and `figures/` with the generator of each plot |

Netlists, layouts and extraction output are built into `build/` and never committed.
