aegrng net conductance on x, the Chua diode with the 18/7 g0 loss of gm_x
.include ../spice/chua_diode.sp
.include ../spice/gm_cell.sp
.include ../spice/gm_bias.sp

.param vdd=1.8

vdd vdd 0 {vdd}
vcm vcm 0 0.9

* shared bias lines from gm_bias on a separate rail
* 2 uA as band-gap voltage over kit res_high_po, so it moves as 1/R like the bias tree's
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
vbias vddb 0 {vdd}
vbandgap bandgap 0 1.2
vcopy bandgap string 0
xs1 string s1 bias_string
xs2 s1 s2 bias_string
xs3 s2 s3 bias_string
xs4 s3 s4 bias_string
xs5 s4 0 bias_string
fcopy vddb ibias vcopy 1
xbias ibias 0 0 0 0 vtn vtb vbp vcp vcn vddb 0 gm_bias

* loss, 18 units of the unit transconductor
xloss vcm x x vtn vbp vcp vcn vdd 0 gm_cell n=18

* x swept
vx x 0 0.9
xdiode x vcm vtn vbp vcp vcn vdd 0 chua_diode

.control
set num_threads=1

* 0.5 mV steps, index 240 at vcm
dc vx 0.78 1.02 0.0005
let inet = i(vx)
let gnet = deriv(inet)
let ineg20 = inet[200]
let ipos20 = inet[280]
let ineg55 = inet[130]
let ipos55 = inet[350]
let ineg92 = inet[56]
let ipos92 = inet[424]
let inner = (ipos20 - ineg20)/0.04
let outer_pos = (ipos92 - ipos55)/0.037
let outer_neg = (ineg55 - ineg92)/0.037
let xnet_inner_us = 1e6*inner
let xnet_outer_us = 1e6*(outer_pos + outer_neg)/2
echo "xnet_inner_us = $&xnet_inner_us"
echo "xnet_outer_us = $&xnet_outer_us"

* breakpoints of the net curve, as in the diode bench
let icenter = (ipos20 + ineg20)/2
let ebrk_pos = (ipos55 - outer_pos*0.055 - icenter)/(inner - outer_pos)
let ebrk_neg = (ineg55 + outer_neg*0.055 - icenter)/(inner - outer_neg)
let xnet_ebrk_pos_mv = 1000*ebrk_pos
let xnet_ebrk_neg_mv = 1000*ebrk_neg
echo "xnet_ebrk_pos_mv = $&xnet_ebrk_pos_mv"
echo "xnet_ebrk_neg_mv = $&xnet_ebrk_neg_mv"

* incremental conductance from E + 10 mV to 2.3 E on both sides, E from the breakpoints
let estep = (ebrk_pos - ebrk_neg)/2/0.0005
let first = floor(estep + 20)
let last = floor(2.3*estep)
* the sweep ends 240 steps from vcm
if last > 240
  let last = 240
end
let neg_first = 240 - last
let neg_last = 240 - first
let pos_first = 240 + first
let pos_last = 240 + last
let outer_neg = gnet[neg_first,neg_last]
let outer_pos = gnet[pos_first,pos_last]
let error_neg = vecmax(abs(outer_neg + 102.86e-6))
let error_pos = vecmax(abs(outer_pos + 102.86e-6))
let xnet_outer_err_pct = 100*error_pos/102.86e-6
if error_neg > error_pos
  let xnet_outer_err_pct = 100*error_neg/102.86e-6
end
echo "xnet_outer_err_pct = $&xnet_outer_err_pct"
.endc
.end
