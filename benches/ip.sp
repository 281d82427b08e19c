aegrng whole IP at 1 MHz from x = VCM + 1 mV, 45 us unless tstop is set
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
.param tstop=45u

vsupply vdd 0 {vdd}
xref iref vss iref_source
vss vss 0 0

* mid beta code 8
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xclock clock_source vss clock_source
rclock clock_source clk 1k

xdut vdd vss iref clk b0 b1 b2 b3 bit hold aegrng

* run length, read back in the control block
vstop stop 0 {tstop}
rstop stop 0 1meg

* bit and hold loaded as by the health-test logic inputs
xload bit vss vss vdd vdd bit_loaded sky130_fd_sc_hd__inv_1
xload_hold hold vss vss vdd vdd hold_loaded sky130_fd_sc_hd__inv_1

.ic v(xdut.x)={x0} v(xdut.y)={y0} v(xdut.z)={z0}

.control
set num_threads=1
option reltol=1e-4
save v(xdut.x) v(xdut.y) v(xdut.z) v(xdut.vcm) v(clk) v(bit) v(hold) v(vdd) i(vsupply) i(v.xref.vcopy) v(stop)

tran 0.1n 0.2n
let vcm_op = v(xdut.vcm)[0]
let run_stop = v(stop)[0]
let x_start = vcm_op + 1m
alterparam x0 = $&x_start
alterparam y0 = $&vcm_op
alterparam z0 = $&vcm_op
reset

tran 0.5n $&run_stop 0 2n
let x = v(xdut.x)
let y = v(xdut.y)
let z = v(xdut.z)
let vcm = v(xdut.vcm)
let clk = v(clk)
let bit = v(bit)
let hold = v(hold)
let vdd = v(vdd)
let isupply = -i(vsupply)
let iref = i(v.xref.vcopy)
set wr_singlescale
set wr_vecnames
wrdata ip.dat x y z vcm clk bit hold vdd isupply iref
.endc
.end
