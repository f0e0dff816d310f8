{#- the integrator with its outputs held at vcm, a balanced ac input and the bias of its ports #}
.param vcm={{ vcm }}
.param vtune=0.06
.param gm_target_us=20
.csparam gm_target_us={gm_target_us}

xdut inp inn outp outn vtune vcm ibias vdd 0 tq_integrator

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vtuning vtune 0 {vtune}
* the reference current flows from vdd into ibias, so the supply source carries it too
iref vdd ibias {{ ibias_ua }}u

* balanced drive, vid = v(inp) - v(inn) = 1 in ac
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

* outputs held at vcm; the side a current leaves the cell at outn, so gm = i(voutp) - i(voutn)
voutp outp 0 {vcm}
voutn outn 0 {vcm}
