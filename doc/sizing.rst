Sizing flow
===========

The sizing flow chooses the cell's sizes for the least input noise at 1 MHz
at its worst corner, with the rows of the table below held at every corner. It
starts from the start point that ``trodequad size --start`` writes from the device fit and the equations,
design/tq_integrator.start.sizes.toml, and measures every candidate with the
control code of the sign-off benches. The command ::

    make size

runs the NSGA-II front, plots it into doc/sizing_front.png, runs the Optuna
search, writes its best feasible point into design/tq_integrator.sizes.toml
and copies the netlists and benches that follow from it into cells/ and
benches/. The reports of both searches are written into runs/, one folder a
run (runs/optuna-SEED-TRIALS and runs/nsga2-SEED-POPULATIONxGENERATIONS), each
with its report.md and every trial in trials.csv. CI runs the same flow in a
short form, a few trials at one corner, in tests/test_search.py. A point that
``make size`` writes must pass the tune bench, ``signoff run`` and the tests
before it is committed (see The chosen point on sign-off).

Design variables
----------------

Every variable moves on a step of 0.01 in its own unit. The unit and finger
counts of every device, the capacitors and the bias stay as in the start
point, so every candidate has the same netlist structure. W2 is W1/n and L2
is l2_ratio·n·L1, both on the 10 nm grid. A candidate whose derived length or
finger leaves the lv model's range fails with its excess as a violation.

.. list-table::
   :header-rows: 1

   * - variable
     - range
     - start
     - meaning
   * - n
     - 2 to 4
     - 3
     - W1/W2 of the quad, and L2/L1 over l2_ratio
   * - l1_um
     - 0.5 to 5 um
     - 3
     - length of M1
   * - w1_over_l1
     - 0.3 to 3
     - 0.82
     - W1/L1 of a quad side, W1 over all its units
   * - l2_ratio
     - 0.8 to 1.25
     - 1
     - L2 over n L1
   * - vcm_v
     - 0.5 to 0.7 V
     - 0.6
     - input and output common mode
   * - cascode_finger_um
     - 0.3 to 10 um
     - 1
     - finger of the boosted cascodes and their replicas
   * - cascode_l_um
     - 0.13 to 2 um
     - 0.5
     - length of the boosted cascodes and their replicas
   * - load_finger_um
     - 1 to 10 um
     - 5
     - finger of the PMOS loads and the load diode
   * - load_l_um
     - 0.5 to 10 um
     - 4
     - length of the PMOS loads and the load diode
   * - load_cascode_finger_um
     - 1 to 10 um
     - 10
     - finger of the load cascodes
   * - load_cascode_l_um
     - 0.13 to 4 um
     - 1
     - length of the load cascodes
   * - cmfb_pair_finger_um
     - 0.5 to 10 um
     - 8
     - finger of the CMFB pairs
   * - cmfb_pair_l_um
     - 0.5 to 5 um
     - 2
     - length of the CMFB pairs
   * - cmfb_mirror_finger_um
     - 0.5 to 10 um
     - 2
     - finger of the CMFB mirror
   * - cmfb_mirror_l_um
     - 0.5 to 10 um
     - 4
     - length of the CMFB mirror
   * - booster_pair_finger_um
     - 1 to 10 um
     - 10
     - finger of the booster's input pair
   * - booster_pair_l_um
     - 0.13 to 1 um
     - 0.3
     - length of the booster's input pair
   * - booster_tail_finger_um
     - 0.3 to 1 um
     - 0.5
     - finger of the booster tail, which sets its current
   * - booster_sink_finger_um
     - 0.6 to 2.4 um
     - 1.2
     - finger of the booster sinks, which set the fold current
   * - booster_compensation_um
     - 5 to 30 um
     - 8
     - side of the square compensation plate

Evaluation
----------

trodequad/sizing/evaluate.py renders the cell as a netlist whose device sizes
are parameters (templates/sizing/), and runs three circuits at every corner:
the noise bench's circuit (gm, noise, supply and the tuning end at 40 uS),
the integrator bench's circuit (the tuning end at 10 uS, the DC gain, the
peaking of both loops and the output mean) and the loop bench's two cells.
The measurements are the benches' own control code, cut from the rendered
bench templates after their search, and the search is the benches' bounded
secant with each vtune step applied by ``alter`` on the vtune source. The loop
bench runs only on candidates that meet every other row at every corner. Each
worker runs its share of the candidates in one ngspice process a circuit and
corner, with ``alterparam`` and ``reset`` between them.

