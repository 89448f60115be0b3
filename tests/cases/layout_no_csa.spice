* a netlist without the amplifier

.subckt disc inp inn trim_p trim_n vbd hit vdd vss
XMON  hit   comp  vss   vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends disc
