Triode quad tq_quad
===================

``tq_quad`` is the cross-coupled triode quad at the centre of the integrator.
M1a and M2a share the drain ``xa``, M1b and M2b share ``xb``, and each M2 is
driven from the opposite input. M2 is drawn at W1/n by n·L1 (eqn 3 of the
letter), so that its gate-drain capacitance cancels that of M1 while its
transconductance is n² smaller. Every source and the substrate are on ``vss``.
The drains are held at VDS by the cascodes of the integrator, and VDS sets Gm.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - function
   * - inp, inn
     - Metal3
     - balanced gate inputs, around vcm = 0.5 V, the committed design's
   * - xa, xb
     - Metal3
     - drains, to be held at VDS (10 to 250 mV)
   * - vss
     - Metal1
     - sources and the substrate guard ring

Sizes
-----

The sizes come from design/tq_integrator.sizes.toml, and ``trodequad
netlist`` writes cells/tq_quad.spice from it. They are the sizing flow's
chosen point (doc/sizing.rst), n = 3.05 and L1 = 3.13 um at vcm = 0.5 V, which
replaced the start point in the committed file. ``trodequad size --start``
writes the start point into design/tq_integrator.start.sizes.toml from the
device fit at 0.6 V and the equations (doc/prediction.md tells how). The
starting point takes n = 3 and L1 = 3 um, the quad of the plan's first
operating point, and the narrowest fingers on the 10 nm grid, with M1 n times
as wide as M2, that still reach 40 uS below VDS = 200 mV and below VDSSAT at
the weakest corner (ss, 85 C). Where that would take a finger over 10 um, the
fingers are sized for 40 uS at 250 mV, the top of the tuning range, instead,
and a quad that cannot reach 40 uS below 250 mV and VDSSAT with fingers of 10
um or less is refused with the finger it would need (tests/test_integrator.py
holds both sides of each step). It replaces the probe's M1 of 2 x 1.15/3 um.
The plan moved from n = 2 and vcm = 0.75 V to n = 3 and vcm = 0.6 V because
its probe of the whole cell found no point at n = 2 and 0.75 V that meets the
binding rows at 20 uS, and the lower overdrive and the larger n cut the noise
gain of the boosters (TrodeQuadSizer architecture, First operating point and
Budgets). The device fit is taken with the NMOS at |VGS| = vcm, one file for
each common mode (doc/calibration.md).

.. list-table::
   :header-rows: 1

   * - device
     - W per side
     - L
     - units per side
     - finger
     - start point: W, L, finger
   * - M1a, M1b
     - 2.56 um
     - 3.13 um
     - 2
     - 1.28 um
     - 2.46, 3, 1.23 um
   * - M2a, M2b
     - 0.84 um
     - 9.55 um
     - 2
     - 0.42 um
     - 0.82, 9, 0.41 um

Every unit is a separate ``sg13_lv_nmos`` with one gate. Lengths and finger
widths are held at or below 10 um, the fitted range of the lv model, and
fingers at or above 0.3 um on a 10 nm grid, where the PCell draws contacts.

The sizes file states both devices in full, as they are drawn, together with
n. The reader (``trodequad.sizes.read_sizes``) checks the one against the
other and refuses the file unless W2 = W1/n within half a grid step a finger
and L2 = n·L1 within half a grid step. n must be above 1. A deliberate offset
of L2 from the letter's rule is stated with the optional key ``l2_ratio``
(L2 = l2_ratio·n·L1, 1 when absent), so that an off-rule quad, such as the
one that the sizing flow may choose later or a planted fault, always says so
in its sizes file. The reader also refuses an unknown key, a cell other than
``tq_quad``, an odd unit count and a file that is not text.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - kit
     - ``ihp-sg13g2``
   * - cell
     - ``tq_quad``
   * - n
     - the letter's ratio, above 1
   * - l2_ratio
     - L2 over n·L1, optional, 1 by default
   * - [m1], [m2]
     - ``w_um`` (width per side), ``l_um`` and ``units`` (even); the finger
       width is w_um/units

Layout
------

layout/quad.py draws the cell with the SG13_dev PCells into
build/gds/tq_quad.gds. Three rows are placed, each ended by a dummy of its
own row's size with every terminal on ``vss``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - row
     - gates
     - units, left to right
   * - top
     - up
     - dummy, M2a, M2b, dummy
   * - middle
     - down
     - dummy, M1a, M1b, M1b, M1a, dummy
   * - bottom
     - up
     - dummy, M2b, M2a, dummy

