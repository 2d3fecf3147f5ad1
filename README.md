# natal-ladder

natal-ladder is a channel-select filter macro for the I and Q paths of a low-power sub-GHz zero-IF receiver on SKY130. It is a balanced third-order elliptic gm-C low-pass with a 250 kHz edge, drawing under 110 uW from 1.8 V. A doubly terminated LC ladder is simulated by eight Krummenacher-Joehl transconductors and MIM capacitors, and every bias in the macro is a copy of one reference current scaled by a 6-bit segmented mirror, so one code sets every transconductance and with it the edge. The code is found once on the tester: a two-integrator replica of the same cells oscillates, a hysteresis comparator squares it, and a SystemVerilog controller searches the code that puts the replica on its target period. The code is then fused, and the replica and comparator stay off in the field. The core of eight cells and their capacitor arrays is drawn by a klayout.db script in common centroid, with mirrored cells, dummy-ended input and degeneration pairs and shielded P and N tracks, and signed off extracted.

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

## Results

Every row of the specification and every project row, with its worst figure over the sign-off corners, the mismatch samples and the rows' own temperatures and supplies, where that figure occurs and its margin to the nearer limit. ladder_core is the Magic extraction and every other block the schematic, which signoff reports as "on the schematic". The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high passives), ff_hot (ff, 1.9 V, 85 C, low passives), slow_lowrc_hot (ss, 1.7 V, 85 C, low), fast_highrc_cold (ff, 1.7 V, -20 C, high) and fs_highrc_hot (fs, 1.7 V, 85 C, high). `make results-table` writes the table from the last sign-off run, and the datasheet gives every corner's figure.

<!-- results begin -->
Worst figure of each row over its corners, samples and conditions, from `signoff run signoff/natal_ladder.toml` in CI on a clean clone of revision 27719fb.

