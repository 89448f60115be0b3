* The cells of bench channel
* csa
.subckt csa in drain out rst vgf vcasn vcasp vbp vdd vss
.ends
* disc
.subckt disc inp inn trim_p trim_n vbd hit vdd vss
.ends
