* constant-gm bias of the transconductors: tail line vtn, and beta line vtb set by B[3:0]

.subckt tau_bias b0 b1 b2 b3 vtn vtb vdd vss wi=0.42 li=1.65 wt=1 lt=2 ft=2 rscale=1
* wi, li, wt and lt must be gm_unit's input and tail fingers, and ft a tail finger's current over an
* input finger's (2 in gm_unit), because the units' gm tracks 1/R only at the reference finger's
* density. rscale = 1 gives g0 = 7 g_u = 40 uS at tt, and 0.5 gives 80 uS at the same density.

* tail-line core, pair of unit input fingers at 1:4, so gm of one finger is a fixed share of 1/R
xm1 d1 vn vss vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xm2 d2 vn rs vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=8 mult=8
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xmc1 vn vnc d1 vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xmc2 vp vnc d2 vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xp1 s1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 s2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 vp vpc s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 vn vpc s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* its resistor is the beta chain up to the mid-code tap, with the tap tree's four switches closed,
* so the mid code gives gm_b exactly the units' gm
xr15 rs r15 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*144.458-0.967}
xr14 r15 r14 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.539-0.967}
xr13 r14 r13 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.626-0.967}
xr12 r13 r12 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.715-0.967}
xr11 r12 r11 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.806-0.967}
xr10 r11 r10 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.899-0.967}
xr9 r10 r9 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.995-0.967}
xr8 r9 r8 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.092-0.967}
xk0 r8 vdd rk0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1 rk0 vdd rk1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 rk1 vdd rk2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 rk2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta core, pair of unit input fingers at 1:4, so gm of one finger is a fixed share of 1/R
xm1b d1b bn vss vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xm2b d2b bn bs vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=8 mult=8
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xmc1b bn vnc d1b vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xmc2b bp vnc d2b vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xp1b s1b bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b s2b bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1b bp vpc s1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2b bn vpc s2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap chain, code 15 nearest the core
* gm_b follows 1/R whatever the exponent of gm on current, so the taps step R by a fixed
* ratio of 1.0245 and every code moves gm_b by the same share at every corner
xq15 bs t15 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*144.458-0.967}
xq14 t15 t14 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.539-0.967}
xq13 t14 t13 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.626-0.967}
xq12 t13 t12 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.715-0.967}
xq11 t12 t11 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.806-0.967}
xq10 t11 t10 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.899-0.967}
xq9 t10 t9 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*3.995-0.967}
xq8 t9 t8 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.092-0.967}
xq7 t8 t7 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.193-0.967}
xq6 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.295-0.967}
xq5 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.401-0.967}
xq4 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.508-0.967}
xq3 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.619-0.967}
xq2 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.732-0.967}
xq1 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.848-0.967}
xq0 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l={rscale*4.967-0.967}

* tap tree to vss
xs0_0 t0 b0_n u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_1 t1 b0 u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_2 t2 b0_n u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_3 t3 b0 u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_4 t4 b0_n u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_5 t5 b0 u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_6 t6 b0_n u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_7 t7 b0 u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_8 t8 b0_n u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_9 t9 b0 u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_10 t10 b0_n u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_11 t11 b0 u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_12 t12 b0_n u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_13 t13 b0 u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_14 t14 b0_n u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_15 t15 b0 u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_0 u0 b1_n v0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_1 u1 b1 v0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_2 u2 b1_n v1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_3 u3 b1 v1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_4 u4 b1_n v2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_5 u5 b1 v2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_6 u6 b1_n v3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_7 u7 b1 v3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_0 v0 b2_n x0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_1 v1 b2 x0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_2 v2 b2_n x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_3 v3 b2 x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_0 x0 b3_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_1 x1 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* code inverters
xi0p b0_n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p b1_n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p b2_n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p b3_n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode lines
* both cores' cascodes hold the pair's drains and the mirror's drains equal, so the
* cores' current stays within 0.3% from 1.62 to 1.98 V
xp4 s4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 vnc vpc s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 m=2 mult=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 s5 vn vss vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xnc5 vpc vnc s5 vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 m=2 mult=2
+ ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xpb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 m=2 mult=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail line and beta line, four tail fingers each
xp3 s3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m={4*ft} mult={4*ft}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 vtn vpc s3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m={4*ft} mult={4*ft}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtd vtn vtn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} nf=1 m=4 mult=4
+ ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
xp3b s3b bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m={4*ft} mult={4*ft}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3b vtb vpc s3b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m={4*ft} mult={4*ft}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd vtb vtb vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} nf=1 m=4 mult=4
+ ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}

* start-up, one for each core
* the long pull-up loses to the sense device once the core runs, so the switch is off
xsu su vss sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm sm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss su vn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk vp su vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskc vpc su vnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsub sub vss smb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmb smb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssb sub bn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xskb bp sub bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tau_bias
