* shared bias lines of the transconductors, and the beta DAC's tail line vtb

.subckt gm_bias ibias b0 b1 b2 b3 vtn vtb vbp vcp vcn vdd vss

* tail line, six tail fingers at 2 uA
* the lvt device above the diode holds its drain near the cells' tail node
xtd td vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=6 mult=6
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xts ibias ibias td vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=24 mult=24
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
* the gate line carries no current, the resistor only joins the two pins
xtr ibias vtn vss sky130_fd_pr__res_high_po w=0.35 l=2

* fold source line, five fold fingers at 3 uA, cascoded as in the cells
* sinks copy the tail diode with its lvt device, so their drains match the cells' tails
xpsink ps1 vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=9 mult=9
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsinkc vbp ibias ps1 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=36 mult=36
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xpd pf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=5 mult=5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdc vbp vcp pf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=5 mult=5
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* fold cascode line, 0.3 V below vdd set by a kit resistor at 2 uA
xcr vdd cr vss sky130_fd_pr__res_high_po w=0.35 l=160
xcd vcp vcp cr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=8 mult=8
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcsinkc vcp ibias cs1 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=24 mult=24
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xcsink cs1 vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=6 mult=6
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* load cascode line, mirror diode and 0.3 V of kit resistor at 2.4 uA
xnsrc nr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=4 mult=4
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xnsrcc vcn vcp nr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=4 mult=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr vcn nd vss sky130_fd_pr__res_high_po w=0.35 l=95
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 m=9 mult=9
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta DAC
* gm follows the tail current to a power near 0.5, so a linear current DAC cannot span 0.85
* to 1.12 of gm in steps under 2.5%. B[1:0] add stacks of four tail fingers to a base of six
* fingers, and B2 and B3 step the mirror into the vtb diode, so the four quarters of the
* code range are scaled copies and every step is 2.1 to 2.4% of gm
xdf df vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=6 mult=6
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfc dsum ibias df vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=24 mult=24
+ ad=1.22 as=1.22 pd=9.98 ps=9.98

* b1, two stacks of four, so it is exactly twice b0
xd1a d1a vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=2 mult=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1b d1b vtn d1a vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=2 mult=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1c d1c vtn d1b vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=2 mult=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1d d1 vtn d1c vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=2 mult=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1e e1 ibias d1 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=8 mult=8
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xd1s dsum b1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 mult=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* b0, a quarter finger as a stack of four
xd0a d0a vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0b d0b vtn d0a vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0c d0c vtn d0b vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0d d0 vtn d0c vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0e e0 ibias d0 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=4 mult=4
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xd0s dsum b0 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* mirror into the vtb diode: 34 fingers in, 33 out, 6 more with B2, 13 more with B3 and
* 2 more with both, so the mid code gives the vtb diode its eight fingers' current
xdp dp dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=34 mult=34
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpc dsum vcp dp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=34 mult=34
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xop op dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=33 mult=33
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xopc vtb vcp op vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=33 mult=33
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* switched groups, each dumped to vss while off so its fingers stay saturated
xo2 o2 dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=6 mult=6
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xo2c o2c vcp o2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=6 mult=6
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2s vtb b2_n o2c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2d vss b2 o2c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

xo3 o3 dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=13 mult=13
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xo3c o3c vcp o3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=13 mult=13
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo3s vtb b3_n o3c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo3d vss b3 o3c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

xo23 o23 dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=2 mult=2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xo23c o23c vcp o23 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=2 mult=2
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo23s o23m b2_n o23c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo23t vtb b3_n o23m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo23d vss b2 o23c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xo23e vss b3 o23c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* code inverters
xb2p b2_n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2n b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3p b3_n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3n b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* vtb diode, eight tail fingers built as the vtn diode
xbd bd vtb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=8 mult=8
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xbs vtb vtb bd vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=32 mult=32
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
.ends gm_bias
