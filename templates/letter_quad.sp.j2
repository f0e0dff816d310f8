{{ title }}

{% macro card(name, tox) -%}
.model {{ name }} nmos level=3
+ vto=0.627 kp=693e-7 gamma=0.73 phi=0.60
+ ld=227e-9 wd=696e-9 tox={{ tox }} nsub=224e15 nfs=10e9 xj=350e-9
+ vmax=209e3 delta=0.211 theta=347e-4 eta=0.1 kappa=8.83
+ rsh=24 js=150e-7 pb=0.94 cj=336e-6 mj=0.97 cjsw=134e-12 mjsw=0.65
+ cgso=120e-12 cgdo=120e-12 cgbo=340e-12
{%- endmacro %}
* table 1 of the letter, with its 1 % dtox applied as tox2 on the m2 card
{{ card("nch1", "25e-9") }}
{%- if compensated %}
{{ card("nch2", "{tox2}") }}
{%- endif %}

.param vcm=2.5
.param vds=0.1
{%- if compensated %}
.param tox2=25e-9
.param w2=25e-6
.param l2=20e-6
.param ad2=375e-12
.param pd2=80e-6
.param nrd2=0.08
{%- endif %}

* balanced gate drive, v(inp) - v(inn) = 1 in ac
vcm cm 0 {vcm}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* drains held at vds
vxa xa 0 {vds}
vxb xb 0 {vds}

m1a xa inp 0 0 nch1 w=50e-6 l=10e-6 ad=750e-12 as=750e-12 pd=130e-6 ps=130e-6 nrd=0.04 nrs=0.04
m1b xb inn 0 0 nch1 w=50e-6 l=10e-6 ad=750e-12 as=750e-12 pd=130e-6 ps=130e-6 nrd=0.04 nrs=0.04
{%- if compensated %}
m2a xa inn 0 0 nch2 w={w2} l={l2} ad={ad2} as={ad2} pd={pd2} ps={pd2} nrd={nrd2} nrs={nrd2}
m2b xb inp 0 0 nch2 w={w2} l={l2} ad={ad2} as={ad2} pd={pd2} ps={pd2} nrd={nrd2} nrs={nrd2}
{%- endif %}
