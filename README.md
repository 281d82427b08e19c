# aegrng

aegrng is a continuous-time chaotic entropy source for SKY130. A Chua oscillator, built by the state-variable GmC method from open-loop transconductors and three integrating capacitors, runs in its double-scroll regime. A StrongARM slicer with an input swap turns the sign of the state x into one raw bit at each rising CLK edge, at 1 Mb/s from a 1.8 V supply. The circuits are hand-written SPICE on the sky130A kit, and the oscillator core is drawn by a Magic Tcl script, whose extracted netlist stands in every whole-IP run. A real-number SystemVerilog model of the core and slicer, run under Verilator, gives the long bit records, and synthesisable health-test logic watches the bits and drives a sticky FAULT. The datasheet is doc/datasheet.md, and signoff/pending lists every open item.

```
          IREF                        B[3:0]
            |                            |
     +------v------+  ibias   +----------v-----------+
     |  bias_tree  |--------->| gm_bias: unit lines, |
     +--+-------+--+          | beta DAC on gm_b     |
        | VREF  | hold and    +----------+-----------+
  +-----v-----+ | detector currents      |
  | vcm_buffer| |                        v
  +-----+-----+ |   +------------------- core (drawn) --------------------+
        | VCM   |   |  x: gm_a 63 units from y, gm_x 18 units of loss,   |
        +-------+-->|     chua_diode +27/7 g0 sat(x, E)           Cx     |
                |   |  y: gm_xy 7, gm_zy 28, gm_yc 3 units of loss  Cy     |
                |   |  z': gm_b 25 units at the mid code            Cz'    |
                |   |  hold switches on x, y and z'                        |
                |   +---------------------+---------------------------------+
        +-------v------+                 | x, VCM
        | hold_control |<----------------+--> slicer (swap, preamp, StrongARM,
        | timers and   |--> HOLD              SR latch, XOR) --> BIT
        | window on x  |                          ^ CLK
        +--------------+
```

The states are referred to VCM, with E = 40 mV and (alpha, beta, a, b) = (9, 100/7, -8/7, -5/7). The third state is stored as z' = z/4. Every linear term and the diode's V-I stage are counts of one transconductor unit of g0/7 (g0 = 40 uS; an nfet_01v8_lvt pair of w=0.42, l=3.3 at 2/3 uA a device, with unit-scaled fold, cascode and load fingers) on one set of bias lines, so that gm ratios and the cells' lag track over corners. The x node takes 9 g0 from y, a loss of 18/7 g0 and the clipped term +27/7 g0 sat(x, E), which is alpha (y - x - f(x)) with no large cancelling pair. The cells' common lag is met by a loss of three units on y made of the same unit.

The drawn cells lag 3.5 to 5.0 ns, about twice the schematic's, and the double scroll needs that lag near 0.04 tau, so each node carries about 3.9 pF and tau is 96 to 101 ns at tt instead of the specification's 50 ns. That deviation is listed in signoff/pending.

## Results

