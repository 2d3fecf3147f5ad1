# natal-ladder

natal-ladder is a channel-select filter macro for the I and Q paths of a low-power sub-GHz zero-IF receiver on SKY130. It is a balanced third-order elliptic gm-C low-pass with a 250 kHz edge, drawing under 110 uW from 1.8 V. A doubly terminated LC ladder is simulated by eight Krummenacher-Joehl transconductors and MIM capacitors, and every bias in the macro is a copy of one reference current scaled by a 5-bit binary-weighted mirror, so one code sets every transconductance and with it the edge. The code is found once on the tester: a two-integrator replica of the same cells oscillates, a hysteresis comparator squares it, and a SystemVerilog controller searches the code that puts the replica on its target period. The code is then fused, and the replica and comparator stay off in the field. The core of eight cells and their capacitor arrays is drawn by a klayout.db script in common centroid, with mirrored cells, dummy-ended input and degeneration pairs and shielded P and N tracks, and signed off extracted.

```
          IREF (cgm_ref: constant-gm, res_high_po)        TRIM[4:0] (code source: fuses, search or forced)
               |                                            |
        +------v--------------------------------------------v------+
        |  trim_dac: 5-bit mirror, BN, BP, VCM                      |
        +--+-----------------------------+-------------------------+
           | BN BP VCM                   | BN BP (enabled by TUNE)
 INP/INN +-v------------------------+  +-v----------------+   +-----------+   OSC   +------------------+
 ------->| ladder_core              |  | replica_osc      |-->| hyst_comp |-------->| natal_ladder_ctrl|--> TRIM, TUNE
         | 8 x gm_kj + MIM caps     |  | 2 x gm_kj + GNL  |   +-----------+         | trim_ctrl and    |
         +------------+-------------+  +------------------+                         | code_source      |
                      +--> OUTP/OUTN                                                +------------------+
```

## Results

The natal-ladder datasheet, in `doc/`, gives the specification table, figure by figure and corner by corner, with the source of each figure (model, schematic or extracted layout) and the run that made it, and the curves, the ports and the production trim. The runs behind it:

| Run | What it gives | Where in the datasheet |
|---|---|---|
| `signoff run signoff/natal_ladder.toml` (CI on a clean clone of revision 69a2730, 2026-12-23) | every row of the specification at tt, ss_cold, ff_hot and the crossings slow_lowrc_hot and fast_highrc_cold, ladder_core extracted and every other block the schematic; the start-up of the whole macro, the schematic core's common-mode loops, the model bench, the controller's benches and the OpenROAD flow | Specification |
| `signoff run signoff/ladder_core.toml` (same CI run) | DRC, LVS and the edge of the drawn core on its own | Specification, Layout of the core |
| `make curves` | response at five corners before and after trim, THD against amplitude, noise density | Curves |
| `make code-sweep`, `make crossings`, `make startup-crossings` | replica and edge at all 32 codes (`doc/code_sweep.csv`); trim bench at all 36 crossings of process, passives, temperature and supply (`doc/crossings.csv`); start-up bench at the crossings (`doc/startup_crossings.csv`) | Edge and replica against code |
| `make model-params`, `make trim-yield` | the model's parameters at 59 points and its error against the transistors (`doc/model_crossings.csv`); 2000 dies drawn at the trim condition, trimmed by the controller on the model, held to the test limits and then taken over temperature with the code frozen (`doc/trim_yield.csv`) | Edge after trim over a population of dies, Using the model |
| `make coupling` | each node's P and N capacitance to every other net in the extracted core | Layout of the core |

The targets outside CI take several minutes on 8 cores; each file they write names the run that made it.

![Trimmed and untrimmed responses at five corners](doc/response.png)

## Getting started

You need the tools of this machine's kind (ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with pytest, pytest-xdist and matplotlib) and the SKY130 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. In the CI run named above both configurations end `SIGNOFF PASS`. `signoff/pending` still lists two unmet items, both figures of runs that sign-off does not make: replica_top_codes (the replica stops from code 17 upwards on a slow, hot die with low passives at 1.7 V, `make code-sweep`; three attempts at it are recorded in the design notes, section "Replica dead at the top codes on a slow, hot die at 1.7 V"), and model_replica_crossings (the model's replica count is 1.01% off the transistors' on a slow, cold die with low passives at 1.7 V, over the 1% of row model_replica, `make model-params`).

Run the main job at the typical corner (the controller trims the filter through d_cosim, then two tones are read, and the replica search is repeated with the filter's response):

```
make demo
```

Run the project's tests (measurements, controller testbenches, block testbenches, the sweep scripts):

```
make test
```

`make demo` prints the searched code, the replica's start time and the gain at 250 kHz relative to 50 kHz from the whole circuit, then the trim bench's figures (edge, stopband, distortion, noise, common-mode phase margin and power) and the trial codes of its search. CI runs `.ci/run`, which calls `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. On 8 cores the whole CI took 51.6 minutes (3095 s) on a clean clone of revision 69a2730, its last ten minutes beside `make curves` and `make trim-yield`. `make test` took 4 minutes, and `signoff run signoff/natal_ladder.toml` took 32 minutes for its rows and 12 for its planted faults. That is over the 30 minutes that CI aims at. Most of the growth comes from the start-up bench, which now searches the code with the whole macro before its two supply ramps, and the model bench, which runs the replica and the ladder at all 32 codes, each of them rerun at every corner by its planted fault. `make demo` takes about 13 minutes, the length of one whole-circuit run at tt.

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
| `benches/` | sign-off benches (function, trim, trim_edge, frozen, startup), the schematic core's common-mode loops in `benches/cm/`, the model's block runs in `benches/model/`, the controller's benches in `benches/ctrl/`, the datasheet's curves in `benches/curves/`, and block testbenches in `benches/blocks/` |
| `mk/` | the Makefile's parts: RTL, layout, sweeps, model, controller benches, flow, curves |
| `signoff/` | the configurations (natal_ladder, ladder_core), the locked limits and the pending list |
| `tools/` | reductions of simulation output to figures, the model's fit and bench, plots, with tests in `tests/` |
| `doc/` | the datasheet, design notes, the design review table, the crossing tables (trim and start-up), the code sweep, the model's crossings, the curves and the trim yield |