The centroids of M1a and M1b coincide at the centre of the middle row. The
centroids of M2a and M2b coincide with each other on the same vertical line,
0.15 um above that centre, because the gates of the two M2 rows sit at y =
-1.855 and -11.595 um (mean -6.725 um) and those of the middle row at -6.875
um, in the GDS of the start point's sizes that ``make netlists layouts`` drew
on 2026-12-25; the sized quad was not measured for it. Gate wires
and drain wires never cross. The gate tracks (Metal2) run in the channels
above the top row and between the middle and bottom rows, and are joined by
Metal3 trunks at the left. The drain tracks run in the channels between the
top and middle rows and below the bottom row, and are joined by Metal3 trunks
at the right. A ``vss`` track lies between each row and the drain tracks of
its channel, so that the ends of the gate poly face ``vss`` and not a drain. A
channel shared by two rows gives each row its own pair of tracks (``vss xa xb
xa xb vss`` for the drains, ``inp inn inn inp`` for the gates), so that the
risers of the two rows never run side by side, wherever their units fall. The
bottom drain channel reads ``vss xa xb vss``. Both drain channels read the
same backwards with xa and xb swapped, so the two drains have the same
neighbours and the same wiring capacitance to ``vss``, which sets the
booster's load and the drain-node pole of the integrator. The generator draws
every even unit count from 2 to 8 this way, clean in DRC and LVS. A closed
ring of Activ, pSD, contacts and Metal1 ties the substrate around the cell,
and every ``vss`` track ends on it. tests/test_layout.py checks the ring on
the built GDS of the committed sizes and of two start points (4 units at n =
3, 8 units at n = 2): it must be closed, enclose every device, and hold
contacts of the kit size at a 0.40 um pitch inside its Activ and Metal1. The
committed ring holds 328 contacts (316 at the start point's sizes), as tests/test_layout.py counts them on the GDS built from the sizes.

The extracted wiring below is from ``signoff extract
signoff/tq_integrator.toml tq_quad`` of 2026-12-25 on the sized quad, in a
clean clone after its ``.ci/run``, from ``signoff run
signoff/tq_integrator.toml`` of 2026-12-25 on the started sizes, and from ``signoff run
signoff/tq_integrator.toml --only drc,lvs,pex,spec`` of 2026-12-25 on two
start points (``trodequad size --start --units 4`` and ``trodequad size
--start --n 2 --l1 4 --units 8``, which now take ``--cell tq_quad``, since the defaults at 8 units tune 10 uS
below 10 mV at ff_cold), each in a copy of the repository with that sizes
file in design/ and each clean in DRC and LVS. tests/test_layout.py holds the
two drains within 5 % of each other on all three, through ``signoff
extract``.

.. list-table::
   :header-rows: 1

   * - wiring capacitance
     - sized, n = 3.05, 2 units
     - started, n = 3, 2 units
     - n = 3, 4 units
     - n = 2, 8 units
   * - xa to vss
     - 16.56 fF
     - 15.81 fF
     - 23.57 fF
     - 36.48 fF
   * - xb to vss
     - 16.89 fF
     - 16.14 fF
     - 23.93 fF
     - 36.87 fF
   * - xa to xb
     - 28.65 fF
     - 27.31 fF
     - 39.89 fF
     - 60.39 fF
   * - inp to inn
     - 22.37 fF
     - 21.34 fF
     - 31.20 fF
     - 47.55 fF
   * - xa to inp, xb to inn
     - 0.20, 0.15 fF
     - 0.19, 0.14 fF
     - 0.29, 0.23 fF
     - 0.47, 0.38 fF
   * - xa to inn, xb to inp
     - 0.11, 0.12 fF
     - 0.10, 0.11 fF
     - 0.17, 0.19 fF
     - 0.32, 0.36 fF
   * - all wiring
     - 108.09 fF
     - 103.06 fF
     - 155.81 fF
     - 246.67 fF
   * - cell area
     - 866.45 um²
     - 824.7 um²
     - 1145.5 um²
     - 1677.9 um²

The drains match to 2.0 % at the sized quad and to 2.1 % at the started sizes. On the quad of the first
plan, the layout drawn before, with ``vss xa xb`` at the bottom, left them
40 % apart (14.67 and 10.46 fF). xb keeps about 0.3 fF more, because its
tracks run 0.6 um further to the outer trunk. At vcm = 0.6 V the 8-unit
start point gives quad_f1deg of 17.3 to 19.3 MHz, under the 20 MHz of the row
at every corner, and the 4-unit one 22.6 to 25.2 MHz. They are start points
of the layout tests, not sized designs.

Quad bench
----------

benches/quad.sp holds both drains at VDS with sources and drives the gates
with balanced inputs around the committed design's vcm, 0.5 V. A bounded secant search on VDS (5 to
300 mV, 12 steps) sets Gm = (i_out1 - i_out2)/v_id to 20 uS within 0.1 %. The
bench then sweeps AC from 10 kHz to 10 GHz and prints the frequency where the
phase departs 1 degree from its 10 kHz value, and the signed phase at 100 MHz
(a lead is positive). A search that ends outside its tolerance prints
``converged = 0``.

