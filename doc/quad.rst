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
     - balanced gate inputs, around vcm = 0.75 V
   * - xa, xb
     - Metal3
     - drains, to be held at VDS (10 to 250 mV)
   * - vss
     - Metal1
     - sources and the substrate guard ring

Sizes
-----

The sizes come from design/tq_quad.sizes.toml, which ``trodequad size
--start`` writes from the device fit and the equations (doc/prediction.md
tells how), and ``trodequad netlist`` writes cells/tq_quad.spice from it.
The starting point keeps n = 2 and L1 = 4 um of the plan and takes the
narrowest M1 on the 10 nm grid that still reaches 40 uS below VDS = 200 mV and
below VDSSAT at the weakest corner (ss, 85 C). It replaces the first estimate
of the plan (W1 = 4.4 um per side).

.. list-table::
   :header-rows: 1

   * - device
     - W per side
     - L
     - units per side
     - finger
   * - M1a, M1b
     - 3.92 um
     - 4 um
     - 2
     - 1.96 um
   * - M2a, M2b
     - 1.96 um
     - 8 um
     - 2
     - 0.98 um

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
0.15 um above that centre, because the gates of the two M2 rows sit at
y = -2.14 and -13.18 um (mean -7.66 um) and those of the middle row at
-7.81 um. Gate wires and drain wires never cross. The gate tracks (Metal2) run
in the channels above the top row and between the middle and bottom rows, and
are joined by Metal3 trunks at the left. The drain tracks run in the channels
between the top and middle rows and below the bottom row, and are joined by
Metal3 trunks at the right. A ``vss`` track lies between each row and the
drain tracks of its channel, so that the ends of the gate poly face ``vss``
and not a drain. A channel shared by two rows gives each row its own pair of
tracks (``vss xa xb xa xb vss`` for the drains, ``inp inn inn inp`` for the
gates), so that the risers of the two rows never run side by side, wherever
their units fall. The bottom drain channel reads ``vss xa xb vss``. Both drain
channels read the same backwards with xa and xb swapped, so the two drains
have the same neighbours and the same wiring capacitance to ``vss``, which
sets the booster's load and the drain-node pole of the integrator. The generator draws every even unit count from 2 to 8 this
way, clean in DRC and LVS. A closed ring of Activ, pSD, contacts and Metal1
ties the substrate around the cell, and every ``vss`` track ends on it.
tests/test_layout.py checks the ring on the built GDS of the committed sizes
and of two start points (4 and 8 units): it must be closed, enclose every
device, and hold contacts of the kit size at a 0.40 um pitch inside its Activ
and Metal1.

The extracted wiring below is from ``signoff run signoff/tq_integrator.toml
--only drc,lvs,pex,spec`` of 2026-12-25 on the started sizes and on two start
points (``trodequad size --start --units 4`` and ``--units 8``), each clean in
DRC and LVS. tests/test_layout.py holds the two drains within 5 % of each
other on all three, through ``signoff extract``.

.. list-table::
   :header-rows: 1

   * - wiring capacitance
     - started, 2 units
     - 4 units
     - 8 units
   * - xa to vss
     - 14.66 fF
     - 21.62 fF
     - 36.48 fF
   * - xb to vss
     - 14.99 fF
     - 21.98 fF
     - 36.87 fF
   * - xa to xb
     - 25.06 fF
     - 36.28 fF
     - 60.39 fF
   * - inp to inn
     - 19.81 fF
     - 28.59 fF
     - 47.55 fF
   * - xa to inp, xb to inn
     - 0.26, 0.20 fF
     - 0.31, 0.25 fF
     - 0.47, 0.32 fF
   * - xa to inn, xb to inp
     - 0.15, 0.17 fF
     - 0.20, 0.22 fF
     - 0.38, 0.36 fF
   * - all wiring
     - 99.36 fF
     - 146.19 fF
     - 246.67 fF
   * - cell area
     - 836.0 um²
     - 1072.7 um²
     - 1677.9 um²

The drains matched to 2.3 % at the started sizes, where the layout drawn
before, with ``vss xa xb`` at the bottom, left them 40 % apart (14.67 and
10.46 fF). xb keeps about 0.3 fF more, because its tracks run 0.6 um further
to the outer trunk. The 8-unit start point gives quad_f1deg of 19.73 MHz at
ff_cold, under the 20 MHz of the row, with the old layout as with this one.
It is a start point of the layout tests, not a sized design.

