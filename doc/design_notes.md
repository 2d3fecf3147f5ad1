# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that went in. Figures come from the schematic runs named in each entry.

## Transconductor gain three times low and compressive

The first gm_kj put the two degeneration devices M2 in series between the input sources, with the midpoint free. At 2.7 uA the cell gave 1.4 uA/V instead of about 5 uA/V, and its gain fell 18% at 0.15 V (`benches/blocks/gm_kj_tb.sp`, tt). In that connection each M2 only degenerates its own side, so a equals 1 + beta1/beta2 rather than 1 + beta1/(4 beta2), and the linearising action of Krummenacher and Joehl (Section III) is lost. The fix places both M2 devices in parallel between the two sources, each gate on its own input. With M2 at 1.2/12 um the cell gives 4.74 uA/V, flat within 1% to 0.15 V.

## Node capacitors sized for 5 uA/V

The plan's capacitors assume 5 uA/V per cell, and the cell gives 4.74 uA/V at 2.7 uA. With the plan's values the ladder's edge fell to 235.7 kHz with ideal bias (`benches/blocks/ladder_core_tb.sp`, tt). Every node capacitor was scaled by 0.943, and the cells' own capacitance was subtracted, which puts the edge at 249.4 kHz at 2.7 uA.

## BN stack copies off by 28%

Quarter-scale PMOS copies of BP (w=2 l=6) carried 28% more than a quarter of the current because of the kit's narrow-width effect, and the cells' common mode sat 350 mV below VCM. Each quarter-scale copy is now four full-size devices in series (loads 8/6, tails 5/6, CMFB 1/3), which leaves 4 mV of offset at tt.

## VCM stack with equal currents sets nothing

A VCM stack made of an M1 diode on an M3 replica on an M5 replica, fed the same current as the BN stack, has its voltage decided only by output conductance (about 1.6 V at tt). The M3 replica in the VCM stack is a triode device with its gate on VCM instead, two w=0.42 l=12 devices in series because the kit's models stop at 20 um. It drops 0.37 V, and VCM is 1.270 V at tt and code 11 (`benches/blocks/trim_dac_tb.sp`).

## Reference stuck at ss_cold

The first start-up device of cgm_ref needed an NMOS and a PMOS threshold together, which exceed 1.7 V at ss_cold, so the reference crept for 44 us. A MIM capacitor from the supply now kicks a pull-down on the PMOS gate line, which a device on the NMOS gate line then holds off. Start-up takes 8 us at ss_cold (`benches/startup.sp` through `signoff sim`).

## Replica kick lost in the whole circuit

The replica started in 2.8 us on its own bench but grew from a few millivolts in the whole circuit, with a 16 us time constant. Enabling it connected its bias lines, held at the rails while TUNE was low, to the core's BN and BP. The charge pulled BN from 0.76 V to 0.51 V, and the quarter-scale BN stack took about 6 us to restore it. Meanwhile the replica's nodes ran to the supply and the 0.15 V kick was lost. The replica's tails now stay on BN, and its NMOS side is switched at the source by a footer device (1.9 mV drop at 12 uA). With that change the whole circuit starts the replica in 6.5 us at tt (`benches/function.sp` through `signoff sim`).

## Comparator without hysteresis, and leakage with TUNE low

The cross-coupled PMOS loads of hyst_comp were first smaller than the diode loads, which gives no hysteresis. A ratio of 1.55 gives 15 mV. With TUNE low, minimum-length PMOS devices leaked 48 nA at ff and 85 C, so every small PMOS that must stay off is 0.35 um long.

## Replica limiter off its ratios

Narrow limiter devices did not follow their W/L ratios, and the replica's OUT node sat 0.26 V above node Q. The limiter keeps the cell's device widths and is scaled by length only.

## Noise analysis ran nothing

With a `save` list in force, ngspice's .noise stops with "no data saved". The trim bench clears the list with `delete all` before its noise run.

## Replica dead at code 16 on a fast die at 1.7 V

The trim bench at ff_hot with the supply at 1.7 V found no replica edge at the first trial code 16, so the controller would time out and return code 11 (edge 287 kHz). At that code the cell current is 1.8 times nominal. VCM rose to 1.43 V while the loads (8/6 um) needed 0.3 V of drain-source voltage, so the nodes sat 30 mV under VCM with the loads at the edge of triode, and the damped replica decayed from its kick. The VCM stack's triode pair was also lifting VCM faster with code than the input stack needs. The loads are now 24/6 um, and the triode pair is 2 x 9 um instead of 2 x 12 um, which lowers VCM to 1.21 V at tt and code 11. The replica then holds 0.12 V at the crossing, and the search lands on code 5 with a 253.4 kHz edge (`signoff sim signoff/natal_ladder.toml trim --corner ff_hot --at vdd=1.7`). The same change let the frozen bench's search at ss and 27 C reach codes 20 and 24, where the replica had also stopped. The case is kept as row edge_crossing.

## Replica dead at trial code 16 on a slow, hot die with low passives

The trim bench at ss transistors, low passives, 85 C and 1.7 V found no replica edge at the first trial code 16, so the search failed and held code 11 (edge 291.5 kHz). The constant-gm reference raises the current where the resistor is low and the mobility falls, so each side of a cell carried 5.3 uA there. The VCM stack's triode pair drops a voltage that grows with the square of the tail overdrive, and put VCM at 1.57 V. The tails had 0.22 V more than they needed and the loads 36 mV beyond saturation for a 75 mV swing. Three changes went in. The cell's g/I was raised from 1.78 to 2.2 /V (M1 from 3/6 to two 1.7/6 fingers, M2 from 1.2/12 to 1.45/12), so the current for the same transconductance fell from 2.7 to 2.3 uA at tt and every overdrive with it. The loads were widened from 24/6 to 32/6 um, and the VCM triode pair shortened from 2 x 9 um to 2 x 8 um. An operating-point scan of one cell on trim_dac over the 36 crossings and all 32 codes then gave at least 164 mV beyond the loads' saturation voltage up to code 16 (ss, low passives, 85 C, 1.7 V) and at least 60 mV on the tails (ff, high passives, -20 C, 1.7 V). A lower g/I still was tried (M1 6/6 at 1.3 uA). It gave more headroom and a narrower code spread, but THD at 450 mVpp fell to -33 dBc at tt, because the signal current approached the cell current.

## Code range too narrow for the crossings

With nine always-on units, the crossings needed codes from 3 to about 30, a current ratio near 3.25, where codes 2 to 29 give only 3.45. The edge at a fixed code also falls with temperature, so hot dies with high passives sit at the top and cold dies with low passives at the bottom. The mirror now has seven always-on units and a reference diode of twelve units, so codes 2 to 29 span 9 to 36 units, a ratio of 4.0. The reference resistor was shortened from 307 to 294 um to centre the crossings in that window. The trim bench at the crossings (extracted core) then searches codes 4 to 27.

## Replica and ladder apart by 1% at the capacitor corners

After the change above, the ratio of the ladder's edge to the replica's frequency moved by about 2% between low and high passives (schematic trim bench at the crossings). The replica's node capacitors were 26.3 um squares and the core's are 10.45 um units. The kit's MIM model adds its width offset to each side, so the two sizes change by different fractions at the capacitor corners. The replica's nodes are now 12 of the core's units each, and its kick capacitors one unit each. The ratio then stayed within 0.4% over the crossings that were run.

## Drawn input pair in another width bin

The first drawn core folded M1 into 1.7 um fingers, and M4 into 16 um fingers when it grew to 32 um. The kit's models are binned by width, and at the same bias two 1.7 um devices carry 8% less than one of 3.4 um, two 16 um PMOS devices 2.9% more than one of 32 um. The drawn core's cells then differed from the replica's and from trim_dac's copies, and the edge-to-replica ratio moved by 2.1% over the crossings. The schematic now writes M1 as two 1.7 um fingers a side, and the layout script draws a device as fingers only where the schematic does. The ratio with the extracted core then stayed within 0.6% (trim bench at tt, ss_cold, ff_hot and eight crossings).

## Extracted core 3.4% slower than the schematic

The drawn core carries 240 to 335 fF of wiring and bottom plate on each node side (`signoff extract signoff/ladder_core.toml ladder_core`), which the cells' schematic did not include. The trim then put the edge 3.4% low at tt. The replica's wire estimates were set to what the core's nodes show (120 fF to ground on each side and 90 fF across), so that both carry the same share of capacitance that does not follow the MIM corners, and the controller target was taken again from the extracted core at tt (494 counts).

## Wider common-mode sense pair weakened the loop

Widening the triode pair M5 from 1/3 to 2/3 um halved its drop and was meant to give the tails and loads 25 to 50 mV. The loop gain of a triode common-mode feedback is set by that drop, so it fell too. The nodes settled 150 mV below VCM at ff_hot, and Tian's run read node 2's loop as positive feedback. The pair was returned to 1/3 um.

## Replica limiter out of balance after the g/I change

With the wider input pair, the limiter's linear stage (0.3 of a cell's g) grew, while the cross-coupled pair, in weak inversion, gives a conductance set by its tail current alone. The replica stopped oscillating below code 8 at tt. The cross-coupled pair's tail went from 0.19 to 0.23 of an M3, and the linear stage, sense pair and loads were scaled to the new M1 and M2. The replica's amplitude is 0.153 V differential peak at tt (`benches/blocks/replica_osc_tb.sp`).

## First trial counted an unsettled replica period

With the target at 494 counts, the controller testbench's case with 70 ns replica pulses kept code 16 where its model gives 15. The first trial code was applied on a clock count at the end of the settle wait, between replica edges. An edge that had arrived just before the change was still in the two-flop synchroniser and counted as the first skipped edge, so the count began one period early and took in a period that the model runs 30% slow after a code change (499 counts against 481). The controller now applies the first trial code on a replica edge, as it applies every later one. The testbench passes at every target from 480 to 520 counts.

## Margins left thin

Two figures meet their rows with little to spare in the sign-off run of this revision (ladder_core extracted). The reference settles in 18.5 us of the 20 us allowed at fast_highrc_cold and in 17.4 us at ss_cold, where the first cut took 12.3 us. This revision loads the reference with a twelve-unit diode in place of ten and puts 32 um loads on BP. Which of the two slowed the start was not simulated apart. THD at 450 mVpp (a stretch row) reaches -43.3 dBc at fast_highrc_cold and -39.0 dBc on a fast die with low passives at -20 C and 1.9 V (trim bench at that crossing), because a cold die needs the least current for its transconductance. The controller's routed netlist meets hold by 0.092 ns at the fast corner with the 5% derate (`bash flow/run.sh` in the sign-off run), so a change to the flow's settings or to the controller's clock tree must be timed again before it lands. The start-up and the hold margin were mended later (sections "Bias lines slow to start under the whole macro's load" and "Hold under the flow's margin at the fast corner").

