* a self-test deck overrides these with a later .param line, which wins in
* ngspice
.param a0=1e6 p1=10 p2=15e6 rout=100 runit=2e3 long_unit=0 long_scale=1.02 offset=0 iload=100e-6

.subckt pga VDD VSS VIN VREF VOUT VFB S0 S1 S2 S3 S4

* input offset in series with the non-inverting input
voffset inp VIN dc {offset}

* two poles, each an rc behind a buffer
eamp n1 0 inp INN {a0}
rp1 n1 n2 1e3
cp1 n2 0 {1 / (6.283185307179586 * 1e3 * p1)}
ebuf1 n3 0 n2 0 1
rp2 n3 n4 1e3
cp2 n4 0 {1 / (6.283185307179586 * 1e3 * p2)}
ebuf2 n5 0 n4 0 1
ro n5 VOUT {rout}

* string, unit 1 at VREF
r1 VREF u1 {runit * (long_unit == 1 ? long_scale : 1)}
r2 u1 u2 {runit * (long_unit == 2 ? long_scale : 1)}
r3 u2 u3 {runit * (long_unit == 3 ? long_scale : 1)}
r4 u3 u4 {runit * (long_unit == 4 ? long_scale : 1)}
r5 u4 u5 {runit * (long_unit == 5 ? long_scale : 1)}
r6 u5 u6 {runit * (long_unit == 6 ? long_scale : 1)}
r7 u6 u7 {runit * (long_unit == 7 ? long_scale : 1)}
r8 u7 u8 {runit * (long_unit == 8 ? long_scale : 1)}
r9 u8 u9 {runit * (long_unit == 9 ? long_scale : 1)}
r10 u9 u10 {runit * (long_unit == 10 ? long_scale : 1)}
r11 u10 u11 {runit * (long_unit == 11 ? long_scale : 1)}
r12 u11 u12 {runit * (long_unit == 12 ? long_scale : 1)}
r13 u12 u13 {runit * (long_unit == 13 ? long_scale : 1)}
r14 u13 u14 {runit * (long_unit == 14 ? long_scale : 1)}
r15 u14 u15 {runit * (long_unit == 15 ? long_scale : 1)}
r16 u15 VFB {runit * (long_unit == 16 ? long_scale : 1)}

* taps, 1 ohm on and 1e12 off. ngspice 45 reads an sw switch as off in ac
* analysis even when its operating point has it on, so each tap is a
* conductance set by its select voltage instead
bs0 INN VFB i = v(INN, VFB) * (v(S0, VSS) > 1 ? 1 : 1e-12)
bs1 INN u8 i = v(INN, u8) * (v(S1, VSS) > 1 ? 1 : 1e-12)
bs2 INN u4 i = v(INN, u4) * (v(S2, VSS) > 1 ? 1 : 1e-12)
bs3 INN u2 i = v(INN, u2) * (v(S3, VSS) > 1 ? 1 : 1e-12)
bs4 INN u1 i = v(INN, u1) * (v(S4, VSS) > 1 ? 1 : 1e-12)

* supply current
isupply VDD VSS {iload}
.ends
