quad operating point, phase and noise at the tuned vds
{{ header }}
.include {{ cell }}
.param vds={{ vds }}

xdut inp inn xa xb 0 tq_quad

* one differential source, so that .noise refers to v_id
vcm cm 0 {{ vcm }}
vid id 0 dc 0 ac 1
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

vda xa 0 {vds}
vdb xb 0 {vds}

* v(out) = i_out1 - i_out2 in volts per ampere
hb out mid vdb 1
ha mid 0 vda -1

.control
set num_threads=1
op
{%- for unit in units %}
{%- for quantity in quantities %}
let {{ unit }}_{{ quantity }} = @n.xdut.x{{ unit }}_1.nsg13_lv_nmos[{{ quantity }}]
{%- endfor %}
print {% for quantity in quantities %}{{ unit }}_{{ quantity }} {% endfor %}
{%- endfor %}

ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let gm_point_us = real(v(out)) * 1e6
let lead_deg = cph(v(out)) * 180 / pi
print gm_point_us lead_deg

noise v(out) vid lin 1 {{ noise_hz }} {{ noise_hz }}
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc

.end
