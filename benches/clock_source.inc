* 1 MHz clock, first rising edge at start
* Each 1 ns edge is cut into 0.1 ns pieces, and the pieces go on for 0.6 ns after it. Every
* corner is a breakpoint, so the step stays short while the slicer's flops switch. Under the
* benches' 2 ns step limit, a step across a plain pulse edge let the swap divider's master
* and slave pass together, and the swap moved at rising edges in the whole-IP run at ff.
.subckt clock_source out vss start=0.5u
vclock out vss pwl(0n 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n
+ {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1n {vdd} 1.1n {vdd} 1.2n
+ {vdd} 1.3n {vdd} 1.4n {vdd} 1.5n {vdd} 1.6n {vdd} 500n {vdd} 500.1n {0.9*vdd} 500.2n {0.8*vdd}
+ 500.3n {0.7*vdd} 500.4n {0.6*vdd} 500.5n {0.5*vdd} 500.6n {0.4*vdd} 500.7n {0.3*vdd} 500.8n
+ {0.2*vdd} 500.9n {0.1*vdd} 501n 0 501.1n 0 501.2n 0 501.3n 0 501.4n 0 501.5n 0 501.6n 0 1000n
+ 0) r=0 td={start}
.ends clock_source