## Crossings and code sweep of this revision

`make crossings SWEEP_JOBS=3` (60 points, the 36 crossings of ss, tt and ff and 24 of the skewed sf and fs corners, on the core redrawn for its ratios, ladder_core extracted, reference resistor 287 um, target 487) searched every point, with codes from 4 to 29 and edges from 245.28 to 256.08 kHz (`doc/crossings.csv`). The worst figures there are a stopband of 37.23 dB, THD of -50.47 dBc at 300 mVpp and a common-mode phase margin of 85.9 deg. THD at 450 mVpp, a stretch row, reaches -40.2 dBc on a fast die with low passives at -20 C and 1.7 V. On the 36 points that the first redraw also ran, 13 codes stand, 21 rose by one and 2 by two. Four dies hot at 1.7 V with high passives (ss, tt, ff and fs) now search code 29, the top of what code_spare accepts, where the first redraw's highest code was 28.

| Crossings (36 points of ss, tt and ff) | Codes | Edge (kHz) | Stopband (dB) | THD at 300 mVpp (dBc) | THD at 450 mVpp (dBc) | Common-mode margin (deg) |
|---|---|---|---|---|---|---|
| First redraw, target 495 | 4 to 28 | 246.87 to 256.99 | 37.05 | -51.4 | -39.5 | 80.0 |
| Redrawn for its ratios, target 487 | 4 to 29 | 245.28 to 256.08 | 37.23 | -50.5 | -40.2 | 85.9 |

`make code-sweep SWEEP_JOBS=3` gives the ratio of the edge to the replica's frequency at the searched code (`doc/code_sweep.csv`, same revision). The target of 487 counts corresponds to 0.9512.

| Point | Code | Replica (kHz) | Edge (kHz) | Edge / replica | Against tt |
|---|---|---|---|---|---|
| tt | 13 | 263.32 | 250.90 | 0.9528 | 0 |
| ss_cold | 21 | 262.52 | 251.02 | 0.9562 | +0.36% |
| ff_hot | 6 | 261.95 | 249.64 | 0.9530 | +0.02% |
| ss, low passives, 85 C, 1.7 V | 6 | 266.00 | 251.89 | 0.9469 | -0.62% |
| ss, high passives, 85 C, 1.7 V | 29 | 263.74 | 249.53 | 0.9461 | -0.70% |

The ratio spreads over 1.06% of the five points, against 0.71% on the first redraw. The loads' drain-side dummies, MOS capacitance that the replica lacks, are the likely cause, which was not simulated apart. The replica's frequency rises with code at every point where the search window can time it, with two exceptions. The first stands in signoff/pending (replica_top_codes). On a slow die with low passives at 85 C and 1.7 V the replica stops from code 17 upwards, one code above the first trial code, and the filter's edge peaks at code 18, so the cells run out of headroom there. The search lands on code 6 on that die and never tries a code above 16. At ss_cold codes 0 to 2, and on the slow, hot die with high passives codes 0 and 1, give fewer than nine edges in the 65 us window, because the replica runs below 140 kHz. This is the sweep's window, not the replica's, and the search tries code 0 only after every bit was cleared, which only a fast die does.

## Model cells biased at VCM

The first fit of the real-number model took the cells' transconductance and admittances from a block run with the inputs at VCM. The model's edge then fell 3.4% below the transistors' at code 2 on ff_hot, 1.4% at code 8 on tt and 0.1% at code 16 on ss_cold. In the ladder every cell but the two input cells takes its inputs from a node, whose common mode the sense pairs hold about 0.11 V below VCM. The block runs now bias their cells from a cell wired as a termination, which settles at the nodes' common mode, and the error at ff_hot fell to 0.9% (`signoff sim signoff/natal_ladder.toml model --corner ff_hot`). The input cells' own transconductance sets only the passband gain, not the edge.

## Model output conductance fitted as a line

The model at first fitted the cell's output conductance as a straight line in current over all 32 codes. On a slow die with low passives at 85 C and 1.7 V the loads and tails leave saturation from about code 16, and the conductance rises a hundredfold to 3.5 uS at code 31. The line then gave a negative conductance at the low codes that this die searches, and the model's edge came out 6.2% high at code 3. The model now interpolates the block run's table of transconductance, output conductance and capacitances at the mirror's 32 currents, and its worst error over the sign-off corners and the 36 crossings is 1.08% (`make model-params`, `doc/model_crossings.csv`, ladder_core extracted).

## A glitch on OSC counted as a replica edge

The controller took every rising edge of its synchronised OSC as a replica edge. The ctrl bench drives a 40 ns pulse into a low half of OSC during the trial whose count lies above the target by less than one replica period (code 12 on tt), and the extra edge ended that count one period early, cleared the bit and left the search at code 11 against a best code of 12 (`make ctrl-bench`, case "glitch on OSC"). The controller now filters OSC: its level changes only after two equal samples, so a pulse that two clock samples in a row do not both see is dropped. Every edge is delayed by the same two clock periods, so the counts do not change. The replica's shortest half period is about 16 clock periods (model, code 31 on a fast, cold die with low passives), far above the two samples that the filter needs. The datasheet asks for OSC high and low times of at least two clock periods. The older trim_ctrl testbench drives 70 ns OSC pulses in its case "narrow pulses", which the filter now drops; the comparator's own pulses last about 2 us. That case stays in `make test-rtl` as a listed miss.

## Noise band short of 250 kHz

The trim bench ran `.noise` on 20 points a decade from 1 kHz to 250 kHz. A decade grid from 1 kHz holds no point at 250 kHz, so ngspice stopped at 223.9 kHz and its total of 129.9 uVrms at tt left out the top of the band. The noise bench of the datasheet's curves integrated its own density to 250 kHz and found 140.5 uVrms. The trim bench now sweeps to 300 kHz, writes the density, and integrates it over exactly 1 kHz to 250 kHz (tools/trim_post.py), which gives 140.65 uVrms at tt (`signoff sim signoff/natal_ladder.toml trim --corner tt`, ladder_core extracted), inside the limit of 300 uVrms.

## Replica dead at the top codes on a slow, hot die at 1.7 V

On ss transistors with low passives at 85 C and 1.7 V the replica stops from code 18 upwards and the filter's edge peaks at code 20 (`make code-sweep`, `doc/code_sweep.csv`). The constant-gm reference raises the current there, and at code 18 each cell carries 25/12 of the current at the searched code 5, so the loads, the pairs and the tails share too little of the supply. The search is not hurt: its first trial, code 16, runs at 346.9 kHz, far above the target, so the top bit clears and no code above 16 is tried. Three attempts are recorded. (1) The g/I change of the section on the dead replica at trial code 16, with 32/6 um loads and a 2 x 8 um VCM pair, moved the first dead code from 16 to 18; it is the design as built. (2) A lower g/I still (M1 6/6 um at 1.3 uA) gave more headroom but THD at 450 mVpp of -33 dBc at tt. (3) Every 32 um PMOS of the cell loads, the mirror's diode and the BN and VCM stacks widened to 48 um, in a copy of the design, moved the first dead code to 21 and the edge's peak to code 24, at searched code 5 with edge over replica 0.9626 (`make code-sweep CODE_SWEEP_POINTS=ss_low_hot_1v7`). One and a half times the load width bought three codes, 28 against 25 units of current, because the pairs and tails share the drop; code 31 asks for 38 units. A design that runs to code 31 there needs another bias law, such as a reference whose current stops rising on a low-resistor die, not wider devices. Attempt 3 was not taken in, since it adds load capacitance and area for no change to any row; the row stands unmet with the built design's figure, first dead code 18.

## Bias lines slow to start under the whole macro's load

The start-up bench loaded cgm_ref with trim_dac and eight cells alone. With the whole macro on the bias lines (ladder_core extracted, the replica's and the comparator's tails, the wire loads, TUNE low) the lines settled 19.1 us after the supply ramp on a fast die with high passives at -20 C and 1.7 V, against the 20 us of reference_start (`signoff sim signoff/natal_ladder.toml startup --corner fast_highrc_cold`, searched code 21). The reference itself settled in 0.3 us. The supply ramp lifts BP with VDD through the gates of every PMOS load, about 17 pF, and the mirror's 2 uA pulled it down at 0.13 V/us. Only then did the BN and VCM stacks start to charge their own lines at a quarter of the cell current. trim_dac now has a start-up for its lines. An inverter with a strong NMOS senses BN, and while BN is under about 0.45 V it turns on XSUP, which pulls BP low. Every stack then runs hard, BN and VCM rise within a few hundred nanoseconds, the inverter lets go, and the three lines settle from the side on which their diodes conduct strongly. The bench now simulates natal_ladder itself at the code that the replica search finds and at code 11. Settling fell to 3.7 to 4.6 us at the five sign-off corners, and power at tt stayed at 77.0 uW (trim bench). `make startup-crossings` runs the bench at the 36 crossings (`doc/startup_crossings.csv`, made on revision 9af0f9d, before the core's redraw and the shorter reference resistor, and not run again since): every point searched, and the lines settled in 3.4 to 4.8 us. With the redrawn core and the 287 um resistor the sign-off corners settle in 3.7 to 4.5 us (CI on revision 69a2730).

The planted fault on the reference's start-up device (its source on NG) took 26.8 us at ss_cold with the old bias lines, and takes 14.9 us with the new ones, inside reference_start. The project row startup_margin (at most 8 us at every corner) now catches it, and it also fails if the bias lines' start-up stops acting. The BN-sensing inverter described here was later replaced by two comparisons of bias currents, because it overdrove the lines at code 0 (section "Bias lines' start-up stopped at BP's settled value").
## Hold under the flow's margin at the fast corner

