Integrator tq_integrator
========================

``tq_integrator`` is a fully differential Gm-C integrator built on the triode
quad ``tq_quad``. The quad's drains ``xa`` and ``xb`` are held at ``vtune`` by
two NMOS cascodes, each driven by its own booster, so ``vtune`` sets the VDS of
the quad and with it Gm. The cascodes carry the quad current into the outputs,
where cascoded PMOS loads supply it and two cap_cmim capacitors integrate the
difference. A common-mode loop holds the output mean at ``vcm``. The cell
holds only sg13_lv_nmos, sg13_lv_pmos and cap_cmim devices, and every
multiple device is drawn as repeated instances.

The committed sizes are the sizing flow's chosen point, trial 282 at n =
3.05 and vcm = 0.5 V (doc/sizing.rst), which replaced the start point
(design/tq_integrator.start.sizes.toml, n = 3 and vcm = 0.6 V). The cell was
designed and first measured at the start point, and the sections of this
document keep the start point's figures, each saying so; the sized cell's
figures on sign-off are in doc/sizing.rst, and the sections Corner crossings,
Noise and Faults below give the sized cell's, measured again on 2026-12-25.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - kind
     - function
   * - inp, inn
     - input
     - differential input, common mode at ``vcm``
   * - outp, outn
     - output
     - integrator outputs, common mode held at ``vcm``, non-inverting from
       inp to outp
   * - vtune
     - input
     - VDS of the quad, 10 to 250 mV, gate load only
   * - vcm
     - input
     - common-mode reference, 0.5 V at the sized point (0.6 V at the start point), gate load only
   * - ibias
     - input
     - 5 uA reference current sunk by the cell
   * - vdd, vss
     - supply
     - 1.2 V and ground

The nets ``xa``, ``xb`` (quad drains) and ``ga``, ``gb`` (cascode gates) are
nets of the top cell, so a testbench reads them as ``v(xdut.xa)``.

Circuit
-------

Booster
~~~~~~~

``tq_booster`` is a folded cascode with a PMOS input pair, because its inputs
sit at 10 to 250 mV. One input is ``vtune`` and the other the drain node, and
its output drives the cascode gate, which rises when ``vtune`` rises above the
drain. The tail is a PMOS mirror of a diode fed by the current that the cell's
bias unit sinks from the booster's ``iref``. NMOS sinks at the folding nodes,
NMOS cascodes above them and a cascoded PMOS mirror on top form the output
stage, so the output can reach the cascode gate at both ends of the tuning
range (vtune plus the cascode VGS, about 0.3 to 0.6 V). The sink and cascode
gates are biased from ``iref`` by a replica leg and a long diode, and both
bias lines are decoupled by NMOS capacitors. A cap_cmim in series with a
triode NMOS from the output to ground sets the dominant pole with a zero, so
that the booster's unity-gain frequency stays below the drain-node pole.

Cascodes and loads
~~~~~~~~~~~~~~~~~~

The cascodes are NMOS devices of two units, one per unit of a quad side. The
PMOS loads are mirrors with their own PMOS cascodes. Their shared gate ``gl``
is the drain of a cascoded diode that carries the current of a replica of one
unit of each quad side, gated by ``inp`` and ``inn`` and held at ``vtune`` by
replica cascodes on ``ga`` and ``gb``. The load current therefore follows both
``vtune`` and the input common mode (review F1), and the common-mode loop
only trims it. The load cascode gate ``vcp`` follows ``gl`` through an NMOS
source follower biased by the ``ibias`` line.

Common-mode loop
~~~~~~~~~~~~~~~~

Two NMOS pairs, each with a tail unit of the bias mirror, compare ``outp`` and
``outn`` with ``vcm``. The ``vcm`` sides sink current from ``gl``, and the
output sides feed a diode-connected PMOS mirror whose copy sources into
``gl``. The loop senses through gates only, draws no current from the
outputs, and its diode output keeps its operating point defined when a
testbench holds both outputs at ``vcm``.

Bias and capacitors
~~~~~~~~~~~~~~~~~~~

``ibias`` enters a diode of two bias units, and single units copy half of it
to each booster and to each CMFB tail. Each output carries four cap_cmim
plates to ``vss`` with the top plate on the output.

Sizes
-----

