tau_bias start-up from a supply ramp, core load on both lines
.include ../spice/gm_unit.sp
.include ../spice/mirror_rail.sp
.include ../spice/tau_bias.sp

.param vdd=1.8

* 10 us supply ramp through the pad and bond wire resistance
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 2

* mid code, b3 follows the supply
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 vdd b3 1k
xbias b0 b1 b2 b3 vtn vtb vdd 0 tau_bias

vcm vcms 0 dc 0.9 pwl(0 0 10u 0.9)
rcm vcms vcm 1k
xrail vcm vr vcp vtn vdd 0 mirror_rail
xunits vcm vcm vcm vtn vr vcp vdd 0 gm_unit n=119
xgm_b vcm vcm vcm vtb vr vcp vdd 0 gm_unit n=25

* the operating point, guessed from zero current, is the reference for the ramp's end
.nodeset v(xbias.vn)=0 v(xbias.vp)={vdd} v(xbias.bn)=0 v(xbias.bp)={vdd}

.control
set num_threads=1
let main_op = 0
let beta_op = 0
op
let const.main_op = v(xbias.rs)
let const.beta_op = v(xbias.bs)

* every node starts at 0 V, where both cores have a zero-current state that only the start-up
* switches leave
save v(xbias.rs) v(xbias.bs) v(vtn) v(vtb)
tran 20n 60u uic
meas tran main_end avg v(xbias.rs) from=55u to=60u
meas tran beta_end avg v(xbias.bs) from=55u to=60u
let main_90 = 0.9*main_end
let beta_90 = 0.9*beta_end
meas tran main_up when v(xbias.rs)=main_90 rise=last
meas tran beta_up when v(xbias.bs)=beta_90 rise=last
let up = main_up
if beta_up > main_up
  let up = beta_up
end
let startup_us = 1e6*up
let main_error = 100*abs(main_end/const.main_op - 1)
let beta_error = 100*abs(beta_end/const.beta_op - 1)
let settle_error_pct = main_error
if beta_error > main_error
  let settle_error_pct = beta_error
end
let main_mv = 1000*const.main_op
let beta_mv = 1000*const.beta_op
echo "main_resistor_mv = $&main_mv"
echo "beta_resistor_mv = $&beta_mv"
echo "startup_us = $&startup_us"
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
