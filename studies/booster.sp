booster study: tq_booster holding one quad side at vtune through the cell's cascode

* the include paths hold from the run folder that `trodequad deck` makes, build/runs/NAME
.lib cornerCAP.lib cap_typ
.include ../../../cells/tq_quad.spice
.include ../../../cells/tq_integrator.spice

.param vcm=0.6
.param vtune=0.0662

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vtuning ref 0 {vtune}

* an ideal bias sink, as the cell's one unit on the two-unit ibias diode gives 5 uA / 2
ireference iref 0 2.5u

* side a of the real quad at vid = 0 and the cell's cascode of two units, drain held at vcm
xbooster ref sense g iref vdd 0 tq_booster
vinject sense x dc 0 ac 1
iinject 0 x dc 0 ac 0
xcascode_1 out g x 0 sg13_lv_nmos w=1u l=0.5u ng=1
xcascode_2 out g x 0 sg13_lv_nmos w=1u l=0.5u ng=1
vout out 0 {vcm}
xquad vcm vcm x side_b 0 tq_quad

* side b is held at vtune by an ideal source instead of a second booster
vside_b side_b 0 {vtune}

.control
set num_threads=1

op
let offset_mv = 1000 * (v(x) - v(ref))
let vtune_mv = 1000 * v(ref)
let x_mv = 1000 * v(x)
let g_v = v(g)
let supply_ua = -1e6 * i(vsupply)
let side_ua = -1e6 * i(vout)

* g range that keeps the output cascodes saturated, from vdss at the operating point
let g_low_v = v(xbooster.fold_x) + @n.xbooster.xcascode_x_1.nsg13_lv_nmos[vdss]
let g_high_v = v(xbooster.top_x) - @n.xbooster.xmirror_upper_x_1.nsg13_lv_pmos[vdss]
let sink_margin_mv = 1000 * @n.xbooster.xsink_x_1.nsg13_lv_nmos[vsat]
print offset_mv vtune_mv x_mv g_v g_low_v g_high_v sink_margin_mv supply_ua side_ua

* the loop is broken for ac only, at the booster's x input, by a 0 V source in series (vinject)
* and a 0 A source into x (iinject). The input is a gate, so the dc point and the low-frequency
* readings are exact, and -v(g)/v(sense) is the booster gain with ref held and the cascode on g.
* Near the crossover x is not a low-impedance node, so the loop gain combines both injections.
ac dec 40 1 10g
let booster = -v(g) / v(sense)
let booster_db = db(booster)
let gain_db = booster_db[0]
meas ac fu when booster_db=0 cross=1
let fu_mhz = fu / 1e6
print gain_db fu_mhz
let voltage_return = -v(x) / v(sense)
set injected = $curplot

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 10g
let into_gate = -i(vinject)
let current_return = (1 - into_gate) / into_gate
let loop = ({$injected}.voltage_return * current_return - 1) / ({$injected}.voltage_return + current_return + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_gain_db = loop_db[0]
meas ac fc when loop_db=0 cross=1
meas ac phase_at_fc find loop_phase at=fc
let fc_mhz = fc / 1e6
let phase_margin_deg = 180 + phase_at_fc
print loop_gain_db fc_mhz phase_margin_deg
.endc

.end
