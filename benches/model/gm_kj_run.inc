* Cell admittances at every code, at 100 kHz
* Cell A: differential drive on the inputs, outputs held at AC ground through 1 F,
* which leaves their DC to the cell's own common-mode loop.
VCELLA VDD VDDA 0
VINAP INAP NODE dc 0 ac 0.5
VINAN INAN NODE dc 0 ac 0.5 180
XA VDDA 0 INAP INAN OUTAP OUTAN OUTAP OUTAN BN BP gm_kj
VOAP OUTAP SHAP 0
VOAN OUTAN SHAN 0
CSHAP SHAP 0 1
CSHAN SHAN 0 1

* Cell B: inputs at the nodes' common mode, differential drive on the outputs through 1 F
XB VDD 0 NODE NODE OUTBP OUTBN OUTBP OUTBN BN BP gm_kj
VOBP OUTBP SHBP 0
VOBN OUTBN SHBN 0
CSHBP SHBP DRBP 1
CSHBN SHBN DRBN 1
VDRBP DRBP 0 dc 0 ac 0.5
VDRBN DRBN 0 dc 0 ac 0.5 180

* One capacitor unit of the core
VUNIT UNITP 0 dc 0 ac 1
XUNIT UNITP 0 sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45

.control
set wr_vecnames
op
let supply_value = v(vdd)
set supply = "$&supply_value"
set code = 0
while $code < 64
  let rest = $code
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end
  op
  let cell_current = i(vcella)
  set current = "$&cell_current"
  ac lin 1 100k 100k
  let gm = (i(voap) - i(voan))/2
  let yin = -(i(vinap) - i(vinan))/2
  let yout = -(i(vobp) - i(vobn))/2
  let yunit = -i(vunit)
  let gm_re = real(gm)
  let gm_im = imag(gm)
  let yin_re = real(yin)
  let yin_im = imag(yin)
  let yout_re = real(yout)
  let yout_im = imag(yout)
  let unit_im = imag(yunit)
  echo "cell code $code current_a $current gm_re $&gm_re gm_im $&gm_im yin_re $&yin_re yin_im $&yin_im yout_re $&yout_re yout_im $&yout_im unit_im $&unit_im"
  let next_code = $code + 1
  set code = "$&next_code"
end
.endc