The flow's final report extracted the routed controller once, with the kit's nominal RC rules, and timed both corners with that SPEF. Each corner is now extracted with its own rules, the slow corner with the max set and the fast corner with the min set (flow/figures.tcl). The fast corner's worst hold slack was then 0.0985 ns against the flow's margin of 0.1 ns, a removal check from the reset synchroniser to a register of the OSC filter (the final report of the earlier layout rerun with per-corner extraction). The global-route estimate had put that path at 0.128 ns, because it reads the synchroniser's wide reset net about 30 ps slower than the extraction, so the repair found no hold miss. The repair after the clock tree now aims 0.05 ns above the margin (HOLD_REPAIR_GUARD in flow/config.mk). It inserted two hold buffers, and the fast corner's worst hold slack was 0.160 ns and the slow corner's 0.499 ns in that run (`signoff sim signoff/natal_ladder.toml flow --out build/flow_sim`). The clean-clone CI run of revision 69a2730 read 0.137 ns at the fast corner (row flow_hold_margin).

## Node 2's common-mode loop at the lowest codes on a fast, hot die

On ff_hot, with node 2's sense lines broken and nodes 1 and 3 closed, Tian's loop gain at low frequency is positive feedback at codes 0, 1 and 2 (`signoff sim signoff/natal_ladder.toml cm_schematic --corner ff_hot`, schematic core with wire estimates). One node broken alone therefore cannot show whether the loops are stable there. The bench now breaks the three sense lines together as well. It finds no closed-loop pole in the right half plane at codes 0 to 3 or at the searched code 6, on ff_hot, on ff_hot at 1.7 V and on fast_highrc_cold (searched code 21). With the three lines broken, det(I + L) circles the origin once counter-clockwise at every code, so the nodes with no sense transmission have one unstable pole, which the closed loops remove. At code 3 node 2 broken alone reads 74.9 deg again.

## Schematic margin without wire loads

