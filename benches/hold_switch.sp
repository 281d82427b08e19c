aegrng hold switch: held node against the x node's negative conductance and built-in current
.include ../spice/gm_unit.sp
.include ../spice/mirror_rail.sp
.include ../spice/hold_switch.sp

.param vdd=1.8
.param ifinger=0.8u
.param ierr=1.7u
.param fingers=12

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

* vcm through about the buffer's output resistance, the switch's return through an ammeter
vcmsrc vcms 0 0.9
rcm vcms vcm 300
vam vcm vcma 0
vsrail vdd vddrail 0
xrail vcm vr vcp vtn vddrail 0 mirror_rail
xcvr vr 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* one g0 of units, output held at vcm, for the reference
vgi gin vcm dc 0 ac 0
vgo gout vcm dc 0 ac 0
xg0 gin vcm gout vtn vr vcp vdd 0 gm_unit n=7

* held node: 9/7 g0 of negative conductance, as inside the breakpoints on x
xneg1 node vcm node vtn vr vcp vdd 0 gm_unit n=9

* built-in current, from a kit resistor of about 100 kohm
vierr ierr_src 0 dc {0.9 + ierr*100k}
xrerr ierr_src ierr_in 0 sky130_fd_pr__res_high_po w=1 l=45
xrerr2 ierr_in ierr_mid 0 sky130_fd_pr__res_high_po w=1 l=45
xrerr3 ierr_mid ierr_mid2 0 sky130_fd_pr__res_high_po w=1 l=45
xrerr4 ierr_mid2 ierr_mid3 0 sky130_fd_pr__res_high_po w=1 l=45
xrerr5 ierr_mid3 ierr_mid4 0 sky130_fd_pr__res_high_po w=1 l=45
xrerr6 ierr_mid4 node 0 sky130_fd_pr__res_high_po w=1 l=45
xcnode node 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* hold levels through 1 kohm, as from the hold control's gates
vhold holds 0 {vdd}
rhold holds hold 1k
vholdn holdns 0 0
rholdn holdns hold_n 1k

xdut node vcma hold hold_n vdd 0 hold_switch fingers={fingers}

* a second switch held off, its node driven through an ammeter
vamb vcm vcmb 0
voff offn 0 dc 0.8 ac 0
voffg offg 0 0
roffg offg hold_off 1k
voffgn offgn 0 {vdd}
roffgn offgn hold_off_n 1k
xoff offn vcmb hold_off hold_off_n vdd 0 hold_switch fingers={fingers}

.control
set num_threads=1

* g0 at 1 kHz
alter vgi acmag = 1
ac lin 1 1k 1k
let g0_us = 1e6*real(i(vgo))
echo "g0_us = $&g0_us"
alter vgi acmag = 0

* held node with the built-in current each way
op
let up_mv = 1000*(v(node) - v(vcma))
let up_ua = 1e6*i(vam)
let up_dv = v(node) - v(vcma)
let up_i = i(vam)
let ierr_ua = -1e6*i(vierr)
echo "ierr_ua = $&ierr_ua"
set up_mv = "$&up_mv"
set up_dv = "$&up_dv"
set up_i = "$&up_i"
let low = 0.9 - (v(ierr_src) - 0.9)
alter vierr dc = low
op
let down_mv = 1000*(v(node) - v(vcma))
let switch_us = 1e6*(i(vam) - $up_i)/($up_dv - (v(node) - v(vcma)))
echo "hold_up_mv = $up_mv"
echo "hold_down_mv = $&down_mv"
let hold_error_mv = abs(down_mv)
if abs($up_mv) > hold_error_mv
  let hold_error_mv = abs($up_mv)
end
echo "hold_error_mv = $&hold_error_mv"
echo "switch_us = $&switch_us"

* off: leakage with the node 100 mV either side of vcm, and capacitance on the node
set leak = 0
foreach level 0.8 1.0
  alter voff dc = $level
  op
  let here = abs(1e9*i(vamb))
  if here > $leak
    set leak = "$&here"
  end
end
echo "off_leak_na = $leak"
alter voff dc = 0.9
alter voff acmag = 1
ac lin 1 1meg 1meg
let off_cap_ff = -1e15*imag(i(voff))/(2*pi*1meg)
echo "off_cap_ff = $&off_cap_ff"
.endc
.end
