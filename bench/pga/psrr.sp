* pga psrr: supply rejection at the 0 dB code, input-referred
.param vref = 0.9 rref = 15
vdd vdd 0 dc {vdd} ac 0
vss vss 0 0
vrefsrc vrefs 0 {vref}
rref vrefs vref {rref}
vin vin 0 dc {vref} ac 0
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
xdut vdd vss vin vref vout vout s0 s1 s2 s3 s4 pga
cload vout 0 2p

.control
set num_threads=1
alter @vin[acmag] = 1
ac lin 1 10e3 10e3
let signal = mag(v(vout))
set signal = "$&signal"
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 10e3 10e3
let psrr = db($signal / mag(v(vout)))
echo "psrr_10k_db = $&psrr"
.endc
.end
