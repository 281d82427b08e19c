* transconductor unit, current into out = n g_u (inp - inn)

.subckt gm_unit inp inn out vtn vr vcp vdd vss n=1 wi=0.42 li=1.65 wc=0.6 lc=0.3 wp=3 lp=0.6
+ wq=2 lq=0.5
* every device is two equal fingers, so one drawn unit is common-centroid on its own

* tail, two fingers on the tail line
xt tail vtn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m={2*n} mult={2*n}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
xm1 m1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xm2 m2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}

* input cascodes, gates on the rail, which sits one mirror gate-source voltage above vcm
xm1c d1 vr m1 vss sky130_fd_pr__nfet_01v8_lvt w={wc} l={lc} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58}
xm2c out vr m2 vss sky130_fd_pr__nfet_01v8_lvt w={wc} l={lc} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58}

* low-voltage cascode mirror on the rail
* wells on vdd, so that the body effect raises the mirror's threshold most at ff, where the
* rail sits lowest, and leaves the stack of mirror and cascode its headroom there
xp1 p1 d1 vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 p2 d1 vr vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp1c d1 vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w={wq} l={lq} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
xp2c out vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w={wq} l={lq} nf=1 m={2*n} mult={2*n}
+ ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
.ends gm_unit
