# natal-ladder datasheet

natal-ladder is a channel-select low-pass filter for one path (I or Q) of a low-power sub-GHz zero-IF receiver on SKY130. It is a balanced third-order elliptic gm-C ladder with a 250 kHz edge (-3 dB), 0.5 dB passband ripple and a transmission zero near 600 kHz, and it draws under 110 uW from 1.8 V. Eight Krummenacher-Joehl transconductors and MIM capacitors simulate a doubly terminated LC ladder. Every bias is a copy of one reference current scaled by a 6-bit segmented mirror, so the code TRIM[5:0] sets every transconductance and with it the edge.

The code is found once, on the tester. A two-integrator replica of the same cells oscillates while TUNE is high, a hysteresis comparator squares it, and the controller counts 16 MHz clock periods over eight replica periods and binary-searches the code that puts the replica on its target period. The code is then fused. In the field the fused code drives TRIM, TUNE stays low, and the replica and comparator draw no current.

```
          IREF (cgm_ref: constant-gm, res_high_po)        TRIM[5:0] (code source: fuses, search or forced)
               |                                            |
        +------v--------------------------------------------v------+
        |  trim_dac: 6-bit mirror, BN, BP, VCM                      |
        +--+-----------------------------+-------------------------+
           | BN BP VCM                   | BN BP (enabled by TUNE)
 INP/INN +-v------------------------+  +-v----------------+   +-----------+   OSC   +------------------+
 ------->| ladder_core              |  | replica_osc      |-->| hyst_comp |-------->| natal_ladder_ctrl|--> TRIM, TUNE
         | 8 x gm_kj + MIM caps     |  | 2 x gm_kj + GNL  |   +-----------+         | trim_ctrl and    |
         +------------+-------------+  +------------------+                         | code_source      |
                      +--> OUTP/OUTN                                                +------------------+
```

## Ports

### Analog macro (natal_ladder)

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | |
| INP, INN | input | common mode at VCM, 300 mVpp differential for -40 dBc | differential input, from a source of up to 1 kohm per side |
| OUTP, OUTN | output | common mode near VCM - 0.1 V | differential output (node 3 of the ladder), load up to 100 fF per side |
| VCM | output | about 1.15 V at tt and code 32, rising with the code from 0.97 V at code 0 to 1.43 V at code 63 (`benches/blocks/trim_dac_tb.sp` at tt with 1.47 uA in IREF, schematic) | common-mode reference for the preceding stage |
| IREF | input | 1.00 to 2.54 uA from cgm_ref over the sign-off corners, 1.52 uA at tt | reference current sunk by the macro |
| TRIM0 to TRIM5 | input | 0 / VDD | trim code, TRIM5 the MSB |
| TUNE | input | 0 / VDD | enables the replica and the comparator; tester only |
| OSC | output | 0 / VDD | squared replica output, to the controller |

### Logic (natal_ladder_ctrl)

The controller and the code source are synthesisable SystemVerilog (`rtl/trim_ctrl.sv`, `rtl/code_source.sv`, top `rtl/natal_ladder_ctrl.sv`) on sky130_fd_sc_hd, clocked by the chip's 16 MHz reference.

| Port | Direction | Description |
|---|---|---|
| clk | input | 16 MHz reference |
| rst_n | input | asynchronous reset, active low, released through two flip-flops |
| start | input | a rising edge starts a search, or restarts one in progress; synchronised inside |
| osc | input | OSC from the macro, synchronised and filtered inside: a level counts only after two equal clock samples, so OSC must stay high and low for at least two clock periods (125 ns) each; shorter pulses are dropped as glitches. The replica's shortest half period is about 15 clock periods (model, code 63 at the crossings) |
| mode[1:0] | input | static strap: 00 field (fuses), 01 search, 10 forced, 11 as field |
| fuse[5:0] | input | fused code |
| force_code[5:0] | input | code for characterisation |
| trim[5:0] | output | to TRIM5..TRIM0: the fuses, the search's code (32 after reset) or force_code, by mode. Combinational from mode, so the fused code is there from power-up with no clock |
| tune | output | to TUNE: high only while a search runs in search mode |
| done | output | the search has ended |
| fail | output | no trial of the search gave a replica edge; the search's code is then 32 |

