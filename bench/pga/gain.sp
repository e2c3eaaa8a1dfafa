* pga gain: the 6 dB steps at 1 kHz, VREF through its largest source resistance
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
vs4 s4 0 0
xdut vdd vss vin vref vout vout s0 s1 s2 s3 s4 pga
cload vout 0 2p

.control
set num_threads=1
op
let on = v(vdd)
set on = "$&on"
set previous = vs4
foreach code 0 1 2 3 4
  alter $previous 0
  alter vs$code $on
  set previous = vs$code
  ac lin 1 1k 1k
  let g = mag(v(vout))
  set g$code = "$&g"
end
let ideal = 20 * log10(2)
let e = 20 * log10($g1 / $g0) - ideal
echo "step_0to6_err_db = $&e"
let e = 20 * log10($g2 / $g1) - ideal
echo "step_6to12_err_db = $&e"
let e = 20 * log10($g3 / $g2) - ideal
echo "step_12to18_err_db = $&e"
let e = 20 * log10($g4 / $g3) - ideal
echo "step_18to24_err_db = $&e"
let g = 20 * log10($g4)
echo "gain_24db_db = $&g"
.endc
.end
