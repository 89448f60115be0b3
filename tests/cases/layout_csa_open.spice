* amplifier netlist cut off before its end

.subckt csa in drain out rst done vgf vcasn vcasp vbp vdd vss
XM1   n1    in    vss   vss  sky130_fd_pr__nfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
