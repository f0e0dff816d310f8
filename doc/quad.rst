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
their units fall. The generator draws every even unit count from 2 to 8 this
way, clean in DRC and LVS. A closed ring of Activ, pSD, contacts and Metal1
ties the substrate around the cell, and every ``vss`` track ends on it.
tests/test_layout.py checks the ring on the built GDS of the committed sizes
and of two start points (4 and 8 units): it must be closed, enclose every
device, and hold contacts of the kit size at a 0.40 um pitch inside its Activ
and Metal1.

The figures below are from a ``signoff run`` of 2026-12-25 on the started
sizes. The cell measures 43.34 um by 18.69 um (810.0 um²) and has 94.85 fF of
wiring capacitance in all. The drain-to-gate couplings are 0.26 fF (xa to
inp), 0.20 fF (xb to inn), 0.15 fF (xa to inn) and 0.17 fF (xb to inp). The
drains see 14.67 fF (xa) and 10.46 fF (xb) of wiring to ``vss`` and 25.06 fF
between each other, and the gates 19.81 fF between each other. The two drain
nodes are not matched to ground, which the integrator's drain-node pole will
see.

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

The residual of the compensated quad is a lead at every corner. Most of the
drop after extraction comes from the device model and not from the wiring.
Extracted devices carry ``pre_layout=0``, which shortens the modelled gate
overlap by 9 nm. The overlap capacitance grows with W and so favours M1, whose
gate-drain capacitance gives a lag, and less of it leaves a larger lead. The
schematic with ``pre_layout=0`` on every device gave 63.5 MHz at tt, the same
as the extracted netlist with its wiring capacitors removed (two runs of the
quad bench through ``trodequad.spice`` on 2026-12-24, on the first estimate of
the plan, W1 = 4.4 um, where the extracted figure was 69.5 MHz). The
extracted couplings add about 0.13 fF more on the M1 pairs (xa to inp, xb to
inn) than on the M2 pairs, a small lag that raises the figure again. The two
modified decks of those runs were not kept, so the runs cannot be repeated as
written, and they were not repeated on the started sizes.
