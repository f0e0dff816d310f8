Design review
=============

The plan of ``tq_integrator`` and of the sizing tool was reviewed before any
design work, with the specification and the plan as the only inputs. Concrete
cases were worked through the plan at the first operating point (tt, n = 2,
W1/L1 = 1.1, L1 = 4 um, cascode 20/0.5 um) and at the worst corner for each
budget. Most figures below are hand calculations. Those marked as simulated are
taken from the document "Design review of the first plan", which reports
ngspice 45 runs on kit devices with behavioural boosters at the first operating
point and one repeat of the booster lag run of R1 with the same result. None of
those runs was repeated for this document.

The plan was changed for every finding. No limit of the specification was
changed.

Findings
--------

A test or row named with its step of the plan does not exist yet. Tests named
without a step exist and run in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A booster with a unity-gain frequency fu of 20 MHz gives 3.7 degrees of
       lag at 2 MHz and an f1deg of 0.54 MHz (simulated). At 50 MHz the lag is
       still 1.54 degrees. Above its pole the booster gain is in quadrature, so
       the drain node moves in quadrature with the signal, and the triode
       conductance of the side turns this into a lag of
       (f/fu)·(g_side/gm_cas). The term ω·Cx/(gm_cas·(1 + A)) of the plan was
       50 to 75 times too small.
     - serious
     - The lag term is carried in the equations and in the phase budget. fu
       must be at least 150 MHz at the worst corner and below the drain-node
       pole. Because g_side/gm_cas is at least n·UT/VDS, a larger VDS reduces
       the lag.
     - tests/test_equations.py holds the lag term of the equation module to
       the two simulated points within 15 %. tests/test_integrator_benches.py
       holds the gm bench's f1deg to the lag term within 10 % on a stand-in
       cell with single-pole boosters, and tests/test_cell_prediction.py the
       predicted f1deg of the cell to the gm bench within 30 % (9 to 15 %
       high). The integrator layout: rows booster_peaking and f1deg after
       extraction, planned.
   * - R2
     - PSP gives Vth = 0.20 V and VDSSAT = 0.44 V at vcm = 0.75 V, so Vov is
       0.55 V instead of the assumed 0.35 V. The booster noise gain
       g_side/Gm is then 13 at tt (12.9 simulated) and 16 to 18 at ff and
       -40 C. The quad and cascodes give 155 nV/sqrt(Hz), and with 8 uA
       boosters the total reaches about 280 to 330 nV/sqrt(Hz) against the
       specification's 250.
     - serious
     - Noise is budgeted at ff and -40 C with the calibrated Vov. The noise
       gain is cut first, by a lower vcm (near 0.6 V), a larger VDS or
       n = 3. The two boosters are budgeted 35 to 55 uA together.
     - tests/test_equations.py holds the noise gain of the equation module
       to g_side/Gm from eqns 2a and 3 and to 13 at the first point, and the
       quad's own noise to 155 nV/sqrt(Hz) within 15 %.
       tests/test_calibrate.py holds the fitted Vth and VDSSAT to the first
       operating point (0.20 V and 0.44 V at L = 4 um, tt), and the spot
       checks hold Vth within 10 mV and VDSSAT within 3 % of a direct
       simulation at L = 3 um, W = 5 um at every corner. The fitted Vov
       at L = 4 um is 0.537 V at tt. tests/test_prediction.py holds the
       quad's noise at 1 MHz, predicted from the fit, to ngspice within
       30 % at every corner. Row noise on the integrator's schematic at
       every corner (234.5 nV/sqrt(Hz) at ff_cold), with the cell's predicted
       noise within 30 % (tests/test_cell_prediction.py).
   * - R3
     - The triode rule "VDS below half of Vov" caps Gm at 37 uS at ss and
       85 C in one estimate, short of the 40 uS tuning row.
     - minor
     - The triode limit is the model's VDSSAT at each corner.
     - Rows gm_tune_low and gm_tune_high on the integrator's schematic at
       every corner (48.2 uS at ss_hot at the 250 mV end of the sweep).
   * - R4
     - The fault booster_gain_collapsed was to be caught by the THD row. A
       collapsed booster still gives -65 to -84 dB (-84 dB simulated at a
       booster gain of 0.5), because the drain-node ripple adds even orders
       that cancel in the differential output and the bench retunes Gm.
       Where Gm can no longer reach 20 uS the run is void, which is not a
       catch.
     - serious
     - The fault is kept as the specification names it and listed as a miss
       with this analysis. A second fault, booster_gain_collapsed_drain,
       applies the same patch and is caught by the drain_error row. Every
       tuned bench prints the Gm its search reached and a convergence flag,
       so a search at its bound fails a row instead of voiding the run.
     - tests/faults/booster_gain_collapsed.patch and its two fault entries,
       which stay pending until the integrator is laid out (their build
       draws the layout). The patched cell on the schematic is in the
       cell reference "Integrator tq_integrator", section Faults. Every
       tuned bench holds its flag and reached Gm (case 3).
   * - R5
     - A five-transistor booster with a PMOS input pair reaches about 0.41 V
       at its output. The cascode gate needs 0.32 V at vtune = 62 mV but
       about 0.6 V at 250 mV.
     - minor
     - The booster output range is checked at both ends of the tuning range
       at every corner, and the booster and cascode are chosen so that it
       holds.
     - tests/test_booster.py holds the booster output inside the range of
       its output cascodes at 10, 20 and 40 uS at every corner, and the tune
       bench counts a point only where the drains follow vtune within 1 %.
       Rows gm_tune_low, gm_tune_high and drain_error on the schematic.
   * - R6
     - Benches with held outputs never load the CMFB. The quad current per
       side spans 5.6 to 21 uA over 10 to 40 uS and the corners. A pair-fed
       CMFB balanced at half its tail is 92 to 95 % steered at 40 uS, with
       about 74 mV of common-mode error.
     - serious
     - A closed-integrator bench runs at 10, 20 and 40 uS at every corner,
       with rows for common-mode error and CMFB peaking. Part of the load
       current follows vtune through a replica, so the CMFB only trims. The
       load range and the loop margins are constraints of the sizing flow.
     - Rows cm_error (9.1 mV at worst) and cmfb_peaking (0.09 dB at worst)
       of the integrator bench at 10, 20 and 40 uS on the schematic, and
       constraints of the sizing flow at 10 uS.
   * - R7
     - An Optuna trial at W1/L1 = 0.40 cannot reach 20 uS at ss and 85 C
       (18.4 uS at 250 mV). Its measure fails, the error is raised and
       ``make size`` stops.
     - serious
     - Every candidate ends as converged, at bound or failed. An infeasible
       candidate returns its measured shortfall as a constraint violation,
       never zero. Tool errors (missing kit, ngspice crash, unparsed line)
       still stop the run.
     - tests/test_evaluate.py and tests/test_search.py: a quad too narrow
       for ss 85 C ends at the bound of its search with its shortfall in uS,
       and the search goes on; tool errors stop it with one line.
   * - R8
     - n = 3 with L1 = 4 um gives L2 = 12 um. The lv model is fitted for L
       and W from 0.13 to 10 um and is not binned, so ngspice extrapolates
       without a warning.
     - serious
     - n·L1 and every finger width are held at or below 10 um, both in the
       search space and in the sizes-file reader.
     - tests/test_sizes.py and tests/test_start.py: the reader accepts
       L2 = 10.00 um and refuses 10.01 um, and so does the starting point
       (n = 2.5 with L1 = 4 and 4.004 um). The calibration refuses a sweep
       past 10 um and the fit refuses to extrapolate (tests/test_calibrate.py).
       The sizing flow's variables have bounds, and a derived length or
       finger past 10 um fails with its excess (tests/test_evaluate.py).
   * - R9
     - The tune and CMFB benches judged device regions and inner loop gains.
       On the extracted netlist the devices are renumbered and no loop can
       be broken inside the flat cell, so these runs would be void and the
       binding tune rows would fail on a clean cell.
     - serious
     - Benches judge only labelled nets (xa, xb and the booster outputs ga,
       gb, labelled in the top cell). The cell works at a tuning point when
       both drain errors are at most 2 mV and both booster outputs are
       inside their range. Loops are judged by the peaking of a closed-loop
       response driven at a port (vtune to xa, vcm to the output mean).
     - tests/test_layout.py (port labels of ``tq_quad`` on the GDS). The
       tune bench judges the drain nodes and a response driven at vtune, and
       the integrator bench the peaking from vtune to xa and from vcm to the
       output mean. The integrator layout: labels of the top cell, tune and
       loop rows after extraction, planned.
   * - R10
     - Offset at tt over 40 samples is about 14 mV sigma at the input, or
       42 mV 3-sigma, against the 10 mV stretch row. The booster offset is
       multiplied by the noise gain. Meeting the row needs about 430 um²
       per booster input device, whose capacitance would pull the
       drain-node pole down to 11 MHz.
     - minor
     - None. The booster is not sized for offset, because the added
       capacitance would fail the phase row. The row is expected to stay
       unmet unless the noise gain falls.
     - Stretch row offset_3sigma from the offset bench over 40 samples at
       tt: -17.9 to +17.4 mV on the schematic, listed as pending.
   * - R11
     - The bare quad with ideal drain bias reaches 1 degree only near 1 GHz,
       so a sweep to 100 MHz finds no crossing and the measure fails.
     - minor
     - The quad bench sweeps to 10 GHz. Its own row asks at least 20 MHz,
       the quad's share of 0.1 degree at 2 MHz.
     - Row quad_f1deg (see below). tests/test_quad_bench.py holds the
       bench's f1deg against gm·tan(1°)/(2π·Cgd) on the uncompensated pair.
   * - R12
     - In the whole cell the booster lag (0.4 degrees or more) swamps the
       quad term (0.05 degrees), so a flipped sign of (Cgd1 - Cgd2) changes
       nothing there.
     - minor
     - The sign test compares predicted and simulated phase on a bare quad
       with L2 off the rule.
     - tests/test_phase_sign.py compares the signed phase of the equation
       module with an ngspice AC run of a bare quad, once with L2 longer and
       once shorter than the rule. The fault cgd_sign_flipped plants the
       flipped sign and must make that test fail.
   * - R13
     - The fault l2_equals_l1 is caught only while L1 is about 3 um or more.
       At L1 = 4 um it gives an f1deg of 1.08 MHz against 2 MHz.
     - minor
     - None to the design. If sizing picks a shorter L1, the fault is listed
       as a miss with its figure.
     - The integrator layout: fault l2_equals_l1 after extraction, planned.

