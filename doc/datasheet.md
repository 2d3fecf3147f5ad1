# natal-ladder datasheet

natal-ladder is a channel-select low-pass filter for one path (I or Q) of a low-power sub-GHz zero-IF receiver on SKY130. It is a balanced third-order elliptic gm-C ladder with a 250 kHz edge (-3 dB), 0.5 dB passband ripple and a transmission zero near 600 kHz, and it draws under 110 uW from 1.8 V. Eight Krummenacher-Joehl transconductors and MIM capacitors simulate a doubly terminated LC ladder. Every bias is a copy of one reference current scaled by a 5-bit binary-weighted mirror, so the code TRIM[4:0] sets every transconductance and with it the edge.

The code is found once, on the tester. A two-integrator replica of the same cells oscillates while TUNE is high, a hysteresis comparator squares it, and the controller counts 16 MHz clock periods over eight replica periods and binary-searches the code that puts the replica on its target period. The code is then fused. In the field the fused code drives TRIM, TUNE stays low, and the replica and comparator draw no current.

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

## Ports

### Analog macro (natal_ladder)

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | |
| INP, INN | input | common mode at VCM, 300 mVpp differential for -40 dBc | differential input, from a source of up to 1 kohm per side |
| OUTP, OUTN | output | common mode near VCM - 0.1 V | differential output (node 3 of the ladder), load up to 100 fF per side |
| VCM | output | about 1.14 V at tt and code 12, rises with the code | common-mode reference for the preceding stage |
| IREF | input | 1.47 uA at tt from cgm_ref | reference current sunk by the macro |
| TRIM0 to TRIM4 | input | 0 / VDD | trim code, TRIM4 the MSB |
| TUNE | input | 0 / VDD | enables the replica and the comparator; tester only |
| OSC | output | 0 / VDD | squared replica output, to the controller |

### Logic (natal_ladder_ctrl)

The controller and the code source are synthesisable SystemVerilog (`rtl/trim_ctrl.sv`, `rtl/code_source.sv`, top `rtl/natal_ladder_ctrl.sv`) on sky130_fd_sc_hd, clocked by the chip's 16 MHz reference.

| Port | Direction | Description |
|---|---|---|
| clk | input | 16 MHz reference |
| rst_n | input | asynchronous reset, active low, released through two flip-flops |
| start | input | a rising edge starts a search, or restarts one in progress; synchronised inside |
| osc | input | OSC from the macro, synchronised and filtered inside: a level counts only after two equal clock samples, so OSC must stay high and low for at least two clock periods (125 ns) each; shorter pulses are dropped as glitches. The replica's half period is at least 20 clock periods |
| mode[1:0] | input | static strap: 00 field (fuses), 01 search, 10 forced, 11 as field |
| fuse[4:0] | input | fused code |
| force_code[4:0] | input | code for characterisation |
| trim[4:0] | output | to TRIM4..TRIM0: the fuses, the search's code (11 after reset) or force_code, by mode. Combinational from mode, so the fused code is there from power-up with no clock |
| tune | output | to TUNE: high only while a search runs in search mode |
| done | output | the search has ended |
| fail | output | the replica gave no edge for 8192 clock periods (512 us); the search's code is then 11 |

| Parameter | Value | Description |
|---|---|---|
| TARGET | 494 | clock periods over eight replica periods at the searched code, from the extracted core at tt |
| SETTLE_CYCLES | 1024 | wait after TUNE rises (64 us) |
| TIMEOUT_CYCLES | 8192 | longest time without a replica edge (512 us) |
| NOMINAL_CODE | 11 | code after reset and after a failed search |

## Specification

Each figure below comes from a run named in the last column. Unless the row says otherwise, the analog figures come from `signoff run signoff/natal_ladder.toml`, in which ladder_core is the extracted layout (Magic, capacitance only) and every other block is the schematic. Conditions are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, low), slow_lowrc_hot (ss, 1.7 V, 85 C, low) and fast_highrc_cold (ff, 1.7 V, -20 C, high). Every figure is after trim, with the code searched at the same condition.

SPEC_TABLE

## Curves

### Response before and after trim

![Response before and after trim](response.png)

`make curves` runs the response bench of `mk/curves.toml` at tt, ss_cold, ff_hot, slow_lowrc_hot and fast_highrc_cold, with ladder_core extracted, and `tools/plot_response.py` draws the differential gain from node 3. Solid lines are after trim, at the code searched at that corner; dotted lines are at code 11, before trim. Before trim the edge spreads from 195.7 to 302.3 kHz over these corners, and after trim it lies within 247.7 to 255.0 kHz (rows edge_untrimmed and edge of the specification table).

### Edge and replica against code

![Edge and replica frequency against code](code_sweep.png)

`make code-sweep` runs the replica and the filter at all 32 codes at tt, ss_cold, ff_hot and two slow, hot crossings at 1.7 V (`doc/code_sweep.csv`, extracted ladder_core). One code step moves the edge by 2.9% near code 12 at tt.

### Distortion against amplitude

![THD against input amplitude](thd_amplitude.png)

`make curves` runs the trim bench's distortion measurement at tt (extracted ladder_core, searched code 12) for a 50 kHz differential tone from 100 to 600 mVpp, harmonics 2 to 9 (`doc/thd_amplitude.csv`). THD stays below -55 dBc up to 350 mVpp and reaches -47.5 dBc at 450 mVpp and -40.4 dBc at 600 mVpp. The passband gain at 50 kHz is -0.6 dB (279.8 mVpp out for 300 mVpp in).

### Noise density

