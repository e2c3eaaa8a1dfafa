* pga op: operating point of the op-amp's devices at the 0 dB code, VIN = VREF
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
let id_pair = abs(@m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gm_pair = @m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id_load = abs(@m.xdut.xamp.xm3.msky130_fd_pr__nfet_g5v0d10v5[id])
let gm_load = @m.xdut.xamp.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id_second = abs(@m.xdut.xamp.xm6.msky130_fd_pr__nfet_g5v0d10v5[id])
let gm_second = @m.xdut.xamp.xm6.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id_core = abs(@m.xdut.xbias.xc1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gmid_pair = gm_pair / id_pair
let gmid_load = gm_load / id_load
let gm_ratio = gm_load / gm_pair
let id_pair_ua = 1e6 * id_pair
let gm_pair_us = 1e6 * gm_pair
let id_second_ua = 1e6 * id_second
let gm_second_us = 1e6 * gm_second
let id_core_ua = 1e6 * id_core
echo "id_pair_ua = $&id_pair_ua"
echo "gm_pair_us = $&gm_pair_us"
echo "gmid_pair = $&gmid_pair"
echo "gmid_load = $&gmid_load"
echo "gm_ratio = $&gm_ratio"
echo "id_second_ua = $&id_second_ua"
echo "gm_second_us = $&gm_second_us"
echo "id_core_ua = $&id_core_ua"

* the inverting input's capacitance and the 0 dB switch's on-resistance
let cgs_ff = 1e15 * abs(@m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgs])
let cgg_ff = 1e15 * abs(@m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgg])
let cgb_ff = 1e15 * abs(@m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[cgb])
let ron = 1 / (@m.xdut.xsw0.xn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xsw0.xp.msky130_fd_pr__pfet_g5v0d10v5[gds])
let ron_kohm = ron / 1000
echo "cgs_ff = $&cgs_ff"
echo "cgg_ff = $&cgg_ff"
echo "cgb_ff = $&cgb_ff"
echo "ron_kohm = $&ron_kohm"

* the start-up's sense node and the current of its pull-up
let startup_node_mv = 1000 * v(xdut.xbias.x)
let pullup_ua = 1e6 * abs(@m.xdut.xbias.xs3.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "startup_node_mv = $&startup_node_mv"
echo "pullup_ua = $&pullup_ua"
.endc
.end
