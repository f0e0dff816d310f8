{{ title }}
{{ header }}
.param w={{ width }} l={{ length }} vds=0.1 vgs={{ vgs }} pre_layout=1
{%- if junction %}
.param area=1p perimeter=4u
{%- endif %}

{%- if polarity == "n" %}

* source and bulk at ground
vsource s 0 0
vgate g 0 dc {vgs} ac 1
vdrain d 0 dc {vds} ac 0
{%- else %}

* source and bulk at vdd, gate and drain mirrored below it
vsource s 0 {vdd}
vgate g 0 dc {vdd-vgs} ac 1
vdrain d 0 dc {vdd-vds} ac 0
{%- endif %}

* drain current as a voltage across 1 ohm, for .noise
hsense sense 0 vdrain 1

xdut d g s s sg13_lv_{{ polarity }}mos w={w} l={l} ng=1 pre_layout={pre_layout}
{%- if junction %} as={area} ad={area} ps={perimeter} pd={perimeter}{% endif %}
