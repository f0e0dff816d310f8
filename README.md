# TrodeQuadSizer

TrodeQuadSizer sizes a Gm-C integrator built on the cross-coupled triode quad
of the letter "Gate-drain capacitance compensation technique for triode MOS
transconductors", for IHP SG13G2. M2 is drawn at W1/n by n·L1, so that its
gate-drain capacitance cancels that of M1 while its transconductance is n²
smaller. The tool writes the netlists of the cells from their sizes files,
lays them out with the kit's PCells, and signs them off.

The first cell is the quad itself, `tq_quad` (see doc/quad.rst). The hand
equations of the quad and of the cell are in trodequad/equations.py (see
doc/equations.rst), and take their device parameters from a fit of the kit's
lv devices at every corner, one fit for each common mode of the quad's gates
(doc/calibration.md). The start point comes from the fit and the equations at
the plan's first operating point (n = 3, vcm = 0.6 V), and the predicted Gm,
1-degree frequency and noise of the quad and of the cell are held to ngspice
(doc/prediction.md). The integrator
`tq_integrator` (doc/integrator.rst) is drawn as a schematic around the quad,
with boosted cascodes, cascoded loads biased by a replica, a common-mode loop,
a bias network and its capacitors, and its open-output benches (gm, supply,
noise, tune) and closed-integrator benches (thd, integrator, loop, offset). It
has no layout yet. The sizing flow (doc/sizing.rst) runs an Optuna search for
the least noise under every binding row, beside a pymoo NSGA-II front; the
committed sizes are its chosen point, at n = 3.05 and vcm = 0.5 V. What is not
met stands in signoff/pending.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository's root:

    make all     # builds a venv in build/, every netlist, bench and layout, and runs the gm bench at tt
    make test    # the tests

Both need Python 3.11 (`python3.11` on the PATH, or `make PYTHON=path/to/python3.11`),
and the kit under `$PDK_ROOT`, which the Makefile sets to /opt/pdk when it is
not given. CI runs `.ci/run`, which does both, signs off what it has just built
and prints signoff/pending.

| target | does |
|---|---|
| `make all` | netlists in build/cells, benches in build/benches, layouts in build/gds, gm bench of the integrator's schematic at tt |
| `make test` | pytest |
| `make signoff` | `signoff run signoff/tq_integrator.toml` on an up-to-date build |
| `make size` | the full sizing flow (about 25 minutes on 8 cores), then `make netlist-update` |
| `make netlist-update` | copies the built netlists to cells/ and the built benches to benches/, where they are committed |

`make signoff` exits 0 on `SIGNOFF OPEN` as well as on `SIGNOFF PASS`, because
everything that failed is then listed in signoff/pending. Only a last line of
`SIGNOFF PASS` is signed off. The bench of `make all` stops when a netlist in
cells/ differs from the one just built from its sizes file, because signoff
reads the committed netlists: run `make netlist-update` after a sizes edit.
It stops as well when a bench in benches/ differs from the one rendered from
its template.

The steps before the netlists are not part of `make all`, since their outputs
are committed. They run as `build/venv/bin/python -m trodequad COMMAND` with
`PDK_ROOT` exported (the tool has no default for it), from any folder: the
defaults lie in the repository, and a relative path that is given is taken
from the current folder. `--help` of each command lists its options with their
defaults. tests/test_calibrate.py repeats part of the calibration at tt against
the committed fit, and tests/test_start.py checks that the committed sizes
files are what `size --start` writes.

| command | writes |
|---|---|
| `calibrate --vcm V` | design/sg13g2_lv_fit_vcmV.toml, the device fit at every corner with the nmos at \|VGS\| = V, with spot checks; the committed fits are at 0.5, 0.6 and 0.7 V, and V defaults to the committed design's vcm |
| `size --start` | design/tq_integrator.start.sizes.toml, the integrator's starting point with its quad at n = 3 and L1 = 3 um, at the common mode of its fit (0.6 V); `--cell tq_quad` writes a quad's sizes file alone |
| `size --start --n 2 --l1 4 --cell tq_quad --out tests/cases/tq_quad_off_optimum.sizes.toml` | the off-optimum case, the quad of the first plan |
| `size --optuna`, `size --nsga2` | the sizing flow of doc/sizing.rst from the start point: the Optuna search writes its best feasible point into design/tq_integrator.sizes.toml, and both write a report into runs/; `make size` runs both with the counts of the full search; `size --rescore RUN` evaluates a run's best feasible trials again with the current flow and writes the first still feasible, which is how trial 282 of runs/optuna-1-320 became the committed sizes (doc/sizing.rst) |
| `netlist --cell CELL` | build/cells/CELL.spice (tq_quad by default, or tq_integrator) from design/tq_integrator.sizes.toml |
| `benches` | build/benches/quad.sp and the integrator's gm, supply, noise, tune, thd, integrator, loop and offset benches from templates/benches and the common mode and reference current of design/tq_integrator.sizes.toml |
| `predict` | the prediction check of doc/prediction.md, on standard output; exits 1 when a comparison misses; `--extracted build/extracted/tq_quad.spice` adds the extracted quad, which `signoff extract signoff/tq_integrator.toml tq_quad` writes |
| `predict --sizes FILE` | the predicted VDS, 1-degree frequency, residual Cgd1 - Cgd2 and noise of any quad at Gm = 20 uS, at every corner or one (`--corner`), for extracted devices with `--post-layout` and their wiring with `--wiring NETLIST`; at the common mode of an integrator's sizes file, or for a quad's alone at `--vcm` (default: the committed design's) |
| `predict --cell` | the integrator's predicted vtune, 1-degree frequency, noise and supply current at every corner; `--simulate` runs the gm, noise and supply benches on the cell of the sizes file and compares, exiting 1 beyond 30 % |
| `reproduce` | the letter's Table 2 on its level-3 card (doc/letter_reproduction.md) |
| `deck FILE` | the figures of a study deck at one process, temperature and supply |

Every command ends a fault (a bad input, a missing kit or file, an ngspice
error) with one line on stderr and exit status 1.

## What it needs

| tool | use |
|---|---|
| Python 3.11 | the tool; its packages are pinned in pyproject.toml and installed into build/venv by `make venv` |
| ngspice 45 | every simulation, with the kit's .spiceinit and cornerMOSlv.lib |
| KLayout 0.30 | layout generators with the SG13_dev PCells |
| IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk) | models, PCells and rule decks |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |

`signoff` is the machine's sign-off command and is not part of this
repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is still listed in signoff/pending.

## Layout of the repository

| folder | holds |
|---|---|
| trodequad/ | the tool (`python -m trodequad netlist`, `benches`, `deck`, `equations`, `reproduce`, `calibrate`, `size` and `predict`) |
| design/ | sizes files and the device fit |
| templates/ | jinja2 templates of the netlists and, in templates/benches, of the benches |
| cells/ | committed SPICE netlists, generated from design/ through templates/ |
| layout/ | KLayout generators |
| benches/ | sign-off benches, generated from templates/benches by `trodequad benches` |
| studies/ | short study decks, run with `trodequad deck`, and studies/crossings.py, the closed-integrator benches at the corner crossings outside CI |
| signoff/ | configuration, the specification's locked limits and the pending list |
| doc/ | cell reference, equation module, reproduction of the letter, calibration, prediction check and design review |
| tests/ | pytest, with own inputs in tests/cases |