The sizes are in design/tq_integrator.sizes.toml, which the sizing flow
wrote (the start point, which ``trodequad size --start`` writes, is in
design/tq_integrator.start.sizes.toml), and ``trodequad netlist --cell tq_integrator`` writes
cells/tq_integrator.spice from it through templates/tq_integrator.spice.j2.
``trodequad netlist --cell tq_quad`` writes the quad, which the integrator
instantiates, from the ``[quad]`` table of the same file (doc/quad.rst). The
start point computes the quad from the device fit (doc/prediction.md) and the
integrating capacitors from C = Gm/(2π·1 MHz) at 20 uS, less the 66 fF that
the rest of an output node holds (cascode and load-cascode drains, CMFB
gates). The other devices are the first design of the cell, kept as rules in
trodequad/sizing/cell_start.py, which the reader checks like every other
size. The start point's common mode ``vcm_v`` is 0.6 V, the sized point's 0.5
V, and ``ibias_ua`` is 5 uA in both.

Every device table gives ``w_um`` over all units, ``l_um``, ``ng`` (fingers a
unit, 1 by default) and ``units`` (repeated instances, 1 by default). The
reader refuses a length or a finger above 10 um or below the kit minimum, a
size off the 10 nm grid, a capacitor plate outside 5 to 30 um, ``vcm_v``
outside 0.4 to 0.8 V, ``ibias_ua`` outside 1 to 20 uA, more replica units than
the quad has on a side, and an unknown key.

.. list-table::
   :header-rows: 1

   * - part
     - device
     - W (all units)
     - L
     - fingers x units
   * - quad M1, M2
     - nmos
     - 2.46, 0.82 um
     - 3, 9 um
     - 1 x 2
   * - cascode
     - nmos
     - 2 um
     - 0.5 um
     - 1 x 2
   * - load, load cascode
     - pmos
     - 10, 10 um
     - 4, 1 um
     - 1 x 2, 1 x 1
   * - load bias follower, sink
     - nmos
     - 4, 0.5 um
     - 1, 4 um
     - 1 x 1
   * - CMFB pair, mirror
     - nmos, pmos
     - 8, 2 um
     - 2, 4 um
     - 1 x 1
   * - bias unit
     - nmos
     - 1 um
     - 4 um
     - 1 x 1
   * - integrating capacitor
     - cmim
     - 4 plates of 22.74 x 22.74 um
     -
     - a side
   * - booster pair
     - pmos
     - 80 um
     - 0.3 um
     - 8 x 1
   * - booster tail, bias
     - pmos
     - 12, 2 um
     - 2, 2 um
     - 24, 4
   * - booster sink, cascode
     - nmos
     - 20.4, 5 um
     - 4, 0.5 um
     - 17, 5
   * - booster mirror, upper mirror
     - pmos
     - 3, 5 um
     - 5, 0.5 um
     - 1, 1
   * - booster compensation
     - cmim, nmos zero
     - 8 x 8 um, 1 um
     - 3.5 um
     - 1

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/tq_integrator.toml`` of
2026-12-25 on the start point's cell, then committed, at Gm = 20 uS with ``vtune`` tuned by the
benches' secant search. The cell has no layout yet, so every row is met on
the schematic only and stays on the pending list.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - vtune for 20 uS
     -
     - 66.4 mV
     - 98.0 mV
     - 41.7 mV
   * - f1deg
     - at least 2 MHz
     - 4.08 MHz
     - 4.52 MHz
     - 3.78 MHz
   * - drain error
     - at most 2 mV
     - 0.05 mV
     - 0.20 mV
     - 0.20 mV
   * - supply current
     - at most 100 uA
     - 86.8 uA
     - 84.6 uA
     - 89.6 uA
   * - input noise at 1 MHz
     - at most 250 nV/sqrt(Hz)
     - 190.4 nV/sqrt(Hz)
     - 157.4 nV/sqrt(Hz)
     - 234.5 nV/sqrt(Hz)
   * - lowest working Gm
     - at most 10 uS
     - 5.94 uS
     - 7.87 uS
     - 4.90 uS
   * - highest working Gm
     - at least 40 uS
     - 71.9 uS
     - 48.2 uS
     - 116.5 uS

The start point's supply current at tt splits as below, read on 2026-12-25 with the
branch split of tests/test_integrator_benches.py (a 0 V source in each branch
from ``vdd`` in the operating point of the supply bench), run once outside the
test to print the branches. The branches add to the bench's 86.85 uA. The loads carry 1.5
times the quad current (two sides of 7.84 uA), because the load diode carries
the two replica halves as well.

