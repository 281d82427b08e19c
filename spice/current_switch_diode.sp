* Chua diode, current into x = n g_u sat(x - vcm, E), from two units and current switches

.subckt current_switch_diode x vcm vtn vr vcp vdd vss
+ n=27 nb=31 nm=10 nl=4 na=32 ni=1 nc=2 wp=3 lp=0.6 wt=1 lt=2 wm=1 lm=0.5 wire=3f

* linear stages, one of each sign, into the switch nodes s1 and s2
xup x vcm s1 vtn vr vcp vdd vss gm_unit n={n}
xun vcm x s2 vtn vr vcp vdd vss gm_unit n={n}

* bias of the breakpoint sources, a unit mirror finger at half a tail finger's current
xrd vg vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m=4 mult=4
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xrs vg vtn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} nf=1 m=2 mult=2
+ ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}

* breakpoint currents, Jb = nb I_f/2 into each switch node
* E = nb/(2 n gm/Id), so it follows the unit's own gm/Id.
xb1 s1 vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={nb} mult={nb}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xb2 s2 vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={nb} mult={nb}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* switch drivers, inverting, each holding its switch node at vg
* A pair against vg puts the switch nodes, and so the units' outputs, at the units' own
* mirror gate level at every corner, while the short input fingers keep the nodes light.
* The drivers' tails carry twice the breakpoint current, because half of it left the
* starved node ringing at ss.
xt1 c1 vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*na} mult={2*na}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xa1 g1 s1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xar1 m1 vg c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xam1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xal1 g1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 c2 vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*na} mult={2*na}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xa2 g2 s2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xar2 m2 vg c2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=4 mult=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xam2 m2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xal2 g2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage for the steering switch, tripping with the driver near the tail line's level
xi1 q1 g1 vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} nf=1 m={ni} mult={ni}
+ ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
xil1 q1 vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*ni} mult={2*ni}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xi2 q2 g2 vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} nf=1 m={ni} mult={ni}
+ ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
xil2 q2 vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*ni} mult={2*ni}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* current switches
* Below its breakpoint a node passes Jb plus its unit's current down to a mirror diode.
* Past it the node is starved, its driver rises, and the steering switch takes the shortfall
* from the other node, so both breakpoints are made by the same devices.
xl1 d1 g1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m={nl} mult={nl}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 d2 g2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m={nl} mult={nl}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* more steering width slowed the knee past -E, because q then has to swing further back
xk1 s1 q1 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={nc} mult={nc}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 s2 q2 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m={nc} mult={nc}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, Jb - L2 into x
* L2 falls to zero past +E and rises to 2 Jb past -E, so both outer levels pass the same
* mirror. L1 goes to a matching diode, so the two switch nodes stay alike.
xbo x vg vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={nb} mult={nb}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l={lm} nf=1 m={nm} mult={nm}
+ ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
xd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l={lm} nf=1 m={nm} mult={nm}
+ ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
xo2 x d2 vss vss sky130_fd_pr__nfet_01v8_lvt w={wm} l={lm} nf=1 m={nm} mult={nm}
+ ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}

* wiring
cw_s1 s1 vss {wire}
cw_s2 s2 vss {wire}
cw_g1 g1 vss {wire}
cw_g2 g2 vss {wire}
cw_m1 m1 vss {wire}
cw_m2 m2 vss {wire}
cw_q1 q1 vss {wire}
cw_q2 q2 vss {wire}
cw_d1 d1 vss {wire}
cw_d2 d2 vss {wire}
.ends current_switch_diode
