* pga range: tail headroom over the thd swing at the 12 dB code, and the input range of every code
.param vref = 0.9 rref = 15
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefs 0 {vref}
rref vrefs vref {rref}
vin vin 0 {vref}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
vs3 s3 0 0
vs4 s4 0 0
xdut vdd vss vin vref vout vout s0 s1 s2 s3 s4 pga
cload vout 0 2p

.control
set num_threads=1
op
let on = v(vdd)
set on = "$&on"
let centre = v(vin)
set centre = "$&centre"
let vmax = on - 0.001
set vmax = "$&vmax"

* tail headroom over the input peak of 1 Vpp out at 12 dB
let low = $centre - 0.125
let high = $centre + 0.125
set low = "$&low"
set high = "$&high"
save @m.xdut.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
dc vin $low $high 0.005
let vds = abs(@m.xdut.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[vds])
let vdsat = abs(@m.xdut.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin = 1000 * (vds - vdsat - 0.05)
let least = vecmin(margin)
echo "tail_margin_mv = $&least"

* input range: VIN where (VOUT - VOUT at VREF) / gain stays within 1 mV of VIN - VREF
save all
set previous = vs2
foreach code 0 1 2 3 4
  alter $previous 0
  alter vs$code $on
  set previous = vs$code
  dc vin 0 $vmax 0.005
  let gain = 2 ^ $code
  let index = floor(($centre) / 0.005 + 0.5)
  let out0 = v(vout)[index]
  let in0 = v(vin)[index]
  let error = abs((v(vout) - out0) / gain - (v(vin) - in0))
  let good = error lt 0.001
  let lo = in0
  let hi = in0
  let k = index
  while k > 0
    if good[k] = 0
      break
    end
    let lo = v(vin)[k]
    let k = k - 1
  end
  let k = index
  let last = length(good) - 1
  while k < last
    if good[k] = 0
      break
    end
    let hi = v(vin)[k]
    let k = k + 1
  end
  echo "range_code{$code}_low_v = $&lo"
  echo "range_code{$code}_high_v = $&hi"
end
.endc
.end
