Equation module
===============

trodequad/equations.py holds the hand equations of the quad and of the cell
around it. Every later step (the reproduction of the letter, the starting
point of the sizing flow and the predictions held to ngspice) is built on it.
Inputs are in SI units, named in each argument (``w_m``, ``vds_v``,
``cgd1_f``). A negative, non-finite or non-numeric input raises
``EquationError``, and so does a device outside the triode region.

Eqn 1 of the letter is derived, not typed. ``quad_small_signal`` builds the
circuit of Fig. 2 (each transistor a gm from gate to drain and a Cgd between
them, drains held at AC ground, gates at +v_in/2 and -v_in/2) and solves it
with sympy. ``python -m trodequad equations`` prints the result (run of
2026-12-24)::

    (i_out1 - i_out2)/v_in = g_m1 - g_m2 + j*(-omega*(C_gd1 - C_gd2))

which is (gm1 - gm2)(1 - jω(Cgd1 - Cgd2)/(gm1 - gm2)) as in the letter.

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - function
     - returns
   * - ``gm_triode_s``
     - gm = (W/L)·µCox·VDS in S (eqn 2a)
   * - ``cgd_triode_f``
     - intrinsic Cgd = (2/3)·W·L·Cox·(α² + 2α)/(α + 1)² in F (eqn 2b), with
       α = 1 - VDS/VDSSAT; VDS at or above VDSSAT is an error
   * - ``gds_triode_s``
     - channel conductance (W/L)·µCox·(Vov - VDS) in S
   * - ``letter_rule_m``
     - W2 = W1/n and L2 = n·L1 (eqn 3), n at least 1
   * - ``bias_current_factor``
     - 1 + 1/n²
   * - ``sn_ratio``, ``sn_loss_db``
     - (n² - 1)²/((n² + 1)·n²) and its loss in dB (eqn 4)
   * - ``cgd_overlap_f``, ``delta_cgd_overlap_f``
     - overlap and fringe term Cov'·W, and its share Cov'·(W1 - W2) of
       Cgd1 - Cgd2
   * - ``l2_cancelling_overlap_m``
     - the L2 that makes Cgd2 with its overlap equal to Cgd1 with its
       overlap, for a given W2, as an option beside the letter's rule
   * - ``quad_phase_deg``
     - signed phase of the output current at a frequency, a lag negative
   * - ``quad_f1deg_hz``
     - 1-degree frequency from the signed phase, with its sense (lag or
       lead)
   * - ``booster_lag_deg``
     - lag of a booster of unity-gain frequency fu, (f/fu)·(g_side/gm_cas)
   * - ``drain_node_loss_deg``
     - ω·Cx/(gm_cas + g_side)
   * - ``noise_gain``
     - g_side/Gm = ((n² + 1)/(n² - 1))·(Vov - VDS)/VDS
   * - ``triode_noise_factor``
     - channel noise over 4kT·gds0 in triode, (2/3)(1 + α + α²)/(1 + α)
   * - ``channel_noise_a2_per_hz``
     - white channel noise current 4kT·g·factor, where the factor belongs to
       the conductance given (the fit's ``noise_factor`` with gds, the triode
       factor with gds0)
   * - ``quad_noise_v_per_rthz``, ``booster_noise_v_per_rthz``,
       ``load_noise_v_per_rthz``
     - input-referred noise of the quad (the white and flicker noise current
       of each of the two sides over Gm), of the two boosters and of the two
       loads

Checks against the letter
-------------------------

The S/N loss of eqn 4 beside the S/N column of Table 2, as printed by
``python -m trodequad equations`` in the same run of 2026-12-24:

.. list-table::
   :header-rows: 1

   * - n
     - eqn 4
     - Table 2
     - bias current factor
   * - 2
     - 3.47 dB
     - 3.2 dB
     - 1.250
   * - 3
     - 1.48 dB
     - 1.4 dB
     - 1.111
   * - 5
     - 0.52 dB
     - 0.4 dB
     - 1.040
   * - 10
     - 0.13 dB
     - 0.2 dB
     - 1.010

The letter's own text gives 3.5 dB at n = 2 and 0.13 dB at n = 10, which eqn 4
meets. Table 2 differs from eqn 4 by up to 0.3 dB.

For the uncompensated M1 of Table 1 (W = 50 um, L = 10 um, LD = 227 nm,
WD = 696 nm, TOX = 25 nm, KP = 69.3 uA/V², CGDO = 120 pF/m) at VDS = 0.1 V and
VDSSAT = 2.5 - 0.627 V, a hand calculation gives Weff = 48.608 um,
Leff = 9.546 um, gm = 35.29 uS, Cgd = 314.5 fF intrinsic plus 6.0 fF of
overlap, and f1deg = 0.306 MHz. The module gave the same figures in a probe
of 2026-12-24. tests/test_equations.py holds its gm and Cgd to the hand
calculation within 0.5 % and its f1deg to 0.30 MHz within 5 %. Table 2 gives
0.27 MHz, which the level-3 reproduction of the next step is held to.

The sign of the phase is held to ngspice in tests/test_phase_sign.py, on bare
SG13G2 quads with L2 off the rule in both directions.
