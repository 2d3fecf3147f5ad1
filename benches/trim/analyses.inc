* Filter at the searched code: response, distortion, power, noise, common-mode loops
.options sparse

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(n3p) v(n3n) i(vdd) v(n1p) v(n1n) v(n2p) v(n2n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
save i(vb1p) i(vb1n) i(vb2p) i(vb2n) i(vb3p) i(vb3n)

* Response
ac dec 50 1k 20Meg
let gain_db = vdb(n3p,n3n)
wrdata trim_ac.dat gain_db

* Distortion at 300 and 450 mVpp differential
alter @vinsin[sin] = [ 0 0.15 50k 0 0 0 ]
tran 50n 100u
let vout = v(n3p) - v(n3n)
wrdata trim_thd300.dat vout
alter @vinsin[sin] = [ 0 0.225 50k 0 0 0 ]
tran 50n 100u
let vout = v(n3p) - v(n3n)
wrdata trim_thd450.dat vout
alter @vinsin[sin] = [ 0 0 50k 0 0 0 ]

* Power with replica and comparator off, reference included
tran 100n 30u
meas tran supply_current avg i(vdd) from=10u to=30u
let power = -supply_current*$supply*1e6
echo "power_uw = $&power"

* Input-referred noise density, integrated from 1 kHz to 250 kHz by the post script
* Drop the save list first, because .noise runs nothing while one is set.
* A decade grid from 1 kHz has no point at 250 kHz, so the sweep runs past it to 282 kHz.
delete all
noise v(n3p,n3n) vinac dec 20 1k 300k

* Step back from the totals plot to the spectrum
setplot previous
wrdata trim_noise.dat inoise_spectrum

* Common-mode loop of each node, voltage then current injection
foreach node 1 2 3
  alter vb{$node}p acmag = 1
  alter vb{$node}n acmag = 1
  ac dec 20 100 200Meg
  let forward = (v(s{$node}p) + v(s{$node}n))/2
  let back = (v(n{$node}p) + v(n{$node}n))/2
  let forward_re = real(forward)
  let forward_im = imag(forward)
  let back_re = real(back)
  let back_im = imag(back)
  wrdata trim_cm{$node}_v.dat forward_re forward_im back_re back_im
  alter vb{$node}p acmag = 0
  alter vb{$node}n acmag = 0
  alter ib{$node}p acmag = 1
  alter ib{$node}n acmag = 1
  ac dec 20 100 200Meg
  let into_node = i(vb{$node}p) + i(vb{$node}n)
  let into_sense = 2 - into_node
  let node_re = real(into_node)
  let node_im = imag(into_node)
  let sense_re = real(into_sense)
  let sense_im = imag(into_sense)
  wrdata trim_cm{$node}_i.dat sense_re sense_im node_re node_im
  alter ib{$node}p acmag = 0
  alter ib{$node}n acmag = 0
end

* Untrimmed response at the nominal code
let rest = 32
foreach weight 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*$supply
  alter vt{$weight} dc = $&level
  let rest = floor(rest/2)
end
ac dec 50 1k 20Meg
let gain_db = vdb(n3p,n3n)
wrdata trim_ac_untrimmed.dat gain_db
.endc
