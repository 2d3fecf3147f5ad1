* Mirror law: current of one cell at every code
* The cell sits as in the ladder, inputs at the nodes' common mode and its outputs sensed by its own
* common-mode pair, so its load devices see the drain voltage they see in the core.
VCELL VDD VDDC 0
XCELL VDDC 0 NODE NODE CP CN CP CN BN BP gm_kj

.control
set wr_vecnames
op
let supply_value = v(vdd)
set supply = "$&supply_value"
let vcm_value = v(vcm)
echo "vcm_v = $&vcm_value"
set code = 0
while $code < 64
  let rest = $code
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end
  op
  let cell_current = i(vcell)
  echo "mirror code $code cell_a $&cell_current"
  let next_code = $code + 1
  set code = "$&next_code"
end
.endc
