* pga loop: phase margin at every code by Tian's probe between VOUT and VFB
.param vref = 0.9 rref = 15
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefs 0 {vref}
rref vrefs vref {rref}
vin vin 0 {vref}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
xdut vdd vss vin vref vout vfb s0 s1 s2 s3 s4 pga
cload vout 0 2p

* series voltage and shunt current injection, one at a time
vprobe vout vfb dc 0 ac 0
iprobe 0 vout dc 0 ac 0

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
  alter @iprobe[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 50 1e3 1e9
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 1e3 1e9
  let a1 = {$voltage_run}.v(vout)
  let b1 = {$voltage_run}.i(vprobe)
  let a2 = v(vout)
  let b2 = i(vprobe)
  let t = -1 / (1 - 1 / (2 * (b1 * a2 - a1 * b2) + a1 + b2))
  let t_db = db(t)
  let t_phase = 180 * cph(t) / pi
  meas ac fc when t_db = 0 fall = 1
  meas ac phase find t_phase when t_db = 0 fall = 1
  let pm = 180 + phase
  let fc_mhz = fc / 1e6
  echo "pm_code{$code}_deg = $&pm"
  echo "fc_code{$code}_mhz = $&fc_mhz"
  set pm{$code} = "$&pm"
end
let pm = $pm0
echo "pm_0db_deg = $&pm"
let pm = min(min($pm1, $pm2), min($pm3, $pm4))
echo "pm_worst_code_deg = $&pm"
.endc
.end
