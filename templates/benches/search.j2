{#- bounded secant on vtune for gm = gm_target_us, read at 10 kHz; leaves $x1 and $converged set #}
{%- macro search(gm) -%}
let target = gm_target_us * 1e-6
let tolerance = 1e-3
let vtune_low = 0.01
let vtune_high = 0.25

* gm at two starting points
alterparam vtune = 0.04
reset
ac lin 1 10k 10k
let gm = {{ gm }}
set x0 = 0.04
set g0 = "$&gm"
alterparam vtune = 0.08
reset
ac lin 1 10k 10k
let gm = {{ gm }}
set x1 = 0.08
set g1 = "$&gm"

* bounded secant on vtune
set converged = 0
repeat 14
  let x0 = $x0
  let x1 = $x1
  let g0 = $g0
  let g1 = $g1
  if abs(g1 - target) < tolerance * target
    set converged = 1
    break
  end
  * a step that lands on the bound it already held gives g1 = g0; stop unconverged
  if abs(g1 - g0) < 1e-3 * tolerance * target
    break
  end
  let x2 = x1 - (g1 - target) * (x1 - x0) / (g1 - g0)
  if x2 < vtune_low
    let x2 = vtune_low
  end
  if x2 > vtune_high
    let x2 = vtune_high
  end
  set x0 = $x1
  set g0 = $g1
  set x1 = "$&x2"
  alterparam vtune = $x1
  reset
  ac lin 1 10k 10k
  let gm = {{ gm }}
  set g1 = "$&gm"
end
alterparam vtune = $x1
reset
{%- endmacro %}