Quad bench
----------

benches/quad.sp holds both drains at VDS with sources and drives the gates
with balanced inputs around vcm = 0.75 V. A bounded secant search on VDS (5 to
300 mV, 12 steps) sets Gm = (i_out1 - i_out2)/v_id to 20 uS within 0.1 %. The
bench then sweeps AC from 10 kHz to 10 GHz and prints the frequency where the
phase departs 1 degree from its 10 kHz value, and the signed phase at 100 MHz
(a lead is positive). A search that ends outside its tolerance prints
``converged = 0``.

The schematic figures below are from ``signoff sim signoff/tq_integrator.toml
quad --schematic --corner CORNER``, run on 2026-12-24 at each corner. The
extracted figures are the quad bench runs of the ``signoff run`` of
2026-12-25 on the layout with the shared channels described above (69.08 MHz
worst, at ff_cold). The layout drawn before, with one track pair a channel,
gave 68.79 MHz worst in the ``signoff run`` of 2026-12-24.

.. list-table::
   :header-rows: 1

   * - corner
     - VDS
     - f1deg, schematic
     - f1deg, extracted
     - phase at 100 MHz, schematic
     - phase at 100 MHz, extracted
   * - tt, 27 C
     - 70.2 mV
     - 149.2 MHz
     - 70.4 MHz
     - +0.67 degree
     - +1.42 degree
   * - ss, 85 C
     - 98.9 mV
     - 141.6 MHz
     - 71.0 MHz
     - +0.71 degree
     - +1.41 degree
   * - ff, -40 C
     - 46.7 mV
     - 155.1 MHz
     - 69.1 MHz
     - +0.64 degree
     - +1.45 degree

The row quad_f1deg asks at least 20 MHz, the quad's 0.1 degree share of the
phase budget at 2 MHz, and is met at all three corners.

Extraction and the post-layout flag
-----------------------------------

The residual of the compensated quad is a lead at every corner, and after
extraction it is about twice as large. Most of the change comes from the
device model, not from the wiring. signoff simulates every extracted device
with the kit's ``pre_layout=0``, which in the lv model shortens the gate
overlap (``lov``) by 9 nm and moves the charge model's length offset
(``dlq``) by 20 nm. Both remove gate-drain capacitance in proportion to the
gate width, about 0.25 fF per um at tt, so the wider M1 loses more. By the
device fit (``DeviceFit.cgd_f`` of design/sg13g2_lv_fit.toml, at the tuned
VDS of each corner), an M1 unit (1.96/4 um) loses 491 aF at tt and an M2 unit
(0.98/8 um) 247 aF, 2.95 fF on the eight active units, and 2.79 and 3.13 fF at
ss_hot and ff_cold. The extracted wiring from the drains to the gates adds
70.4 aF of lag back.

The run of ``trodequad predict --extracted build/extracted/tq_quad.spice`` of
2026-12-25 (doc/prediction.md) simulates the extracted quad three ways at tt:

.. list-table::
   :header-rows: 1

   * - extracted netlist
     - Cgd1 - Cgd2
     - f1deg
   * - as signoff simulates it (``pre_layout=0``, wiring)
     - -789 aF
     - 70.4 MHz
   * - wiring dropped
     - -860 aF
     - 64.7 MHz
   * - wiring dropped and ``pre_layout=1``
     - -372 aF
     - 149.2 MHz, the schematic's figure

The flag expects the extraction to return what it takes away, the coupling
of the gate to the contacts and first metal of source and drain beside it.
The kit's Magic technology file, in its extract section, leaves the
capacitance of device areas to the models and excludes transistor regions
from the parasitic capacitance to diffusion, and the extraction that signoff
runs returns 0.78 fF of coupling between the drains and the gates in all,
most of it between the tracks, against the 2.95 fF that the flag removes. The
signed-off quad therefore lacks about 2 fF of gate-drain capacitance, spread
in proportion to gate width, and its quad_f1deg (69 to 71 MHz) is a lower
bound: a quad whose extraction returned the gate-edge coupling would lie
between that and the schematic's 141 to 155 MHz. This is listed as a
``tool:`` row in signoff/pending (trodequad:tool:gate_edge_extraction). The
prediction check stands in for it: it predicts every phase figure with the
flag both ways, and holds the extracted quad, with and without its wiring and
with the flag set back, to ngspice (tests/test_prediction.py) and to the
figures of the ``signoff run`` of CI (.ci/run).
