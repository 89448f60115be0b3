* cells for the model's netlist reader
.subckt csa in drain out rst done vgf vcasn vcasp vbp vdd vss
X0 n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X1 n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X3 in vgm out vss sky130_fd_pr__nfet_01v8 ad=1.86 pd=7.83 as=1.86 ps=7.83 w=3.36 l=0.5
X20 vgm done_n vgf vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X22 vgm vgm vgf vgf sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X4 n1 in vss vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=2.28 ps=16.57 w=8 l=1
X14 mid rst in vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.64 as=0.4 ps=2.64 w=0.84 l=0.15
X9 mid out sky130_fd_pr__cap_mim_m3_1 l=2.63 w=2.63
.ends csa
.subckt disc inp inn trim_p trim_n vbd hit vdd vss
X9 tail inn trim_p tail sky130_fd_pr__pfet_01v8_lvt ad=2.6 pd=11 as=2.6 ps=11 w=5 l=2
X28 trim_n inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.6 pd=11 as=2.6 ps=11 w=5 l=2
X4 trim_n trim_p vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.57 as=0.28 ps=2.57 w=1 l=2
X7 trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.57 as=0.28 ps=2.57 w=1 l=2
.ends disc
.subckt repbias_core ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss sc
XMfr0 vgf vgf inr vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMfr1 vgf vgf inr vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XM1r n1r inr vss vss sky130_fd_pr__nfet_01v8 W=2.67 L=1 ad=0.774 as=0.774 pd=5.92 ps=5.92
XM4r0 n2r vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPf vgf vp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa0 vp vp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb0 ng vp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNa ng ng vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb0 vp ng sc vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends repbias_core
.subckt trimdac code4 code3 code2 code1 code0 half trim_p trim_n vbt vdd vss
XMU4_0T weight4 vbt weight4_4_0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_0B weight4_4_0 vbt vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=19 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trimdac