A candidate ends as converged, at the bound of a tuning search or failed, and
every row returns its shortfall in its own unit, positive when it is missed. A
search that stops at its bound misses its target by the Gm it still lacks. A
tool error (a missing kit, an ngspice crash, an unread figure) stops the run
with one line.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - gm_target, gm_tune_low, gm_tune_high
     - the searches for 20, 10 and 40 uS converge
     - within 0.1 % of the target
   * - f1deg
     - gm bench at 20 uS
     - at least 2 MHz
   * - noise
     - noise bench at 20 uS, also the objective
     - at most 250 nV/sqrt(Hz)
   * - idd
     - supply bench at 40 uS
     - at most 100 uA
   * - drain_error, drain_error_low, drain_error_high
     - both drains against vtune at 20 uS and at the grid points of the two
       tuning ends below
     - at most 2 mV
   * - following_low, following_high
     - the drains follow an AC step on vtune, the tune bench's test of a
       working point, at the bench's grid point at or below the 10 uS vtune
       and at or above the 40 uS one
     - within 1 %
   * - grid_gm_low, grid_gm_high
     - Gm at those two grid points, where the tune bench reads the ends of the
       range
     - at most 9.8 uS and at least 40.8 uS, the rows' 10 and 40 uS with the
       flow's own margin of 2 %
   * - dc_gain
     - integrator bench at 10 uS, outputs free
     - at least 100
   * - cmfb_peaking, booster_peaking, cm_error
     - integrator bench at 10 uS
     - at most 2.3 dB, 2.3 dB and 20 mV
   * - gm_loop, out_of_latch
     - loop bench at 20 uS, two cells started latched (review F1)
     - converged, and out of the latch
   * - quad_f1deg
     - the bare quad, predicted (see below)
     - at least 20 MHz
   * - sizes
     - every derived length and finger inside the lv model's range
     - 0 um of excess

The bare quad's own row, quad_f1deg, holds the compensation of the letter,
which the cell's benches cannot see because the booster lag swamps the
quad's phase. It is predicted from the fit and the equations at the tuned
vtune of each corner, for the schematic's devices and for the extracted ones
with the kit's post-layout flag, and the lower of the two counts. The first
full runs had no such row, and their best points shortened L2 to 0.84·n·L1,
which the prediction put at 5.8 to 6.9 MHz against 20 (those runs' reports
are not kept). Between the fitted common modes of 0.5, 0.6 and 0.7 V, Gm and
the residual are interpolated linearly in vcm.

Result
------

The runs below were made on 2026-12-25 on this machine, both searches at
once, each with four workers, seed 1 and the start point as their first
candidate. Their reports are runs/optuna-1-320/report.md and
runs/nsga2-1-24x12/report.md.

.. list-table::
   :header-rows: 1

   * - run
     - candidates
     - feasible
     - wall time
     - candidates a second
     - least noise, worst corner
   * - ``size --optuna --trials 320 --seed 1``
     - 320
     - 91
     - 30.5 min
     - 0.175
     - 171.3 nV/sqrt(Hz), trial 199
   * - ``size --nsga2 --population 24 --generations 12 --seed 1``
     - 288
     - 109
     - 30.8 min
     - 0.156
     - 192.8 nV/sqrt(Hz), trial 283

The start point misses the supply row at 40 uS by 9.0 uA at ff -40 C (109.0
uA), so it is not feasible under the flow's rows, although the specification's
supply row, read at 20 uS, passes. The Optuna search tries the start point at
vcm = 0.50 and 0.55 V as its second and third candidates, because a lower
common mode cuts the noise gain of the boosters first (TrodeQuadSizer
architecture, Budgets). The start point at 0.50 V alone is feasible at 173.5
nV/sqrt(Hz).

The search's best point, trial 199 at 171.3 nV/sqrt(Hz), missed the tuning
row on ``signoff run``: at ss 85 C the tune bench found its lowest working
point at 10.13 uS against 10, because the flow checks the tuning end at 10 uS
itself (0.90 % of following against 1 %) while the tune bench steps by 14 %
and its next point down, 8.89 uS, no longer followed. Feasible trials of least
noise were then run on the tune bench at ss 85 C, where the low end binds, in
runs made outside the repository whose script was not kept. The table holds
six of them:

