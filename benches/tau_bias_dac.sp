tau_bias beta line, gm_b over the 16 codes
.include ../spice/gm_unit.sp
.include ../spice/mirror_rail.sp
.include ../spice/tau_bias.sp

.param vdd=1.8
.param code=8

vdd vdd 0 {vdd}

* code bits as static levels through their drivers
vb0 b0s 0 {vdd*(code - 2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3s 0 {vdd*floor(code/8)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
xbias b0 b1 b2 b3 vtn vtb vdd 0 tau_bias

* the core's other units on the tail line and the rail
vcm vcms 0 0.9
rcm vcms vcm 1k
xrail vcm vr vcp vtn vdd 0 mirror_rail
xunits vcm vcm vcm vtn vr vcp vdd 0 gm_unit n=119

* gm_b with y as its input and z' held at vcm
vy ys vcms dc 0 ac 1
ry ys y 1k
vz vcms z 0
xgm_b y vcm z vtb vr vcp vdd 0 gm_unit n=25

.control
set num_threads=1
save i(vz)
let gm = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 1k 1k
  let const.gm[k] = real(i(vz))
  let k = k + 1
end
setplot const
* current out of gm_b into z' enters vz, and falls as y rises
let g = -gm
let nominal = g[8]
let ratio_min = g[0]/nominal
let ratio_max = g[15]/nominal
let monotonic = 1
let step_min = 100
let step_max = 0
let k = 1
while k < 16
  let step = 100*(g[k] - g[k-1])/g[k-1]
  echo "step to code $&k: $&step %"
  if step <= 0
    let monotonic = 0
  end
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
let gm8_us = 1e6*nominal
echo "gm_b8_us = $&gm8_us"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "monotonic = $&monotonic"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
.endc
.end
