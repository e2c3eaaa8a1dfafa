* pga noise: input-referred noise density at the 24 dB code
.param vref = 0.9 rref = 15
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefs 0 {vref}
rref vrefs vref {rref}
vin vin 0 dc {vref} ac 1
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 {vdd}
xdut vdd vss vin vref vout vout s0 s1 s2 s3 s4 pga
cload vout 0 2p

.control
set num_threads=1
noise v(vout) vin lin 1 10e3 10e3
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_10k_nv = $&vn_nv"
.endc
.end