.. list-table::
   :header-rows: 1

   * - trial
     - noise, worst corner
     - lowest and highest working Gm at ss 85 C
   * - 199
     - 171.3 nV/sqrt(Hz)
     - 10.13, 40.57 uS
   * - 262
     - 171.3 nV/sqrt(Hz)
     - 9.82, 40.29 uS
   * - 282
     - 172.5 nV/sqrt(Hz)
     - 8.85, 40.88 uS
   * - 281
     - 173.2 nV/sqrt(Hz)
     - 8.84, 40.77 uS
   * - 264
     - 173.3 nV/sqrt(Hz)
     - 10.03, 40.22 uS
   * - 1 (the start point at vcm 0.50 V)
     - 173.5 nV/sqrt(Hz)
     - 7.72, 40.57 uS

Trial 282 became the chosen point, the trial of least noise that leaves both
tuning ends more than 2 % inside their rows, and trodequad.sizing.write wrote
it into runs/optuna-1-320/trial-282.sizes.toml. The flow's check of the
tuning ends was then mended (see The tuning ends below), and ``size
--rescore`` chose the same trial from the run.

.. list-table::
   :header-rows: 1

   * - variable
     - start
     - chosen, trial 282
   * - n, l2_ratio
     - 3, 1
     - 3.05, 1
   * - L1, W1/L1
     - 3 um, 0.82
     - 3.13 um, 0.82
   * - vcm
     - 0.6 V
     - 0.5 V
   * - cascode finger / L
     - 1 / 0.5 um
     - 1.22 / 0.5 um
   * - load finger / L
     - 5 / 4 um
     - 5.24 / 4.09 um
   * - load cascode finger / L
     - 10 / 1 um
     - 9.39 / 1.02 um
   * - CMFB pair, mirror finger / L
     - 8 / 2, 2 / 4 um
     - 7.93 / 1.95, 1.59 / 3.63 um
   * - booster pair finger / L
     - 10 / 0.3 um
     - 9.93 / 0.35 um
   * - booster tail, sink finger
     - 0.5, 1.2 um
     - 0.5, 1.13 um
   * - booster compensation plate
     - 8 um
     - 7.62 um

The flow's figures of the two points, from ``trodequad.sizing.evaluate`` on
2026-12-25 before the fits by common mode, at tt 27 C, ss 85 C and ff -40 C.
Only the quad_f1deg row is predicted from the fit, here the one fit at 0.6 V
of that day; with the fit at 0.5 V the flow reads 30.2, 29.8 and 30.2 MHz for
the chosen point (runs/grid/optuna-1-320/report.md, whose trial 282 differs
by one load finger):

.. list-table::
   :header-rows: 1

   * - row
     - start
     - chosen
   * - noise at 20 uS
     - 190.4, 157.4, 234.5 nV/sqrt(Hz)
     - 142.8, 121.0, 172.5 nV/sqrt(Hz)
   * - f1deg at 20 uS
     - 4.08, 4.52, 3.78 MHz
     - 5.39, 6.32, 4.84 MHz
   * - supply at 40 uS
     - 103.8, 98.5, 109.0 uA
     - 88.4, 83.7, 92.7 uA
   * - DC gain at 10 uS
     - 743, 748, 666
     - 1201, 1189, 1097
   * - booster peaking at 10 uS
     - 0.75, 0.66, 0.83 dB
     - 0.91, 0.82, 0.97 dB
   * - quad_f1deg, predicted
     - 41.3, 42.3, 40.6 MHz
     - 37.4, 39.5, 35.5 MHz

The NSGA-II front comes from the flow before the fits by common mode and the
mended tuning ends, and was not run again. The front (doc/sizing_front.png, drawn by ``python -m
trodequad.sizing.plot runs/nsga2-1-24x12 --out doc/sizing_front.png``) holds 22
points from 192.8 to 208.0 nV/sqrt(Hz), with f1deg from 3.3 to 7.9 MHz and
96.0 to 99.1 uA at 40 uS, all at vcm 0.54 or 0.56 V. It started from the start
point and its neighbours, each variable moved by up to a fifth of its range,
and after 12 generations it had not reached the lower common mode that the
Optuna search was given, so its noise stays above the Optuna point's. Every
front point sits within 4 uA of the supply row, so at 40 uS the supply current
is what the noise is traded against, while f1deg can be had nearly for free.

.. image:: sizing_front.png

The chosen point on sign-off
----------------------------

