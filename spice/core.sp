* aegrng oscillator core

.subckt core x y z vcm ibias b0 b1 b2 b3 hold hold_n vdd vss

* bias lines of every unit, and the beta code's tail line for gm_b
xgm_bias ibias b0 b1 b2 b3 vtn vtb vbp vcp vcn vdd vss gm_bias

* x node: 9 g0 from y, a loss of 18/7 g0, and 27/7 g0 sat(x, E)
* counts are units of g0/7
xgm_a y vcm x vtn vbp vcp vcn vdd vss gm_cell n=63
xgm_x vcm x x vtn vbp vcp vcn vdd vss gm_cell n=18
xdiode x vcm vtn vbp vcp vcn vdd vss chua_diode

* y node: x - y + 4 z'
xgm_xy x y y vtn vbp vcp vcn vdd vss gm_cell n=7
xgm_zy z vcm y vtn vbp vcp vcn vdd vss gm_cell n=28
* Every cell lags by about 0.04 tau. In the y-z' loop that lag is a negative conductance on
* y, while the lag of the x-y loop adds damping at the outer foci (linearised core).
* Three units of loss on y sit in the middle of the range that keeps the double scroll at
* tt, ss and ff (two to four units; one gives a periodic orbit and seven one scroll).
xgm_yc vcm y y vtn vbp vcp vcn vdd vss gm_cell n=3

* z' node: -(beta/4) y, beta set by the code through gm_b's tail
xgm_b vcm y z vtb vbp vcp vcn vdd vss gm_cell n=25

* integrating capacitors
* Arrays of 4 x 4 um units. The drawn cells lag about 4 ns, twice as much as on this schematic,
* so each node is topped up to about 3.9 pF on the extracted core, which keeps the lag near
* 0.04 tau. Trimmed on the parameters bench at tt with the extracted core.
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=68
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=79
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=92

* state hold
* switches hold x, y and z' at VCM while hold is high. Each must hold its node against the
* core's negative conductance inside the breakpoints, so it is sized for a few hundred ohms.
xnsx x hold vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpsx x hold_n vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=11.16
xnsy y hold vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpsy y hold_n vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=11.16
xnsz z hold vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpsz z hold_n vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=11.16

.ends core
