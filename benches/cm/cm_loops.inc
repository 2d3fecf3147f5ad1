* Common-mode loops of the three nodes, injected at each break in turn
* The deck sets $codes to the list of codes before this file.
.control
set wr_vecnames
set wr_singlescale
set numdgt = 15
save v(vdd) v(n1p) v(n1n) v(n2p) v(n2n) v(n3p) v(n3n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
save i(vb1p) i(vb1n) i(vb2p) i(vb2n) i(vb3p) i(vb3n)

* Read the supply
op
let supply_value = v(vdd)
set supply = "$&supply_value"

foreach code $codes
  * Apply the code, LSB first
  let rest = $code
  foreach weight 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt{$weight} dc = $&level
    let rest = floor(rest/2)
  end

  * Voltage then current injection at each node's break
  foreach node 1 2 3
    foreach kind 1 2
      if $kind = 1
        set label = v
        alter vb{$node}p acmag = 1
        alter vb{$node}n acmag = 1
      else
        set label = i
        alter ib{$node}p acmag = 1
        alter ib{$node}n acmag = 1
      end
      ac dec 40 10 2G
      let n1_re = real((v(n1p) + v(n1n))/2)
      let n1_im = imag((v(n1p) + v(n1n))/2)
      let s1_re = real((v(s1p) + v(s1n))/2)
      let s1_im = imag((v(s1p) + v(s1n))/2)
      let w1_re = real(i(vb1p) + i(vb1n))
      let w1_im = imag(i(vb1p) + i(vb1n))
      let n2_re = real((v(n2p) + v(n2n))/2)
      let n2_im = imag((v(n2p) + v(n2n))/2)
      let s2_re = real((v(s2p) + v(s2n))/2)
      let s2_im = imag((v(s2p) + v(s2n))/2)
      let w2_re = real(i(vb2p) + i(vb2n))
      let w2_im = imag(i(vb2p) + i(vb2n))
      let n3_re = real((v(n3p) + v(n3n))/2)
      let n3_im = imag((v(n3p) + v(n3n))/2)
      let s3_re = real((v(s3p) + v(s3n))/2)
      let s3_im = imag((v(s3p) + v(s3n))/2)
      let w3_re = real(i(vb3p) + i(vb3n))
      let w3_im = imag(i(vb3p) + i(vb3n))
      wrdata cm_{$code}_{$label}{$node}.dat n1_re n1_im s1_re s1_im w1_re w1_im n2_re n2_im s2_re s2_im w2_re w2_im n3_re n3_im s3_re s3_im w3_re w3_im
      alter vb{$node}p acmag = 0
      alter vb{$node}n acmag = 0
      alter ib{$node}p acmag = 0
      alter ib{$node}n acmag = 0
    end
  end
  echo "cm loops code $code"
end
.endc