| Row | Limit | Worst | Where | Margin | Result |
|---|---|---|---|---|---|
| -3 dB edge after trim | at least 237.5, at most 262.5 kHz | 247.65 kHz | slow_lowrc_hot | 10.15 kHz | met on the schematic |
| -3 dB edge after trim, mismatch samples | at least 237.5, at most 262.5 kHz | 247.5 kHz | tt sample 8 | 10 kHz | met on the schematic |
| attenuation from 625 kHz to 10 MHz | at least 30 dB | 37.4 dB | fs_highrc_hot | 7.4 dB | met on the schematic |
| THD, 300 mVpp differential at 50 kHz | at most -40 dBc | -54.75 dBc | fast_highrc_cold | 14.75 dBc | met on the schematic |
| input-referred noise, 1 kHz to 250 kHz, from .noise | at most 300 uV | 139.28 uV | tt | 160.7 uV | met on the schematic |
| common-mode loop phase margin | at least 55 deg | 85.83 deg | ff_hot | 30.83 deg | met on the schematic |
| power with replica and comparator off | at most 110 uW | 84.383 uW | tt | 25.62 uW | met on the schematic |
| trimmed whole circuit: gain at 250 kHz relative to 50 kHz | at least -4.3, at most -1.65 dB | -2.633 dB | tt | 0.983 dB | met on the schematic |
| trimmed whole circuit: gain at 250 kHz relative to 50 kHz | at least -4.3, at most -1.65 dB | -2.509 dB | ss_cold | 0.859 dB | met on the schematic |
| searched code lands inside the code range | at least 1, at most 30 | 28 | fs_highrc_hot | 2 | met on the schematic |
| replica oscillation settled after tune enable | at most 50 us | 26.26 us | fast_highrc_cold | 23.74 us | met on the schematic |
| constant-gm reference settled after the supply ramp | at most 20 us | 6.5533 us | fast_highrc_cold | 13.45 us | met on the schematic |
| model edge against transistors, same code and corner | at most 3 % | 0.8283 % | slow_lowrc_hot | 2.172 % | met on the schematic |
| controller self-checking bench failures | at most 0 | 0 | tt | 0 | met |
| unknown output bits after reset | at most 0 | 0 | tt | 0 | met |
| routing violations | at most 0 | 0 | tt | 0 | met |
| worst setup slack, slow and fast, 5% derate | at least 0 ns | 6.009 ns | tt | 6.009 ns | met |
| worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1584 ns | tt | 0.1584 ns | met |
| edge with the code frozen at its 27 C value | at least 225, at most 275 kHz | 233.16 kHz | ss_cold temp=85 | 8.16 kHz | met on the schematic (stretch) |
| THD, 450 mVpp differential at 50 kHz | at most -40 dBc | -43.71 dBc | fast_highrc_cold | 3.71 dBc | met on the schematic (stretch) |
| -3 dB edge before trim, printed beside the trimmed spread | at least 237.5, at most 262.5 kHz | 184.65 kHz | fs_highrc_hot | -52.85 kHz | missed on the schematic (stretch) |
| -3 dB edge after trim on a fast, hot die at 1.7 V | at least 237.5, at most 262.5 kHz | 249.25 kHz | ff_hot vdd=1.7 | 11.75 kHz | met on the schematic |
| -3 dB edge after trim, mismatch samples on a slow, cold die | at least 237.5, at most 262.5 kHz | 252.97 kHz | ss_cold sample 4 | 9.53 kHz | met on the schematic |
| -3 dB edge after trim, mismatch samples on a fast, hot die | at least 237.5, at most 262.5 kHz | 247.75 kHz | ff_hot sample 12 | 10.25 kHz | met on the schematic |
| reference current settled after the supply ramp | at least 0.85, at most 2.95 uA | 0.9994 uA | fast_highrc_cold | 0.1494 uA | met on the schematic |
| reference and bias lines settled after the supply ramp, worst of codes 0, 32 and 63 | at most 8 us | 6.5533 us | fast_highrc_cold | 1.447 us | met on the schematic |
| BN, BP, VCM and each node's common mode at the end of the start-up against the same code's operating point, worst of codes 0, 32 and 63 | at most 2 % | 0.0401 % | fs_highrc_hot | 1.96 % | met on the schematic |
| largest current left in a start-up device of trim_dac after the supply ramp, worst of codes 0, 32 and 63 | at most 1 nA | 0.001693 nA | ff_hot | 0.9983 nA | met on the schematic |
| largest distance of a ladder node's common mode from VCM after the supply ramp, worst of codes 0, 32 and 63 | at most 200 mV | 138.67 mV | slow_lowrc_hot | 61.33 mV | met on the schematic |
| searched code, four codes inside each end of the range | at least 4, at most 59 | 56 | fs_highrc_hot | 3 | met on the schematic |
| searched six-bit code of the whole circuit with the controller acting, four codes inside each end | at least 4, at most 59 | 56 | fs_highrc_hot | 3 | met on the schematic |
| -3 dB edge after trim within 2% of 250 kHz | at least 245, at most 255 kHz | 247.65 kHz | slow_lowrc_hot | 2.65 kHz | met on the schematic |
| -3 dB edge after trim within 2%, mismatch samples | at least 245, at most 255 kHz | 247.5 kHz | tt sample 8 | 2.5 kHz | met on the schematic |
| -3 dB edge after trim within 2%, mismatch samples on a slow, cold die | at least 245, at most 255 kHz | 252.97 kHz | ss_cold sample 4 | 2.03 kHz | met on the schematic |
| -3 dB edge after trim within 2%, mismatch samples on a fast, hot die | at least 245, at most 255 kHz | 247.75 kHz | ff_hot sample 12 | 2.75 kHz | met on the schematic |
| -3 dB edge after trim within 2% on a fast, hot die at 1.7 V | at least 245, at most 255 kHz | 249.25 kHz | ff_hot vdd=1.7 | 4.25 kHz | met on the schematic |
| -3 dB edge after trim within 2% on a slow, hot die at 1.7 V | at least 245, at most 255 kHz | 247.22 kHz | ss_cold temp=85 | 2.22 kHz | met on the schematic |
| -3 dB edge after trim within 2% on a fast, cold die at 1.9 V | at least 245, at most 255 kHz | 250.63 kHz | ff_hot temp=-20 | 4.37 kHz | met on the schematic |
| -3 dB edge after trim on a slow, hot die at 1.7 V | at least 237.5, at most 262.5 kHz | 247.22 kHz | ss_cold temp=85 | 9.72 kHz | met on the schematic |
| searched code on a slow, hot die at 1.7 V | at least 4, at most 59 | 55 | ss_cold temp=85 | 4 | met on the schematic |
| -3 dB edge after trim on a fast, cold die at 1.9 V | at least 237.5, at most 262.5 kHz | 250.63 kHz | ff_hot temp=-20 | 11.87 kHz | met on the schematic |
| searched code on a fast, cold die at 1.9 V | at least 4, at most 59 | 11 | ff_hot temp=-20 | 7 | met on the schematic |
| largest departure of the cell current from the mirror law over the 64 codes, unit by least squares, block run | at most 5 % | 4.1347 % | slow_lowrc_hot | 0.8653 % | met on the schematic |
| model replica count against the transistors' search count at the searched code, factor fitted over the running codes less the search's trial codes | at most 1 % | 0.7186 % | slow_lowrc_hot | 0.2814 % | met on the schematic |
| worst register-to-register setup slack, slow corner with the most RC and fast with the least | at least 0 ns | 52.905 ns | tt | 52.91 ns | met |
| worst hold slack, fast corner with the least RC, against the flow's 0.1 ns hold margin | at least 0.1 ns | 0.1584 ns | tt | 0.0584 ns | met |
| common-mode loop phase margin of the schematic core, worst node broken alone, at the searched code | at least 55 deg | 80.97 deg | ff_hot | 25.97 deg | met on the schematic |
| common-mode poles in the right half plane, schematic core, three sense lines broken together, at the searched code and on a fast die at codes 0 to 3 | at most 0 | 0 | tt | 0 | met on the schematic |
| model edge against transistors with the code of a 27 C search, at the corner's own temperature and supply | at most 3 % | 0.571 % | slow_lowrc_hot | 2.429 % | met on the schematic |
<!-- results end -->