| Parameter | Value | Description |
|---|---|---|
| TARGET | 487 | clock periods over eight replica periods at the searched code, from the extracted core redrawn for its ratios and the replica with its wire loads at tt |
| SETTLE_CYCLES | 1024 | wait after TUNE rises (64 us) |
| TIMEOUT_CYCLES | 2048 | longest time without a replica edge before a trial is read as dead (128 us) |
| REARM_CYCLES | 16 | TUNE low after a dead trial, to re-arm the replica's start (1 us) |
| NOMINAL_CODE | 32 | code after reset, during the settle wait and after a failed search |

## Specification

Every figure below comes from `signoff run signoff/natal_ladder.toml` in CI on a clean clone of revision 27719fb (2026-12-23), in which ladder_core is the extracted layout (Magic, capacitance only) and every other block is the schematic. `make corner-table` prints the table from that run's values. Conditions are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, low), slow_lowrc_hot (ss, 1.7 V, 85 C, low), fast_highrc_cold (ff, 1.7 V, -20 C, high) and fs_highrc_hot (fs, 1.7 V, 85 C, high). Every figure is after trim, with the code searched at the same condition. A cell with a range holds mismatch samples (12 a corner) or a row's own temperatures and supplies, with their count.

The benches behind the rows are these. trim, trim_edge and frozen search the code on the replica, its bias and its comparator, then measure the extracted core in the whole circuit at that code. function runs the whole macro with the controller's RTL through d_cosim. startup ramps the supply under the whole macro at codes 0, 32 and 63. model and model_frozen compare the real-number model with the extracted core, mirror runs the trim_dac block alone, and cm_schematic runs the schematic core with its wire estimates. ctrl and ctrl_reset run the RTL in Icarus, and flow runs OpenROAD on sky130_fd_sc_hd. The common-mode rows marked schematic core run the schematic ladder_core with the wire estimates below.