The quad bench is held by three binding rows of the project, at tt, ss_hot and
ff_cold on the extracted quad.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - row
     - figure
     - limit
   * - quad_f1deg
     - quad.f1deg_mhz of the bare quad, drains held at VDS, secant-tuned to
       Gm = 20 uS, AC from 10 kHz to 10 GHz
     - at least 20 MHz
   * - quad_converged
     - convergence flag of the quad bench search
     - equal to 1
   * - quad_gm
     - quad.gm_us reached by the search
     - within 1 % of 20 uS

Points found sound
------------------

The review checked these points and found no fault:

- supply current below 100 uA, even with 20 uA boosters
- headroom of the NMOS stack at 40 uS at ss and 85 C
- Gm linear in VDS within 6 % from 10 to 250 mV
- Cgd mismatch under the kit's mismatch model (about 0.007 degree), so the
  quad does not limit the 1 MHz mismatch row
- first-order non-quasi-static terms cancel for any n
- area of about 8000 to 11000 um²
- THD of a healthy cell of about -76 dB
- the letter's uncompensated case at 0.29 to 0.30 MHz from eqns 2a and 2b (the
  equation module gives 0.306 MHz, and tests/test_equations.py holds it to
  0.30 MHz within 5 %)
- eqn 4 of the letter giving 3.47 dB at n = 2 and 0.13 dB at n = 10
- CI time of about 30 minutes by estimate