``signoff run signoff/tq_integrator.toml`` of 2026-12-25, first in the working
tree with trial 282's sizes in design/tq_integrator.sizes.toml and the
netlists, benches and quad layout built from them, and again in the
``.ci/run`` of a clean clone once they were committed (the same figures in
both), ended in SIGNOFF OPEN: every row of
the specification and of the project is met on the schematic, and the rows
stay pending only because the integrator has no layout yet. The stretch rows
of noise and offset stay unmet.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - noise
     - at most 250 nV/sqrt(Hz)
     - 142.8
     - 121.0
     - 172.5
   * - f1deg
     - at least 2 MHz
     - 5.39
     - 6.32
     - 4.84
   * - supply current at 20 uS
     - at most 100 uA
     - 77.7
     - 75.7
     - 79.9
   * - lowest, highest working Gm
     - at most 10, at least 40 uS
     - 6.02, 60.7
     - 8.85, 40.9
     - 5.12, 96.9
   * - THD
     - at most -40 dB
     - -60.3
     - -59.7
     - -59.8
   * - DC gain at 10, 20, 40 uS
     - at least 100
     - 1201, 2168, 2728
     - 1189, 2431, 3245
     - 1097, 1877, 2549
   * - output mean against vcm, worst
     - at most 20 mV
     - 11.0
     - 13.1
     - 9.0
   * - booster, CMFB peaking, worst
     - at most 2.3 dB
     - 0.91, 0.08
     - 0.82, 0.00
     - 0.97, 0.45
   * - drain error
     - at most 2 mV
     - 0.17
     - 0.00
     - 0.27
   * - quad_f1deg, extracted quad
     - at least 20 MHz
     - 31.4
     - 30.8
     - 31.7

Over 40 mismatch samples at tt, f1deg is 5.16 MHz at worst, and the offset's
3-sigma range reaches -12.7 mV against the 10 mV stretch row. Noise at ff -40 C
is still the binding figure, with a margin of 31 % against the 3 % of the
plan's probe, and the stretch row of 150 nV/sqrt(Hz) is met at tt and ss but
not at ff. The extracted quad's 1-degree frequency falls from the start
point's 42.6 MHz to 30.8 MHz. The flow's prediction, which leaves out the
extracted wiring, put it at 35.5 MHz at worst with the fit at 0.6 V, the only
one then; the prediction check with the fit at 0.5 V puts the extracted quad at
30.8 MHz with its wiring (doc/prediction.md).

The chosen point committed
--------------------------

The first try to commit trial 282 failed in the tests where the tools predict
rather than simulate: the device fit was then taken at |VGS| = 0.6 V for the
NMOS only, so at the sized 0.5 V the predicted 1-degree frequency of the bare
quads read up to 199 % of its allowed error and the predicted noise of the
cell 33 to 50 % high.

The fit is now taken at each common mode that a design or a case is predicted
at, one file each (design/sg13g2_lv_fit_vcm0.5.toml, _vcm0.6.toml and
_vcm0.7.toml, written by ``calibrate --vcm``; doc/calibration.md). Every reader
takes the fit of its design's vcm and refuses one of another common mode. At
0.5 V two of the fit's forms were too coarse for the spot checks: gds, a line
in VDS, was 5.3 to 6.0 % off at 120 mV, and the noise factor, interpolated
between 100 and 150 mV, 6.9 % off. The sweep now steps VDS by 25 mV above 50
mV, gds is its line times a table of the simulation over it, and gm/VDS is
taken at the VDS from a table of its own rather than as its mean over the
sweep, which moves by 12 % over 10 to 200 mV at L = 1 um and 0.5 V. With these
every spot check passes at the three common modes. The start point keeps its
rule, the width for 40 uS at 200 mV by the mean muCox, so its sizes did not
change; its predicted VDS lines moved by 0.1 mV.

The sizing flow's own prediction of the quad's row interpolates Gm and the
residual linearly in vcm between the fits at 0.5, 0.6 and 0.7 V, so a
candidate at a common mode between them is predicted from both. The chosen
point sits at 0.5 V, on a fit.

Trial 282 was first copied from runs/optuna-1-320/trial-282.sizes.toml, which
trodequad.sizing.write had written, into design/tq_integrator.sizes.toml, and
``make netlist-update`` wrote the netlists and benches from it; ``size
--rescore`` then wrote the same sizes under its own header (The tuning ends). The prediction
check of doc/prediction.md and the cell's prediction hold it within their
limits at every corner (tests/test_prediction.py,
tests/test_cell_prediction.py, run on 2026-12-25).

The tuning ends
---------------