The searched six-bit code spans 15 to 56 over the sign-off corners, 56 on a skewed die with high passives at 85 C and 1.7 V, three codes inside the window that row code_spare holds (4 to 59), and the trimmed edge lies within 247.2 to 253.0 kHz at every corner, crossing row and mismatch sample, inside the 2% of rows edge_2pct. The untrimmed edge at code 32 (a stretch row, printed beside the trimmed spread) lies inside its window at tt (245.9 kHz) and misses it at the other five corners, which is the spread that trim removes. The replica's settling row is from the function bench, which starts the macro from its DC operating point with TUNE low, so it holds for a replica that starts from that operating point; after a supply ramp the replica can start later, and the datasheet's production trim (step 4) says what that means for the first trial.

The runs behind the datasheet:

| Run | What it gives | Where in the datasheet |
|---|---|---|
| `signoff run signoff/natal_ladder.toml` (CI on a clean clone of revision 27719fb, 2026-12-23) | every row of the specification at the six sign-off corners, ladder_core extracted and every other block the schematic; the start-up of the whole macro, the schematic core's common-mode loops, the model benches, the controller's benches and the OpenROAD flow | Specification |
| `signoff run signoff/ladder_core.toml` (same CI run) | DRC, LVS and the edge of the drawn core on its own | Specification, Layout of the core |
| `make curves` | response at five corners before and after trim, THD against amplitude, noise density | Curves |
| `make code-sweep`, `make crossings`, `make startup-crossings` | replica and edge at all 64 codes (`doc/code_sweep.csv`); trim bench at all 60 crossings of process (ss, tt, ff, sf, fs), passives, temperature and supply (`doc/crossings.csv`); start-up bench at the crossings (`doc/startup_crossings.csv`) | Edge and replica against code |
| `make model-params`, `make trim-yield` | the model's parameters and its error against the transistors (`doc/model_crossings.csv`); 2000 dies drawn at the trim condition, trimmed by the controller on the model, held to the test limits and then taken over temperature and supply with the code frozen (`doc/trim_yield.csv`) | Edge after trim over a population of dies, Using the model |
| `make coupling` | each node's P and N capacitance to every other net in the extracted core | Layout of the core |
| `make bench-time` | each sign-off bench's runs, core-seconds and longest run, from the last sign-off run | |

The targets outside CI take from minutes to hours (`make model-params` took two hours with five runs at a time); each file they write names the run that made it. `make startup-crossings` (`doc/startup_crossings.csv`) was last run with five bits, before the core was redrawn, and `make trim-yield` (`doc/trim_yield.csv`) on revision e8bc628 with five bits; neither was run again for the six-bit mirror.

