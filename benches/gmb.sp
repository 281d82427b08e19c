aegrng beta DAC, gm_b over the 16 codes from the tail line vtb
.include ../spice/gm_cell.sp
.include ../spice/gm_bias.sp

.param vdd=1.8
.param fixed_bias=0
.param code=0

vdd vdd 0 {vdd}

* 2 uA bias, band-gap voltage over a kit res_high_po as the bias tree makes it
.subckt bias_string top bottom
xr1 top n1 bottom sky130_fd_pr__res_high_po w=1 l=45
xr2 n1 n2 bottom sky130_fd_pr__res_high_po w=1 l=45
xr3 n2 n3 bottom sky130_fd_pr__res_high_po w=1 l=45
xr4 n3 n4 bottom sky130_fd_pr__res_high_po w=1 l=45
xr5 n4 n5 bottom sky130_fd_pr__res_high_po w=1 l=45
xr6 n5 n6 bottom sky130_fd_pr__res_high_po w=1 l=45
xr7 n6 n7 bottom sky130_fd_pr__res_high_po w=1 l=45
xr8 n7 bottom bottom sky130_fd_pr__res_high_po w=1 l=45
.ends bias_string
vbandgap bandgap 0 1.2
vcopy bandgap string 0
xs1 string s1 bias_string
xs2 s1 s2 bias_string
xs3 s2 s3 bias_string
xs4 s3 s4 bias_string
xs5 s4 0 bias_string
fcopy vdd ibias vcopy {1 - fixed_bias}
ifixed vdd ibias {2u*fixed_bias}

* code bits as static levels
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}

xbias ibias b0 b1 b2 b3 vtn vtb vbp vcp vcn vdd 0 gm_bias

* gm_b with y as its input and z' held at vcm
vcm vcm 0 0.9
vy y vcm dc 0 ac 1
vz z vcm 0
xgm_b vcm y z vtb vbp vcp vcn vdd 0 gm_cell n=25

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
