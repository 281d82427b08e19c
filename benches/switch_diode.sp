aegrng current-switch Chua diode: slopes, breakpoints, headroom and triangle response
.include ../spice/gm_unit.sp
.include ../spice/mirror_rail.sp
.include ../spice/current_switch_diode.sp

.param vdd=1.8
.param ifinger=0.667u
.param nb=31
.param nc=2
.param lm=0.5
.param ni=1
.param na=32

vdd vdd 0 {vdd}

* tail line, a diode-connected tail finger fed from band-gap voltage over kit res_high_po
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
vsbias vdd vddbias 0
fcopy vddbias vtn vcopy {ifinger/2u}
xtd vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvtn vtn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vcm through the buffer's output resistance, and the units' rail
vcmsrc vcms 0 0.9
rcm vcms vcm 300
vsrail vdd vddrail 0
xrail vcm vr vcp vtn vddrail 0 mirror_rail
xcvr vr 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* one g0 of units, output held at vcm, for the slope reference
vgi gin vcm dc 0 ac 0
vgo gout vcm dc 0 ac 0
xg0 gin vcm gout vtn vr vcp vdd 0 gm_unit n=7

* x from 0.798 to 1.002 V at 1.7 mV/ns through 100 ohm, up first, then down and up
vx xs 0 dc 0.9 ac 0 pwl(0 0.9 10n 0.9 70n 1.002 190n 0.798 310n 1.002 370n 0.9)
rx xs x 100
cw_x x 0 5f

xdut x vcm vtn vr vcp vdd 0 current_switch_diode nb={nb} nc={nc} lm={lm} ni={ni} na={na}

.control
set num_threads=1

* unit gm and g0 at 1 kHz
alter vgi acmag = 1
ac lin 1 1k 1k
let g0 = real(i(vgo))
let g0_us = 1e6*g0
echo "g0_us = $&g0_us"
set g0 = "$&g0"
alter vgi acmag = 0

* operating point, supply current and capacitance on x
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
let vr_v = v(vr)
echo "vr_v = $&vr_v"
let ioff = i(vx)
set ioff = "$&ioff"
alter vx acmag = 1
ac lin 1 1meg 1meg
let cx = -imag(i(vx))/(2*pi*1meg)
let cx_ff = 1e15*cx
set cx = "$&cx"
echo "cx_ff = $&cx_ff"
alter vx acmag = 0

* headroom at x = vcm +- 2.5 E
* The drivers, second stages and steering switches are left out, because past a breakpoint
* they swing to a rail by design, and so is a device that the breakpoint has turned off.
set least = 10
set worst = none
foreach level 0.8 1.0
  alter vx dc = $level
  op
  foreach dev xrs xup.xt xun.xt
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let current = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id])
    if margin < $least & current > 1e-8
      set least = "$&margin"
      set worst = "$dev at $level"
    end
  end
  foreach dev xd1 xd2 xo2 xup.xm1 xup.xm2 xun.xm1 xun.xm2 xup.xm1c xup.xm2c xun.xm1c xun.xm2c
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let current = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
    if margin < $least & current > 1e-8
      set least = "$&margin"
      set worst = "$dev at $level"
    end
  end
  foreach dev xrd xb1 xb2 xbo xl1 xl2 xup.xp1 xup.xp2 xun.xp1 xun.xp2 xup.xp1c xup.xp2c xun.xp1c xun.xp2c
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let current = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
    if margin < $least & current > 1e-8
      set least = "$&margin"
      set worst = "$dev at $level"
    end
  end
end
let headroom_mv = 1000*$least
echo "least margin: $worst"
echo "headroom_mv = $&headroom_mv"