One point of that list does not hold as stated. The review found the
compensated residual to be a lag at every corner for L1 from 1 to 8 um. The
quad bench on ``tq_quad`` at the started sizes (L1 = 4 um, n = 2) shows a lead
at all three corners, +0.67 degree at 100 MHz at tt on the schematic and
+1.43 degree on the extracted cell, in the runs of ``signoff sim`` of
2026-12-24 given in the section Quad bench of the cell reference "Triode quad
tq_quad". The sign test of the equation module against a bare quad settles
which sign the equations give. Nothing in the plan depends on the sign yet,
because quad_f1deg reads the magnitude of the departure.

Second review
-------------

A second review of the plan raised four more cases, found by reading. Case 1
was then checked with the short study deck studies/pmos_load.sp (a plain
``sg13_lv_pmos`` load, mirror-biased at 17 uA, W = 2L, 0.45 V across it, run
with ``trodequad deck``), and the case holds with a wider margin than the
review assumed. Cases 2 to 4 were not simulated. Cases 1 to 3 are covered by
the integrator's benches on its schematic. Case 4 needs the twin, which does
not exist yet, and stands as a row of the pending list until its bench is
built and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - No row holds the DC gain of the integrator, and plain PMOS loads make
       it too low. At the first point (17 uA per side, Gm = 20 uS, 3.2 pF,
       unity gain at 1 MHz) a load output conductance of 1 uS (Early voltage
       17 V) gives a DC gain of 20. The phase error at 1 MHz is then
       atan(1/20) = 2.9 degrees. Staying under 1 degree needs less than
       0.35 uS. The study deck gives 2.30 to 4.43 uS at tt and 27 C for L
       from 4 down to 0.5 um, and 3.73 uS at ss and 85 C for L = 4 um, so a
       plain load limits the DC gain to about 5 to 9. These are the figures
       printed by ``trodequad deck studies/pmos_load.sp`` and by the
       same command with ``--process ss --temp 85``, both run on 2026-12-24.
     - serious
     - The PMOS loads are cascoded. A binding row holds the differential DC
       gain with the outputs free at 100 or more, at 10, 20 and 40 uS and at
       every corner.
     - Row dc_gain of the integrator bench at 10, 20 and 40 uS on the
       schematic: 400 (ss_hot, 40 uS) to 952. tests/test_study_load.py keeps
       the study's finding that a plain load stays under 100.
   * - 2
     - Two integrators in a loop latch in common mode. A higher input common
       mode lowers both outputs, so a loop of two cells has positive
       common-mode feedback. Started with A high and B low, the quad of B
       sinks about 32 uA per side at VDS = 62 mV against a load of 17 uA
       plus trim, and the loop stays there.
     - serious
     - The CMFB must be able to turn off the whole load current, and its
       transconductance must exceed gm1 + gm2 at 40 uS. A binding bench
       closes two cells in a loop and starts them latched.
     - Row out_of_latch of the loop bench at every corner on the schematic
       (escape after 0.43 to 0.85 us). tests/test_closed_benches_loops.py
       runs a copy of the cell whose CMFB has no authority, which must stay
       latched.
   * - 3
     - No row holds the reached Gm or the convergence flag of the tuned
       benches. A secant search stopped at its bound (vtune at 250 mV with
       Gm near 80 uS, for example) flatters the noise and the 1-degree
       frequency.
     - serious
     - Every tuned bench has two binding rows, at every corner and mismatch
       sample: the convergence flag equal to 1, and gm_us within 1 % of its
       target. The rule carries to every later tuned bench.
     - Rows quad_converged and quad_gm of the quad bench, and the BENCH_gm
       and BENCH_converged rows of the gm, supply, noise, thd, loop and
       offset benches and integrator_gm and integrator_converged of the
       integrator bench, at tt, ss_hot and ff_cold and in the mismatch
       samples of the gm and offset benches (the integrator's on its
       schematic). The same two rows come with each later tuned bench.
   * - 4
     - The specification requires the twin to show the lower 1-degree
       frequency, but only the stretch row twin_ratio (at least 5) measures
       it, so sign-off still passes when the twin shows the higher one. With
       L1 = 1 um the booster lag sets both results and the ratio can fall
       to 1.
     - serious
     - A binding project row holds twin.f1deg_ratio above 1 at all three
       corners. The stretch row at 5 is kept.
     - Pending row trodequad:miss:twin_lower_binding. The integrator
       benches and the twin: ratio row, planned.