.. list-table::
   :header-rows: 1

   * - branch
     - current at tt
   * - booster a, booster b
     - 26.03 uA each
   * - loads with the replica diode
     - 23.81 uA
   * - CMFB
     - 4.76 uA
   * - load bias follower
     - 1.23 uA
   * - reference into ``ibias``
     - 5.00 uA

Over 40 mismatch samples at tt, f1deg ranges from 3.93 to 4.29 MHz against
the 1 MHz row. Both searches reach Gm within 0.02 % of 20 uS and converge at
every corner.

Booster and cascode
-------------------

studies/booster.sp holds one booster with the cell's cascode of two units on
side a of the quad, the loop opened for AC at the booster's ``x`` input by a
0 V source in series with that gate, so the operating point stays closed.
tests/test_booster.py runs it at the ``vtune`` that the gm bench finds for 10,
20 and 40 uS at each corner. It holds the booster gain at 40 dB or more at 10
uS, the systematic offset under 1 mV at every point, and the output ``g``
inside the range where the booster's output cascodes stay saturated (above
``fold_x`` plus the VDSSAT of the NMOS cascode, below ``top_x`` less that of
the PMOS cascode). A gm·ro estimate from the operating point agrees with the
simulated gain to within 10 %. The figures, of the start point's cell, are from that deck, run on
2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner, Gm
     - vtune
     - gain
     - offset
     - fu
     - g and its range
   * - tt, 10 uS
     - 33.1 mV
     - 52.9 dB
     - 0.24 mV
     - 140 MHz
     - 374 mV in 289 to 820 mV
   * - tt, 40 uS
     - 133.6 mV
     - 55.5 dB
     - -0.16 mV
     - 149 MHz
     - 578 mV in 296 to 819 mV
   * - ss, 10 uS
     - 48.7 mV
     - 50.8 dB
     - 0.07 mV
     - 136 MHz
     - 410 mV in 346 to 769 mV
   * - ss, 40 uS
     - 202.1 mV
     - 54.3 dB
     - -0.51 mV
     - 149 MHz
     - 682 mV in 357 to 768 mV
   * - ff, 10 uS
     - 20.8 mV
     - 54.6 dB
     - 0.33 mV
     - 153 MHz
     - 347 mV in 227 to 879 mV
   * - ff, 40 uS
     - 83.1 mV
     - 56.6 dB
     - 0.07 mV
     - 161 MHz
     - 496 mV in 231 to 878 mV

