aegrng bias tree, output currents, reference voltage and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_tree.sp
.include iref_source.inc

.param vdd=1.8
.param fixed_iref=0

vdd vdd 0 {vdd}
vss vss 0 0

* band gap over res_high_po, or a fixed 10 uA with the same source impedance
xref iref_model vss iref_source
fref vss iref v.xref.vcopy {1 - fixed_iref}
iref_fixed vss iref dc {10u * fixed_iref}
rsource iref vss 20meg
csource iref vss 1p
vin_iref iref iref_pin 0

xbias iref_pin ibias ibuf ihold irearm idet vref vdd vss bias_tree

* nfet diode consumers, each behind an ammeter
vsense_bias ibias load_bias 0
xload_bias load_bias load_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vsense_buf ibuf load_buf 0
xload_buf load_buf load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vsense_det idet load_det 0
xload_det1 load_det load_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xload_det2 load_det load_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* timer currents taken at the middle of the timer ramp
vsense_hold ihold 0 0.6
vsense_rearm irearm 0 0.6

cwire_vref vref vss 10f

.control
set num_threads=1
save v(vref) i(vdd) i(vin_iref) @r.xbias.xr_vref1.rbody[i] i(vsense_bias) i(vsense_buf) i(vsense_det) i(vsense_hold) i(vsense_rearm)
op

* every output against the reference current
let iref_ua = 1e6 * i(vin_iref)
let ibias_ua = 1e6 * i(vsense_bias)
let ibuf_ua = 1e6 * i(vsense_buf)
let idet_ua = 1e6 * i(vsense_det)
let ihold_ua = 1e6 * i(vsense_hold)
let irearm_ua = 1e6 * i(vsense_rearm)
let ibias_ratio = ibias_ua / iref_ua
let vref_v = v(vref)
let string_ohm = v(vref) / @r.xbias.xr_vref1.rbody[i]
let vref_err_mv = 1000 * (v(vref) - i(vin_iref) * string_ohm)
let idd_ua = -1e6 * i(vdd)
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_ratio = $&ibias_ratio"
echo "ibuf_ua = $&ibuf_ua"
echo "idet_ua = $&idet_ua"
echo "ihold_ua = $&ihold_ua"
echo "irearm_ua = $&irearm_ua"
echo "vref_v = $&vref_v"
echo "vref_err_mv = $&vref_err_mv"
echo "idd_ua = $&idd_ua"

.endc
.end
