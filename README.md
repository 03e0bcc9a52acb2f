# dartile

dartile compiles a YAML cell specification into a segmented current-steering
DAC macro on the IHP SG13G2 thick-oxide devices. It is a library of layout
primitives drawn with klayout.db from the kit's SG13_dev PCells, and an array
compiler that tiles them into the phase-weight and gain-weight control DACs of
a phased-array beamformer.

## Set-up

    make            # Python environment, sizing, cells and both macros into build/,
                    # each macro with its GDS, netlist, LEF and xschem symbol
    make check      # tests, make, tests of the built views, the gradient study and
                    # the model's tests, signoff run, datasheet, shapes, antenna
    make veriloga   # the Verilog-A model of phase-weight, build/veriloga
    make datasheet  # the datasheet from the last signoff run, build/datasheet
    make gradient   # the threshold gradient study on the extracted macro, build/gradient
    make yield      # 500 Monte Carlo samples at 3.0 V and 2.7 V and their report, build/yield
    make floorplan  # a picture of the phase-weight floorplan, build/floorplan.png
    make shapes     # every point of the shape grid, table in build/shapes/table.txt

    python -m dartile build SPEC --out DIR [--sizing FILE]

The command line builds the macro of any spec that the loader accepts, with
the primitives it uses and its bench includes, and runs the invariants on
it, or refuses the spec with the field that the sizing cannot meet. Every
cell below a macro's top is named with the macro's name as a prefix
(`phase_weight_decoder`), so that macros of different specs can share one
layout and one netlist.

## Views

| View | File | Checked by |
|---|---|---|
| GDS and SPICE netlist | `build/gds/phase_weight.gds`, `build/spice/phase_weight.spice` | `signoff run`: drc, lvs, pex |
| LEF abstract | `build/lef/phase_weight.lef` | `signoff run`: lef |
| xschem symbol | `build/symbol/phase_weight.sym` | `tests/test_symbol.py`, netlisted with xschem |
| Verilog-A model | `build/veriloga/phase_weight.va`, compiled to `phase_weight.osdi` | `make test-views`, against the transistor level at tt and 3.3 V |
| datasheet | `build/datasheet/phase_weight.html` | `make test-datasheet`, against the sign-off report |

The datasheet is a single HTML file with its plots inline (SVG), which
opens in any browser and can be handed over as it is. The gain-weight macro
gets its GDS, netlist, LEF and symbol in `build/gain_weight`; its model and
datasheet wait for its sign-off. Two builds from the same sources give
byte-identical GDS, LEF, netlist and symbol.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| ngspice 45 with the kit's PSP OSDI models | sizing sweeps, Monte Carlo, benches |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, PCells, rule decks |
| KLayout (`klayout` on `PATH`) | the kit's antenna deck, run by `python -m dartile.antenna` |
| xschem 3.4 | the symbol test's netlisting; `.ci/run` installs Debian's package where it is missing |
| OpenVAF (`openvaf` on `PATH`) | compiling the Verilog-A model; no registry that this machine reaches carries it, so `.ci/run` stops without it |
| Python 3.11 | the environment in `.venv`, from `requirements.txt` (matplotlib draws the datasheet's plots) |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/phase_weight.toml`,
or from `signoff run signoff/shape.toml -D shape=NAME` for a shape, is signed
off. Everything not yet met or not yet built is listed in
`signoff/pending`, which `make check` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `dartile/spec.py` | YAML spec loader and checks |
| `dartile/sizing.py` | gm/ID tables, mismatch coefficients, unit sizes and headroom |
| `dartile/kit.py` | kit paths, layers, drawing rules, PCell access, ngspice runs and their wrdata output |
| `dartile/primitives/` | unit source and dummy cells, cascode mirror, switch pairs, rppd unit and load, guard rings, decoder |
| `dartile/netlist.py` | SPICE lines, subcircuits of the primitives and the macro netlist |
| `dartile/build.py` | the cell list; writes each cell's GDS and SPICE into `build/` as a cell of its macro |
| `dartile/design.py` | the in-memory design that the tiler fills and the netlister reads |
| `dartile/tiler.py` | the common-centroid dealing, the floorplan and the rings |
| `dartile/router.py` | drain taps, row straps, spines, channels, supply trunks and edge pins |
| `dartile/invariants.py` | the checks that every build runs |
| `dartile/__main__.py` | `python -m dartile build` |
| `dartile/floorplan.py` | the floorplan picture drawn from the built GDS |
| `dartile/measure.py` | figures computed from bench data: decoder pattern, skew and crossing, switch drop and off current, and the DC transfer, settling, glitch and Monte Carlo figures of any macro |
| `dartile/benches.py` | the bench includes of a macro: code sources, instance, reference sink, vectors and step edges |
| `dartile/shapes.py` | `make shapes`: the grid of shapes, each built and signed off or refused |
| `dartile/antenna.py` | the kit's antenna deck on each signed-off layout |
| `dartile/study/` | the threshold gradient study and the report of the 500-sample Monte Carlo run |
| `dartile/views/` | the LEF, xschem symbol, Verilog-A model and datasheet writers |
| `specs/` | the phase-weight and gain-weight configurations |
| `benches/` | ngspice decks run by `signoff`: the primitives' benches and the macro's dc, step, mc and superposition benches, which the build copies beside each macro's includes |
| `signoff/` | the sign-off configurations of phase-weight and of a shape, the locked limits and the pending list |
| `doc/` | reference pages |
| `tests/` | tests, with their inputs in `tests/cases` and the planted faults in `tests/faults` |

## CI

`.ci/run` installs the Debian and PyPI packages it uses (xschem from Debian
where it is missing; it stops where `openvaf` is missing), runs `make check`
and prints the time of each stage and `signoff/pending`. The last measured
2-core time, `bash .ci/run` on a clean clone of commit e4d5eab under
`taskset -c 0,1` with an empty HOME and nothing else running, was 1990 s,
and it ended green:

| Stage | Time | Budget, 2 cores |
|---|---|---|
| packages, unit tests (two workers), `make`, view tests | 26 + 56 + 17 + 22 s = 2.0 min | 3 min |
| gradient study and the model's tests (`make -j2 test-gradient test-views`) | 75 s | 2 min |
| `signoff run` of phase-weight: DRC 31 s, LVS 17 s, extraction 17 s, LEF 2 s | 67 s | with the next two, 7 min |
| shape views (`make -j2 shape-views`) | 22 s | |
| antenna check, 18 layouts | 40 s | |
| phase-weight specification rows, temperature rows included | 1535 s = 25.6 min | 26 min |
| the five shapes' `signoff run` | 150 s | 3 min |
| phase-weight faults | 38 s | 2 min |
| datasheet (`make test-datasheet`) | 8 s | |

Every `signoff run` ended in SIGNOFF PASS. The specification rows run the
dc and step benches 34 times each (the 15 corners at 3.0 V and 3.3 V and the
temperature rows), the decoder and kick benches 30 times, 80 mc samples, 2
superposition samples and the gradient study once. The model's tests add
three `signoff sim` runs on the extracted macro (dc and step at tt, 3.3 V
and 27 °C, and dc at 10.4 µA of IREF), which run beside the gradient study.

The same stages vary with the host from day to day. The rows took 1472 s to
2236 s in the clean clones of earlier commits, of which those of 3ded877,
9dac726 and 1796e4a took 2236 s, 1964 s and 2118 s on a slower day, and the
gradient and model stage took 122 s in the first of those three runs. Both
stay listed in `signoff/pending` against their budget lines.