The cascode sets where ``g`` sits, at ``vtune`` plus its VGS. The first
design had two units of 5/0.5 um, which run in weak inversion at 2 to 4 uA
and left ``g`` 7.5 mV (tt) and 44 mV (ss) below the floor of the booster's
output at 10 uS, with the booster gain down to 44 dB at ss. A narrower or
longer cascode raises VGS but lowers its gm and adds capacitance at the drain
node, and the booster lag grows as g_side/gm_cas. The attempts, each with the
gm bench at three corners on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - cascode unit
     - floor margin at ss, 10 uS
     - ceiling margin at ss, 40 uS
     - f1deg, worst corner
   * - 5/0.5 um (first design)
     - -44 mV
     - 236 mV
     - 4.63 MHz
   * - 1.2/1.2 um
     - 67 mV
     - 60 mV
     - 2.42 MHz
   * - 2.5/1 um
     - 2 mV
     - 160 mV
     - 2.91 MHz
   * - 1/0.5 um (the start point's)
     - 64 mV
     - 86 mV
     - 3.78 MHz

Benches
-------

The benches are rendered by ``trodequad benches`` from templates/benches/:
cell.j2 holds the circuit around the cell (outputs held at ``vcm`` by sources,
a balanced AC input, the 5 uA reference from ``vdd`` into ``ibias``), and
search.j2 the bounded secant that sets ``vtune`` for ``gm_target_us``. The
search reads Gm at 10 kHz, starts from 40 and 80 mV, stays within 10 to 250
mV and stops when Gm is within 0.1 % of its target, or after 14 steps with
``converged = 0``. ``make netlist-update`` copies the rendered benches to
benches/, and signoff refuses a committed bench that differs from the
rendered one.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - bench
     - measurement
     - figures
   * - gm
     - AC from 10 kHz to 100 MHz, the phase of Gm against its 10 kHz value,
       then the operating point of the drain nodes
     - gm_us, converged, f1deg_mhz, vtune_mv, drain_error_mv
   * - supply
     - operating point at the tuned ``vtune``, the reference current included
     - gm_us, converged, idd_ua
   * - noise
     - ``.noise`` at 1 MHz on the differential output current, sensed by two
       noiseless current-controlled sources at 1 V/A, over the Gm at 1 MHz
     - gm_us, converged, vtune_mv, vn_1mhz_nv
   * - tune
     - 25 points of ``vtune`` from 10 to 250 mV in equal ratios, Gm at each
       point where the cell works
     - gm_min_us, gm_max_us, points_working

The drain error is the larger of ``|v(xa) - vtune|`` and ``|v(xb) - vtune|``.
The comparison is written with ngspice's ``gt``, because ``>`` in a ``let``
line redirects the output to a file.

The tune bench judges a point from the drain nodes and the ports only, so
that it can run on the extracted cell, where the booster's inner nets are
gone. A point works when both drain nodes sit within 2 mV of ``vtune`` and
both follow an AC step on ``vtune`` within 1 % at 10 kHz. The second test
stands for the booster output range, because a booster whose output stage
leaves saturation loses the 40 dB of loop gain that keeps the drain within 1
% of ``vtune``. With no working point the bench prints ``gm_min_us = 1000``
and ``gm_max_us = 0``, so both rows fail. Every corner still works at 250 mV,
the end of the sweep, so the highest Gm is the sweep's and not the cell's.
At the low end the drains stay held down to 10 mV, and the loop gain sets the
edge (38 mV and 7.87 uS at ss, 85 C).

Closed integrator
-----------------

Four more benches judge the cell as a tile uses it. Their figures are from
``signoff sim signoff/tq_integrator.toml BENCH --schematic`` of 2026-12-25 on
the start point's cell; the sized cell's are in doc/sizing.rst.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - bench
     - measurement
     - figures
   * - thd
     - vtune tuned for 20 uS, then a 200 mVpp differential sine at 100 kHz
       on the inputs with the outputs held, five periods at a 10 ns step,
       and ngspice's ``fourier`` of the differential output current over
       harmonics 2 to 9
     - gm_us, converged, vtune_mv, thd_db
   * - integrator
     - a held copy of the cell for the vtune search, and a free copy on its
       own capacitors with the common-mode loop closed, at 10, 20 and 40 uS;
       the DC gain at 1 mHz, the output mean against ``vcm``, and the
       peaking of the responses from ``vcm`` to the output mean and from
       ``vtune`` to each drain node
     - gm_us, gm_error_percent, converged, vtune_mv, dc_gain, cm_error_mv,
       cmfb_peaking_db, booster_peaking_db
   * - loop
     - two cells in the oscillator loop, one cell's outputs started at
       ``vdd`` and the other's at ``vss``, 20 us at a 10 ns step; the cells
       are out of the latch when both output means end within 50 mV of
       ``vcm`` and every output 0.2 V inside the rails
     - gm_us, converged, out_of_latch, escape_us
   * - offset
     - vtune tuned, then a bounded secant on the differential DC input that
       nulls the output current, within 50 mV, in each of 40 mismatch
       samples at tt
     - gm_us, converged, vos_mv

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - THD at 20 uS
     - at most -40 dB
     - -66.2 dB
     - -65.9 dB
     - -65.6 dB
   * - DC gain at 10, 20, 40 uS
     - at least 100
     - 743, 952, 513
     - 748, 862, 400
     - 666, 940, 707
   * - output mean against vcm at 10, 20, 40 uS
     - at most 20 mV
     - 7.0, 1.7, 5.7 mV
     - 9.1, 2.2, 6.1 mV
     - 6.0, 2.3, 4.1 mV
   * - CMFB peaking
     - at most 2.3 dB
     - 0.00 dB
     - 0.00 dB
     - 0.09 dB at 10 uS
   * - booster peaking at 10, 20, 40 uS
     - at most 2.3 dB
     - 0.75, 0.61, 0.45 dB
     - 0.66, 0.52, 0.35 dB
     - 0.83, 0.71, 0.56 dB
   * - two cells started latched
     - out of the latch
     - after 0.57 us
     - after 0.85 us
     - after 0.43 us

The distortion is the third harmonic of the quad itself. In runs made
outside the repository on 2026-12-25, whose scripts are not kept, the bare
quad with its drains held gave the same figure within 0.05 dB, and a hand
estimate
from the curvature of its current, HD3 = |g3/g1|·A²/4 with g3/g1 = -0.20 /V²
and A = 0.1 V, gives -66.2 dB. The cross-coupling cancels the even orders.

The DC gain is lowest at 40 uS, where the PMOS loads sit only 27 to 32 mV
above VDSSAT at tt and ss and the load stack falls to about 10 Mohm. A copy
of the cell opened at the CMFB sense gates, run outside the repository on the
same day, gave the CMFB loop about 30 dB of gain and 63 to 77 degrees of
phase margin, and the
replica sets most of the load current, so its peaking stays near 0 dB. The
loop bench escapes because the replica that biases the loads follows the input
common mode of its cell.

Over 40 mismatch samples at tt the start point's offset runs from -13.7 to +10.7 mV
(sigma 5.9 mV), a 3-sigma range of -17.9 to +17.4 mV against the 10 mV stretch
row, which stays open. A sensitivity estimate over the devices, run outside
the repository on the same day and weighted with
the kit's mismatch figures, gives 7.1 mV sigma, 5.3 mV of it from the
booster input pair through the noise gain of about 5 and 3.5 mV from the rest
of the booster, mostly its sinks, so the booster is not sized for offset
(design review, R10).

Faults
------

tests/faults/booster_gain_collapsed.patch shrinks the booster input pair of
the sized cell's sizes file from 79.44/0.35 um in 8 fingers to one finger of
0.3/10 um. The booster study (studies/booster.sp at the sized cell's vcm and
cascode, its loop-gain part left out) then reads 6.5 to 9.0 dB of gain at tt,
8.4 to 9.4 dB at ff and -14 to -17 dB at ss, where the booster output is
pinned near 0.18 V, at vtune of 33.5 to 196 mV. The patched cell on the
schematic, from ``signoff run signoff/tq_integrator.toml --only spec`` in a copy
of the repository with the patch applied and ``make netlist-update`` run, on
2026-12-25 (the study and this run outside the repository, by commands that
were not kept as a script):

.. list-table::
   :header-rows: 1

   * - corner
     - Gm reached
     - vtune
     - f1deg
     - drain error
     - THD
   * - tt, 27 C
     - 20.00 uS
     - 197.9 mV
     - 0.17 MHz
     - 120 mV
     - -60.5 dB
   * - ss, 85 C
     - 0.035 uS, not converged
     - 250 mV, its bound
     - 1.07 MHz
     - 248 mV
     - -48.7 dB
   * - ff, -40 C
     - 20.00 uS
     - 81.2 mV
     - 0.15 MHz
     - 31 mV
     - -62.4 dB

The drain-error row catches the fault at every corner, as do f1deg and the Gm
rows at ss. The THD row does not, as the design review expected (R4). At the
start point the same patch gave 188, 249 and 62 mV of drain error and THD of
-75.2, -50.8 and -79.1 dB, and a sweep of the pair length from 0.3 to 10 um at
one finger kept THD at -50.8 dB or below at every length; the sweep was not
repeated at the sized point. Both fault entries build the layout, so they
stay on the pending list until the integrator is laid out.

Corner crossings
----------------

``build/venv/bin/python studies/crossings.py`` runs the gm, thd, loop and
integrator benches once on the committed cell at ss -40 C, ff 85 C, and with
cap_cmim at its cap_bcs and cap_wcs corners against ss 85 C and ff -40 C
transistors, all at 1.2 V. It is not part of CI. Its run of 2026-12-25 on the
sized cell (36 runs) met every row but one. At ff 85 C the DC gain at 10 uS
reads 65.2 against 100, and 570.9 and 587.8 at 20 and 40 uS. The start point,
run the same way on the same day, read 91.1 there, and studies/booster.sp,
run at that corner and its vtune with a script that was not kept, put its
booster output at 319 mV for 10 uS, below the 354 mV floor of its output
cascode, where the booster gain falls to 33.4 dB. For the sized cell the same
study, run the same way at ff 85 C at the gm bench's vtune for 10 uS (42.1
mV, where that bench reads 6.07 mV of drain error), puts the booster output at
0.290 V, 66 mV below the 0.356 V floor of its output cascode, and the booster
gain at 27.7 dB; at 20 uS (91.4 mV) the output sits at 0.382 V, above its
floor, with 45.0 dB. The crossing is not among the corners that the sizing flow
evaluates, and it stays on the pending list. The capacitor corners move only
the AC figures: f1deg by up to 7 % from its figure with typical capacitors in
the sign-off run, the escape time and the peaking a little.

