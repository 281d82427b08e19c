aegrng power-up from every node at 0 V, supply ramp of 2 us, 45 us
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

vsupply vdd 0 pwl(0 0 2u {vdd})
xref iref vss iref_source
vss vss 0 0

* mid beta code 8, levels rising with the supply
eb3 b3 0 vdd 0 1
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xclock clock_source vss clock_source start=2.5u
rclock clock_source clk 1k

xdut vdd vss iref clk b0 b1 b2 b3 bit hold aegrng
xload bit vss vss vdd vdd bit_loaded sky130_fd_sc_hd__inv_1
xload_hold hold vss vss vdd vdd hold_loaded sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option reltol=1e-4
save v(xdut.x) v(xdut.vcm) v(hold) v(vdd)
tran 0.5n 45u 0 2n uic
let x = v(xdut.x)
let vcm = v(xdut.vcm)
set wr_singlescale
set wr_vecnames
let hold = v(hold)
let supply = v(vdd)
wrdata powerup.dat x vcm hold supply
.endc
.end
