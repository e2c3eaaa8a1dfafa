* programmable-gain amplifier, 0 to 24 dB in 6 dB steps: S0 to S4 select the tap, one at a time
.subckt pga VDD VSS VIN VREF VOUT VFB S0 S1 S2 S3 S4
xbias VDD VSS PB bias
xamp VDD VSS VIN INN VOUT PB opamp
xstring VFB T8 T4 T2 T1 VREF VSS string16
xsw0 INN VFB S0 VDD VSS tgate
xsw1 INN T8 S1 VDD VSS tgate
xsw2 INN T4 S2 VDD VSS tgate
xsw3 INN T2 S3 VDD VSS tgate
xsw4 INN T1 S4 VDD VSS tgate
.ends

* 16 units of two half-units each, taps 8, 4, 2 and 1 units above BOT
.subckt string16 TOP T8 T4 T2 T1 BOT VSS
xh1 TOP n1 VSS half
xh2 n1 n2 VSS half
xh3 n2 n3 VSS half
xh4 n3 n4 VSS half
xh5 n4 n5 VSS half
xh6 n5 n6 VSS half
xh7 n6 n7 VSS half
xh8 n7 n8 VSS half
xh9 n8 n9 VSS half
xh10 n9 n10 VSS half
xh11 n10 n11 VSS half
xh12 n11 n12 VSS half
xh13 n12 n13 VSS half
xh14 n13 n14 VSS half
xh15 n14 n15 VSS half
xh16 n15 T8 VSS half
xh17 T8 n17 VSS half
xh18 n17 n18 VSS half
xh19 n18 n19 VSS half
xh20 n19 n20 VSS half
xh21 n20 n21 VSS half
xh22 n21 n22 VSS half
xh23 n22 n23 VSS half
xh24 n23 T4 VSS half
xh25 T4 n25 VSS half
xh26 n25 n26 VSS half
xh27 n26 n27 VSS half
xh28 n27 T2 VSS half
xh29 T2 n29 VSS half
xh30 n29 T1 VSS half
xh31 T1 n31 VSS half
xh32 n31 BOT VSS half
.ends

.subckt tgate A B EN VDD VSS
xip ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
xin ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1
xn A EN B VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
xp A ENB B VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1
.ends

.subckt half A B VSS
xr A B VSS sky130_fd_pr__res_high_po_2p85 l=7.5
.ends

.subckt bias VDD VSS PB
* weak-inversion pair of 1 and 4 units at the input pair's current density
xc1 gp gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=2
xc2 gn gp SR SR sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=8
xrb1 VDD r1 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb2 r1 r2 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb3 r2 r3 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb4 r3 r4 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb5 r4 SR VSS sky130_fd_pr__res_high_po_1p41 l=25
* nfet mirror, and the strong-inversion line PB for the tail and the second stage
xc3 gn gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xc4 gp gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xc5 PB gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
xc6 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
* start-up: X stays high while gn is low and then pulls current out of gp
xs3 X VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
xs2 X gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
xs1 gp X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends

.subckt opamp VDD VSS INP INN OUT PB
xtail TAIL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=16
* pair, its well on the common source
xm1 D1 INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=362 l=1 nf=16
xm2 D2 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=362 l=1 nf=16
xm3 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=3.2 nf=4
xm4 D2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=3.2 nf=4
* second stage
xm6 OUT D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=72 l=1 nf=6
xm7 OUT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=176 l=2 nf=44
* Miller capacitor, its bottom plate on the nulling resistor's side
xrz D2 CZ VSS sky130_fd_pr__res_high_po_1p41 l=18
xcc1 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc2 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc3 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc4 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
