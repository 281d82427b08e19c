* Chua diode, current into x = n g_u sat(x - vcm, E)
* Each side's fold current J is short of the input device's peak current, so E = (2J - I_T)/G,
* as in the current rectification of Section 5.2 of "CMOS Design of Chaotic Oscillators Using
* State Variables: A Monolithic Chua's Circuit". Past a breakpoint the starved fold node takes
* the excess from the other fold node through a native clamp, so both inputs stay saturated and
* the fold node moves by 0.1 to 0.3 V.

.subckt chua_diode x vcm vtn vbp vcp vcn vdd vss
+ n=27 li=3.3 lm=0.5 lcp=0.47 lcn=1 lr=770
+ tail_fingers=4 fold_fingers=37 load_fingers=13 clamp_fingers=2 lk=450
* every device is a kit finger repeated with m, so that ratioed devices share one model bin

* tail, four fingers a unit as in the cells
xt tail vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m={tail_fingers*n} mult={tail_fingers*n}
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, the unit's device, one finger a unit
xm1 f1 x tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m={n} mult={n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 f2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m={n} mult={n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* fold sources, the unit's finger
* fold_fingers sets E = (2 J - I_T)/G, 37 fingers against 27 units
xp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m={fold_fingers} mult={fold_fingers}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m={fold_fingers} mult={fold_fingers}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* fold cascodes and load mirror at the cells' density, sized for J - I_T/2 a side
xc1 a1 vcp f1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc2 x vcp f2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* mirror input lifted toward the level of x as in the cells, at half their resistance per
* load finger, because past -E the mirror carries twice its resting current and the full lift
* would put xc1 in triode
xr a1 g vss sky130_fd_pr__res_high_po w=0.35 l={lr/load_fingers}
xm3c g vcn b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l={lcn} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 b1 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lm} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4c x vcn b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l={lcn} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 b2 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lm} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering clamps, one a side, between the fold nodes
* The fold nodes rest at vdd - 0.32 V, above x, so a clamp cannot draw from x. Current taken
* from the other fold node leaves that side's cascode, which counts the same at x. A native
* device is used because any other nfet would need its gate above vdd at ss.
xk1 f2 vk f1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 m={clamp_fingers} mult={clamp_fingers}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 f1 vk f2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 m={clamp_fingers} mult={clamp_fingers}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp gate from a replica fold branch at the unit's density
* The native clamp's threshold is below zero, so vk is taken a resistor drop below the resting
* fold node. The drop is tail current over res_high_po and holds over corners, but the native
* threshold falls when hot, so the clamps conduct at rest at 85 C and take inner slope.
xrp fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=3 mult=3
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xrt fr vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=2 mult=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xrc rd vcp fr vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m=3 mult=3
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrr rd rg vss sky130_fd_pr__res_high_po w=0.35 l={lr/3}
xrm rg rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lm} nf=1 m=3 mult=3
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xro fr vk vss sky130_fd_pr__res_high_po w=0.35 l={lk}
xrs vk vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=1 mult=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cwire_x x vss 10f
cwire_f1 f1 vss 5f
cwire_f2 f2 vss 5f
.ends chua_diode