| Row | Limit | tt | ss_cold | ff_hot | slow_lowrc_hot | fast_highrc_cold | fs_highrc_hot |
|---|---|---|---|---|---|---|---|
| -3 dB edge after trim | 237.5 to 262.5 kHz | 250.016 | 252.108 | 248.51 | 247.649 | 251.363 | 249.39 |
| -3 dB edge after trim, mismatch samples | 237.5 to 262.5 kHz | 247.499 to 251.746 (12) |  |  |  |  |  |
| attenuation from 625 kHz to 10 MHz | at least 30 dB | 37.78 | 37.61 | 37.99 | 37.98 | 37.61 | 37.4 |
| THD, 300 mVpp differential at 50 kHz | at most -40 dBc | -59.06 | -56.38 | -55.73 | -56.43 | -54.75 | -57.6 |
| input-referred noise, 1 kHz to 250 kHz, from .noise | at most 300 uV | 139.28 |  |  |  |  |  |
| common-mode loop phase margin | at least 55 deg | 88.57 | 89.81 | 85.83 | 88.63 | 89.35 | 90.9 |
| power with replica and comparator off | at most 110 uW | 84.383 |  |  |  |  |  |
| trimmed whole circuit: gain at 250 kHz relative to 50 kHz | -4.3 to -1.65 dB | -2.633 |  |  |  |  |  |
| trimmed whole circuit: gain at 250 kHz relative to 50 kHz | -4.3 to -1.65 dB | -2.633 | -2.509 | -2.704 | -2.812 | -2.562 | -2.762 |
| searched code lands inside the code range | 1 to 30 | 16 | 23 | 8 | 7 | 24 | 28 |
| replica oscillation settled after tune enable | at most 50 us | 5.96 | 7.17 | 8.07 | 11.23 | 26.26 | 13.72 |
| constant-gm reference settled after the supply ramp | at most 20 us | 4.9104 | 6.4951 | 3.5842 | 4.5607 | 6.5533 | 5.5458 |
| model edge against transistors, same code and corner | at most 3 % | 0.6838 | 0.6661 | 0.8243 | 0.8283 | 0.5111 | 0.6037 |
| controller self-checking bench failures | at most 0 | 0 |  |  |  |  |  |
| unknown output bits after reset | at most 0 | 0 |  |  |  |  |  |
| routing violations | at most 0 | 0 |  |  |  |  |  |
| worst setup slack, slow and fast, 5% derate | at least 0 ns | 6.009 |  |  |  |  |  |
| worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1584 |  |  |  |  |  |
| edge with the code frozen at its 27 C value (stretch) | 225 to 275 kHz | 236.94 to 260.776 (2) | 233.165 to 263.47 (2) | 241.102 to 256.972 (2) | 239.866 to 255.881 (2) | 235.797 to 263.858 (2) | 234.773 to 264.524 (2) |
| THD, 450 mVpp differential at 50 kHz (stretch) | at most -40 dBc | -48.13 | -45.39 | -49.76 | -53.43 | -43.71 | -49.05 |
| -3 dB edge before trim, printed beside the trimmed spread (stretch) | 237.5 to 262.5 kHz | 245.861 | 203.658 | 302.099 | 303.076 | 200.513 | 184.645 |
| -3 dB edge after trim on a fast, hot die at 1.7 V | 237.5 to 262.5 kHz |  |  | 249.252 |  |  |  |
| -3 dB edge after trim, mismatch samples on a slow, cold die | 237.5 to 262.5 kHz |  | 249.493 to 252.972 (12) |  |  |  |  |
| -3 dB edge after trim, mismatch samples on a fast, hot die | 237.5 to 262.5 kHz |  |  | 247.754 to 251.284 (12) |  |  |  |
| reference current settled after the supply ramp | 0.85 to 2.95 uA | 1.516 to 1.5163 (2) | 1.1265 to 1.1267 (2) | 2.1714 to 2.1719 (2) | 2.5432 to 2.5439 (2) | 0.9994 to 0.9996 (2) | 1.3787 to 1.379 (2) |
| reference and bias lines settled after the supply ramp, worst of codes 0, 32 and 63 | at most 8 us | 4.9104 | 6.4951 | 3.5842 | 4.5607 | 6.5533 | 5.5458 |
| BN, BP, VCM and each node's common mode at the end of the start-up against the same code's operating point, worst of codes 0, 32 and 63 | at most 2 % | 0.005 | 0.0025 | 0.0369 | 0.0344 | 0.0023 | 0.0401 |
| largest current left in a start-up device of trim_dac after the supply ramp, worst of codes 0, 32 and 63 | at most 1 nA | 4.1e-05 | 1e-06 | 0.001693 | 0.000648 | 2e-06 | 0.000497 |
| largest distance of a ladder node's common mode from VCM after the supply ramp, worst of codes 0, 32 and 63 | at most 200 mV | 81.84 | 56.64 | 112.94 | 138.67 | 45.42 | 132.7 |
| searched code, four codes inside each end of the range | 4 to 59 | 33 | 47 | 16 | 15 | 48 | 56 |
| searched six-bit code of the whole circuit with the controller acting, four codes inside each end | 4 to 59 | 33 | 47 | 16 | 15 | 48 | 56 |
| -3 dB edge after trim within 2% of 250 kHz | 245 to 255 kHz | 250.016 | 252.108 | 248.51 | 247.649 | 251.363 | 249.39 |
| -3 dB edge after trim within 2%, mismatch samples | 245 to 255 kHz | 247.499 to 251.746 (12) |  |  |  |  |  |
| -3 dB edge after trim within 2%, mismatch samples on a slow, cold die | 245 to 255 kHz |  | 249.493 to 252.972 (12) |  |  |  |  |
| -3 dB edge after trim within 2%, mismatch samples on a fast, hot die | 245 to 255 kHz |  |  | 247.754 to 251.284 (12) |  |  |  |
| -3 dB edge after trim within 2% on a fast, hot die at 1.7 V | 245 to 255 kHz |  |  | 249.252 |  |  |  |
| -3 dB edge after trim within 2% on a slow, hot die at 1.7 V | 245 to 255 kHz |  | 247.216 |  |  |  |  |
| -3 dB edge after trim within 2% on a fast, cold die at 1.9 V | 245 to 255 kHz |  |  | 250.629 |  |  |  |
| -3 dB edge after trim on a slow, hot die at 1.7 V | 237.5 to 262.5 kHz |  | 247.216 |  |  |  |  |
| searched code on a slow, hot die at 1.7 V | 4 to 59 |  | 55 |  |  |  |  |
| -3 dB edge after trim on a fast, cold die at 1.9 V | 237.5 to 262.5 kHz |  |  | 250.629 |  |  |  |
| searched code on a fast, cold die at 1.9 V | 4 to 59 |  |  | 11 |  |  |  |
| largest departure of the cell current from the mirror law over the 64 codes, unit by least squares, block run | at most 5 % | 1.4922 | 0.9002 | 1.9638 | 4.1347 | 1.0851 | 1.6381 |
| model replica count against the transistors' search count at the searched code, factor fitted over the running codes less the search's trial codes | at most 1 % | 0.2268 | 0.2204 | 0.621 | 0.7186 | 0.3343 | 0.6494 |
| worst register-to-register setup slack, slow corner with the most RC and fast with the least | at least 0 ns | 52.9046 |  |  |  |  |  |
| worst hold slack, fast corner with the least RC, against the flow's 0.1 ns hold margin | at least 0.1 ns | 0.1584 |  |  |  |  |  |
| common-mode loop phase margin of the schematic core, worst node broken alone, at the searched code | at least 55 deg | 87.23 | 88.25 | 80.97 | 87.11 | 87.92 | 89.51 |
| common-mode poles in the right half plane, schematic core, three sense lines broken together, at the searched code and on a fast die at codes 0 to 3 | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| model edge against transistors with the code of a 27 C search, at the corner's own temperature and supply | at most 3 % | 0.5108 | 0.5276 | 0.5156 | 0.571 | 0.4462 | 0.5148 |