.. list-table::
   :header-rows: 1

   * - crossing
     - f1deg
     - drain error
     - THD
     - DC gain at 10, 20, 40 uS
     - escape
   * - ss -40 C, cap_typ
     - 6.43 MHz
     - 0.03 mV
     - -54.5 dB
     - 1929, 3647, 6702
     - 0.81 us
   * - ff 85 C, cap_typ
     - 4.30 MHz
     - 1.04 mV
     - -64.8 dB
     - 65.17, 570.9, 587.8
     - 0.64 us
   * - ss 85 C, cap_bcs
     - 6.74 MHz
     - 0.00 mV
     - -59.7 dB
     - 1189, 2431, 3245
     - 0.75 us
   * - ss 85 C, cap_wcs
     - 5.94 MHz
     - 0.00 mV
     - -59.7 dB
     - 1189, 2431, 3245
     - 0.90 us
   * - ff -40 C, cap_bcs
     - 5.19 MHz
     - 0.27 mV
     - -59.8 dB
     - 1097, 1877, 2549
     - 0.49 us
   * - ff -40 C, cap_wcs
     - 4.53 MHz
     - 0.27 mV
     - -59.8 dB
     - 1097, 1877, 2549
     - 0.60 us

Noise
-----

Noise at ff, -40 C is the binding figure of the sized cell, 172.5
nV/sqrt(Hz) against 250 (234.5 at the start point). The table gives the
input-referred noise of each group of devices from ngspice's own output-noise
contributions (``trodequad.breakdown``, which runs the noise bench with one
summary point and adds the devices in power), run on 2026-12-25 on the
committed sized cell, with the start point's figures of the same day beside
them. The groups add to the bench figure within 0.1 %.

