# natal-ladder

natal-ladder is a channel-select filter macro for the I and Q paths of a low-power sub-GHz zero-IF receiver on SKY130. It is a balanced third-order elliptic gm-C low-pass with a 250 kHz edge, drawing under 110 uW from 1.8 V. A doubly terminated LC ladder is simulated by eight Krummenacher-Joehl transconductors and MIM capacitors, and every bias in the macro is a copy of one reference current scaled by a 5-bit binary-weighted mirror, so one code sets every transconductance and with it the edge. The code is found once on the tester: a two-integrator replica of the same cells oscillates, a hysteresis comparator squares it, and a SystemVerilog controller searches the code that puts the replica on its target period. The code is then fused, and the replica and comparator stay off in the field. The core of eight cells and their capacitor arrays is drawn by a klayout.db script and signed off extracted.

```
          IREF (cgm_ref: constant-gm, res_high_po)        TRIM[4:0] (fuses, or trim_ctrl)
               |                                            |
        +------v--------------------------------------------v------+
        |  trim_dac: 5-bit mirror, BN, BP, VCM                      |
        +--+-----------------------------+-------------------------+
           | BN BP VCM                   | BN BP (enabled by TUNE)
 INP/INN +-v------------------------+  +-v----------------+   +-----------+   OSC   +-----------+
 ------->| ladder_core              |  | replica_osc      |-->| hyst_comp |-------->| trim_ctrl |--> TRIM, TUNE
         | 8 x gm_kj + MIM caps     |  | 2 x gm_kj + GNL  |   +-----------+         | (16 MHz)  |
         +------------+-------------+  +------------------+                         +-----------+
                      +--> OUTP/OUTN
```

## Results

The figures below come from the whole sign-off runs of this revision, `signoff run signoff/natal_ladder.toml` and `signoff run signoff/ladder_core.toml`, and each bench is named in the last column. In both runs ladder_core is the extracted layout (Magic, capacitance only, from the GDS that `make layout` writes), and every other block is the schematic. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low), and two crossings that failed in an earlier revision are corners of their own: slow_lowrc_hot (ss, 1.7 V, 85 C, resistors and capacitors low) and fast_highrc_cold (ff, 1.7 V, -20 C, resistors and capacitors high). Each code is searched at its own corner.

| Figure | Limit | tt | ss_cold | ff_hot | slow_lowrc_hot | fast_highrc_cold | Bench |
|---|---|---|---|---|---|---|---|
| Edge (-3 dB) after trim | 237.5 to 262.5 kHz | 248.8 | 250.3 | 255.0 | 247.7 | 251.3 | trim |
| Edge after trim, ladder_core's own configuration | 237.5 to 262.5 kHz | 248.8 | 250.3 | 255.0 |  |  | trim |
| Edge, 12 mismatch samples each | 237.5 to 262.5 kHz | 246.3 to 254.8 | 248.6 to 253.7 | 247.5 to 256.2 | | | trim, trim_edge |
| Edge at 1.7 V (fast die, 85 C) | 237.5 to 262.5 kHz | | | 252.7 | | | trim |
| Edge and code at 85 C (slow die, high passives, 1.7 V) | 237.5 to 262.5 kHz, code 2 to 29 | | 249.4, code 27 | | | | trim |
| Edge and code at -20 C (fast die, low passives, 1.9 V) | 237.5 to 262.5 kHz, code 2 to 29 | | | 248.6, code 4 | | | trim |
| Attenuation, 625 kHz to 10 MHz | at least 30 dB | 37.3 | 37.1 | 37.4 | 37.4 | 37.1 | trim |
| THD, 300 mVpp at 50 kHz | at most -40 dBc | -58.3 | -56.1 | -55.1 | -55.3 | -54.4 | trim |
| THD, 450 mVpp at 50 kHz (stretch) | at most -40 dBc | -47.5 | -45.0 | -49.2 | -52.7 | -43.3 | trim |
| Input noise, 1 to 250 kHz (.noise) | at most 300 uVrms at tt | 129.9 |  |  |  |  | trim |
| Common-mode phase margin, worst node | at least 55 deg | 84.4 | 85.6 | 77.0 | 84.3 | 85.0 | trim |
| Power, replica and comparator off | at most 110 uW at tt | 77.0 |  |  |  |  | trim |
| Searched code (replica search) | 2 to 29 | 12 | 20 | 6 | 5 | 21 | trim |
| Gain at 250 kHz relative to 50 kHz, controller acting | -4.3 to -1.65 dB | -2.72 | -2.65 | -2.12 | -2.78 | -2.55 | function |
| Searched code (controller) | 1 to 30 | 12 | 20 | 6 | 5 | 21 | function |
| Replica settled after TUNE | at most 50 us | 7.9 | 10.2 | 12.5 | 15.4 | 25.5 | function |
| Reference settled after the supply ramp | at most 20 us | 12.9 | 17.4 | 9.2 | 8.9 | 18.5 | startup |
| Edge with the code frozen at 27 C, at -20 / 85 C (stretch) | 225 to 275 kHz | 259.3 / 236.3 | 265.1 / 235.4 | 261.5 / 245.0 | 252.6 / 237.0 | 260.8 / 234.4 | frozen |
| Edge before trim, code 11 (stretch) | 237.5 to 262.5 kHz | 241.8 | 199.4 | 298.7 | 302.3 | 195.7 | trim |

