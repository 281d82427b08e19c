aegrng oscillator core alone at the mid beta code, 30 us from x = VCM + 1 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gm_cell.sp
.include ../spice/gm_bias.sp
.include ../spice/chua_diode.sp
.include ../spice/core.sp

.param vdd=1.8
.param x0=0.9 y0=0.9 z0=0.9

vsupply vdd 0 {vdd}
vss vss 0 0

* 2 uA bias, band gap over a kit res_high_po as the bias tree makes it
vbandgap bandgap 0 1.2
vcopy bandgap string 0
xr1 string s1 vss sky130_fd_pr__res_high_po w=1 l=45
xr2 s1 s2 vss sky130_fd_pr__res_high_po w=1 l=45
xr3 s2 s3 vss sky130_fd_pr__res_high_po w=1 l=45
xr4 s3 s4 vss sky130_fd_pr__res_high_po w=1 l=45
xr5 s4 s5 vss sky130_fd_pr__res_high_po w=1 l=45
xr6 s5 s6 vss sky130_fd_pr__res_high_po w=1 l=45
xr7 s6 s7 vss sky130_fd_pr__res_high_po w=1 l=45
xr8 s7 vss vss sky130_fd_pr__res_high_po w=1 l=45
fbias vdd ibias vcopy 0.2

* VCM from 0.9 V through the buffer's own output filter
vref vref 0 0.9
xrfilter vref vcm vss sky130_fd_pr__res_high_po w=1 l=60
xcfilter vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* mid beta code 8, states released
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhold hold 0 0
vhold_n hold_n 0 {vdd}

xdut x y z vcm ibias b0 b1 b2 b3 hold hold_n vdd vss core

.ic v(x)={x0} v(y)={y0} v(z)={z0}

.control
set num_threads=1
option reltol=1e-4
save v(x) v(vcm)

* the operating point does not converge around the unstable equilibrium, so VCM is read
* from the first point of a short transient with the states held by .ic
tran 0.1n 0.2n
let vcm_op = v(vcm)[0]
let x_start = vcm_op + 1m
alterparam x0 = $&x_start
alterparam y0 = $&vcm_op
alterparam z0 = $&vcm_op
reset

tran 0.5n 30.05u 0 2n
set wr_singlescale
set wr_vecnames
let x = v(x)
let vcm = v(vcm)
wrdata core.dat x vcm
.endc
.end
