* test copy of cells/tq_integrator.spice with the cmfb sense gates (xcmfb_out_p_1, xcmfb_out_n_1) moved from outp and outn to vcm
* the cmfb then senses nothing, so it has no authority over the output mean
* tq_integrator: gm-c integrator on the cross-coupled triode quad, vcm = 0.6 V
* the booster holds its drain node at ref (vtune); g rises when ref rises above x; iref is sunk by the cell
.subckt tq_booster ref x g iref vdd vss
xbias_1 iref iref vdd vdd sg13_lv_pmos w=2u l=2u ng=4
xtail_1 tail iref vdd vdd sg13_lv_pmos w=12u l=2u ng=24
xpair_ref_1 fold_ref ref tail tail sg13_lv_pmos w=80u l=0.3u ng=8
xpair_x_1 fold_x x tail tail sg13_lv_pmos w=80u l=0.3u ng=8
xsink_ref_1 fold_ref sink_gate vss vss sg13_lv_nmos w=20.4u l=4u ng=17
xsink_x_1 fold_x sink_gate vss vss sg13_lv_nmos w=20.4u l=4u ng=17
xcascode_ref_1 mirror cascode_gate fold_ref vss sg13_lv_nmos w=5u l=0.5u ng=5
xcascode_x_1 g cascode_gate fold_x vss sg13_lv_nmos w=5u l=0.5u ng=5
xmirror_ref_1 top_ref mirror vdd vdd sg13_lv_pmos w=3u l=5u ng=1
xmirror_x_1 top_x mirror vdd vdd sg13_lv_pmos w=3u l=5u ng=1
xmirror_upper_ref_1 mirror mirror top_ref vdd sg13_lv_pmos w=5u l=0.5u ng=1
xmirror_upper_x_1 g mirror top_x vdd sg13_lv_pmos w=5u l=0.5u ng=1
* bias of the sinks and the cascodes from iref
xleg_sink_1 sink_gate iref vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xreplica_cascode_1 sink_gate cascode_gate replica vss sg13_lv_nmos w=1u l=0.5u ng=1
xreplica_sink_1 replica sink_gate vss vss sg13_lv_nmos w=1.2u l=4u ng=1
xleg_cascode_1 cascode_gate iref vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xcascode_diode_1 cascode_gate cascode_gate vss vss sg13_lv_nmos w=0.45u l=10u ng=1
xdecouple_sink_1 vss sink_gate vss vss sg13_lv_nmos w=10u l=5u ng=2
xdecouple_cascode_1 vss cascode_gate vss vss sg13_lv_nmos w=10u l=5u ng=2
* compensation, a zero from the triode device in series
xcompensation_1 g zero cap_cmim w=8u l=8u
xzero_1 zero vdd vss vss sg13_lv_nmos w=1u l=3.5u ng=1
.ends tq_booster

* the m1a side drives outn, so the cell is non-inverting from inp to outp
.subckt tq_integrator inp inn outp outn vtune vcm ibias vdd vss
xquad inp inn xa xb vss tq_quad

* boosted cascodes and their boosters
xcascode_a_1 outn ga xa vss sg13_lv_nmos w=1u l=0.5u ng=1
xcascode_a_2 outn ga xa vss sg13_lv_nmos w=1u l=0.5u ng=1
xcascode_b_1 outp gb xb vss sg13_lv_nmos w=1u l=0.5u ng=1
xcascode_b_2 outp gb xb vss sg13_lv_nmos w=1u l=0.5u ng=1
xbooster_a vtune xa ga ira vdd vss tq_booster
xbooster_b vtune xb gb irb vdd vss tq_booster

* replica of both quad sides, its drains held at vtune by cascode units on ga and gb
xreplica_m1a_1 ra inp vss vss sg13_lv_nmos w=1.23u l=3u ng=1
xreplica_m2a_1 ra inn vss vss sg13_lv_nmos w=0.41u l=9u ng=1
xreplica_m1b_1 rb inn vss vss sg13_lv_nmos w=1.23u l=3u ng=1
xreplica_m2b_1 rb inp vss vss sg13_lv_nmos w=0.41u l=9u ng=1
xreplica_cascode_a_1 gl ga ra vss sg13_lv_nmos w=1u l=0.5u ng=1
xreplica_cascode_b_1 gl gb rb vss sg13_lv_nmos w=1u l=0.5u ng=1

* load mirror: its cascoded diode at gl carries the replica current and the cmfb trim
xload_diode_1 dd gl vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xload_diode_2 dd gl vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xload_diode_cascode_1 gl vcp dd vdd sg13_lv_pmos w=10u l=1u ng=1
xload_a_1 dla gl vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xload_a_2 dla gl vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xload_cascode_a_1 outn vcp dla vdd sg13_lv_pmos w=10u l=1u ng=1
xload_b_1 dlb gl vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xload_b_2 dlb gl vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xload_cascode_b_1 outp vcp dlb vdd sg13_lv_pmos w=10u l=1u ng=1
* load cascode gate follows the load gate
xload_bias_follower_1 vdd gl vcp vss sg13_lv_nmos w=4u l=1u ng=1
xload_bias_sink_1 vcp ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* cmfb: both sides of each pair sit on vcm, so cmo and gl carry fixed currents
xcmfb_out_p_1 cmo vcm ct1 vss sg13_lv_nmos w=8u l=2u ng=1
xcmfb_vcm_p_1 gl vcm ct1 vss sg13_lv_nmos w=8u l=2u ng=1
xcmfb_out_n_1 cmo vcm ct2 vss sg13_lv_nmos w=8u l=2u ng=1
xcmfb_vcm_n_1 gl vcm ct2 vss sg13_lv_nmos w=8u l=2u ng=1
xcmfb_diode_1 cmo cmo vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xcmfb_copy_1 gl cmo vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* bias: the ibias diode of two units, one unit for each booster and each cmfb tail
xbias_diode_1_1 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xbias_diode_2_1 ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xbias_booster_a_1 ira ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xbias_booster_b_1 irb ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xbias_tail_p_1 ct1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
xbias_tail_n_1 ct2 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1

* integrating capacitors, the top plate on the output
xcapacitor_n_1 outn vss cap_cmim w=22.74u l=22.74u
xcapacitor_n_2 outn vss cap_cmim w=22.74u l=22.74u
xcapacitor_n_3 outn vss cap_cmim w=22.74u l=22.74u
xcapacitor_n_4 outn vss cap_cmim w=22.74u l=22.74u
xcapacitor_p_1 outp vss cap_cmim w=22.74u l=22.74u
xcapacitor_p_2 outp vss cap_cmim w=22.74u l=22.74u
xcapacitor_p_3 outp vss cap_cmim w=22.74u l=22.74u
xcapacitor_p_4 outp vss cap_cmim w=22.74u l=22.74u
.ends tq_integrator