The schematic core carries no wire loads since the core was drawn, and its MIM model has no bottom plate. With no wire loads at all, node 2's margin reads 61.9 deg on ff_hot at code 6 and 69.3 deg at tt at code 12, against 77.0 and 84.4 deg on the extracted core (the cm_schematic deck run with `benches/cm/core_wires.inc` left out). The extraction shows 240 to 335 fF of wiring and bottom plate on each node side. The bench's wire estimates keep the wiring and leave out the bottom plates (about 4.7 fF a unit, from a fit of each node's capacitance to ground against its count of bottom plates), and with them node 2 read 76.3 deg on ff_hot and 84.5 deg at tt on the first drawn core's estimates. The redrawn core carries about 70 fF more on each node side and 20 to 50 fF more on each sense line, and with its estimates (250, 205 and 200 fF on the nodes, 75, 75 and 50 fF on the sense lines) the worst node reads 82.4 deg on ff_hot at code 6 and 88.4 deg at tt at code 13 (`signoff sim signoff/natal_ladder.toml cm_schematic --corner ff_hot`, and tt). The core redrawn for its ratios gives 265, 205 and 210 fF on the nodes and 100, 35 and 40 fF on the sense lines by the same rule, the sense lines following the floorplan, which now puts the two cells that sense node 2 in slots 1 and 3. With these estimates the worst node reads 80.5 deg on ff_hot at code 6 and 87.2 deg at tt at code 13 (`signoff sim signoff/natal_ladder.toml cm_schematic --corner tt,ff_hot --samples 0`).

## Drawn core in common centroid

The first drawn core placed its eight cells unmirrored in netlist order, with every cell's P devices on the left, so a gradient along the row moved every cell's output the same way. layout/ladder_core.py places the cells by a floorplan table of slots and orientations. A cell wired crosswise (XT1, XG21, XG32 and XT3 take a node's N side on INP) counts with the opposite sign, so the orientations follow from the wiring: XIN1, XG21, XG23 and XG32 are drawn as is, XIN2, XT1, XG12 and XT3 mirrored. These flags alone put the P and N terminals of every node on one centroid, in any order of the slots. The script prints for every node the distance between the two centroids (0 for every node) and how many terminals lie left or right of their twins (3/3, 11/11, 7/7 and 7/7).

The order of the slots sets the filter's ratios under a gradient. The script takes each cell's share of the passband gain, the notch and the edge from the ladder's nodal equations (layout/ladder_model.py, with the schematic's capacitor counts and the same g in every cell), puts each cell's g at the centroid of its input and degeneration gates, and prints the first-order error of the three figures for a linear gradient of g of 1%/mm in x and in y. The notch rests on the gyrator's forward cells alone (its square is g12 g23 over C2 and the bridge), and the passband gain on the input cells against the terminations and the gyrator's ratio.

| Cell | XIN1, XIN2 | XT1, XT3 | XG12, XG23 | XG21, XG32 |
|---|---|---|---|---|
| d ln gain / d ln g | +0.5 | -0.5 | +0.5 | -0.5 |
| d ln notch / d ln g | 0 | 0 | +0.5 | 0 |
| d ln edge / d ln g | 0 | -0.028 | +0.298 | +0.230 |

The first floorplan was chosen by node centroids, on which no ratio depends, and it put the gyrator's forward cells at one end of the row and its return cells at the other. Each gyrator cell now faces its partner across the centre (XG12 with XG23, XG21 with XG32), as do the input cells and the terminations, which cancels the first-order error of gain and notch. The input pair sits 8.8 um off the cell's centre line, so a mirrored cell puts its g 17.6 um from where an unmirrored one would, and that leaves the edge's error. The script ranks all 40,320 orders with these flags by their largest first-order error, and among equals by the error for a bow (g quadratic about the centre), and prints the best, which is the floorplan's order.

| Slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Cell | XG32 | XIN1 | XG12 | XT1 | XT3 | XG23 | XIN2 | XG21 |
| Mirrored | no | no | yes | yes | yes | no | yes | no |

| Order, gradient of g of 1%/mm in x | Passband gain | Notch | Edge |
|---|---|---|---|
| XG23 XG12 XIN1 XT1 XT3 XIN2 XG21 XG32 (first floorplan) | -0.352% | -0.176% | -0.029% |
| XG12 XG32 XIN1 XT1 XT3 XIN2 XG23 XG21 | -0.059% | -0.029% | -0.009% |
| This floorplan | 0.000% | 0.000% | -0.0045% |

Every cell's g sits at the same height, so a gradient in y moves every g alike and the script prints 0 for all three figures. The capacitors are arranged separately (section "P and N coupling of the extracted core"), and each of them has the array's centre as its centroid.

The supplies run below the cells as 3 um tracks of metal 2 (0.125 ohm/sq in the kit) with a pin at each end. The script solves each rail with every cell's 4.6 uA (2.3 uA a side, tt) drawn at its trunks, and puts the worst cell 0.091 mV below the VDD pins, and the worst rise on VSS at 0.091 mV. Fed from the left pin alone the same rails would drop 0.36 mV, and by the same calculation the first redraw's 1 um tracks, fed from one end, put the cells 0.27 to 1.09 mV below VDD from slot 1 to slot 8. The level above must therefore connect both pins of each supply. The VSS figure leaves out the shields, which every cell's VSS trunks join in parallel.

## Every pair on equal diffusion

Every finger of gm_kj has an island of its own with a 0.65 um dummy gate at each end, and the script prints sa = sb = 1.37 um for all ten devices, so the P and N devices see the same stress and every device sits in one context. The first redraw had dummies on M1 and M2 only. There M3, M4 and M5 each shared one island between P and N with no dummies, 0.36 um of diffusion on one side of the gate and 6.72 um (3.72 um for M5) on the other, while the replica and trim_dac's BP diode, BN stack and VCM stack are schematic devices with no stress at all. Magic's extraction carries no sa/sb, so no extracted run shows either context. The table gives the kit's current change at each device's drawn diffusion against the same device without sa and sb (which the kit's model treats as sa = sb = 3 um). It comes from a scratch ngspice deck with the kit's nfet_01v8 and pfet_01v8 at tt and 27 C, each device held at the terminal voltages of the gm_kj block testbench's operating point (2.3 uA a side, inputs and outputs at 1.15 V), with M2 at 5 mV across it since it carries no DC current.

| Device | W/L (um) | Current | First redraw: sa / sb (um) | Current change | Now: sa / sb (um) | Current change |
|---|---|---|---|---|---|---|
| XM1P, XM1N (each finger) | 1.7/6 | 1.14 uA | 1.37 / 1.37 | -1.13% | 1.37 / 1.37 | -1.13% |
| XM2P, XM2N | 1.45/12 | 25 nA at 5 mV | 1.37 / 1.37 | -0.26% | 1.37 / 1.37 | -0.26% |
| XM3P, XM3N | 5/6 | 2.28 uA | 0.36 / 6.72 | -0.79% | 1.37 / 1.37 | -1.46% |
| XM5P, XM5N | 1/3 | 2.28 uA | 0.36 / 3.72 | -0.44% | 1.37 / 1.37 | -0.39% |
| XM4P, XM4N | 32/6 | 2.27 uA | 0.36 / 6.72 | +3.07% | 1.37 / 1.37 | +5.74% |

Every device's copies outside the core are still schematic devices, so on silicon, at the same terminal voltages, the loads would carry 5.7% more and the tails 1.5% less than their copies in the replica and trim_dac. When the replica and trim_dac are drawn, their BP diode, loads, BN stack and tails must sit in this context (one finger to an island, 0.65 um dummies on the island, 1.37 um on each side of the gate) so that the copies track again.

M1 stays ABBA in the order of its islands, with the B islands turned so that only twins or one net face each other across a gap (OUTN beside OUTP, SN beside SN). In the first redraw OUTN faced SN across two gaps in every cell. M2 has one finger a side in the schematic, so it is drawn AB as two islands, and the mirrored cells pair every M2P with an M2N on the other side of the row. The input pair is the top row, farthest from the load well, with the degeneration pair below it.

A dummy has its gate and both sides on the net beside it, because LVS drops only a fully shorted device. Dummies with the gate on VSS and both sides on one net were tried first on M1 and M2, and LVS counted 22 more nfet_01v8 in the layout than in the schematic (parallel devices merged). The first dummies were 0.5 um long, which put the gate's metal 1 stub 0.10 um from the diffusion's (met1.2 and m1.2 in both DRC decks), so they are 0.65 um long. The dummy beside each load's drain has its gate on the output for the same reason, and adds about 42 fF of gate capacitance (w=32, l=0.65, off, at 1.0 V) to each output of every cell. The extracted core carries it as a device and the schematic's replica does not, so it costs 1.7% of the edge at a fixed code and moves the ratio of edge to replica frequency, which the controller's target absorbs (section "Replica wire loads and target after the redraw").

## P and N coupling of the extracted core

`make coupling` extracts the core and runs tools/coupling.py, which prints for every node the capacitance of its P and N sides to each other net, the N side's partner being the P side's partner's twin, and the largest difference as a share of the node's wiring. natal_ladder joins each sense pair to its node, so a node is counted with its sense nets. The first drawn core coupled the sense line S1N to BN by 26.5 fF, because SENSEN ran beside BN in every cell's trunk order, and N1N to N2P by 20.3 fF, because the two were neighbours in every channel of the capacitor array.

Every channel, in the cells, under them and in the array, keeps each P net beside its twin and every pair between VSS shields, BN sits with the other bias lines between shields, and every track of a cell's row runs the row's full width, so a net on the outer fingers of ABBA has no longer track than its twin. The capacitor array spans the row of cells as two rows of 33 units in a ring of dummies.

The first redraw left the array's vertical trunks in the channels' order without shields, so N1N ran beside N2P and N2N beside OUTP for about 68 um, and N2N coupled to OUTP by 9.35 fF against 5.71 fF from N2P to OUTN. A VSS trunk now stands between every pair of trunks. Four smaller effects then remained, each of which gave one side more coupling than its twin:

- The two stubs, tracks and trunks of a pair ended at their own tracks or trunks, so the end of the N side's faced the next shield and the end of the P side's faced its twin. Both now end at the farther of the pair's tracks or trunks, and the cell alone reads within 0.03 fF on every port.
- The cells' VSS trunks stopped at the VSS supply, so under the cells one pair's trunks ran unshielded beside the next pair's (N2N beside S3P in XG23) down to their tracks, and a sense trunk ran one track further than its twin. The VSS trunks now run through the channel to the last shield, and both trunks of a pair run down to the lower of their tracks.
- Each bridge branch had neighbours of its own in the array, XCBP beside five L2 units and XCBN beside none, which coupled OUTP to node 2 by 3 fF more than OUTN. The two units of every point-symmetric pair are now P/N twins (C1A with C1B, XCBP with XCBN), so that the twin of every unit sees the twins of its neighbours. The pairs are turned, and the bridge's columns mirrored about the centre, so that every capacitor and each bridge branch alone keeps the array's centre as its centroid (the script prints all five).
- In every cell OUTN faced SN across two gaps of the M1 islands (section "Every pair on equal diffusion").

| Node | First redraw: wiring P / N (fF) | First redraw: worst pair, P-N | Share | Now: wiring P / N (fF) | Now: worst pair, P-N | Share |
|---|---|---|---|---|---|---|
| IN | 98.1 / 99.3 | VSS, -0.92 fF | 0.93% | 119.2 / 119.2 | unnamed, -0.16 fF | 0.13% |
| N1 | 528.1 / 535.4 | N2N / N2P, -2.04 fF | 0.38% | 568.3 / 567.8 | VSS, +0.35 fF | 0.06% |
| N2 | 406.4 / 410.7 | OUTN / OUTP, -3.64 fF | 0.89% | 416.6 / 416.8 | VSS, -0.22 fF | 0.05% |
| OUT | 447.4 / 447.9 | N2N / N2P, +3.64 fF | 0.81% | 467.0 / 467.8 | VSS, -0.78 fF | 0.17% |

Both come from `make coupling` on the first redraw and on this layout. The added shields and the longer stub, track and trunk ends add 10 to 40 fF to each node side, and 20 fF to the input.

## Replica wire loads and target after the redraw

The replica's wire loads stand for the core's node wiring, and they are taken again after every redraw by the rule that gave the first ones: the extracted core's node 2 with its sense nets (14 units) to VSS, VDD, BN and BP on each side and across, scaled to the replica's 12 units, and rounded to 5 fF. The landed core gave 117 and 87 fF by this rule (set as 120 and 90 fF), the first redraw 205.8 and 118.6 fF (205 and 120 fF), and the core redrawn for its ratios gives 208.9 and 125.9 fF, set as 210 and 125 fF. The dummies on the loads' drain side are devices in the extraction, not capacitors, so the rule leaves them out, and they show in the ratio of edge to replica frequency below.

The code sweep at tt (ladder_core extracted, replica schematic with the new loads) gives these codes near the search's result. It was run as `tools/code_sweep.py run --jobs 3 --points tt` with its CSV in a scratch folder, so that doc/code_sweep.csv keeps the sweep of all five points.

| Code | Replica (kHz) | Count | Edge (kHz) | Edge / replica |
|---|---|---|---|---|
| 12 | 256.43 | 499 | 244.04 | 0.9517 |
| 13 | 263.32 | 486 | 250.90 | 0.9528 |
| 14 | 270.01 | 474 | 257.12 | 0.9523 |

The count at a 250 kHz edge is 512 times the ratio, 487.85 at code 13, and the controller counts whole clock periods, so the target is 487 (495 on the first redraw, whose ratio at its searched code was 0.9687). The ratio fell by 1.6%, mostly from the loads' drain-side dummies (section "Every pair on equal diffusion").

`signoff run signoff/ladder_core.toml -j 2` ends SIGNOFF PASS on this core with the new loads and target, with DRC clean in KLayout and Magic, LVS matched, and the plate-order fault caught by LVS. `signoff sim signoff/natal_ladder.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 3` (ladder_core extracted, every other block the schematic) gives these figures, and every row that it prints is met but the stretch row edge_untrimmed, which the other corners already missed.

| Corner | Code | Edge (kHz) | Untrimmed edge (kHz) | Common-mode margin (deg) | Noise (uVrms) | THD at 300 mVpp (dBc) | THD at 450 mVpp (dBc) | Power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 250.90 | 237.20 | 88.6 | 139.0 | -59.1 | -48.2 | 84.7 |
| ss_cold | 21 | 251.02 | 196.19 | 89.8 | 124.9 | -56.3 | -45.3 | 80.2 |
| ff_hot | 6 | 249.64 | 291.95 | 85.9 | 156.5 | -55.8 | -49.9 | 87.3 |

The core runs 2% slower at a fixed code than the first redraw. The untrimmed edge at tt falls from 241.92 to 237.20 kHz, just below the window of the stretch row edge_untrimmed (237.5 to 262.5 kHz), which the other corners already missed. At 85 C on a slow die at 1.7 V the search lands on code 29, the last code that code_slow_hot accepts, where the first redraw needed 27. Without the loads' drain-side dummies the untrimmed edge at tt reads 241.31 kHz (the same bench on a copy of the layout with those dummies left out), so the dummies cost 1.7% of the edge and nearly all of the code range's top margin. Each adds about 42 fF of gate to an output, because a dummy beside the drain must have its gate on the drain's net for LVS to drop it.

## Untrimmed edge below its window at tt

The stretch row edge_untrimmed, the edge at code 11 before trim, was 241.8 kHz at tt on the landed core and is 236.5 kHz on the redrawn one (trim bench at tt, ladder_core extracted), below its window of 237.5 to 262.5 kHz. The shields, the full-width tracks and the longer row add about 100 fF to each side of a node, and the dummies on the output nets add gate and junction capacitance that the wiring figure does not show, so the core runs 2.2% slower at a fixed code. The trimmed edge is not hurt, because the replica's loads and the target were taken again. Taking the added wiring out of the node capacitors of cells/ladder_core.spice, as their sizing already takes out the cells' own capacitance, would restore the untrimmed edge. That change moves every figure of the design and was not made here, so the row stands missed at tt. It gates nothing, and it already lay outside its window at the four other sign-off corners.

## Codes moved up by the redrawn core's wiring

The redrawn core carries about 120 fF more on each node side than the first one, and the replica's loads were raised to match, so every die searched a higher code. At tt the search found code 13 in place of 12 and the untrimmed edge at code 11 fell to 236.5 kHz. On a slow die with high passives at 85 C and 1.7 V, the point that sets the top of the range, the search found code 29, the last code that row code_slow_hot accepts, where the first drawn core needed 27 (`make crossings`, stopped after 18 points). The reference resistor was shortened from 294 to 287 um, which raises the reference current by about 5% and the edge at a fixed code by about 2.8%. The trim bench then finds code 12 at tt (edge 248.88 kHz, untrimmed 241.92 kHz, 80.2 uW) and code 27 on the slow, hot die (`signoff sim signoff/natal_ladder.toml trim --corner tt`, and `--corner ss_cold`, whose row code_slow_hot moves it to 85 C; ladder_core extracted). The target is unchanged, because the edge-to-replica ratio does not depend on where the code lands.

## Model's mirror law anchored at code 0

The model gave each cell 7 + code mirror units, with the unit taken as the code-0 current of the trim_dac block run divided by 7. On a slow die with low passives at 85 C and 1.7 V the cell current falls below that law from about code 16 (3.0% at code 24, 5.2% at code 31), because the cells' loads and tails run out of headroom, and the model's edge came out 3.3 to 5.1% high at codes 29 to 31 against `doc/code_sweep.csv`. The model bench compared only the searched code and four codes either side, so model_edge passed. The model now takes the cell current at every code from the trim_dac block run at its own corner. The bench runs the ladder's AC and the replica at all 32 codes and holds the edge at every code where the transistors' replica runs, and at codes 0 and 31, every trial code and the searched code with four either side. Its worst edge error over the 50 points with a replica (the five sign-off corners, the nine trim points and the 36 crossings) is 0.92%, on a slow die with low passives at 85 C and 1.9 V, and 0.89% at slow_lowrc_hot, where codes 17 to 30 are not held because the replica is dead there (`make model-params` on the redrawn core with the 287 um reference resistor, ladder_core extracted, the other blocks schematic, `doc/model_crossings.csv`). The file was written by two runs of the same revision, the sign-off corners, trim points and field points first and the 36 crossings second, and its first line names the second.

The row model_mirror holds the law itself, with the unit fitted by least squares over the 32 codes, to 5%. It reads 1.35% at tt and 3.38% at slow_lowrc_hot, where the top codes pull the fitted unit down and code 0 lies above the line. The planted fault of an always-on bank one unit short reads about 11% there and is now aimed at this row, because the model follows the mirror's block run and its edge no longer departs.

## Replica factor taken from one corner

The replica's frequency over the model's small-signal g / 2 pi C was one constant, 0.9854, described as the mean over 32 codes at tt, and the same value served every parameter set. The code sweep gives 0.968 to 0.984 at tt, so the model's replica ran 0.1 to 2.6% fast. The model bench now runs the replica with its bias and comparator at all 32 codes from TUNE (benches/model/replica_sweep.inc, 36 us a code) and fits the factor at each corner as the geometric mean over the running codes. The fitted factors run from 0.973 to 0.989 over the 50 points. The row model_replica compares the model's count with the transistors' search count at the searched code, to 1%. It reads 0.33% at tt and at most 0.45% at the sign-off corners. On a slow die with low passives the ratio drifts with code by more than elsewhere, and the error reaches 0.95% at 27 C and 1.8 V and 1.01% at -20 C and 1.7 V, over the row's 1% at that crossing. That crossing stands in signoff/pending. A factor that follows the current, rather than one constant a corner, is the fix, and it was not made here. The replica's node capacitances are now read from cells/replica_osc.spice by the fit, in place of a constant of 150 fF in the model.

The sweep also gives each corner's last running code. A code counts as dead when the comparator gives fewer than three edges, stops before the end of the window, or its last period runs 0.3% longer than the one before, since a dying replica's periods grow faster and faster, while those after TUNE rises on a hot die grow by less each period. The replica runs to code 16 at slow_lowrc_hot, as in the code sweep, and to code 26 on a slow die with low passives at the trim condition (27 C, 1.8 V), where the search lands on code 4. The model's replica stops above the current halfway between the last running code and the next.

## Controller bench blind to the replica's settling

The model's replica took a new code at its next half period with no transient, and the ctrl bench held each search only to the model's best code, within one code where the two best codes lay within 4 counts of each other. A controller that skipped no edges after a code change, or counted one clock period short, passed with no failure. The whole circuit at tt shows how the replica follows a code change (`signoff sim signoff/natal_ladder.toml function --corner tt --samples 0`, ladder_core extracted, replica schematic). Over the search's five changes the frequency moves to its new value with a time constant of 0.8 to 1.5 us, the longer ones after the current fell, and after the change from code 16 to 8 the first whole period still ran 0.86% short. The model now relaxes its replica's frequency with a time constant of 1.1 us, places its first edge the fitted number of periods after TUNE rises, and stops its replica above the corner's last running code until TUNE rises again.

The bench now stamps each OSC edge with the clock cycle that takes it, by the same two-sample rule as the controller, and holds each search exactly to the code that the controller's rule gives on the counts between those stamps, trial by trial. Both slips are caught in copies of the RTL (`make ctrl-bench`): tests/bugs/ctrl_skip_no_edges.patch failed all 218 searches and tests/bugs/ctrl_count_one_short.patch 21 of them, with the 14 parameter sets of the first run of this bench. The tolerance of one code against the model's steady counts stays, and the bench prints how many searches used it (65 of 251 with the 50 parameter sets of this revision, `make ctrl-bench`). A die whose search meets a trial at a dead code must end with fail high and the nominal code, which the controller's datasheet gives for a replica with no edge. With the 50 parameter sets of this revision, 5 searches of the bench's spread of dies meet a dead trial and are held to fail (`make ctrl-bench`, 267 cases, no failure).

## Trim yield drawn away from the trim condition

`make trim-yield` drew its dies evenly over the sign-off corners and the crossings at -20 and 85 C and 1.7 and 1.9 V, while production trims at 27 C and 1.8 V, and it counted a die at code 30 as inside, outside the test limit of 2 to 29. It now draws each die at one of the nine trim points of process and passives (27 C, 1.8 V) with the measured untrimmed and replica mismatch, searches it with the controller's RTL, applies the test limits (done within 1 ms, fail low, code 2 to 29), and then gives the edge with the code frozen at -20, 27 and 85 C at 1.8 V from the field points. Each point has equal weight, which is harsher than production, where most dies lie near typical. 

Of 2000 dies all pass the test limits, with codes 3 to 27 and searches of at most 4699 clock periods (`make trim-yield` on the redrawn core with the 287 um reference resistor, model, `doc/trim_yield.csv`). The edge after trim spans 246.7 to 261.2 kHz (mean 252.8 kHz, sigma 2.8 kHz). With the code frozen it spans 253.3 to 269.5 kHz at -20 C and 231.7 to 251.6 kHz at 85 C, inside the stretch window of 225 to 275 kHz for every die. The mismatch sigmas (0.377% replica to filter, 1.799% untrimmed) were read from the sample runs of the clean-clone CI run of revision 69a2730.

The shorter resistor moves the replica's first dead code on a slow die with low passives at 85 C and 1.7 V from 18 to 17, one code above the first trial (`make code-sweep`). The nominal die there still trims, but in the ctrl bench's spread of dies, one at slow_lowrc_hot with 2.1% more current than the point's own meets a dead first trial and fails its search, as the controller's datasheet gives for a replica with no edge (`make ctrl-bench`, five such dies over slow_lowrc_hot and ss_low_hot_1v7). With the 294 um resistor the same die searched code 29 on the slow, hot die with high passives instead, the top of what code_slow_hot accepts. Production trims at 27 C and 1.8 V, where the replica runs to code 26 on a slow die with low passives (`make model-params`), so neither case meets a production die. The item stays in signoff/pending (replica_top_codes).

## Start-up slowest at code 0

The start-up bench searched the code on the replica with the whole macro before its two supply ramps, and took 130 s at tt (the same command on the previous revision). It now ramps the supply at codes 0 and 31, the ends of the range, and at code 11, the controller's reset code, with TUNE low and no search. At each corner it prints every code's settling time and reference current, the slowest settling time as settle_us, and the lowest and highest reference current as iref_ua, so that reference_current judges every code.

| Corner | Code 0, us | Code 11, us | Code 31, us | iref_ua | Run, s |
|---|---|---|---|---|---|
| tt | 6.99 | 3.69 | 2.14 | 1.516 | 34.6 |
| ss_cold | 7.70 | 4.20 | 2.58 | 1.126 | 37.6 |
| ff_hot | 6.03 | 2.96 | 1.61 | 2.171 | 38.6 |
| slow_lowrc_hot | 5.91 | 3.22 | 2.36 | 2.543 | 39.6 |
| fast_highrc_cold | 8.34 | 4.52 | 2.72 | 0.999 | 36.2 |

These are `signoff sim signoff/natal_ladder.toml startup --corner X --samples 0`, one corner at a time, with ladder_core extracted and every other block the schematic. The run times are taken from the run folders' files as `make bench-time` takes them. The reference current does not move with the code to four digits. At code 0 the coded bias runs its stacks at 7 mirror units, the least current of the range, and BN is the slowest line to settle. On a fast die with high passives at -20 C and 1.7 V it settles 8.34 us after the ramp, which misses startup_margin (at most 8 us). The searched code and code 11 never showed this. The start-up of trim_dac was then redrawn to mend it (section "Bias lines' start-up stopped at BP's settled value"). The planted fault on the reference's start-up device reads 18.17 us at ss_cold with the new bench (code 0 slowest, code 11 at 15.26 us) and fails startup_margin.

## Mirror law from its own bench

The row model_mirror read its figure from the model bench, which also runs the replica sweep, the replica search and the ladder's AC at all 32 codes, and the planted fault of the always-on bank reran that whole bench at every corner. The mirror bench (tools/mirror_bench.py) runs the trim_dac block run of the model bench alone and fits the same law. It reads 1.354% at tt, as the model bench does (193 s at tt on the previous revision), 1.04 to 3.38% over the five sign-off corners, and 7.98 to 9.89% with the fault planted (9.59% at tt), in 2.2 s a corner (`signoff sim signoff/natal_ladder.toml mirror`, schematic blocks).

## Core-seconds of the start-up and mirror rows

`make bench-time` prints each bench's runs, core-seconds and longest run from the folders of a whole `signoff run`, estimated from the times of the files in each run's folder. From the single runs above, the start-up bench takes about 190 core-seconds over the five sign-off corners, where the search took about 130 a corner, and its planted fault reruns it at every corner, so the sign-off spends about 900 core-seconds less on it (460 in the rows and 460 in the fault). The fault of the mirror law now reruns 2.2 s a corner in place of about 190 s, about 950 core-seconds less again. These are estimates from single runs at one corner each, not from a whole sign-off run, which was not run here.

## Whole-circuit bench time

The function bench ran 460 us of the whole macro with the controller in Icarus, and took 512 core-seconds at tt (`signoff sim signoff/natal_ladder.toml function --corner tt --samples 0`, ladder_core extracted, the other blocks schematic). The 16 MHz tester clock entered as a pulse source with 2 ns edges, through 50 ohm and an adc_bridge. Each of its 14,720 edges was a pair of breakpoints, after which ngspice restarts at a tenth of its previous step. A 40 us piece of that deck took 16,152 time steps, about 12.6 a clock edge, at 2.9 ms each, two thirds of it in device evaluation. The search ends at 279 us at tt, while the transient went on to 460 us and the post script reads the tones only from 30 to 50 us after DONE.

The bench now differs in three ways:

- The clock runs inside the co-simulation. The wrapper benches/function/clocked_trim_ctrl.sv (built by `make rtl`) holds trim_ctrl with its own parameters and TARGET from benches/trim_target.spice, and places the rising edges a quarter period after each 62.5 ns boundary. The tester's RST_N and START ramps begin on boundaries, so each is sampled 14 ns after it crosses. OSC still comes from the comparator, and TRIM and TUNE still reach the macro through the kit's inverter pairs.
- The transient stops when DONE rises and runs on to 52 us after it. The deck writes the simulator's own time points, because linearize fills its grid out to the transient's stop time of 460 us.
- The step limit is 20 ns in place of 50 ns.

| Run (ladder_core extracted) | Core-seconds | Code | replica_start_us | edge_gain_db | DONE |
|---|---|---|---|---|---|
| tt, clock as a source | 512 | 12 | 7.9014 | -2.72166 | 278.87 us |
| tt, clock in Icarus | 91 | 12 | 7.9022 | -2.72277 | 278.98 us |
| ss_cold, clock in Icarus | 99 | 20 | 10.1734 | -2.61078 | 278.10 us |
| ff_hot, clock in Icarus | 99 | 6 | 12.5281 | -2.18200 | 268.67 us |

Core-seconds are the user and system time of each `signoff sim signoff/natal_ladder.toml function --corner X --samples 0` command, which includes the core's extraction and the post script. At tt the replica's start moved by 0.001 us against its limit of 50 us, and the edge gain by 0.0011 dB against the nearer limit, 1.07 dB away. DONE rises 0.11 us later. Of that, 38 ns come from the clock's phase and the longer output delay, and about one clock period from replica edges taken on a neighbouring clock edge. The bench was not run at slow_lowrc_hot or fast_highrc_cold. With those two taken at 99 core-seconds, the five corners of a whole sign-off need about 490 core-seconds, against about 2,560 with every corner taken at the 512 of tt before.

Four failures were met on the way:

- With the clock in Icarus and d_cosim's default output delay of 1 ns, every code change made d_cosim cut the current step back to the change. Where the repeated step fell short of it, the Icarus shim printed "Error: time reversal" (11 lines at tt), which voids a sign-off run. The outputs now leave d_cosim 25 ns after their clock edge, longer than the 20 ns step limit, so no step is ever cut back.
- With 50 ns steps the edge gain read -2.73344 dB at tt. The analog clock's breakpoints had kept every step to a few nanoseconds, and without them the step limit governs the tones, since the trapezoidal rule shifts the ladder's response in frequency by about the square of the step. With 20 ns the gain reads -2.72277 dB in 88 core-seconds of ngspice, and with 10 ns -2.72167 dB in 123 (the generated deck run by hand at tt).
- The option interp, which stores a 20 ns grid while the run goes on, wrote rows of -69 V on DONE around the stop and garbage at the end of the run. It was dropped.
- The post script took a final TRIM0 level of -13 nV for something other than a logic level, since it allowed 10% above the supply but nothing below 0 V. The lower bound is now 10% of the supply below 0 V.

Raising trtol back to 7 (ngspice lowers it to 1 in any deck with XSPICE devices) saved another 10% at tt and moved the edge gain by 0.0005 dB. It was not taken, because the search's remaining time goes to integrating the running replica, whose edges the counts rest on.

## Trim benches' search on the replica alone, in one transient

The trim, trim_edge and frozen benches searched the code in a plain deck that held the whole circuit, with ladder_core extracted. Every trial restarted a 115 us transient at its code and counted eight periods after 50 us, and a search took five trials, so the search took 171 s of the 186 s of the trim run at tt (the clean-clone CI run of revision 42acbde). The three benches are now one command bench, tools/trim_bench.py, in three modes. Its first deck holds the reference, trim_dac, the replica and the comparator, without the ladder, and runs the whole search in one transient as trim_ctrl does (benches/include/trim_search.inc, with the controller's counts in benches/include/trim_rule.inc). The code is 11 from TUNE, the first trial goes in on the first replica edge after 1024 clocks, and each later trial goes in on the edge that ends the count before it, after two skipped edges and eight counted periods. A wait longer than 8192 clocks fails the search. ngspice stops the transient on each edge (`stop when`, then `resume`), the crossing is interpolated between the last two time points, and the trial code is altered in place. The second deck holds the whole circuit at the searched code and runs the analyses of the mode. Row code_spare and the edge rows read the same figures as before.

The ladder's cells hang on the bias lines by their gates alone, so the replica counts the same without them. The search deck was run again with the ladder kept, by hand with the sign-off's start-up settings, from the run folders of `signoff sim signoff/natal_ladder.toml trim_edge --corner tt,ss_cold,ff_hot --samples 0`:

| Corner | Trial counts, replica alone | Trial counts, whole circuit |
|---|---|---|
| tt | 16:451 8:564 12:497 14:472 13:484, code 12 | the same |
| ss_cold | 16:540 24:460 20:496 22:477 21:486, code 20 | the same |
| ff_hot | 16:371 8:454 4:529 6:487 5:507, code 6 | the same |

With the ladder in the search deck the search took 61 s at tt, and without it 27 s.

One failure was met. A mismatch sample draws the kit's mismatch parameters device by device in netlist order, and the ladder sat between trim_dac and the replica in benches/include/trim_circuit.inc. Taking it out gave the replica and the comparator other draws than they had in the whole circuit, so the search would have trimmed another die than the one whose filter the second deck measures. The operating point of the replica with TUNE high, at sample 1 of tt, read 0.8509093 V on its P output alone and 0.8517654 V in the whole circuit. The ladder now comes last in the circuit, and the two read 0.8509093 V alike. A test holds the search circuit to the whole circuit's prefix (tests/test_trim_bench.py), and a behavioural replica with known counts checks the search's trials, its final step, code 0, code 31 and a dead replica (tests/test_replica_search.py).

| Bench (ladder_core extracted) | Core-seconds a run before (CI of 42acbde) | Core-seconds a run now |
|---|---|---|
| trim | 158 on average, 206 the longest | 43 on average, 56 the longest (20 runs) |
| frozen | 121 on average | 30 on average (10 runs) |
| trim_edge | 123 on average | about 30 |
| cm_schematic | 57 on average | 33 at tt |
| model | 186 on average | 169 at tt |

The figures now are from `signoff sim signoff/natal_ladder.toml trim frozen --corner tt,ss_cold,ff_hot,slow_lowrc_hot,fast_highrc_cold --samples 0 -j 3`, taken from the times of the files in each run's folder, and from single runs of trim_edge, cm_schematic and model at tt. At tt the trim run's code and figures equal those of the plain deck on revision 42acbde (`signoff sim signoff/natal_ladder.toml trim --corner tt --samples 0`, all four of its variants) to the printed digits, with three exceptions: cm_pm_deg at 1.7 V reads 86.33 against 86.34 deg, and at -20 C the stopband reads 37.49 against 37.50 dB and the node margins 104.7, 87.3 and 100.8 against 105.3, 86.8 and 101.1 deg. The second deck solves its operating point afresh, while the plain deck solved it after the search's last transient; the cause of the 0.6 deg at -20 C was not traced further. The model bench's search is the same one-transient search. Its replica sweep over 32 codes, 105 s of its 169 s at tt, is unchanged.

## Bias lines' start-up stopped at BP's settled value

The start-up bench missed startup_margin at code 0 on a fast die with high passives at -20 C and 1.7 V, with 8.34 us against 8 us (`signoff sim signoff/natal_ladder.toml startup --corner fast_highrc_cold --samples 0`, ladder_core extracted, the other blocks schematics). The other corners met the row with little to spare at code 0. The BN-sensing start-up pulled BP to 0.11 V, far below its settled 0.584 V, and let go when BN passed about 0.5 V. BP then came back through its diode alone, at the mirror's 7 units, and while it stayed low every stack overdrove its line, so BN reached 0.91 V (settled 0.648 V) and VCM 1.59 V (settled 0.83 V). At code 0 BN's own time constant is about 2.35 us, since a 20 nA step into the settled BN line moves it by 10.75 mV (537 kohm, about 4.4 pF), so BN stayed outside 1% until 8.3 us after the ramp.

A start-up must hand the lines over close to their settled values. Hand runs of the start-up deck that `signoff sim` writes for fast_highrc_cold, at code 0 and with ideal switches that hold BN and VCM at their settled values and BP at its settled drop below VDD until the ramp's end (ladder_core extracted), give these times after the ramp for an offset at the release:

| Offset at the ramp's end | Settling after the ramp |
|---|---|
| none | BN and BP at once, VCM 2.3 us |
| BN 30 mV low | 3.9 us |
| BN 50 mV high | 4.1 us |
| BN 100 mV low | 7.4 us (VCM the slowest) |
| BN 150 mV high | 6.8 us |
| BP 30 mV low | 4.7 us |
| BP 30 mV high | 6.1 us |

These attempts kept the BN-sensing inverter and did not help (fast_highrc_cold, code 0):

| Change | Settling |
|---|---|
| XSUP w=1 with l=2, 4 and 8 | 8.6, 9.0 and 9.7 us, because a weak pull-down cannot hold BP against the ramp's coupling through the PMOS gates (about 6 uA) |
| XSUP w=2 or 4 | 8.24 us |
| XDETN w=8, or an nfet_01v8_lvt | 8.41 and 8.22 us |
| XDETN weaker (w=1 l=2 up to w=0.42 l=4) to raise the trip | 8.39 to 8.44 us |
| XSUP's source on a diode-connected NMOS | 16.5 us |
| XSUP in series with a sink from IREF (w=2 to 20, l=2) | 11.1 to 21.4 us |
| A load copy that pulls the inverter's output down when BP falls too far | 7.9 to 19.0 us, with a relaxation oscillation when the stop lies below the settled BP |

Note also that the mirror does not act in the first microseconds of the start. The reference's current is up about 3.8 us into the ramp, but it charges the 50 unit gates on IREF, and IREF reaches 0.5 V only near 4.4 us.

The start-up now consists of two comparisons of bias currents. XSUP pulls BP down until a copy of the load (1/16 of its width) carries more than a sink of about half a unit from IREF. That stops BP 25 to 55 mV above its settled value at code 0 and further above it at higher codes, so the pull-down has always ended by the time the mirror settles BP. XSUP is 4 um long, so BP falls slowly enough for the stop to catch it. In a trial with XSUP 1 um long, BP ran 114 mV under its settled value at the ramp's end. A second copy of the load works against an NMOS replica on BN and drives two followers, which charge BN and VCM from VDD until BN comes within 89 to 173 mV of its settled value at code 0. Both stops are set by ratios of the bias currents, so they track code, process, temperature and supply.

| Corner | Code 0 before | Code 11 before | Code 31 before | Code 0 now | Code 11 now | Code 31 now |
|---|---|---|---|---|---|---|
| tt | 6.99 us | 3.69 us | 2.14 us | 3.97 us | 2.44 us | 3.12 us |
| ss_cold | 7.70 us | 4.20 us | 2.58 us | 5.57 us | 3.09 us | 4.02 us |
| ff_hot | 6.03 us | 2.96 us | 1.61 us | 1.54 us | 2.20 us | 2.62 us |
| slow_lowrc_hot | 5.91 us | 3.22 us | 2.36 us | 2.68 us | 4.03 us | 2.60 us |
| fast_highrc_cold | 8.34 us | 4.52 us | 2.72 us | 5.95 us | 2.59 us | 3.37 us |

Both sets of columns come from `signoff sim signoff/natal_ladder.toml startup --corner X --samples 0` at each corner, on the previous design and on this one (ladder_core extracted, the other blocks schematics). Codes 11 and 31 settle later than before at some corners, because at the higher codes both stops lie further from the settled values and the mirror and the BN stack finish the approach on their own, but they stay well inside the row. `make startup-crossings SWEEP_JOBS=2` runs the bench at the 60 crossings of ss, tt, ff, sf and fs, low, nominal and high passives, -20 and 85 C, and 1.7 and 1.9 V (doc/startup_crossings.csv, ladder_core extracted). Every point ran. The slowest is code 0 on an sf die with high passives at -20 C and 1.9 V, at 6.20 us, and code 0 takes more than 6 us at two other points (ff and sf dies with high passives at -20 C, 6.07 and 6.04 us). Codes 11 and 31 settle within 4.1 us everywhere.

The settled bias is unchanged. Operating points of the start-up deck at tt, ss_cold, ff_hot, slow_lowrc_hot and fast_highrc_cold, at codes 0, 11 and 31, give BN, BP and VCM within 0.003 mV of the previous design's. The end of every start-up transient above agrees with those operating points within 0.11 mV, so no start-up stays on. Settled, the devices on the lines carry at most 2.2 pA (XSUP, whose gate sits at 0 V) and far less than 1 pA (the followers, whose gate sits within 20 mV of VSS) at the corners and crossings. The two comparisons draw 39 to 95 nA (the BP stop) and 78 to 681 nA (the BN comparison, which follows the code) from VDD over the corners and crossings. At tt and code 12 the supply current rises from 44.58 to 44.88 uA, about 0.5 uW, and the trim bench's power figure was not run again.

Lock-up needs a stop on the wrong side of a settled value. Each comparison was taken alone in a DC sweep with its devices' drains at half the supply, at the operating points of the five corners and of the 60 crossings of `make startup-crossings`, at codes 0, 11 and 31. The BN replica overtakes its copy 89 to 384 mV below the settled BN, the least on an fs die with high passives at -20 C and 1.7 V at code 0. The BP copy overtakes its sink 25 to 212 mV above the settled BP, the least on an sf die with high passives at -20 C and 1.7 V at code 0 (33 mV at fast_highrc_cold). The end of every crossing's transient agrees with its operating point within 0.15 mV. Every new device size runs with the model checks on at tt, ss, ff, sf and fs and at -20, 27 and 85 C without a "Fatal" line. The old weak pull-up (pfet_01v8, w=0.42, l=20), which stops at ss with "Fatal: Pclm = -0.00102272 is not positive", is gone.

The planted fault on the reference's start-up device (its source on NG) still fails startup_margin, with 14.8 us at ss_cold against 18.2 us with the previous start-up (the start-up bench on a patched copy of the tree). Its change lies in cgm_ref, which this design does not touch.

## Start-up bench blind to a line held by its start-up

The start-up bench judged each line only against its own average over the last 20% of the record, so a record with BP held low by a pull-down that never let go read as settled, with the right reference current. With the BP pull-down's gate wired to VDD in a copy of the design, the bench read settle_us = 1.79 us at tt, faster than the good design's 3.97 us, while the pull-down carried 20.9 uA. After each ramp the bench now solves the same code's operating point and writes the end of the transient beside it. The post script prints three more figures, each the worst of codes 0, 11 and 31: the largest departure of BN, BP, VCM or a node's common mode from the operating point (row startup_settled_op, at most 2%), the largest current left in the pull-down or the followers (row startup_off, at most 1 nA) and the largest distance of a node's common mode from VCM (row startup_node_cm, at most 200 mV). Over tt, ss_cold, ff_hot, slow_lowrc_hot, fast_highrc_cold and fs_highrc_hot these read at most 0.044%, 0.0017 nA and 136 mV (slow_lowrc_hot), from `signoff sim signoff/natal_ladder.toml startup --samples 0` at those corners on the redrawn start-up. The pull-down's gate on VDD is kept as the planted fault trim_dac_pull_down_held_on, which reads 20,934 nA at tt and fails startup_off. The operating point alone does not catch that fault, because it holds the same wiring.

## Replica count compared on its own fit

Row model_replica compared the model's count with the transistors' search count at the searched code, while the replica factor was the geometric mean of the transistors' frequency over the model's at every running code, the searched code among them, so the row read back part of its own fit. The model bench now runs the transistors' search before the fit and fits the factor over the running codes without the search's trial codes. The searched code and every other trial code are then compared on a factor that was fitted without them, and the parameter files hold that factor, so the controller's benches run the model that was compared. The factor is a calibration of each point's replica against its own transistors, and the controller's benches and the trim yield use it in that way, so the data to hold out are the counts that the search reads. A fit at the sign-off corners compared at the trim points and crossings was not taken. It would need a factor that follows process and temperature, which the model does not have (the fitted factors span 0.973 to 0.989), and a sign-off run at one corner could not hold its own corner out.

| Corner | Factor over every running code | Trial codes held out |
|---|---|---|
| tt | 0.330% | 0.367% |
| ss_cold | 0.221% | 0.241% |
| ff_hot | 0.449% | 0.513% |
| slow_lowrc_hot | 0.357% | 0.346% |
| fast_highrc_cold | 0.184% | 0.212% |

The left column is the previous `make model-params` and the right one two runs of `make model-params` on revision e8bc628, the sign-off corners, trim points, field points at 1.8 V and three crossings first and the other 33 crossings of ss, tt and ff second, whose command the first line of `doc/model_crossings.csv` names (ladder_core extracted, the other blocks schematic). The core and trim_dac were redrawn after that revision, and the crossings of the sf and fs processes and the corner fs_highrc_hot were added, so `make model-params` must be run again on the redrawn core before these files stand for it. The row stays under its 1% at every sign-off corner. At the crossing of signoff/pending (slow die, low passives, -20 C, 1.7 V) the held-out error is 0.939% in place of 1.009%, and that is the worst over the 50 points with a replica. The bench also prints the error at every trial code. At slow_lowrc_hot the first trial, code 16, is the last code at which the replica runs, and its count is 1.94% off while the searched code's is 0.35%.

## Frozen edge not compared with transistors

The trim yield gives each die's edge in the field from the model at the die's frozen code, with parameter files at -20 and 85 C that held the block runs alone. Nothing compared the model's edge there with the transistors', and the field was taken at 1.8 V only. The model bench has two modes for this. With `--frozen` (bench model_frozen, row model_frozen_edge, at most 3% as model_edge) it runs the block runs at the row's corner, the transistors' search at 27 C on the replica alone as the frozen bench does, the whole ladder's AC at the row's temperature at the searched code, and the model at the same code. With `--field` it also runs the AC at four codes either side, which cover the codes of the trim yield's dies, and `make model-params` runs it at every field point: -20 and 85 C at 1.7, 1.8 and 1.9 V. The points at 1.7 and 1.9 V are also crossings, whose parameter files from the full model bench hold the ladder's parameters as well, so only their figures are added. The trim yield now takes each die's highest edge at -20 C and lowest at 85 C over the three supplies. With the regenerated parameters, 2000 dies all pass the test limits (codes 3 to 27, edge after trim 246.7 to 261.8 kHz), and with the code frozen the edge spans 255.3 to 271.7 kHz at -20 C and 230.1 to 250.3 kHz at 85 C over the three supplies, inside the stretch window of 225 to 275 kHz for every die (`make trim-yield` with the mismatch sigmas of the clean-clone CI run of revision 69a2730, model, `doc/trim_yield.csv`). The plot step was run with the project's Python environment, since the plain python3 here has no matplotlib.

| Corner | Frozen code | Transistors, kHz | Model, kHz | Error |
|---|---|---|---|---|
| tt | 12 | 249.02 | 250.72 | 0.681% |
| ss_cold | 23 | 265.62 | 267.25 | 0.614% |
| ff_hot | 5 | 244.92 | 246.78 | 0.759% |
| slow_lowrc_hot | 4 | 237.12 | 239.16 | 0.861% |
| fast_highrc_cold | 23 | 261.33 | 262.77 | 0.553% |

These are `signoff sim signoff/natal_ladder.toml model_frozen --corner X --samples 0` (ladder_core extracted, the other blocks schematic). A run takes 32 to 37 s of one core, about 180 core-seconds over the five sign-off corners, and the row adds no fault. At the 54 field points the worst error is 0.86% at the frozen code and 0.92% over the nine codes, both on a slow die with low passives at 85 C (`doc/model_crossings.csv`, kind field).

## Controller bench blind to why edges are skipped

The ctrl bench held each search to its own copy of the controller's count rule, and the model's replica relaxed to a new code's frequency with a time constant of 1.1 us from the instant of the change. That left almost nothing in the first whole period after a change, so the two planted slips were caught only because the bench restates the rule, and no case showed what the skipped edges are for. The whole circuit's replica was read from the function bench at tt (`signoff sim signoff/natal_ladder.toml function --corner tt --samples 0`, ladder_core extracted, replica schematic) with `python3 tools/model_fit.py RUN/function_tran.dat`. For each code change while TUNE is high it takes the rising zero crossings of the replica column, the mean of the last four periods before the change and before the next change as the old and new periods, and gives the share of that step left in the first and second whole periods after the first crossing that follows the change.

| Change | Period step | First whole period | Second whole period |
|---|---|---|---|
| 11 to 16 | -11.85% | -0.22% | -0.40% |
| 16 to 8 | +24.94% | +3.58% | -0.06% |
| 8 to 12 | -11.72% | +0.52% | -0.23% |
| 12 to 14 | -5.03% | +0.15% | -0.37% |
| 14 to 13 | +2.54% | +0.69% | -0.39% |

The model now takes a new code at once for the rest of the period in which it comes, and its first whole period keeps 3.58% of the step where the current fell and 0.52% where it rose, the largest of each kind. Later periods keep none. The small shares of the opposite sign in the second periods, under 0.05% of a period, are a slow drift that the model leaves out. The datasheet states the count rule (Production trim, Count rule), and a test holds the bench's skip, count, settle and time-out values to that table. The bench now also judges every search on the replica's settled counts, the die's steady periods at each trial code. A count lies within one clock period of the settled count once the replica has settled, so each bit that the trials on TRIM show must agree with its settled count wherever that count lies at least one above the target or at or below it, and the final code must be one that the controller's rule can reach on the settled counts. Twenty-four dies at tt place trial code 8, which follows the fall from code 16, 1.02 counts above the target, and move the replica's start by a twenty-fourth of a clock period from one die to the next, so that the count's quantisation covers a whole clock period.

With tests/bugs/ctrl_skip_no_edges.patch (SKIP_EDGES 0) the first whole period after the fall is counted. Eight of the 24 dies clear the bit of code 8 against a settled count of 496.02 (seven with the target at 487), and every one of them still ends on code 8, because the last step picks the nearer of code and code + 1 on counts that are each within a clock period. With the measured tail no case shows such a controller ending off the best code. Its counts move by half a clock period at most. One skipped edge would already leave the tail out at tt, so the second is a period of margin. The copied rule still catches both slips in every search (`make ctrl-bench`: 275 of its 291 cases fail with SKIP_EDGES 0, and with the product none fails, with no bit against its settled count and no final code off them). The 24 added searches add under a second to the bench.

## Core's ratios open to a gradient, a supply fed from one end, and stress on the tails and loads

A review of the first redraw found four faults that no row of either configuration sees. The floorplan had been chosen by node centroids, on which no ratio depends, and it put the gyrator's forward cells at one end of the row and its return cells at the other, so a gradient of g of 1%/mm moved the passband gain by -0.35% and the notch by -0.18%. The supplies were single 1 um tracks fed from one end, with the far cell 1.09 mV below VDD at tt. M3, M4 and M5 shared diffusion without dummies, which the kit's stress model moves by -0.8% to +3.1% against their unstressed copies in the replica and trim_dac, and no extracted run can show it. The array's vertical trunks stood in order without shields, so N2N coupled to OUTP by 9.35 fF against 5.71 fF from N2P to OUTN. The repairs are given in sections "Drawn core in common centroid", "Every pair on equal diffusion" and "P and N coupling of the extracted core". The replica's loads, the schematic core's wire estimates, the target, the crossings and the code sweep were taken again on the repaired core (sections "Replica wire loads and target after the redraw", "Schematic margin without wire loads" and "Crossings and code sweep of this revision").

## Model blind to the redrawn core's dummies

The core redrawn for its ratios gives every pair dummy-ended diffusion, and LVS drops a dummy only with its gate and both sides on the net beside it, so the loads' and the input fingers' dummies hang on the node nets. The extraction lists them as MOS devices, and the model counted only the MIM units and the plain capacitors of the extracted core. Its edge then read 2.20 to 3.04% above the transistors' at the trim points of tt (the model bench in `make model-params` on the redrawn core), over the 3% of model_edge at tt with low passives. The model bench now runs the core's dummies on the node nets in a deck of their own, each net's set driven from the nodes' common mode, and the fit adds each net's capacitance to ground as wiring (tools/model_fit.py, `dummy_devices` and `dummy_capacitance`). At tt the dummies give 303 fF on each side of node 1 and 150 fF on each side of nodes 2 and 3, and the model's worst edge error is 0.66% at tt and 0.78% at ff_hot (`signoff sim signoff/natal_ladder.toml model --corner tt,ff_hot --samples 0`, ladder_core extracted).

## Five-bit step too coarse for a 2% edge

With five bits the mirror gave IREF (7 + code) / 12, so one code moved the cell current by 9% at code 4 and by 2.6% at code 31. The edge follows the current to about the 0.55th power, and the worst edges after trim sat at the low codes where fast dies with low passives trim (+2.4% at ff_hot with -20 C and 1.9 V, code 5, in the sign-off of revision 6b7383d). A sixth bit was added and the law was changed at the same time. A linear six-bit law over the same current ratio still steps 5.6% at its low end, which the budget below cannot carry.

The six-bit law is segmented. TRIM3..TRIM0 add 32 + m output units, and TRIM5..TRIM4 pick a reference diode of 45, 30, 20 or 13 1/3 units, so each segment runs 1.5 times the current of the one below and its first code continues the last code of the segment below by exactly one step. A unit is the same w = 1, l = 16 um device as before, and the fractional third is three units in series, since a narrower device sits in another width bin. A small decode (one NOR, one inverter, one NAND) drives the switches of the diode groups. The block run at tt (`cells/trim_dac.spice` with cgm_ref, schematic) gives steps of 1.9 to 3.09%, the largest at the first code of each segment, and departs from the law by at most 1.5%, because the reference's output moves with the diode's voltage. Codes 4 to 59 span 0.80 to 3.23 IREF, a ratio of 4.0, and code 32 gives 1.6 IREF, the current that a typical die searched with five bits.

The 2% budget is taken at the worst code:

| Term | Segmented law | Linear six-bit law |
|---|---|---|
| Largest current step | 3.09% | 5.6% (code 4) |
| Edge step | 1.70% | 3.05% |
| Half a step, times 1.5 for a mirror at 0.5 LSB of DNL | 1.27% | 2.29% |
| Replica's mismatch to the filter, three sigma | 1.1% | 1.1% |
| Edge-to-replica ratio over the crossings (doc/crossings.csv of revision 6b7383d, each edge scaled to the target count) | 0.8% | 0.8% |
| One count in 487 | 0.21% | 0.21% |
| Root sum of squares | 1.88% | 2.68% |
| Sum | 3.38% | 4.40% |

The sum does not close with any six-bit law, because even a law of equal ratios steps 2.5% over this range. The root sum of squares closes with the segmented law and not with a linear one. The rows edge_2pct and its mismatch and crossing rows hold the outcome at every sign-off corner. In the CI run of revision 27719fb (schematic blocks, extracted core) every trimmed edge lies within 247.2 to 253.0 kHz over the six corners, the three crossing rows and the 36 mismatch samples, and `make crossings` gives 247.1 to 252.1 kHz over the 60 crossings, so the 2% holds with about 1% to spare.

## Segment step of half a step

The first cut of the segmented mirror drew the top segment's reference as 13.5 units, with two units in series for the half. Code 47 then stepped into code 48 by 0.85%, 0.4 of the step around it, because 13.5 is not 20 / 1.5. A step that small is normal for the search, but the mirror's differential nonlinearity is taken against each designed step, so mismatch of the reference groups would read over twice as large at that boundary. The top segment's reference is now 13 1/3 units, with three units in series for the third, and code 47 steps into code 48 by 2.1% at tt (block run, schematic).

## Start-up stop scaled with the segments

trim_dac's BP stop compares a 1/16 copy of the load with a sink on IREF. With twelve reference units the sink was one w = 0.42 um device of about half a unit, and the stop tripped just short of code 0's current. The segmented reference divides IREF among 45 to 13 1/3 units, so the same device would sink 3.7 times less against the lowest code's current and end the pull-down far above BP's settled value. The sink is now two whole units on IREF. Since a unit's current follows the segment, the stop trips near 32 units, the current of each segment's lowest code (codes 0, 16, 32 and 48). The start-up bench now ramps at codes 0, 32 and 63.

## Search failed on a dead trial

The five-bit controller failed its whole search when one trial gave no replica edge for 8192 clock periods, and drove the nominal code. On a slow die with low passives at 85 C and 1.7 V the replica stops at about twice the current that the die searches, so a die a few percent off the point met a dead first trial and failed (ctrl bench, five dies). The six-bit controller reads a trial with no edge for 2048 clock periods as too fast. It clears the trial's bit without a count, so no older count stands in for code + 1, drops TUNE for 16 clock periods to re-arm the replica's start kick, applies the next trial and waits out the settle time again. The search fails only when no trial gave an edge. The benches' copy of the rule in `benches/include/trim_search.inc` does the same in one transient, with the TUNE source altered for the re-arm.

## Code sweep an hour a point on 64 codes

The code sweep ran a 115 us transient of the whole circuit at each code and timed eight replica periods after 50 us. On 64 codes with the larger mirror that took 55 minutes at tt. It now times the replica at every code in one transient on the circuit without the ladder, stepping the code on replica edges as the model bench's replica sweep does, and runs the filter's AC at all 64 codes in one ngspice session. At tt the edges are the same and the replica's frequencies agree within 0.07% (three and a half minutes against 55).

A stepped sweep cannot tell a replica that dies slowly from one that runs. On ss transistors with low passives at 85 C and 1.7 V it read codes 39 and 40 running at about 343 kHz, while from a fresh start they stop within 115 us, after 20 and 10 edges, because their periods grow by only about 0.05% a period. The code sweep therefore times each climb's top running code from TUNE as before and walks down until a code gives nine edges in the window. The model bench's replica sweep has no such check, so the model's dead-code limit reads code 40 at that point where the code sweep finds 38. This stands in signoff/pending (model_dead_code).

## Crossings and code sweep on six bits

`make crossings` on the six-bit design (schematic blocks with the extracted core, 60 points) searched codes 9 to 56, with edges of 247.1 to 252.1 kHz, within 1.2% of 250 kHz, and no dead trial. Each edge scaled to the target count, which takes out the code's step, lies within 248.2 to 252.0 kHz, the same spread of the edge-to-replica ratio as with five bits. The lowest edge is tt with low passives at 85 C and 1.7 V (code 16), and the highest ss with high passives at -20 C and 1.7 V (code 47). THD at 450 mVpp reaches -40.1 dBc at its worst crossing.

`make code-sweep` (tt, ss_cold, ff_hot and the slow, hot crossings at 1.7 V) gives edge steps of 1.04 to 1.72% at tt inside codes 4 to 59, the largest from the first code of a segment (code 16 to 17), as the budget above assumed. The replica's frequency rises with code wherever it runs. It stops at codes 62 and 63 on ff_hot and on the slow, hot die with high passives, 6 codes above that die's searched code 56, and from code 39 on the slow, hot die with low passives (searched code 15, signoff/pending, replica_top_codes).

## CI over its time budget on six bits

The clean-clone CI of revision 27719fb took 1841 s on 8 cores, against 799 s for the five-bit design, and its sign-off runs add up to 13,900 core-seconds by `make bench-time`, against 5,900. A two-process `make trim-yield` shared the machine during that run, so both figures are upper bounds. Three causes add up. The six-bit mirror has 93 units, 186 devices and a decode, against 50 units, so every transient that holds the bias costs about 1.5 times as much (0.147 against 0.095 s of run time per simulated microsecond in the model bench's replica sweep). Every search has a sixth trial. `make test` grew from about 3 to 11 minutes, mostly the controller bench over 81 parameter sets, which every planted-bug test of the bench runs again. No cut has been made yet. The first steps to try are the planted-bug tests of the controller bench on fewer parameter sets, and the model's edge search, which walks up from 1 kHz in 0.5% steps and takes about 13% of the model bench.
