aegrng Chua diode slopes, breakpoints, headroom and triangle response
.include ../spice/chua_diode.sp
.include ../spice/gm_bias.sp

.param vdd=1.8

vdd vdd 0 {vdd}
vcm vcm 0 dc 0.9 ac 0

* shared bias lines from gm_bias on a separate rail, so i(vdd) is the diode alone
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

* x from 0.798 to 1.002 V at 1.7 mV/ns, up first, then down and up
vx x 0 dc 0.9 ac 1 pwl(0 0.9 10n 0.9 70n 1.002 190n 0.798 310n 1.002 370n 0.9)

xdut x vcm vtn vbp vcp vcn vdd 0 chua_diode

.control
set num_threads=1

* operating point, supply current, offset and capacitance on x
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
let fold_rest = v(xdut.f1)
set fold_rest = "$&fold_rest"
set fold_low = "$&fold_rest"
let ioff = i(vx)
set ioff = "$&ioff"
ac lin 1 1meg 1meg
let cx = -imag(i(vx))/(2*pi*1meg)
let cx_ff = 1e15*cx
set cx = "$&cx"
echo "cx_ff = $&cx_ff"

* headroom at x = vcm +- 100 mV
* The clamps are left out, because they rest at zero drain-source voltage and conduct only
* past a breakpoint. Every other device, both input devices included, must stay saturated.
set least = 10
foreach level 0.8 1.0
  alter vx dc = $level
  op
  let fold_low = $fold_low
  if v(xdut.f1) < fold_low
    let fold_low = v(xdut.f1)
  end
  if v(xdut.f2) < fold_low
    let fold_low = v(xdut.f2)
  end
  set fold_low = "$&fold_low"
  foreach dev xt xts xm3c xm3 xm4c xm4 xrm xrk
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < $least
      set least = "$&margin"
      set worst = "$dev at $level"
    end
  end
  foreach dev xm1 xm2 xtx xty
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if margin < $least
      set least = "$&margin"
      set worst = "$dev at $level"
    end
  end
  foreach dev xp1 xp2 xc1 xc2 xrp xrc xtf xtc xrb
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < $least
      set least = "$&margin"
      set worst = "$dev at $level"
    end
  end
end
let headroom_mv = 1000*$least
echo "least margin: $worst"
echo "headroom_mv = $&headroom_mv"
let fold_drop_mv = 1000*($fold_rest - $fold_low)
echo "fold_drop_mv = $&fold_drop_mv"

* dc curves on the triangle's grid, 0.85 mV a point, over vcm +- 120.7 mV in both directions
* index 142 is vcm, and 24, 65, 108 and 120 points are 20.4, 55.25, 91.8 and 102 mV
alter vx dc = 0.9
dc vx 1.0207 0.7793 -0.00085
set downplot = $curplot
let ix = i(vx)
dc vx 0.7793 1.0207 0.00085
set upplot = $curplot
let ix = i(vx)
let ineg20 = ix[118]
let ipos20 = ix[166]
let ineg55 = ix[77]
let ipos55 = ix[207]
let ineg92 = ix[34]
let ipos92 = ix[250]
let inner = (ipos20 - ineg20)/0.0408
let outer_pos = (ipos92 - ipos55)/0.03655
let outer_neg = (ineg55 - ineg92)/0.03655
let inner_us = 1e6*inner
let outer_pos_us = 1e6*outer_pos
let outer_neg_us = 1e6*outer_neg
let outer_sym_pct = 100*(outer_pos - outer_neg)/inner
let offset_uv = 1e6*$ioff/inner
echo "inner_us = $&inner_us"
echo "outer_pos_us = $&outer_pos_us"
echo "outer_neg_us = $&outer_neg_us"
echo "outer_sym_pct = $&outer_sym_pct"
echo "offset_uv = $&offset_uv"

* breakpoints where the inner and outer lines cross
let icenter = (ipos20 + ineg20)/2
let ebrk_pos = (ipos55 - outer_pos*0.05525 - icenter)/(inner - outer_pos)
let ebrk_neg = (ineg55 + outer_neg*0.05525 - icenter)/(inner - outer_neg)
let ebrk_pos_mv = 1000*ebrk_pos
let ebrk_neg_mv = 1000*ebrk_neg
let ebrk_asym_pct = 100*(ebrk_pos + ebrk_neg)/((ebrk_pos - ebrk_neg)/2)
echo "ebrk_pos_mv = $&ebrk_pos_mv"
echo "ebrk_neg_mv = $&ebrk_neg_mv"
echo "ebrk_asym_pct = $&ebrk_asym_pct"
set inner = "$&inner"

* triangle against the dc curve, within 2.3 E
* The displacement current of the diode's own capacitance on x is taken out first,
* because in the core that capacitance is part of Cx. The 10 mV next to each turn
* of the triangle are left out, because the slope of x is not defined there.
* Beyond the breakpoints the curve is flat, so the error is read as current over the
* inner slope, which is the shift along x of a late breakpoint.
tran 0.5n 370n 0 0.05n
linearize v(x) i(vx)
let itran = i(vx) + $cx*deriv(v(x))
let down = itran[152,368]
let up = itran[392,608]
let curve_up = {$upplot}.ix
let curve_down = {$downplot}.ix
let shift_up = abs(up - curve_up[34,250])/$inner
let shift_down = abs(down - curve_down[34,250])/$inner
* lower and upper halves, for the breakpoint below and above vcm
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
echo "tri_err_pos_mv = $&tri_err_pos_mv"
echo "tri_err_neg_mv = $&tri_err_neg_mv"
echo "tri_err_mv = $&tri_err_mv"

* breakpoint delay, the triangle's shift over its slope of 1.7 mV/ns
let delay_pos_ns = tri_err_pos_mv/1.7
let delay_neg_ns = tri_err_neg_mv/1.7
echo "delay_pos_ns = $&delay_pos_ns"
echo "delay_neg_ns = $&delay_neg_ns"
.endc
.end
