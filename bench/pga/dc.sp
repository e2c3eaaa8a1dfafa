* pga dc: offset and supply current at the 0 dB code, VIN = VREF
.param vref = 0.9 rref = 15
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefs 0 {vref}
rref vrefs vref {rref}
vin vin 0 {vref}
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
xdut vdd vss vin vref vout vout s0 s1 s2 s3 s4 pga
cload vout 0 2p

.control
set num_threads=1
op
let offset = 1000 * (v(vout) - v(vin))
let idd = -1e6 * i(vdd)
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"
.endc
.end