* dc curves on the triangle's grid, 0.85 mV a point, over 0.9 V +- 120.7 mV in both directions
* index 142 is 0.9 V, and 24, 65, 108 and 120 points are 20.4, 55.25, 91.8 and 102 mV
alter vx dc = 0.9
dc vx 1.0207 0.7793 -0.00085
set downplot = $curplot
let ix = i(vx)
dc vx 0.7793 1.0207 0.00085
set upplot = $curplot
let ix = i(vx)
let vxn = v(x) - v(vcm)
let ineg20 = ix[118]
let ipos20 = ix[166]
let ineg55 = ix[77]
let ipos55 = ix[207]
let ineg92 = ix[34]
let ipos92 = ix[250]
let xneg20 = vxn[118]
let xpos20 = vxn[166]
let xneg55 = vxn[77]
let xpos55 = vxn[207]
let xneg92 = vxn[34]
let xpos92 = vxn[250]
let inner = (ipos20 - ineg20)/(xpos20 - xneg20)
let outer_pos = (ipos92 - ipos55)/(xpos92 - xpos55)
let outer_neg = (ineg55 - ineg92)/(xneg55 - xneg92)
let inner_us = 1e6*inner
let inner_err_pct = 100*(inner/(27*$g0/7) - 1)
let outer_pos_pct = 100*outer_pos/inner
let outer_neg_pct = 100*outer_neg/inner
let outer_sym_pct = 100*(outer_pos - outer_neg)/inner
echo "inner_us = $&inner_us"
echo "inner_err_pct = $&inner_err_pct"
echo "outer_pos_pct = $&outer_pos_pct"
echo "outer_neg_pct = $&outer_neg_pct"
echo "outer_sym_pct = $&outer_sym_pct"

* current at x = vcm over the inner slope, from the operating point
let offset_uv = 1e6*$ioff/inner
echo "offset_uv = $&offset_uv"

* breakpoints where the inner and outer lines cross
let icenter = ipos20 - inner*xpos20
let ebrk_pos = (ipos55 - outer_pos*xpos55 - icenter)/(inner - outer_pos)
let ebrk_neg = (ineg55 - outer_neg*xneg55 - icenter)/(inner - outer_neg)
let ebrk_pos_mv = 1000*ebrk_pos
let ebrk_neg_mv = 1000*ebrk_neg
let ebrk_asym_pct = 100*(ebrk_pos + ebrk_neg)/((ebrk_pos - ebrk_neg)/2)
echo "ebrk_pos_mv = $&ebrk_pos_mv"
echo "ebrk_neg_mv = $&ebrk_neg_mv"
echo "ebrk_asym_pct = $&ebrk_asym_pct"
set inner = "$&inner"

* triangle against the dc curve, within 2.3 E
* The displacement current of the diode's own capacitance on x is taken out first, because
* in the core that capacitance is part of Cx. The 10 mV next to each turn of the triangle
* are left out. Both runs see x through the same 100 ohm, so they are compared at equal
* source voltage, which overstates the error by about 1.5%.
tran 0.5n 370n 0 0.05n
linearize v(x) i(vx)
let itran = i(vx) + $cx*deriv(v(x))
let down = itran[152,368]
let up = itran[392,608]
let curve_up = {$upplot}.ix
let curve_down = {$downplot}.ix
let shift_up = abs(up - curve_up[34,250])/$inner
let shift_down = abs(down - curve_down[34,250])/$inner
* within E/2 of vcm the error is the linear stages' own lag, outside it the knees'
let tri_neg = vecmax(shift_up[0,107])
if vecmax(shift_down[109,216]) > tri_neg
  let tri_neg = vecmax(shift_down[109,216])
end
let tri_pos = vecmax(shift_up[109,216])
if vecmax(shift_down[0,107]) > tri_pos
  let tri_pos = vecmax(shift_down[0,107])
end
let tri_err_neg_mv = 1000*tri_neg
let tri_err_pos_mv = 1000*tri_pos
let tri_err_mv = tri_err_pos_mv
if tri_err_neg_mv > tri_err_pos_mv
  let tri_err_mv = tri_err_neg_mv
end
let tri_inner = vecmax(shift_up[84,132])
if vecmax(shift_down[84,132]) > tri_inner
  let tri_inner = vecmax(shift_down[84,132])
end
let tri_err_inner_mv = 1000*tri_inner
echo "tri_err_inner_mv = $&tri_err_inner_mv"
echo "tri_err_pos_mv = $&tri_err_pos_mv"
echo "tri_err_neg_mv = $&tri_err_neg_mv"
echo "tri_err_mv = $&tri_err_mv"

* knee lag, the triangle's shift over its slope of 1.7 mV/ns
let delay_pos_ns = tri_err_pos_mv/1.7
let delay_neg_ns = tri_err_neg_mv/1.7
echo "delay_pos_ns = $&delay_pos_ns"
echo "delay_neg_ns = $&delay_neg_ns"
.endc
.end