![Trimmed and untrimmed responses at the three corners](doc/response.png)

The plot is generated: `make plots` draws it with `tools/plot_response.py` from the trim bench's tables of that same run (solid: after trim, dotted: at code 11 before trim).

The controller in the whole-circuit bench and the replica search of the trim bench found the same code at every corner.

### Crossings and the code range

The three corners sample the specification's ranges. `make crossings` runs the trim bench at all 36 crossings of ss, tt and ff transistors, low, nominal and high passives, -20 and 85 C, and 1.7 and 1.9 V, and writes `doc/crossings.csv`. The searched codes span 4 to 27 there, inside the two codes that the row code_spare keeps free at each end. `make code-sweep` records the replica's frequency and the filter's edge at all 32 codes at the three corners and two crossings in `doc/code_sweep.csv` and `doc/code_sweep.png`. Both targets take several minutes on 8 cores and are not part of CI; the files name the run that made them.

### The drawn core

![ladder_core layout](doc/ladder_core.png)

`make layout` draws ladder_core with `layout/ladder_core.py` from the sizes in `cells/gm_kj.spice` and `cells/ladder_core.spice`. Each cell has its input pair in ABBA and its other pairs side by side on shared diffusion. The 66 capacitor units sit in a 4 x 17 array whose node groups share one centroid, inside a ring of dummy units with both plates on VSS. `signoff run signoff/ladder_core.toml` requires zero DRC errors in KLayout and Magic and an LVS match, and holds row core_edge on the extracted core. The core measures 75,708 um2 with 3,306 fF of extracted wiring. The picture is generated by `make layout-plot` (`layout/plot_layout.py`).

## Getting started

You need the tools of this machine's kind (ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, Python 3 with pytest) and the SKY130 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. Today `signoff run` ends `SIGNOFF OPEN`, because the items in `signoff/pending` are not met or not built yet.

Run the main job at the typical corner (the controller trims the filter through d_cosim, then two tones are read, and the replica search is repeated with the filter's response):

```
make demo
```

Run the project's tests (measurements, controller testbenches, block testbenches, the sweep scripts):

```
make test
```

`make demo` prints the searched code, the replica's start time and the gain at 250 kHz relative to 50 kHz from the whole circuit, then the trim bench's figures (edge, stopband, distortion, noise, common-mode phase margin and power) and the trial codes of its search. CI runs `.ci/run`, which calls `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. On 8 cores the whole CI took 29 minutes on a clean clone, most of it in the whole-circuit bench at five corners, and `make demo` about 13, the length of one whole-circuit run at tt.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, common mode from VCM |
| OUTP, OUTN | output | differential output on node 3 of the ladder, load up to 100 fF per side |
| VCM | output | common-mode reference for the preceding stage (about 1.14 V at tt, code 12) |
| IREF | input | reference current sunk by the macro, 1.47 uA at tt from cgm_ref |
| TRIM0 to TRIM4 | input | trim code, 0 / VDD levels |
| TUNE | input | enables the replica and comparator, for the tester only |
| OSC | output | squared replica output to the controller |

| trim_ctrl port | Direction | Description |
|---|---|---|
| clk | input | 16 MHz reference |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts (or restarts) a search |
| osc | input | OSC from the macro, synchronised inside |
| code[4:0] | output | TRIM code, 11 after reset (the typical die searches 12) |
| tune, done, fail | output | replica enable, search finished, no replica edge within 512 us |

## Production trim

The tester supplies VDD, IREF and the 16 MHz clock, pulses `start` and waits for `done` (about 290 us at tt). The controller raises TUNE, waits 64 us for the replica to settle and applies the first trial code on a replica edge, then decides each code bit from the MSB. For each trial it skips two replica periods and counts clock periods over the next eight. A count above the target (494, kept in `benches/trim_target.spice` for the RTL and the benches alike, and taken from the extracted core at tt) keeps the bit. It ends by keeping code + 1 where that count lies nearer the target, never past 31. The tester then reads `code`, checks `fail` is low, and blows the fuses. A replica that gives no edge for 512 us sets `fail` and returns code 11.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: gm_kj, ladder_core, trim_dac, replica_osc, hyst_comp, natal_ladder (top), cgm_ref |
| `layout/` | the klayout.db script that draws ladder_core, and its picture script |
| `rtl/` | trim_ctrl.sv |
| `benches/` | sign-off benches (function, trim, trim_edge, frozen, startup), the code sweep and block testbenches in `benches/blocks/` |
| `signoff/` | the configurations (natal_ladder, ladder_core), the locked limits and the pending list |
| `tools/` | reductions of simulation output to figures, with tests in `tests/` |
| `doc/` | design notes, the design review table, the crossing table and the code sweep |