The row "searched code lands inside the code range" reads the searched six-bit code's five upper bits (the code divided by two, rounded down), so its 1 to 30 stands for codes 2 to 61; the row of the whole six-bit code holds it to 4 to 59. Stretch rows gate nothing. The edge with the code frozen holds its window at every corner. The untrimmed edge, at code 32, lies inside 237.5 to 262.5 kHz at tt (245.9 kHz) and outside it at the other five corners (184.6 to 303.1 kHz), which is the spread that trim removes. THD at 450 mVpp meets its limit at these corners and reaches -40.1 dBc at its worst crossing, a fast die with low passives at -20 C and 1.9 V (`make crossings` on six bits, extracted ladder_core and every other block the schematic, `doc/crossings.csv`). Over the 60 crossings the search lands on codes 9 to 56 and the edge after trim lies within 247.1 to 252.1 kHz. The logic figures have no analog corner. The model benches run at every corner, and the controller bench drives the replica of every corner, trim point and crossing of ss, tt and ff from the model's parameter files, written by `make model-params` on the six-bit design and committed with revision 27719fb.

The row "replica oscillation settled after tune enable" comes from the function bench, whose transient starts from the macro's DC operating point at a steady supply with TUNE low, so its figures are for a replica that starts from that operating point. While TUNE is low the replica's foot switch is off, and its VSSR node and the cells' tails and sources float. After a supply ramp they need not sit where the operating point puts them, the start kick can be lost when TUNE rises, and the oscillation then grows from a small amplitude and settles later than the row gives. The project has no run of the replica's settling after a supply ramp; step 4 of the production trim below gives what this means for the first trial.

