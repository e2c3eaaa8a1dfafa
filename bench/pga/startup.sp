* pga startup: supply ramps of 1 us and 1 ms from a discharged circuit, and the zero-current state of the bias core
.param vref = 0.9 rref = 15
.param tramp = 1u vstart = 0 held = 0
vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
vss vss 0 0
vrefsrc vrefs 0 {vref}
rref vrefs vref {rref}
vin vin 0 {vref}
vs0 s0 0 pwl(0 {vstart} {tramp} {vdd})
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
xdut vdd vss vin vref vout vout s0 s1 s2 s3 s4 pga
cload vout 0 2p

* with held = 1 the core's gate lines start where no current flows
.ic v(xdut.xbias.gp) = {held * vdd} v(xdut.xbias.gn) = 0

.control
set num_threads=1
alterparam vstart = {vdd}
alterparam held = 1
alterparam tramp = 10n
reset
op
let idd_op = -i(vdd)
let vout_op = v(vout)
set idd_op = "$&idd_op"
set vout_op = "$&vout_op"

* settled: supply current and VOUT within 1 % of the operating point to the end
foreach run 1 2 3
  if $run = 1
    set name = degenerate
    tran 2n 50u uic
  end
  if $run = 2
    set name = ramp_1us
    alterparam vstart = 0
    alterparam held = 0
    alterparam tramp = 1u
    reset
    tran 2n 50u uic
  end
  if $run = 3
    set name = ramp_1ms
    alterparam tramp = 1m
    reset
    tran 0.5u 1.1m uic
  end
  let off = (abs(-i(vdd) - $idd_op) gt 0.01 * abs($idd_op)) + (abs(v(vout) - $vout_op) gt 0.01 * abs($vout_op))
  let last = length(off) - 1
  if off[last] gt 0
    echo "startup_{$name}_us = off"
  else
    let flag = off gt 0
    meas tran settled when flag = 0.5 fall = last
    let settled_us = settled * 1e6
    echo "startup_{$name}_us = $&settled_us"
  end
end
.endc
.end
