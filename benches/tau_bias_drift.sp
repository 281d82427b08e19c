tau_bias time constant over temperature and supply, against the corner's own 27 C, 1.8 V
.include ../spice/gm_unit.sp
.include ../spice/mirror_rail.sp
.include ../spice/tau_bias.sp

.param vdd=1.8

vdd vdd 0 {vdd}

* mid code, b3 follows the supply
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 vdd b3 1k
xbias b0 b1 b2 b3 vtn vtb vdd 0 tau_bias

vcm vcms 0 0.9
rcm vcms vcm 1k
xrail vcm vr vcp vtn vdd 0 mirror_rail

* g0, seven units, output held at vcm through the ammeter
vx xs vcms dc 0 ac 1
rx xs x 1k
vo vcms out 0
xg0 x vcm out vtn vr vcp vdd 0 gm_unit n=7

* the rest of the core on the tail line and the rail
xunits vcm vcm vcm vtn vr vcp vdd 0 gm_unit n=112

* node capacitor, driven alone to read its value
vc cs 0 dc 0.9 ac 1
rc cs c 10
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* resistor of the same kit device, for R times C
vr rs 0 dc 0 ac 1
xr rs 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

.control
set num_threads=1
save i(vo) i(vc) i(vr)
let temps = vector(5)
let supplies = vector(5)
let taus = vector(5)
let g0 = 0
let cap = 0
let rc_ns = 0
let temps[0] = 27
let supplies[0] = 1.8
let temps[1] = -20
let supplies[1] = 1.62
let temps[2] = -20
let supplies[2] = 1.98
let temps[3] = 85
let supplies[3] = 1.62
let temps[4] = 85
let supplies[4] = 1.98
let k = 0
while k < 5
  let t = temps[k]
  let v = supplies[k]
  option temp=$&t
  alter vdd dc=$&v
  ac lin 1 1k 1k
  let const.g0 = abs(real(i(vo)))
  ac lin 1 1meg 1meg
  let const.cap = abs(imag(i(vc)))/(2*pi*1e6)
  let const.rc_ns = 1e9*const.cap/abs(real(i(vr)))
  setplot const
  let taus[k] = 1e9*cap/g0
  let g0_us = 1e6*g0
  let cap_pf = 1e12*cap
  let tau_ns = taus[k]
  echo "at $&t C, $&v V: g0 $&g0_us uS, C $&cap_pf pF, tau $&tau_ns ns, R C of 100 um $&rc_ns ns"
  if k = 0
    echo "rc_ns = $&rc_ns"
  end
  let k = k + 1
end

let drift = 0
let k = 1
while k < 5
  let change = 100*abs(taus[k]/taus[0] - 1)
  if change > drift
    let drift = change
  end
  let k = k + 1
end
let tau_27 = taus[0]
let tau_cold_low = taus[1]
let tau_cold_high = taus[2]
let tau_hot_low = taus[3]
let tau_hot_high = taus[4]
echo "tau_ns = $&tau_27"
echo "tau_cold_low_ns = $&tau_cold_low"
echo "tau_cold_high_ns = $&tau_cold_high"
echo "tau_hot_low_ns = $&tau_hot_low"
echo "tau_hot_high_ns = $&tau_hot_high"
echo "tau_drift_pct = $&drift"
.endc
.end