The whole-IP rows run on the drawn core's extracted netlist (Magic's capacitance extraction of build/layout/core.gds, its parallel fingers merged by scripts/merge_parallel.py) with the other blocks as schematics. The block rows run on the block schematics. Figures are from the sign-off run of 2026-12-24 finished at 08:01 UTC (`make signoff`, reports in build/signoff/aegrng/ and build/signoff/core/), which ended SIGNOFF OPEN for aegrng and SIGNOFF PASS for core. The model, raw-bit and health-test rows are from the sign-off run of 2026-12-24 finished at 12:19 UTC (`make signoff`), which gave the transistor rows above unchanged, SIGNOFF OPEN for aegrng with all three planted faults caught, and SIGNOFF PASS for core. The model rows take their parameters from the parameters deck on the extracted core at the same corner, and the bits rows are open because the core's time constant is twice the specification's and moves with temperature (design notes, model and raw bits). The rows low_voltage_yield, slicer_offset, diode_loop_stability, bits_lags and the x-loop offset are from the sign-off run of 2026-12-24 finished at 20:14 UTC (`signoff run signoff/aegrng.toml`, SIGNOFF OPEN with all three planted faults caught, and core SIGNOFF PASS at 20:15 UTC), in which the yield bench runs CLK and fails every sample whose HOLD rises after its first release, the slicer bench clocks its swap divider, and the x-loop offset counts gm_b's input offset through the mean of y. The other rows of that run are unchanged from those above.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| double_scroll_crossings | at least 6 | 122 | 89 | 124 | extracted core | met |
| double_scroll_cv | at least 0.3 | 0.543 | 0.497 | 0.609 | extracted core | met |
| startup (us) | at most 5 | 0.463 | 0.530 | 0.447 | extracted core | met |
| hold_rearms (count) | 0 | 0 | 0 | 0 | extracted core | met |
| fast_cold_rearms, ff at 1.98 V, -20 C (count) | 0 | | | 4 | extracted core | pending |
| fast_cold_startup, ff at 1.98 V, -20 C (us) | at most 5 | | | 45, the run's length, as HOLD re-arms | extracted core | pending |
| function_tt (bit errors) | 0 | 0 | | | extracted core | met |
| function (bit errors) | 0 | 0 | 0 | 0 | extracted core | met |
| power (mW) | at most 1.1 | 0.889 | | | extracted core | met |
| low_voltage_yield, without restarts | at least 0.9333 | | 0.233 (-20 C), 0.433 (85 C) | | extracted core | pending |
| slicer_offset, sigma of 30 (mV) | at most 5 | 2.41 | 2.42 | 2.66 | schematic | met |
| buffer_stability (deg) | at least 60 | 84.6 | 84.8 | 84.3 | schematic | met |
| diode_loop_stability (deg) | at least 60 | 84.1 | 84.2 | 84.2 | schematic | met |
| powerup_double_scroll | 1 | 1 | 1 | 1 | extracted core | met |
| kick_recovery | 1 | 1 | 1 | 1 | extracted core | met |
| kick_hold_pulses | exactly 1 | 1 | 1 | 1 | extracted core | met |
| slicer_aperture (ns) | at most 1 | 0.34 | 0.51 | 0.31 | schematic | met |
| core_double_scroll (core alone) | 1 | 1 | 1 | 1 | extracted core | met |
| model_agreement (%) | at most 15 | 6.90 | | | model against extracted core | met |
| model_ones_mid | 0.293 to 0.707 | 0.514 | 0.461 | 0.507 | model | met |
| bits_ones (worst of the corner and four conditions) | 0.49 to 0.51 | 0.533 (code 6) | 0.078 (code 10) | 0.920 (code 8) | model | pending |
| bits_lag1 (worst) | at most 0.02 | 0.207 | 0.346 | 0.175 | model | pending |
| bits_lags (worst, lags 2 to 1000) | at most 0.05 | 0.994 | 0.126 | 0.035 | model | pending |
| model_ones_mismatch (30 samples) | 0.293 to 0.707 | 0 to 0.972 | | | model | pending |
| health_bench (failures) | 0 | 0 | | | logic | met |
| health_reset (unknown outputs) | 0 | 0 | | | logic | met |
| health_routed (violations) | 0 | 0 | | | flow, sky130hd | met |
| health_slack (ns) | at least 0 | 0.24 (hold, fast) | | | flow, sky130hd | met |

The row hold_rearms is from the sign-off run of 2026-12-25 finished at 08:40 UTC (`signoff run signoff/aegrng.toml` in a clean clone, SIGNOFF OPEN with all three planted faults caught, and core SIGNOFF PASS at 08:41 UTC), whose other rows are unchanged from those above. The rows fast_cold_rearms and fast_cold_startup are from `signoff sim signoff/aegrng.toml ip --corner ff --at temp=-20` of 2026-12-25 at 10:53 UTC. At ff, 1.98 V, -20 C the double scroll runs out to the window detector four times in 45 us, and each rise of HOLD sets FAULT. A run in which HOLD rises after its first release has not started up, and its start-up figure is the run's length. The mend needs a bias that follows temperature with a beta DAC set by a resistor ratio (design notes, fast silicon in the cold).

The slicer_offset figures hold for CLK edges of 1 ns; a standard-cell clock's faster edges give a larger offset. The whole-IP rows run at beta code 8, and the other codes are judged on the model alone; at tt, code 0 leaves the double scroll on transistors and re-arms HOLD.