Review of the changed plan
--------------------------

The plan changed after a probe of the whole cell moved it to vcm = 0.6 V and
n = 3, and one reviewer read the changed plan with the specification, the
first review and the probe's report, and ran short ngspice checks of one side
of the probe's cell. Each finding changed the plan. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Two cells in a loop, one with its inputs at ``vdd``: its quad side
       draws 2.3 to 3.2 times its nominal current, which a CMFB trimming
       around a fixed replica cannot source, while the other cell's quad is
       off and cannot pull its outputs down. The probe's cell sat latched
       after 100 us.
     - serious
     - The load bias comes from a replica of one unit of each quad side,
       gated by inp and inn, so the load current follows the input common
       mode. The loop bench has a fixed length and prints its escape time.
     - Row out_of_latch of the loop bench on the schematic at every corner.
       tests/test_closed_benches_loops.py holds a copy of the cell without
       CMFB authority latched.
   * - F2
     - DC gain at 10 uS at ff and -40 C: the probe's NMOS side alone gives
       8.6 Mohm, a gain of 86 even with an ideal load.
     - serious
     - Booster gain at least 40 dB at the 10 uS point at every corner, and
       the NMOS-side output resistance at least 15 Mohm per side at 10 uS as
       a sizing constraint.
     - tests/test_booster.py (50.8 dB at worst at the start point, ss and
       85 C). Row dc_gain on the schematic, and the DC gain at 10 uS as a
       constraint of the sizing flow at every corner.
   * - F3
     - The probe's five-transistor booster left 2.1 to 2.8 mV of drain error
       at 20 uS and up to 12.1 mV at 10 uS, so the tune bench would find no
       working point at 10 uS.
     - serious
     - A folded-cascode booster with a PMOS pair and gain to spare, its
       offset checked at 10, 20 and 40 uS at every corner.
     - tests/test_booster.py (offset under 1 mV at all nine points). Rows
       drain_error (0.20 mV at worst) and the tune rows on the schematic.
   * - M1
     - The plan's 150 MHz booster unity-gain frequency was not needed. The
       probe met the phase row with 96 to 137 MHz.
     - minor
     - The fixed figure is dropped. The booster lag at 2 MHz is held at each
       corner instead.
     - Row f1deg on the schematic (3.78 MHz at worst at the start point with
       a booster of 136 to 161 MHz, 4.84 MHz on the sized cell), and f1deg as
       a constraint of the sizing flow at every corner.

Coverage
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - covered now
     - waiting for a later step of the plan
   * - R1 to R12, cases 1 to 3, F1 to F3 and M1, on the integrator's
       schematic where the cell is named; R7, R8, F2 and M1 in the sizing
       flow (doc/sizing.rst, tests/test_search.py and tests/test_evaluate.py)
     - the same rows after the integrator is laid out and extracted, R4 (the
       faults run on the layout), R13, case 4

The pending row trodequad:study:review_table stays open until every finding and
case above has its test or row in place.