![Trimmed and untrimmed responses at five corners](doc/response.png)

## Getting started

You need the tools of this machine's kind (ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with pytest, pytest-xdist and matplotlib) and the SKY130 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. In the CI run named above both configurations end `SIGNOFF PASS`. `signoff/pending` still lists four items, none of them a row of the sign-off: replica_top_codes (the replica stops from code 39 upwards on a slow, hot die with low passives at 1.7 V, `make code-sweep`; three attempts at it are recorded in the design notes, section "Replica dead at the top codes on a slow, hot die at 1.7 V", and a dead trial no longer fails a search), model_dead_code (the model's dead-code limit reads two codes high where a replica dies slowly), trim_yield (the population run is five-bit) and natal_bandpass (the bandpass variant is not built).

Run the main job at the typical corner (the controller trims the filter through d_cosim, then two tones are read, and the replica search is repeated with the filter's response):

```
make demo
```

Run the project's tests (measurements, controller testbenches, block testbenches, the sweep scripts):

```
make test
```

`make demo` prints the searched code, the replica's start time and the gain at 250 kHz relative to 50 kHz from the whole circuit, then the trim bench's figures (edge, stopband, distortion, noise, common-mode phase margin and power) and the trial codes of its search. It takes about 3 minutes.

CI runs `.ci/run`, which builds everything, then runs `make test` and `signoff run` on each configuration in `signoff/` side by side, prints their logs in turn, prints each sign-off bench's core-seconds (`make bench-time`) and `signoff/pending`. On 8 cores the whole CI took 1841 s (30.7 minutes) on a clean clone of revision 27719fb, with `make test` at 641 tests passed and one listed miss, while a two-process `make trim-yield` shared the machine. The sign-off runs add up to about 13,900 core-seconds by `make bench-time`, an upper bound because the runs shared the cores with the tests and that job. The six-bit mirror has 93 units against 50, which makes every transient of the bias about 1.5 times as costly, and every search has a sixth trial. CI is over its 20-minute budget on this revision. The trim benches search the code on the replica, its bias and its comparator alone, every trial in one transient as the controller does, and measure the whole circuit at the searched code in a second deck of the same run; the function bench clocks the controller inside the co-simulation; the start-up bench runs no search; and each planted fault reruns a short bench.

## Ports and production trim

The datasheet gives the macro's ports and pin levels, the ports of the logic around the controller (`natal_ladder_ctrl`: the search, and the code source that drives TRIM from the fuses in the field, from the search on the tester or from a forced code), and the production trim procedure: set-up, sequence and timing, test limits, the fail case and fusing.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: gm_kj, ladder_core, trim_dac, replica_osc, hyst_comp, natal_ladder (top), cgm_ref |
| `layout/` | the klayout.db script that draws ladder_core, and its picture script |
| `rtl/` | trim_ctrl.sv (the search), code_source.sv (fuses, search or forced code), natal_ladder_ctrl.sv (their top) |
| `model/` | natal_ladder_model.sv, the real-number model, and its parameters per corner and crossing in `model/params/` (generated by `make model-params`) |
| `flow/` | the script, settings and constraints that run the kit's OpenROAD flow on natal_ladder_ctrl |
| `benches/` | sign-off decks (function, startup), the trim benches' circuit, search rule and search in `benches/include/` and their analyses in `benches/trim/`, the schematic core's common-mode loops in `benches/cm/`, the model's block runs in `benches/model/`, the controller's benches in `benches/ctrl/`, the datasheet's curves in `benches/curves/`, and block testbenches in `benches/blocks/` |
| `mk/` | the Makefile's parts: RTL, layout, sweeps, model, controller benches, flow, curves |
| `signoff/` | the configurations (natal_ladder, ladder_core), the locked limits and the pending list |
| `tools/` | the command benches (trim, model, mirror, common mode), reductions of simulation output to figures, the model's fit, the sweeps, the core-seconds report and the results table, plots, with tests in `tests/` |
| `doc/` | the datasheet, design notes, the design review table, the crossing tables (trim and start-up), the code sweep, the model's crossings, the curves and the trim yield |