The schematic figures below are from ``signoff sim signoff/tq_integrator.toml
quad --schematic --corner CORNER`` and the extracted ones from the
``signoff run`` of ``.ci/run``, both run on 2026-12-25 on the sized quad in a
clean clone. The phase at 100 MHz after extraction was not read from that
run. The start point's quad gave 59.1 to 59.2 MHz on the schematic and 42.6 to
44.4 MHz after extraction at 0.6 V, and the quad of the first plan, at vcm =
0.75 V, 141.6 to 155.1 MHz and 69.1 to 71.0 MHz in the runs of 2026-12-24 and
2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner
     - VDS
     - f1deg, schematic
     - f1deg, extracted
     - phase at 100 MHz, schematic
   * - tt, 27 C
     - 66.9 mV
     - 38.8 MHz
     - 31.4 MHz
     - +2.58 degree
   * - ss, 85 C
     - 101.9 mV
     - 37.2 MHz
     - 30.8 MHz
     - +2.69 degree
   * - ff, -40 C
     - 40.7 mV
     - 40.1 MHz
     - 31.7 MHz
     - +2.49 degree

The row quad_f1deg asks at least 20 MHz, the quad's 0.1 degree share of the
phase budget at 2 MHz, and is met at all three corners.

Extraction and the post-layout flag
-----------------------------------

The residual of the compensated quad is a lead at every corner, and after
extraction it is about 1.24 times as large (-1432 against -1770 aF at tt).
Most of the change comes from the device model, not from the wiring. signoff simulates every extracted device
with the kit's ``pre_layout=0``, which in the lv model shortens the gate
overlap (``lov``) by 9 nm and moves the charge model's length offset
(``dlq``) by 20 nm. Both remove gate-drain capacitance in proportion to the
gate width, about 0.24 fF per um at tt, so the wider M1 loses more. By the
device fit (``DeviceFit.cgd_f`` of design/sg13g2_lv_fit_vcm0.5.toml, at the VDS
that the quad bench of the ``signoff run`` of 2026-12-25 tuned at each
corner), an M1 unit (1.28/3.13 um) loses 301 aF at tt, 0.235 fF per um, and an
M2 unit (0.42/9.55 um) 102 aF, 0.242 fF per um. That is 1.61 fF on the eight
active units at tt, and 1.49 and 1.73 fF at ss_hot and ff_cold. The extracted
wiring from the drains to the gates adds 60.8 aF of lag back.

The run of ``trodequad predict --extracted build/extracted/tq_quad.spice`` of
2026-12-25 on the sized quad (doc/prediction.md) simulates the extracted quad
three ways at tt:

.. list-table::
   :header-rows: 1

   * - extracted netlist
     - Cgd1 - Cgd2
     - f1deg
   * - as signoff simulates it (``pre_layout=0``, wiring)
     - -1770 aF
     - 31.4 MHz
   * - wiring dropped
     - -1831 aF
     - 30.4 MHz
   * - wiring dropped and ``pre_layout=1``
     - -1432 aF
     - 38.8 MHz, the schematic's figure

The flag expects the extraction to return what it takes away, the coupling
of the gate to the contacts and first metal of source and drain beside it.
The kit's Magic technology file, in its extract section, leaves the
capacitance of device areas to the models and excludes transistor regions
from the parasitic capacitance to diffusion, and the extraction that signoff
runs returns 0.57 fF of coupling between the drains and the gates in all at
the sized quad (0.55 fF at the start point's, tests/cases/extracted_quad_wiring.spice),
most of it between the tracks, against the 1.61 fF that the flag removes. The signed-off quad therefore
lacks about 1.1 fF of gate-drain capacitance, spread in proportion to gate
width, and its quad_f1deg (30.8 to 31.7 MHz) is a lower bound: a quad whose
extraction returned the gate-edge coupling would lie between that and the
schematic's 37.2 to 40.1 MHz. This is listed as a
``tool:`` row in signoff/pending (trodequad:tool:gate_edge_extraction). The
prediction check stands in for it: it predicts every phase figure with the
flag both ways, and holds the extracted quad, with and without its wiring and
with the flag set back, to ngspice (tests/test_prediction.py) and to the
figures of the ``signoff run`` of CI (.ci/run).