The parameters bench, run on the extracted core, realises alpha = 9.00 and beta_eff = 14.39 to 14.43 at every corner, a = -1.12 and b = -0.730 to -0.742. Its node time constants lie within 5.0% (tt), 2.1% (ss) and 8.9% (ff) of each other against 3%, because x carries more wiring and the diode's lag. The diode's breakpoints differ by up to 1.07% on the x node, its outer slopes by 2.4 to 4.5%, and its knee lags the dc curve by 4.8 to 6.6 ns (triangle error 9 to 15 mV against 2 mV on the diode's own bench), so these review rows are pending. The x-loop offset as an input shift of f(x), over 30 mismatch samples at tt on the extracted core and with gm_b's input offset counted, spans -14.1 to +16.9 mV (mean +- 3 sigma, sigma 5.16 mV) against the plan's 2 mV, because the unit's small mirror and cascode fingers dominate it. In 200 us runs x spends 0.434 (tt), 0.421 (ss) and 0.646 (ff) of the time above VCM against 0.42 to 0.58 (doc/long_runs.md), and the block benches at the crossings of the ranges are recorded in doc/crossings.md, with the misses listed in signoff/pending.

The core layout (layout/core.tcl, doc/core_layout.png) is 200.0 x 286.5 um, 57,308 um2 against the plan's budget of 0.02 mm2, with zero DRC errors in KLayout and Magic and an LVS match (`signoff run signoff/core.toml`). Each cell has its own block, and the metal2 tracks sit at twice the minimum pitch and stop at their own net's last contact, which halved the wiring on the cells' fold and mirror nodes against the first drawn core. The attractor plot is drawn from the tt waveform of the sign-off run, and the layout plot from build/layout/core.gds.

![x-z' projection of the attractor at tt](doc/attractor_tt.png)

![core layout](doc/core_layout.png)

## Third-cut cells

The cells that the third cut's core will be built from are each proven alone, on schematics and, for the unit, on its extracted layout. They are not yet in the core, and the whole-IP rows above still run on the second cut.

| Cell | File | Configuration | State |
|---|---|---|---|
| transconductor unit | spice/gm_unit.sp, layout/unit.tcl | signoff/unit.toml (kind analog, drawn) | DRC and LVS clean, 638.9 um2 a unit; 3 of 10 rows met |
| mirror rail | spice/mirror_rail.sp | signoff/tau_bias.toml | stability and start-up met |
| bias that sets tau | spice/tau_bias.sp | signoff/tau_bias.toml | every row met |
| current-switch diode | spice/current_switch_diode.sp | signoff/diode.toml | inner slope met, 7 rows pending |
| hold switch | spice/hold_switch.sp | signoff/diode.toml | met |

The unit is an nfet_01v8_lvt pair with nfet_01v8_lvt cascodes and a low-voltage cascode mirror of pfet_01v8_lvt, whose sources sit on a rail regulated so that every unit's mirror gate is at VCM. That keeps the built-in offset near zero without a folded stage. The specification's device list names pfet_01v8, whose gate-source voltage would put the rail above VDD at ss, so the mirrors are pfet_01v8_lvt. With g0 = 80 uS and 4 pF nodes the unit's gm is 12.6 uS, and on the extracted unit the x loop's sigma is 2.41 mV and the lag 1.52 to 1.55 ns (`signoff run signoff/unit.toml`, 19:31 UTC), 8.97 mV^2 ns at ss against the choice limit of 9.4. Its headroom at ss and ff, its offset and losses at ff, its compression and its lag are listed in signoff/pending.

The bias is a constant-gm cell built from the unit's own input finger over a res_high_po, so g0 follows 1/R and tau moves at most 3.1, 2.4 and 4.4% over -20 to 85 C and 1.62 to 1.98 V at tt, ss and ff (`signoff run signoff/tau_bias.toml`, 19:50 UTC). gm_b's line comes from a second core whose resistor is tapped in sixteen equal ratios, so the beta code steps gm_b by 2.1 to 2.3% from 0.84 to 1.16 of its mid value at every corner. The rail's loop has 68 to 90 degrees of phase margin. R times the MIM puts tau at 1.26 times tt's at ss and 0.76 at ff, so at 1 MHz the bits sit about 16 tau apart at ss and 26.5 at ff.

The current-switch diode clips two 27-unit stages with breakpoint currents fed from the tail line, and the hold switch is a pair of lvt fingers that holds a node within 0.23, 1.62 and 0.14 mV of VCM at tt, ss and ff against 9/7 g0 of negative conductance and the node's built-in current (`signoff run signoff/diode.toml`, 19:37 UTC). The diode's knees lag 3.8 to 10.4 ns and its two outer paths differ, which the design notes describe.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IREF | input | 10 uA reference current from the SoC's band gap over res_high_po, sunk by the IP |
| CLK | input | 1 MHz CMOS clock; BIT follows each rising edge |
| B0 to B3 | input | static beta trim code, 8 at mid scale; gm_b spans 0.84 to 1.14 of its mid value in steps of 1.5 to 2.4% |
| BIT | output | raw bit, the sign of x - VCM at the rising CLK edge, valid from 5 ns after it |
| HOLD | output | high while the hold switches are on; bits are not valid then |

After power-up a timer holds the states near VCM (14.7 us at tt on the power-up bench of the sign-off run finished at 2026-12-25 08:40 UTC, extracted core); at 1.62 V and -20 C the hold switches leave x 38 to 64 mV off VCM (ss, design review R25), and the release can come before VCM has settled. A window detector on x (about -0.4 and +0.3 V from VCM) re-arms the hold for 2.3 to 4.2 us when a disturbance throws x out of the attractor, so that the core cannot stay in the large periodic orbit. Every rise of HOLD after the first release marks such an event, and the health-test logic treats it as a fault.

## Use

The tools needed are `signoff` (the project's sign-off command, installed on the machine), ngspice, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the sky130A PDK under PDK_ROOT, GNU make and python3 with NumPy. The plots also need matplotlib and the klayout Python module (layout).

Run every test (the measurement code's unit tests, the core layout and its extraction, the model's build, `signoff run` on every configuration in signoff/, then the open items):

    make test

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every item of signoff/pending is closed, the verdict is SIGNOFF OPEN at best.

Other targets: `make layout` draws the core into build/layout/core.gds, `make model` builds the model and its testbench under Verilator into build/model/, `make extracted` extracts it and merges its parallel fingers into build/extracted/core_merged.spice, `make ip` runs the whole IP at tt and redraws the attractor plot, `make long` runs 200 us at each corner and rewrites doc/long_runs.md, `make crossings` runs the block benches at the crossings and rewrites doc/crossings.md, and `make layout-plot` redraws doc/core_layout.png.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: gm_cell, gm_bias, chua_diode, core (drawn), bias_tree, vcm_buffer, hold_control, slicer and the top level aegrng, and the third-cut cells gm_unit (drawn), mirror_rail, tau_bias, current_switch_diode and hold_switch |
| benches/ | ngspice decks, one for every row, and the benches' IREF and clock sources |
| scripts/ | waveform measurements, the parameters bench, the buffer's loop-break bench, the agreement and raw-bit benches on the model, the health-test bench, reset test and flow figures, the finger merge of the extracted core, run records, plots and the datasheet, with their tests |
| model/ | real-number model of the core and slicer (aegrng_model.sv) and the testbench that the benches run |
| rtl/ | health-test logic (health_test.sv) |
| flow/ | OpenROAD flow script and its configuration for the health-test logic on sky130hd |
| layout/ | Magic Tcl scripts of the core and the unit with their shared generator procedures, and the small configuration that `signoff extract` reads for the core |
| signoff/ | configurations (aegrng of kind models, core and unit of kind analog, tau_bias and diode of kind models, and the crossings), the locked limits and the pending list |
| doc/ | design review table, design notes, run records and plots |
| tests/faults/ | planted faults, applied by signoff to a copy |
| tests/cases/ | model parameter files of the health bench (oscillator off, diode off) |
| tests/health/ | testbenches of the health-test logic (Verilator bench around the model, Icarus reset test) |
