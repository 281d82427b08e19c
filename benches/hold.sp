aegrng hold control, window thresholds, load on x, power-up and re-arm holds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias_tree.sp
.include ../spice/hold_control.sp
.include ../spice/vcm_buffer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include iref_source.inc

.param vdd=1.8
.param xdc=0

vdd vdd 0 {vdd}
vss vss 0 0
xref iref vss iref_source

xbias iref ibias ibuf ihold irearm idet vref vdd vss bias_tree
xload_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbuffer vref vcm ibuf vdd vss vcm_buffer

* x from 0.9 V through 1 kohm: a sweep, an ac test, and a 0.45 V pulse of 100 ns at 25 us
vx xdrive 0 dc {0.9 + xdc} ac 1
+ pwl(0 {0.9 + xdc} 25u {0.9 + xdc} 25.01u {1.35 + xdc} 25.1u {1.35 + xdc} 25.11u {0.9 + xdc})
rx xdrive x 1k
xdut x vcm ihold irearm idet hold hold_n vdd vss hold_control

* switch gates of the core and the pin
cload_hold hold vss 60f
cload_hold_n hold_n vss 60f

.control
set num_threads=1

* window from a sweep of x about vcm
save v(xdut.trip) v(x) v(vcm) i(vx) v(vdd)
dc vx 0.2 1.6 2m
let trip = v(xdut.trip)
let relative = v(x) - v(vcm)
let half = 0.5 * v(vdd)[0]
meas dc x_low find relative when trip = half fall = 1
meas dc x_high find relative when trip = half rise = 1
let low_mv = -1000 * x_low
let high_mv = 1000 * x_high
echo "window_low_mv = $&low_mv"
echo "window_high_mv = $&high_mv"

* current and capacitance that the detector puts on x
op
let leak_pa = -1e12 * i(vx)
echo "x_current_pa = $&leak_pa"
ac lin 1 1meg 1meg
let x_cap_ff = -1e15 * imag(i(vx)) / (2 * pi * 1e6)
echo "x_cap_ff = $&x_cap_ff"

* release at power-up from empty timers, then one re-arm
save v(hold) v(vdd)
tran 5n 40u 0 5n uic
let out = v(hold)
let half_supply = 0.5 * v(vdd)[0]
meas tran release_s when out = half_supply fall = 1
meas tran rearm_start_s when out = half_supply rise = 2
meas tran rearm_end_s when out = half_supply fall = 2
let release_us = 1e6 * release_s
let rearm_us = 1e6 * (rearm_end_s - rearm_start_s)
let rearm_delay_ns = 1e9 * (rearm_start_s - 25.0e-6)
echo "release_us = $&release_us"
echo "rearm_us = $&rearm_us"
echo "rearm_delay_ns = $&rearm_delay_ns"
.endc
.end
