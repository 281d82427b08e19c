aegrng oscillator at the mid beta code, 30 us from x = VCM + 1 mV, HOLD watched
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gm_cell.sp
.include ../spice/gm_bias.sp
.include ../spice/chua_diode.sp
.include ../spice/bias_tree.sp
.include ../spice/vcm_buffer.sp
.include ../spice/hold_control.sp
.include ../spice/slicer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/core.sp
.include ../spice/aegrng.sp
.include iref_source.inc
.include clock_source.inc

.param vdd=1.8
.param x0=0.9 y0=0.9 z0=0.9

vsupply vdd 0 {vdd}
xref iref vss iref_source
vss vss 0 0

* mid beta code 8
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* the slicer runs, so its swap and kick act on x as in use
xclock clock_source vss clock_source
rclock clock_source clk 1k

xdut vdd vss iref clk b0 b1 b2 b3 bit hold aegrng

* bit and hold loaded as by the health-test logic inputs
xload bit vss vss vdd vdd bit_loaded sky130_fd_sc_hd__inv_1
xload_hold hold vss vss vdd vdd hold_loaded sky130_fd_sc_hd__inv_1

.ic v(xdut.x)={x0} v(xdut.y)={y0} v(xdut.z)={z0}

.control
set num_threads=1
option reltol=1e-4
save v(xdut.x) v(xdut.vcm) v(hold) v(vdd)

* the free operating point does not converge around the unstable equilibrium, so VCM is
* read from the first point of a short transient with the states held by .ic
tran 0.1n 0.2n
let vcm_op = v(xdut.vcm)[0]
let x_start = vcm_op + 1m
alterparam x0 = $&x_start
alterparam y0 = $&vcm_op
alterparam z0 = $&vcm_op
reset

tran 0.5n 30.05u 0 2n
set wr_singlescale
set wr_vecnames
let x = v(xdut.x)
let vcm = v(xdut.vcm)
let hold = v(hold)
let supply = v(vdd)
wrdata yield.dat x vcm hold supply
.endc
.end