.. list-table::
   :header-rows: 1

   * - group
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
     - start point, ff, -40 C
   * - quad
     - 83.6
     - 73.5
     - 94.7
     - 113.7
   * - boosters
     - 87.3
     - 57.4
     - 124.5
     - 188.9
   * - loads
     - 75.9
     - 77.1
     - 72.7
     - 79.8
   * - bias
     - 2.9
     - 2.0
     - 3.7
     - 5.5
   * - cascodes
     - 0.4
     - 0.3
     - 0.4
     - 0.7
   * - CMFB
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - replica and load bias, capacitors
     - below 0.1
     - below 0.1
     - below 0.1
     - below 0.1
   * - total
     - 142.8
     - 121.0
     - 172.5
     - 234.5

All figures are in nV/sqrt(Hz). The booster noise reaches the output through
the drain conductance of its side, with the noise gain g_side/Gm, which is
largest where VDS is smallest, at ff and -40 C. The sized point's lower common
mode needs a larger VDS for the same Gm, which lowers that gain, and the
boosters' share at ff and -40 C falls from 189 to 125 nV/sqrt(Hz). The
replica, the load-bias follower and the CMFB act in common mode and cancel in
the differential output. tests/test_breakdown.py holds the quad's share within
5 % of the input noise of the bare quad at the same Gm.

The equation module's split of the same noise, from ``trodequad predict --cell
--simulate`` of 2026-12-25 on the sized cell (doc/prediction.md), counts the
bias lines of the booster sinks as bias, where ngspice's table counts them
with the boosters.

.. list-table::
   :header-rows: 1

   * - group
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - quad
     - 84.1
     - 73.5
     - 95.5
   * - boosters
     - 94.1
     - 59.4
     - 142.9
   * - loads
     - 71.6
     - 73.2
     - 67.7
   * - bias, the booster bias lines included
     - 26.3
     - 16.2
     - 40.3
   * - CMFB
     - 0
     - 0
     - 0
   * - total
     - 147.5
     - 120.6
     - 189.1

The boosters and their bias lines together give 97.7, 61.6 and 148.5
nV/sqrt(Hz) against ngspice's 87.4, 57.4 and 124.5 (boosters and bias), and
the equation module reads the total 3 % high, 0.3 % low and 10 % high.
