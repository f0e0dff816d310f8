{#- the tune bench's test of one point, at the vtune that the search left: both drains within the drain-error
    row of vtune, and following vtune in ac; leaves the ac drive as the cell bench has it #}
{%- macro point() -%}
op
let error_a = abs(v(xdut.xa) - v(vtune))
let error_b = abs(v(xdut.xb) - v(vtune))
let drain_error = 1000 * (error_a gt error_b ? error_a : error_b)
set drain_text = "$&drain_error"

alter vinp acmag=0
alter vinn acmag=0
alter vtuning acmag=1
ac lin 1 10k 10k
let follow_a = mag(1 - v(xdut.xa))
let follow_b = mag(1 - v(xdut.xb))
let follow = 100 * (follow_a gt follow_b ? follow_a : follow_b)
set follow_text = "$&follow"
alter vtuning acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5

* the search's last reading is the gm at the vtune it left
let gm_us = $g1 * 1e6
let converged = $converged
let vtune_mv = $x1 * 1000
let drain_error_mv = $drain_text
let follow_percent = $follow_text
print gm_us converged vtune_mv drain_error_mv follow_percent
{%- endmacro %}
