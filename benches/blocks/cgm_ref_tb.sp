cgm_ref block testbench
.include build/models/tt.spice
.include cells/cgm_ref.spice
.option num_threads=1
.temp 27

VDD VDD 0 1.8
X1 VDD 0 IOUT cgm_ref

* Diode of twelve trim_dac units
VM IOUT DIODE 0
XD DIODE DIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
save all @m.x1.xms1.msky130_fd_pr__nfet_01v8[id]

* Typical
op
let iout_tt_ua = 1e6 * i(vm)
let supply_tt_ua = -1e6 * i(vdd)
let startup_tt_na = 1e9 * @m.x1.xms1.msky130_fd_pr__nfet_01v8[id]
let diode_tt_v = v(diode)
print iout_tt_ua supply_tt_ua startup_tt_na diode_tt_v
set typical = "$&iout_tt_ua"

* Slow, cold, low supply, resistors high
* The kit pairs resistor corners with typical transistors only, and a later .param
* does not override its sheet resistance, so the body and head resistors of the
* reference are scaled by the kit's high and low factors (370 and 277 ohm/sq, head
* 1.125 and 0.875) once the circuit is loaded.
circbyline cgm_ref ss
circbyline .include build/models/ss.spice
circbyline .include cells/cgm_ref.spice
circbyline .option num_threads=1
circbyline .temp -20
circbyline VDD VDD 0 1.7
circbyline X1 VDD 0 IOUT cgm_ref
circbyline VM IOUT DIODE 0
circbyline XD DIODE DIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
circbyline .end
let rbody = @r.x1.xr1.rbody[resistance]
let rhead = @r.x1.xr1.rhead[resistance]
alter @r.x1.xr1.rbody[resistance] = rbody * 370 / 325
alter @r.x1.xr1.rhead[resistance] = rhead * 1.125
op
let iout_ss_ua = 1e6 * i(vm)
let supply_ss_ua = -1e6 * i(vdd)
let startup_ss_na = 1e9 * @m.x1.xms1.msky130_fd_pr__nfet_01v8[id]
print iout_ss_ua supply_ss_ua startup_ss_na
let ss_ratio = iout_ss_ua / $typical
print ss_ratio

* Fast, hot, high supply, resistors low
circbyline cgm_ref ff
circbyline .include build/models/ff.spice
circbyline .include cells/cgm_ref.spice
circbyline .option num_threads=1
circbyline .temp 85
circbyline VDD VDD 0 1.9
circbyline X1 VDD 0 IOUT cgm_ref
circbyline VM IOUT DIODE 0
circbyline XD DIODE DIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
circbyline .end
let rbody = @r.x1.xr1.rbody[resistance]
let rhead = @r.x1.xr1.rhead[resistance]
alter @r.x1.xr1.rbody[resistance] = rbody * 277 / 325
alter @r.x1.xr1.rhead[resistance] = rhead * 0.875
op
let iout_ff_ua = 1e6 * i(vm)
let supply_ff_ua = -1e6 * i(vdd)
let startup_ff_na = 1e9 * @m.x1.xms1.msky130_fd_pr__nfet_01v8[id]
print iout_ff_ua supply_ff_ua startup_ff_na

let ff_ratio = iout_ff_ua / $typical
print ff_ratio
.endc
.end
