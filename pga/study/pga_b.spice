.subckt pga_b VDD VSS VIN VREF VOUT VFB S0 S1 S2 S3 S4
xbias VDD VSS BN bias_b
xamp VDD VSS VIN INN VOUT BN opamp_b
xstring VFB T8 T4 T2 T1 VREF VSS string16
xsw0 INN VFB S0 VDD VSS tgate
xsw1 INN T8 S1 VDD VSS tgate
xsw2 INN T4 S2 VDD VSS tgate
xsw3 INN T2 S3 VDD VSS tgate
xsw4 INN T1 S4 VDD VSS tgate
.ends

.subckt bias_b VDD VSS BN
xc1 gn gn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2
xc2 gp gn SR VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8
xrb1 SR r1 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb2 r1 r2 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb3 r2 r3 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb4 r3 r4 VSS sky130_fd_pr__res_high_po_1p41 l=25
xrb5 r4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=25
xc3 gp gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
xc4 gn gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
xc5 BN gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
xc6 BN BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
xs3 X VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1
xs2 X gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
xs1 gn X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
.ends

.subckt opamp_b VDD VSS INP INN OUT BN
xtail TAIL BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=16
xm1 D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=164 l=1 nf=8
xm2 D2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=164 l=1 nf=8
xm3 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3.2 nf=6
xm4 D2 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3.2 nf=6
xm6 OUT D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8
xm7 OUT BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=88 l=2 nf=44
xrz D2 CZ VSS sky130_fd_pr__res_high_po_1p41 l=18
xcc1 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc2 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc3 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc4 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
