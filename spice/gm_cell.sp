* folded transconductor of n units, current into out = n g_u (inp - inn)

.subckt gm_cell inp inn out vtn vbp vcp vcn vdd vss n=7 li=3.3 lm=0.5 lcp=0.47 lcn=1 lr=485
* every MOSFET is one kit finger repeated with m, so every cell has its fingers in
* the same model bin and the kit's width-dependent corner shifts act alike

* tail, four fingers of 1/3 uA a unit
* wide and short, so the tail stays saturated with the inputs 100 mV below vcm
xt tail vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m={4*n} mult={4*n}
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, 2/3 uA a finger at gm/Id near 8.6
xm1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m={n} mult={n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={li} nf=1 m={n} mult={n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* fold sources, two fingers of 0.6 uA a side
xp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m={2*n} mult={2*n}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m={2*n} mult={2*n}
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* fold cascodes, short for a high fold pole
xc1 a1 vcp f1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m={2*n} mult={2*n}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc2 out vcp f2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l={lcp} nf=1 m={2*n} mult={2*n}
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* equal kit resistors on both mirror halves carry the load current, so the fold cascode
* and the mirror cascode see the same drains on both sides. The 0.27 V drop is the
* band-gap current times res_high_po, which holds at every corner. Each length gives
* up the 0.77 um that its contact heads are worth, so the drop does not grow with n.
xr1 a1 g vss sky130_fd_pr__res_high_po w=0.35 l={lr/n - 0.77}
xr2 out o2 vss sky130_fd_pr__res_high_po w=0.35 l={lr/n - 0.77}

* wide-swing cascode mirror load, 0.27 uA a finger
* short mirror and long cascodes set the cell's lag to seven units of loop delay
xm3c g vcn b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l={lcn} nf=1 m={2*n} mult={2*n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 b1 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lm} nf=1 m={2*n} mult={2*n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4c o2 vcn b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l={lcn} nf=1 m={2*n} mult={2*n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 b2 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lm} nf=1 m={2*n} mult={2*n}
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gm_cell
