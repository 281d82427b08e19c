# aegrng

aegrng is a continuous-time chaotic entropy source for SKY130. A Chua oscillator, built by the state-variable GmC method from open-loop transconductors and three integrating capacitors, runs in its double-scroll regime. A StrongARM slicer with an input swap turns the sign of the state x into one raw bit at each rising CLK edge, at 1 Mb/s from a 1.8 V supply. The circuits are hand-written SPICE on the sky130A kit, and the oscillator core is drawn by a Magic Tcl script. The real-number model, the health-test logic and the datasheet are not done yet, and signoff/pending lists every open item.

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

The states are referred to VCM, with tau = C/g0 = 2 pF / 40 uS = 50 ns, E = 40 mV and (alpha, beta, a, b) = (9, 100/7, -8/7, -5/7). The third state is stored as z' = z/4. Every linear term and the diode's V-I stage are counts of one transconductor unit of g0/7 (an nfet_01v8_lvt pair of w=0.42, l=3.3 at 2/3 uA a device, with unit-scaled fold, cascode and load fingers) on one set of bias lines, so that gm ratios and the cells' lag track over corners. The x node takes 9 g0 from y, a loss of 18/7 g0 and the clipped term +27/7 g0 sat(x, E), which is alpha (y - x - f(x)) with no large cancelling pair. The cells' common lag (about 0.038 tau) is met by a loss of three units on y made of the same unit.

## Results

Figures are from the schematic with junction areas and wire loads, from the sign-off run of 2026-12-24 at 02:42 UTC (`signoff run signoff/aegrng.toml`, report in build/signoff/aegrng/); the CI run on a clean clone at 03:28 UTC gave the same figures and measured the x-loop offset and the transconductor rows, which the earlier run had missed through a bench error. The drawn core is not yet in these rows: its extracted netlist lags far more than the schematic (see below and signoff/pending).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| double_scroll_crossings | at least 6 | 170 | 143 | 196 | schematic | met |
| double_scroll_cv | at least 0.3 | 0.562 | 0.521 | 0.669 | schematic | met |
| startup (us) | at most 5 | 0.235 | 0.149 | 0.954 | schematic | met |
| function_tt (bit errors) | 0 | 0 | | | schematic | met |
| function (bit errors) | 0 | 0 | 0 | 2 | schematic | pending at ff |
| power (mW) | at most 1.1 | 0.865 | | | schematic | met |
| low_voltage_yield | at least 0.9333 | | 0.933 (-20 C), 1.000 (85 C) | | schematic | met |
| slicer_offset, sigma of 30 (mV) | at most 5 | 2.24 | 2.26 | 2.21 | schematic | met |
| buffer_stability (deg) | at least 60 | 84.6 | 84.8 | 84.3 | schematic | met |
| powerup_double_scroll | 1 | 1 | 1 | 1 | schematic | met |
| kick_recovery | 1 | 1 | 1 | 1 | schematic | met |
| kick_hold_pulses | exactly 1 | 1 | 1 | 1 | schematic | met |
| bits_ones, bits_lag1, model_agreement | | | | | model | not built |
| health_bench, health_reset, health_routed, health_slack | | | | | logic | not built |

The parameters bench realises alpha = 9.00 and beta_eff = 14.39 to 14.43 at every corner, a = -1.12, b = -0.730 to -0.742, and node time constants within 1.5% (tt), 2.2% (ss) and 4.4% (ff) of each other. The diode's breakpoints differ by 0.27 to 1.35%, its outer slopes by 2.3 to 4.4% on the x node, and its knee lags the dc curve by 3.8 to 5.6 ns (triangle error 9 to 15 mV against 2 mV), so these review rows are pending. The x-loop offset as an input shift of f(x), over 30 mismatch samples at tt, spans -12.1 to +11.4 mV (mean +- 3 sigma) against the plan's 2 mV, because the unit's small mirror and cascode fingers dominate it. In 200 us runs at each corner x spends the share of time above VCM recorded in doc/long_runs.md, and the block benches at the crossings of the ranges are recorded in doc/crossings.md.

The core layout (layout/core.tcl, doc/core_layout.png) is 200.0 x 212.5 um, 42,319 um2 (the plan's budget is 0.02 mm2), with zero DRC errors in KLayout and Magic and an LVS match (`signoff run signoff/core.toml`). Its extracted netlist has node totals of 3.3, 2.7 and 2.5 pF on x, y and z' and cell lags of 4.7 to 7.7 ns at tt, against 2.0 pF and 1.9 ns on the schematic, because the row-based floorplan runs every fold and mirror node along long metal2 tracks, and 30 us of the core alone on it did not finish within 10 minutes. The core's own row, core_double_scroll, and the whole-IP rows on the extracted core stay pending until a compact layout exists.

The attractor plot is drawn from the tt waveform of the same run (schematic core), and the layout plot from build/layout/core.gds as the current script draws it.

![x-z' projection of the attractor at tt](doc/attractor_tt.png)

![core layout](doc/core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IREF | input | 10 uA reference current from the SoC's band gap over res_high_po, sunk by the IP |
| CLK | input | 1 MHz CMOS clock; BIT follows each rising edge |
| B0 to B3 | input | static beta trim code, 8 at mid scale; gm_b spans 0.84 to 1.14 of its mid value in steps of 1.5 to 2.4% |
| BIT | output | raw bit, the sign of x - VCM at the rising CLK edge, valid from 5 ns after it |
| HOLD | output | high while the oscillator's states are held at VCM; bits are not valid then |

After power-up the states are held at VCM until VCM has settled (14 us at tt). A window detector on x (about -0.4 and +0.3 V from VCM) re-arms the hold for 2.3 to 4.2 us when a disturbance throws x out of the attractor, so that the core cannot stay in the large periodic orbit. Every rise of HOLD after the first release marks such an event, and the health-test logic is meant to treat it as a fault.

## Use

The tools needed are `signoff` (the project's sign-off command, installed on the machine), ngspice, Magic, Netgen, KLayout, the sky130A PDK under PDK_ROOT, GNU make and python3. The plots also need python3-matplotlib (attractor) and the klayout Python module (layout).

Run every test (the measurement code's unit tests, the core layout, `signoff run` on every configuration in signoff/, then the open items):

    make test

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until every item of signoff/pending is closed, the verdict is SIGNOFF OPEN at best.

Other targets: `make layout` draws the core into build/layout/core.gds, `make ip` runs the whole IP at tt and redraws the attractor plot, `make long` runs 200 us at each corner and rewrites doc/long_runs.md, `make crossings` runs the block benches at the crossings and rewrites doc/crossings.md, and `make layout-plot` redraws doc/core_layout.png.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: gm_cell, gm_bias, chua_diode, core (drawn), bias_tree, vcm_buffer, hold_control, slicer and the top level aegrng |
| benches/ | ngspice decks, one for every row, and the bench's IREF source |
| scripts/ | waveform measurements, the parameters bench, the buffer's loop-break bench, run records and plots, with their tests |
| layout/ | Magic Tcl script of the core |
| signoff/ | configurations (aegrng of kind models, core of kind analog, and the crossings), the locked limits and the pending list |
| doc/ | design review table, design notes, run records and plots |
| tests/faults/ | planted faults, applied by signoff to a copy |
