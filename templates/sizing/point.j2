{#- the tune bench judges the ends of the range at its own grid points, so each end is tested at the grid point
    beyond the vtune of its search; the ac drive and vtune are left as the search had them -#}
{%- from "benches/grid.j2" import values -%}
{%- macro point(side, gm) -%}
compose grid_values values{{ values() }}
let x_tuned = $x1
let grid_count = length(grid_values)
{%- if side == "below" %}
let grid_index = 0
let step = 0
while step lt grid_count
  if grid_values[step] le x_tuned * 1.000001
    let grid_index = step
  end
  let step = step + 1
end
{%- else %}
let grid_index = grid_count - 1
let step = grid_count - 1
while step ge 0
  if grid_values[step] ge x_tuned * 0.999999
    let grid_index = step
  end
  let step = step - 1
end
{%- endif %}
let grid_vtune = grid_values[grid_index]
set grid_text = "$&grid_vtune"
alter vtuning dc = $grid_text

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
ac lin 1 10k 10k
let grid_gm = {{ gm }} * 1e6
set grid_gm_text = "$&grid_gm"
alter vtuning dc = $x1

* the search's last reading is the gm at the vtune it left
let gm_us = $g1 * 1e6
let converged = $converged
let vtune_mv = $x1 * 1000
let drain_error_mv = $drain_text
let follow_percent = $follow_text
let grid_vtune_mv = $grid_text * 1000
let grid_gm_us = $grid_gm_text
print gm_us converged vtune_mv drain_error_mv follow_percent grid_vtune_mv grid_gm_us
{%- endmacro %}
