* Chua diode, current into x = n g_u sat(x - vcm, E)
* Each side's fold current J is short of the input device's peak current, so E = (2 J - I_T)/G,
* as in the current rectification of Section 5.2 of "CMOS Design of Chaotic Oscillators Using
* State Variables: A Monolithic Chua's Circuit". Past a breakpoint the starved fold node takes
* the excess from the other fold node through a native clamp, so both inputs stay saturated.

.subckt chua_diode x vcm vtn vbp vcp vcn vdd vss
+ n=27 li=3.3 lm=0.5 lcp=0.47 lcn=1 lr=770
+ fold_fingers=35 load_fingers=11 tail_fingers=30 clamp_fingers=2 lk=450
* every device is a kit finger repeated with m, so that ratioed devices share one model bin
* vtn is kept in the port list for the core's wiring, the diode's tail has its own gate line

* tail gate line, regulated on a one-unit replica of the pair
* The tail node follows x/2 and the kit's nfet keeps 4 to 6 uS of output conductance at
* 0.2 V even at l = 8, which made the two outer slopes differ by 10% of the inner one. The
* replica pair holds its tail finger's drain at the main tail's level, so every tail finger
* carries the reference current whatever x does. I_T is thus 30 fold-source fingers, as J is.
xtf tf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=2 mult=2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* cascoded as the fold sources, so both sit at the same drain voltage
xtc vt vcp tf vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m=4 mult=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* one input finger a side at 0.6 uA, near the pair's 2/3 uA, so its source tracks the tail
xtx vt x ds vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m=1 mult=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xty vt vcm ds vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m=1 mult=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* short fingers keep the gate line fast, because the loop corrects only slow drain changes
xts ds vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 m=1 mult=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail, 1.2 uA a finger, about 50 mV of VDSAT at ss
xt tail vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 m={tail_fingers} mult={tail_fingers}
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, the unit's device, one finger a unit
xm1 f1 x tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m={n} mult={n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 f2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m={n} mult={n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* fold sources, the unit's finger
* 35 fingers a side against 30 in the tail give 2 J - I_T = 6 uA, E near 40 mV
xp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m={fold_fingers} mult={fold_fingers}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m={fold_fingers} mult={fold_fingers}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* fold cascodes and load mirror at the cells' 0.27 uA a finger, J - I_T/2 = 3 uA a side
xc1 a1 vcp f1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc2 x vcp f2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m={load_fingers} mult={load_fingers}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* mirror input lifted toward the level of x as in the cells, at half their resistance per
* load finger, because past -E the mirror carries twice its resting current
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
* A native device is used because any other nfet would need its gate above vdd at ss.
* The clamp holds the starved node about 0.28 V below rest. The starved cascode's
* subthreshold current is counted twice at x, once through the mirror and once out of
* the other fold node, and it must stay under about 20 nA past the breakpoint to keep
* the outer slope flat, which a shallower clamp does not give.
xk1 f2 vk f1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 m={clamp_fingers} mult={clamp_fingers}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 f1 vk f2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 m={clamp_fingers} mult={clamp_fingers}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica fold node at the cells' cascode density
xrp fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=2 mult=2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xrc rd vcp fr vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m=2 mult=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrr rd rg vss sky130_fd_pr__res_high_po w=0.35 l={lr/2}
xrm rg rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lm} nf=1 m=2 mult=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp level, 0.6 uA of kit resistor below the replica fold node
* vk is a native replica's gate at half the clamps' density, so the clamps take 1.2 uA at
* that level whatever the native threshold does. A fixed drop from the fold node let the
* clamps conduct at rest at 85 C.
xro fr kq vss sky130_fd_pr__res_high_po w=0.35 l={lk}
xrb vk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=1 mult=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xrs vk vk kq vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 m=1 mult=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrk kq vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 m=1 mult=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends chua_diode
