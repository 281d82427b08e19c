* rail of the units' mirrors, held so that a unit's mirror gate sits at vcm

.subckt mirror_rail vcm vr vcp vtn vdd vss k=1 wp=3 lp=0.6 wq=2 lq=0.5 wb=0.42 lb=0.575
+ wpass=6 lpass=0.35 npass=200 nload=20 wcc=30 lcc=30 ks=12

* replica of k units' diode side with its gate on vcm
* its cascode holds the replica's drain where a unit's is, so the loop settles with a unit's
* mirror gate at vcm
xrep p vcm vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*k} mult={2*k}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xrepc nd vcp p vdd sky130_fd_pr__pfet_01v8_lvt w={wq} l={lq} nf=1 m={2*k} mult={2*k}
+ ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}

* replica current against k tail fingers' worth of the tail line
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m={k} mult={k}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm x nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m={k} mult={k}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref pb vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m={k} mult={k}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 m={k} mult={k}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsrc x pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 m={k} mult={k}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage and the pass device, a mirror of npass over nload fingers
xng g x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpass} l={lpass} nf=1 m={nload} mult={nload}
+ ad={0.29*wpass} as={0.29*wpass} pd={2*wpass+0.58} ps={2*wpass+0.58}
xpass vr g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpass} l={lpass} nf=1 m={npass} mult={npass}
+ ad={0.29*wpass} as={0.29*wpass} pd={2*wpass+0.58} ps={2*wpass+0.58}

* dominant pole on the first stage's output
xcc x vss sky130_fd_pr__cap_mim_m3_1 w={wcc} l={lcc}

* shunt on the rail, ks replica fingers to ground, which gives the rail a low impedance
* of its own: the units' mirrors draw a current set by their tails and load it with no conductance
xshunt vss vcm vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*ks} mult={2*ks}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* cascode gate, one diode below the rail
* lb divides the stack between mirror and cascode. At 0.55 the mirror runs short of headroom
* at tt, and at 0.6 the cascode at ff, both with 100 mV on the input.
xbias vcp vcp vr vdd sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb} nf=1 m=2 mult=2
+ ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58}
xbsink vcp vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=2 mult=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mirror_rail