![Input-referred noise density](noise_density.png)

`make curves` runs `.noise` at tt (extracted ladder_core, searched code 12) from 1 kHz to 1 MHz at 50 points a decade (`doc/noise_density.csv`). The input-referred density is 765 nV/rtHz at 1 kHz, 345 nV/rtHz at 10 kHz and 239 nV/rtHz at 100 kHz. Integrated from 1 kHz to 250 kHz it gives 140.5 uVrms, against 140.7 uVrms from the trim bench's own sweep of the sign-off run (row noise). Above the edge the input-referred density rises as the gain falls.

### Edge after trim over a population of dies

![Edge after trim and codes used, model](trim_yield.png)

`make trim-yield` (outside CI) trims 2000 dies with the controller's RTL on the model in Icarus, with a fixed seed (`doc/trim_yield.csv`). Each die takes the parameters of one of the five sign-off corners or 36 crossings, an untrimmed spread of its current (sigma 1.8%, from the 12 mismatch samples of the trim bench at tt) and a mismatch between the replica and the filter (sigma 0.36%, from the 36 mismatch samples at tt, ss_cold and ff_hot). All 2000 searches ended with fail low; the edge after trim spans 242.1 to 258.1 kHz (mean 250.6 kHz, sigma 2.5 kHz), all inside 237.5 to 262.5 kHz. The codes used span 3 to 30: 2 dies (0.1%) land on code 30, outside the test limit of 2 to 29, and would be rejected.

### Layout of the core

![ladder_core layout](ladder_core.png)

`make layout` draws ladder_core (75,708 um2): eight cells with their input pairs in ABBA, and 66 unit capacitors of 10.45 um in a 4 x 17 common-centroid array inside a ring of dummies. `signoff run signoff/ladder_core.toml` requires zero DRC errors in KLayout and Magic and an LVS match.

## Production trim

The search runs once per die at wafer or final test. The filter's edge follows the code that is fused, so the trim conditions set the edge in the field. Trim at 27 C (+-5 C) and VDD = 1.8 V. The edge then moves with temperature as the stretch row edge_frozen records (from 259 kHz at -20 C to 236 kHz at 85 C at tt).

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
4. The controller raises TUNE, waits 1024 clock periods (64 us) for the replica to settle, and applies trial code 16 on a replica edge. For each bit from the MSB it lets two replica periods pass, counts clock periods over the next eight, and keeps the bit when the count exceeds the target (494). It ends by keeping code + 1 where that count lies nearer the target, never past 31.
5. Wait for done. A search takes 4530 clock periods (283 us) at tt, and the longest search of the ctrl bench, over the sign-off corners, the crossings and a spread of dies, took 5108 (319 us). Allow 1 ms.
6. Read TRIM (it carries the searched code while mode is search) and fail.

### Test limits

| Check | Pass |
|---|---|
| done within 1 ms of start | high |
| fail | low |
| searched code | 2 to 29 |

A code of 0, 1, 30 or 31 means the die lies outside the spread over which the design was characterised (the searched codes span 4 to 27 over every crossing of process, passives, temperature and supply), and the die is rejected.

### Fail case

fail rises when the replica gives no edge for 8192 clock periods (512 us). The controller then ends the search, lowers TUNE and drives the nominal code 11, so a die whose search failed still has a working filter with its edge untrimmed. The tester restarts the search once with a new rising edge of start. A second fail, or no done within 1 ms, rejects the die as a replica or reference failure.

### Fusing

Blow the five fuses with the searched code, then set mode to field. TRIM then follows the fuses from reset, with no clock edge needed, and TUNE stays low whatever start does. For characterisation, mode forced drives TRIM from force_code without a search.

## Using the model

`model/natal_ladder_model.sv` is a real-number SystemVerilog model of the macro in one file. Its equations are the mirror law (a cell carries 7 + code units of one mirror current), the cell's transconductance, output conductance and capacitances against its current (tabulated by the gm_kj block run at the mirror's 32 currents), the node capacitances (drawn MIM units plus the extracted core's wiring and the 100 fF load), and the ladder's nodal equations, from which it takes the response and the -3 dB edge. The replica's frequency is g / (2 pi C) of its two equal nodes, scaled by a factor taken once from `make code-sweep` at tt.

Each corner's parameters come from block runs of gm_kj and trim_dac at that corner, with the core's capacitances read from the extracted netlist. The files in `model/params/` are written by `make model-params` for the five sign-off corners and the 36 crossings. Load one and call the model's functions:

```systemverilog
natal_ladder_model model (.trim(trim), .tune(tune), .vinp(vinp), .vinn(vinn),
                          .voutp(voutp), .voutn(voutn), .osc(osc));
initial begin
  model.load("model/params/tt.txt");
  $display("edge at code 12: %.1f kHz", model.edge_hz(12) / 1e3);
  $display("replica at code 12: %.1f kHz", model.replica_hz(12) / 1e3);
  $display("gain at 600 kHz: %.1f dB", model.gain_db(12, 600e3));
end
```

Compile with `iverilog -g2012`. With the parameters loaded, voutp and voutn follow vinp and vinn in the time domain (forward Euler at STEP_NS, default 10 ns) at the code on trim, and osc toggles at the replica's frequency from 5 us after TUNE rises. The variables die_current_scale, die_replica_scale and replica_dead let a testbench draw a die.

The model is compared with the transistors in every sign-off run: the bench model runs the block runs at its corner, fits the parameters, and compares the model's edge with the AC of the whole ladder (extracted core) at the searched code and four codes either side. MODEL_NOTE
