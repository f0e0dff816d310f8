quad bench: bare triode quad, drains held at vds, gm tuned to 20 uS

.param vcm=0.6
.param vds=0.06

xdut inp inn xa xb 0 tq_quad

* balanced gate drive, vid = v(inp) - v(inn) = 1 in ac
vcm cm 0 {vcm}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* drains held at vds; the drain current of a side is -i(vdx)
vda xa 0 {vds}
vdb xb 0 {vds}

.control
set num_threads=1
let target = 20e-6
let tolerance = 1e-3
let vds_low = 0.005
let vds_high = 0.3

* gm at two starting points
alterparam vds = 0.04
reset
ac lin 1 10k 10k
let gm = real(i(vdb) - i(vda))
set x0 = 0.04
set g0 = "$&gm"
alterparam vds = 0.08
reset
ac lin 1 10k 10k
let gm = real(i(vdb) - i(vda))
set x1 = 0.08
set g1 = "$&gm"

* bounded secant on vds
set converged = 0
repeat 12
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
  if x2 < vds_low
    let x2 = vds_low
  end
  if x2 > vds_high
    let x2 = vds_high
  end
  set x0 = $x1
  set g0 = $g1
  set x1 = "$&x2"
  alterparam vds = $x1
  reset
  ac lin 1 10k 10k
  let gm = real(i(vdb) - i(vda))
  set g1 = "$&gm"
end

* phase sweep at the tuned vds
alterparam vds = $x1
reset
ac dec 20 10k 10g
let iout = i(vdb) - i(vda)
let phase = cph(iout) * 180 / pi
let deviation = abs(phase - phase[0])
meas ac phase_100mhz find phase at=100e6

* a quad close to balance may not reach 1 degree below 10 GHz; the sweep's end is then its figure
if vecmax(deviation) < 1
  let f1deg = 10e9
else
  meas ac f1deg when deviation=1 cross=1
end

let gm_us = real(iout[0]) * 1e6
let vds_mv = $x1 * 1000
let converged = $converged
let f1deg_mhz = f1deg / 1e6
* a lead is positive
let lead_100mhz_deg = phase_100mhz - phase[0]
print gm_us vds_mv converged f1deg_mhz lead_100mhz_deg
.endc

.end
