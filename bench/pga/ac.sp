* pga ac: -3 dB point at the 24 dB code, and the open-loop gain-bandwidth at the 0 dB code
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

* open loop: VFB follows VOUT at dc through lol and takes the ac drive through col
vrefsrc_ol vrefs_ol 0 {vref}
rref_ol vrefs_ol vref_ol {rref}
vin_ol vin_ol 0 {vref}
vdrive drive 0 dc 0 ac 1
lol vout_ol vfb_ol 1e9
col vfb_ol drive 1
xol vdd vss vin_ol vref_ol vout_ol vfb_ol vdd vss vss vss vss pga
cload_ol vout_ol 0 2p

.control
set num_threads=1
ac dec 100 1k 1e9
let g = mag(v(vout))
let reference = g[0]
let g_db = db(g / reference)
meas ac bw when g_db = -3.0103 fall = 1
let bw_mhz = bw / 1e6
echo "bw_24db_mhz = $&bw_mhz"
let a_ol = mag(v(vout_ol) / v(vfb_ol))
meas ac a_1meg find a_ol at = 1e6
let gbw_mhz = a_1meg
echo "gbw_mhz = $&gbw_mhz"
let a_db = db(a_ol)
meas ac ugf when a_db = 0 fall = 1
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
* a0 is read at 0.1 Hz, well below the dominant pole, because the gain
* can already be falling at 1 kHz, where the sweep above starts
ac lin 1 0.1 0.1
let a0_db = db(mag(v(vout_ol) / v(vfb_ol)))
echo "a0_db = $&a0_db"
.endc
.end