The tune bench sweeps vtune over 25 points from 10 to 250 mV, spaced evenly in
log, and reads the lowest and highest Gm at which both drains hold within 2 mV
and follow vtune within 1 %. The flow first tested the ends at the vtune of 10
and 40 uS itself, which the bench never visits, so a point that works at 10
uS but not at the bench's grid point below it passed the flow and missed the
bench. That is how trial 199 passed the flow and read 10.13 uS on the tune
bench. The flow now tests the grid point at or below the 10 uS vtune and the
one at or above the 40 uS vtune (templates/sizing/point.j2, with the grid of
templates/benches/grid.j2, which the tune bench includes as well), and holds
the Gm there to the rows with a margin of 2 %: 9.8 and 40.8 uS. The margin is
the flow's own and tighter than the specification's rows; it is the margin by
which trial 282 was chosen. tests/test_evaluate.py holds the grid points, their
Gm and their verdict to the tune bench's own points at tt. On the committed
cell at ss 85 C, in a run of ``trodequad.sizing.evaluate`` of 2026-12-25 not
kept as a script, the flow read 8.854 and 40.879 uS at the grid points, and
the sign-off tune bench reads 8.8538 and 40.8786 uS.

``python -m trodequad size --rescore runs/optuna-1-320 --top 10`` evaluates the
ten feasible trials of least noise of that run again with the mended flow, in
order of noise, and writes the first that is still feasible into
design/tq_integrator.sizes.toml. Its run of 2026-12-25 (52 s on six workers,
report runs/optuna-1-320/rescore.md) found trials 199, 262, 281, 264, 1 and 290
infeasible, each by a tuning end, and wrote trial 282, whose sizes are those
committed before. Trial 262, at the same noise as 199, reads 9.82 and 40.29 uS
at ss 85 C on the tune bench and so meets the specification's rows, but not
the flow's margin. The run took 52 s on six workers by the shell's ``time``.

The full Optuna search was then run again with the mended flow, ``python -m
trodequad size --optuna --trials 320 --seed 1 --workers 8 --runs /tmp/runs
--out /tmp/optuna_best.toml`` on 2026-12-25, alone on the machine's eight
cores, and its report copied into runs/grid/optuna-1-320. It took 13.3 minutes (0.402 candidates a second; 13:17 wall time by
``/usr/bin/time``), found 20 feasible trials, and its best is again trial 282,
at 172.4 nV/sqrt(Hz), with the same sizes as the committed point except the
PMOS load finger, 5.20 um against 5.24 um (report
runs/grid/optuna-1-320/report.md; the sizes it wrote were not kept). Seed and
sampler are the same; the two runs draw the same candidates for their first
32 trials and part after that, where the new rows change the constraint
values that the sampler sees, and still reach at trial 282 points that differ
in that one finger. The committed point stays the rescored one, which differs from the new best by
that finger and 0.1 nV/sqrt(Hz) and whose figures this document gives. So
``make size``, which writes the search's best, would write the 5.20 um finger
today rather than the committed point.

Speed
-----

``trodequad.sizing.evaluate.measure_speed`` runs the same candidates at one
corner once batched and once with one ngspice process a candidate, and
tests/test_evaluate.py holds the two sets of figures equal. Run on 2026-12-25 with 16
candidates on the full cell at tt, before the searches and not in the same run
as them:

.. list-table::
   :header-rows: 1

   * - workers
     - batched
     - one process a candidate
     - ratio
   * - 1
     - 0.194 candidates/s
     - 0.181 candidates/s
     - 1.07
   * - 4
     - 0.632 candidates/s
     - 0.643 candidates/s
     - 0.98

The plan's goal of five times is missed, and the case stays as the listed miss
trodequad:miss:sizing_batch_speedup of tests/test_evaluate.py. A candidate's
own analyses dominate its cost. In timing runs of 2026-12-25 that were not
kept as a script, every operating point of the cell needed gmin
stepping, about 490 Newton iterations and 0.12 to 0.3 s, and a ``reset``
expands the kit's device subcircuits again, which costs 0.13 s, about as much
as loading them in a new process. A new process costs only 0.46 s more than a
reset, against 1.9 s for a candidate on the held circuit and 3.2 s on the free
one. Against the sign-off benches run one process each, the evaluator is
about 3.7 times faster, because it shares one search among the measurements of
a target and steps vtune without a reset.

The full searches of runs/optuna-1-320 and runs/nsga2-1-24x12 ran in 30.5 and 30.8 minutes with
both runs at once on the eight cores, four workers each, so neither reached
the plan's 30 minutes with the whole machine to itself; ``make size``, which
runs them one after the other on eight workers, was not run as one. The
first runs, with eight workers each and without the quad_f1deg row, took 13.1
and 12.5 minutes (their reports are not kept), and the Optuna search with the mended tuning ends, alone on
eight workers, 13.3 minutes (The tuning ends), inside the plan's 30 minutes.