The common-mode loops are judged on the extracted core (row cm_pm) and on the schematic core (rows cm_pm_schematic and cm_poles_schematic). The schematic's MIM model has no bottom plate, so the bench `cm_schematic` adds the wire loads of `benches/cm/core_wires.inc` to the schematic core: 250, 205 and 200 fF on each side of nodes 1, 2 and 3, and 75, 75 and 50 fF on their sense lines. They are the drawn core's extracted wiring less the bottom plates. The bench searches the code on the schematic replica by the trim bench's rule and breaks each node's loop by Tian's method with the other two closed. The schematic with no wire loads at all reads 61.9 deg on node 2 at ff_hot (code 6) on the first drawn core's revision, from the same bench's deck run without that file. On a fast die node 2 broken alone is positive feedback at low frequency at codes 0 to 2, so no one-node margin exists there. The bench therefore also breaks the three sense lines together. From the six injection runs of a code it forms the admittance of the nodes and their sense lines and counts the closed-loop common-mode poles in the right half plane, at the searched code at every corner and at codes 0 to 3 on a fast die. It finds none. With the three lines broken, det(I + L) circles the origin once counter-clockwise at every code, because the nodes' common mode with no sense transmission has one unstable pole, which the closed loops remove.

The controller's flow extracts the routed layout once for each corner, the slow corner with the kit's max RC rules and the fast corner with its min rules, and times each corner with its own parasitics. The setup row reads the bound on the asynchronous inputs (set_max_delay of 20 ns), and the register-to-register row reads the clocked paths. Hold must keep the flow's margin of 0.1 ns.

