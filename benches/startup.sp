natal-ladder reference start-up under the whole macro's load
.include cells/natal_ladder.spice
.include cells/replica_osc.spice

* Supply, ramped from zero in the control script
VDD VDD 0 PWL(0 {vdd} 1 {vdd})

* Reference into the macro, with an ammeter between them
XREF VDD 0 IREF cgm_ref
VIREF IREF IMACRO 0

* Code and TUNE from the tester through 1 kohm
VT0 TS0 0 0
VT1 TS1 0 0
VT2 TS2 0 0
VT3 TS3 0 0
VT4 TS4 0 0
VT5 TS5 0 0
RT0 TS0 TRIM0 1k
RT1 TS1 TRIM1 1k
RT2 TS2 TRIM2 1k
RT3 TS3 TRIM3 1k
RT4 TS4 TRIM4 1k
RT5 TS5 TRIM5 1k
VTUNE TUNES 0 0
RTUNE TUNES TUNE 1k

* Macro with its input at VCM through the driving stage's 1 kohm per side
X1 VDD 0 INP INN OUTP OUTN VCM IMACRO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TUNE OSC natal_ladder
RINP VCM INP 1k
RINN VCM INN 1k

* Next stage input, 100 fF per side, and the controller's OSC input
COUTP OUTP 0 100f
COUTN OUTN 0 100f
COSC OSC 0 20f

* Ramp the supply with TUNE low at codes 0, 32 and 63
* Code 0 runs the least current and starts slowest, code 63 the most, and 32 is the
* controller's reset code, which the macro holds until the first trim.
.control
set wr_vecnames
set wr_singlescale

* Read the supply
op
let supply_value = v(vdd)
set supply = "$&supply_value"
save v(vdd) i(viref) v(x1.bn) v(x1.bp) v(vcm)
save @m.x1.xdac.xsup.msky130_fd_pr__nfet_01v8[id] @m.x1.xdac.xinb.msky130_fd_pr__nfet_01v8[id]
save @m.x1.xdac.xinv.msky130_fd_pr__nfet_01v8[id]
save v(x1.n1p) v(x1.n1n) v(x1.n2p) v(x1.n2n) v(outp) v(outn)

* Start from the ramp at each code, then solve the same code's operating point
* The start-up's devices must end off and every line must end where the operating
* point puts it, or a line held by a start-up that never let go would pass.
foreach code 0 32 63
  echo "start-up at code $code"
  let rest = $code
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end
  alter @vdd[pwl] = [ 0 0 5u $supply ]
  tran 10n 60u uic
  let pull_down = @m.x1.xdac.xsup.msky130_fd_pr__nfet_01v8[id]
  let bn_charge = @m.x1.xdac.xinb.msky130_fd_pr__nfet_01v8[id]
  let vcm_charge = @m.x1.xdac.xinv.msky130_fd_pr__nfet_01v8[id]
  let node1 = (v(x1.n1p) + v(x1.n1n))/2
  let node2 = (v(x1.n2p) + v(x1.n2n))/2
  let node3 = (v(outp) + v(outn))/2
  wrdata startup_code{$code}.txt v(vdd) i(viref) v(x1.bn) v(x1.bp) v(vcm)
  wrdata startup_code{$code}_end.txt pull_down bn_charge vcm_charge node1 node2 node3 v(vcm)
  alter @vdd[pwl] = [ 0 $supply 1 $supply ]
  op
  let node1 = (v(x1.n1p) + v(x1.n1n))/2
  let node2 = (v(x1.n2p) + v(x1.n2n))/2
  let node3 = (v(outp) + v(outn))/2
  wrdata startup_code{$code}_op.txt i(viref) v(x1.bn) v(x1.bp) v(vcm) node1 node2 node3
end
.endc
.end