One item of the design stands open (`signoff/pending`, replica_top_codes): on a slow die with low passives at 85 C and 1.7 V the replica stops from code 39 (1.95 IREF) upwards, and on ff_hot and on a slow, hot die with high passives at 1.7 V it stops at codes 62 and 63 (`make code-sweep`). The die with low passives searches code 15 there, and its first trial, code 32 (1.6 IREF), still runs. The codes from 39 up are not usable on such a die. A trial that gives no replica edge is read as too fast, its bit is cleared and the search goes on (Fail case, below), so a die of that kind whose current lies higher and whose first trial meets a dead replica still trims (the ctrl bench's cases with a replica dead above a code). Three attempts to widen the headroom are recorded in the design notes (section "Replica dead at the top codes on a slow, hot die at 1.7 V").

## Curves

### Response before and after trim

![Response before and after trim](response.png)

`make curves` runs the response bench of `mk/curves.toml` at tt, ss_cold, ff_hot, slow_lowrc_hot and fast_highrc_cold, with ladder_core extracted, and `tools/plot_response.py` draws the differential gain from node 3. Solid lines are after trim, at the code searched at that corner; dotted lines are at code 32, the code after reset, before trim. Before trim the edge spreads from 200.5 to 303.1 kHz over these corners, and after trim it lies within 247.7 to 252.1 kHz (rows edge_untrimmed and edge of the specification table).

### Edge and replica against code

![Edge and replica frequency against code](code_sweep.png)

`make code-sweep` runs the replica and the filter at all 64 codes at tt, ss_cold, ff_hot and two slow, hot crossings at 1.7 V (`doc/code_sweep.csv`, extracted ladder_core). Inside codes 4 to 59 one code step moves the edge by 1.04 to 1.72% at tt and 0.80 to 1.58% on ff_hot, the largest from the first code of a segment (codes 16, 32 and 48). The replica on a slow die with low passives at 85 C and 1.7 V stops from code 39, and on ff_hot and the slow die with high passives at codes 62 and 63 (the open item above).

### Distortion against amplitude

![THD against input amplitude](thd_amplitude.png)

`make curves` runs the trim bench's distortion measurement at tt (extracted ladder_core, searched code 33) for a 50 kHz differential tone from 100 to 600 mVpp, harmonics 2 to 9 (`doc/thd_amplitude.csv`). THD stays below -55 dBc up to 350 mVpp and reaches -48.1 dBc at 450 mVpp and -41.1 dBc at 600 mVpp. The passband gain at 50 kHz is -0.6 dB (279.8 mVpp out for 300 mVpp in).

### Noise density

![Input-referred noise density](noise_density.png)

`make curves` runs `.noise` at tt (extracted ladder_core, searched code 33) from 1 kHz to 1 MHz at 50 points a decade (`doc/noise_density.csv`). The input-referred density is 774 nV/rtHz at 1 kHz, 346 nV/rtHz at 10 kHz and 237 nV/rtHz at 100 kHz. Integrated from 1 kHz to 250 kHz it gives 139.1 uVrms, against 139.3 uVrms from the trim bench's own sweep of the sign-off run (row noise). Above the edge the input-referred density rises as the gain falls.

### Edge after trim over a population of dies

![Edge after trim and codes used, model](trim_yield.png)

`make trim-yield` (outside CI) runs the production trim on 2000 dies with the controller's RTL on the model in Icarus, with a fixed seed (`doc/trim_yield.csv`). Each die takes the parameters of one of the nine trim points of process and passives at 27 C and 1.8 V, with equal weight, an untrimmed spread of its current (sigma 1.8%, from the 12 mismatch samples of the trim bench at tt) and a mismatch between the replica and the filter (sigma 0.38%, from the 36 mismatch samples at tt, ss_cold and ff_hot), both read from the CI run of revision 69a2730. Each die is held to the test limits below, and its code is then frozen and its edge taken at -20, 27 and 85 C at 1.8 V. All 2000 dies pass the test limits, with codes 3 to 27 and searches of at most 4699 clock periods. The edge after trim spans 246.7 to 261.2 kHz (mean 252.8 kHz, sigma 2.8 kHz). With the code frozen it spans 253.3 to 269.5 kHz at -20 C and 231.7 to 251.6 kHz at 85 C, inside 225 to 275 kHz for every die. Equal weight on the nine points is harsher than production, where most dies lie near typical. These population figures and the plot are from revision e8bc628, with the five-bit mirror (codes of 0 to 31), and were not repeated on the six-bit design (signoff/pending, trim_yield); the ctrl bench of the sign-off runs 200 dies and every corner and crossing on the six-bit model with no failure.

### Layout of the core

![ladder_core layout](ladder_core.png)

`make layout` draws ladder_core (84,664 um2, 472 x 179 um). The eight cells sit in one row by a floorplan table (XG23, XG12 mirrored, XIN1, XT1 mirrored, XT3 mirrored, XIN2 mirrored, XG21, XG32), whose orientations follow each cell's wiring, so every node's P and N devices share one centroid within 0.5 um of the row's centre. Every finger of the input and degeneration pairs has its own diffusion with a dummy gate at each end, and the input pair lies farthest from the load well. Every routing channel keeps each P net beside its twin, with VSS shields between pairs. The 66 unit capacitors of 10.45 um form a common-centroid array of two rows of 33 under the cells, inside a ring of dummies. `make coupling` reads the extracted core and prints each node's P and N capacitance to every other net; the largest difference is 0.9% of a node's wiring. `signoff run signoff/ladder_core.toml` requires zero DRC errors in KLayout and Magic and an LVS match.

## Production trim

You run the search once per die at wafer or final test. The filter's edge follows the code that is fused, so the trim conditions set the edge in the field. Trim at 27 C (+-5 C) and VDD = 1.8 V. The edge then moves with temperature as the stretch row edge_frozen records (from 259 kHz at -20 C to 236 kHz at 85 C at tt).

### Set-up

| Item | Value |
|---|---|
| VDD | 1.8 V +-1% |
| IREF | from the chip's cgm_ref, settled 20 us after the supply ramp |
| Clock | 16 MHz, within 0.1% (the count scales with the clock period, so the edge does too) |
| mode | search |
| Fuses | not blown |

### Sequence

1. Ramp VDD and wait at least 20 us for the reference to settle.
2. Hold rst_n low for at least two clock periods with the clock running, then release it.
3. Set mode to search and raise start. A rising edge of start begins a search, and a second one restarts it; no reset is needed between attempts.
4. The controller raises TUNE at code 32, waits 1024 clock periods (64 us), and takes trial code 32 on a replica edge. The wait is fixed and does not look at the replica: soon after power-up the replica can still be growing when the first trial is counted, because its settling figure in the specification table holds for a replica that starts from the operating point. It then searches the six-bit code from the MSB by the count rule below, and ends by keeping code + 1 where that count lies nearer the target, never past 63. A trial that gives no replica edge is read as too fast (Fail case, below).
5. Wait for done. A search takes 4847 clock periods (303 us) at tt, and the longest search of the ctrl bench with no dead trial, over the sign-off corners, the trim points, the crossings and a spread of dies, took 5985 (374 us), for a search that ends at code 63. Each dead trial adds its time-out and a new settle wait, and the longest search with dead trials took 12274 clock periods (767 us), for an OSC that stops after the first trial (ctrl bench in the CI run of revision 27719fb). A replica dead at every code ends with fail high after about 14,400 clock periods (902 us). Allow 1 ms.
6. Read TRIM (it carries the searched code while mode is search) and fail.

### Count rule

The controller measures each trial code on OSC, the replica's comparator output, sampled twice on the clock. Each new trial code is applied on a rising edge of OSC, and the count of that code follows these values:

| Item | Value |
|---|---|
| Settle wait after TUNE rises | 1024 clock periods |
| Rising OSC edges skipped after a code change | 2 |
| Replica periods counted | 8 |
| Count | clock periods from the first edge after the skipped ones to the eighth edge after that |
| Bit kept | count above the target (487) |
| Time-out without an OSC edge | 2048 clock periods |
| TUNE low to re-arm after a dead trial | 16 clock periods |

The period in which the code changes runs partly at the old code, and the first whole period after it still carries the replica's settling. In the whole circuit at tt the first whole period kept 3.58% of the step between the old and new periods after the fall from five-bit code 16 to 8, and none was left in the second (function bench, schematic replica). With two edges skipped, the count begins on the third rising edge after the change, so the period of the change and the first two whole periods are left out. A controller that skipped no edge would count half a clock period short after such a fall and clear a bit whose count lies just above the target (`make ctrl-bench`, cases "count after a fall"). The final choice between code and code + 1 still ends such a search on the nearest code. The settling was measured at tt only, so the second skipped edge is kept as margin for slower dies.

### Test limits

| Check | Pass |
|---|---|
| done within 1 ms of start | high |
| fail | low |
| searched code | 4 to 59 |

A code of 0 to 3 or 60 to 63 means the die lies outside the spread over which the design was characterised (the searched codes span 9 to 56 over the 60 crossings of process, passives, temperature and supply), and the die is rejected.

### Fail case

A trial whose replica gives no edge for 2048 clock periods (128 us) is read as too fast. Its bit is cleared, TUNE drops for 16 clock periods to restart the replica, and the search goes on from the settle wait, so each such trial adds about 160 us (2563 clock periods in the ctrl bench at tt). fail rises only when no trial of the search gave an edge. The controller then ends the search, lowers TUNE and drives the nominal code 32, so a die whose search failed still has a working filter with its edge untrimmed. Restart the search once with a new rising edge of start. A second fail, or no done within 1 ms, rejects the die as a replica or reference failure.

### Fusing

Blow the six fuses with the searched code, then set mode to field. TRIM then follows the fuses from reset, with no clock edge needed, and TUNE stays low whatever start does. For characterisation, mode forced drives TRIM from force_code without a search.

## Using the model

`model/natal_ladder_model.sv` is a real-number SystemVerilog model of the macro in one file. Its equations are the cell current at each code (tabulated by the trim_dac block run at all 64 codes), the cell's transconductance, output conductance and capacitances against its current (tabulated by the gm_kj block run at the mirror's 64 currents), the node capacitances (drawn MIM units plus the extracted core's wiring and the 100 fF load), and the ladder's nodal equations, from which it takes the response and the -3 dB edge. The replica's frequency is g / (2 pi C) of its two nodes, whose MIM units and wire loads are read from the replica's netlist, scaled by a factor fitted at each corner over the codes at which the transistors' replica runs. Each corner also gives the last code at which the replica runs.

Each corner's parameters come from block runs of gm_kj and trim_dac at that corner, with the core's capacitances read from the extracted netlist. The files in `model/params/` are written by `make model-params` for the six sign-off corners, the 15 trim points of process (ss, tt, ff, sf, fs) and passives at 27 C and 1.8 V, and the 60 crossings, each with the replica, and for the 30 field points at -20 and 85 C and 1.8 V, which hold the ladder alone. The field at 1.7 and 1.9 V uses the crossings' files. Load one and call the model's functions:

```systemverilog
natal_ladder_model model (.trim(trim), .tune(tune), .vinp(vinp), .vinn(vinn),
                          .voutp(voutp), .voutn(voutn), .osc(osc));
initial begin
  model.load("model/params/tt.txt");
  $display("edge at code 32: %.1f kHz", model.edge_hz(32) / 1e3);
  $display("replica at code 32: %.1f kHz", model.replica_hz(32) / 1e3);
  $display("gain at 600 kHz: %.1f dB", model.gain_db(32, 600e3));
end
```

Compile with `iverilog -g2012`. With the parameters loaded, voutp and voutn follow vinp and vinn in the time domain (forward Euler at STEP_NS, default 10 ns) at the code on trim, and osc toggles at the replica's frequency from the fitted number of periods after TUNE rises. A code change takes effect for the rest of the period in which it comes, and the first whole period after it keeps part of the step from the old period to the new one, 3.58% where the current fell and 0.52% where it rose, as the whole circuit's replica does at tt (function bench, read with `python3 tools/model_fit.py RUN/function_tran.dat`). Above the corner's last running code the replica stops, and it starts again only when TUNE falls and rises again with a running code, as the controller's re-arm after a dead trial does. The variables die_current_scale, die_replica_scale and replica_dead let a testbench draw a die.

The model is compared with the transistors in every sign-off run. The bench model runs the block runs at its corner, the transistors' replica at all 64 codes in one transient stepped on replica edges, and the replica search by the controller's rule. It then fits the parameters, with the replica factor taken over the running codes other than the search's trial codes, and runs the AC of the whole ladder (extracted core) in one session. It compares the model's edge at every code where the transistors' replica runs, and at codes 0 and 63, every trial code and the searched code with four codes either side (row model_edge), and the model's replica count against the transistors' at the searched code, which the fit did not see (row model_replica). The bench model_frozen searches the code at 27 C on the transistors and compares the model's edge at that code with the whole ladder's at the corner's own temperature and supply (row model_frozen_edge). The mirror bench prints the mirror's departure from its six-bit law IREF (32 + m) / N over the 64 codes, one unit fitted by least squares (row model_mirror).

| Row | tt | ss_cold | ff_hot | slow_lowrc_hot | fast_highrc_cold | fs_highrc_hot | Limit |
|---|---|---|---|---|---|---|---|
| model_edge | 0.68% | 0.67% | 0.82% | 0.83% | 0.51% | 0.60% | 3% |
| model_replica | 0.23% | 0.22% | 0.62% | 0.72% | 0.33% | 0.65% | 1% |

These figures are from the model bench at the six sign-off corners in `make model-params` on the six-bit design, with ladder_core extracted and every other block the schematic. `make model-params` also runs the model bench at the 15 trim points and the 60 crossings, and the frozen comparison at the 90 field points, with four codes either side of the frozen code (`doc/model_crossings.csv`). Over the 81 points with a replica the worst edge error is 1.16% (ss, low passives, -20 C, 1.7 V) and the worst replica count error 0.88% (fs, low passives, -20 C, 1.7 V). Over the field points the worst frozen edge error is 0.60%. The mirror departs from its law by at most 4.13%, on a slow die with low passives at 85 C and 1.7 V, where the cells run out of headroom at the top codes.
