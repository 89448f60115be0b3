* The cells of bench pulse
* csa, extracted by Magic
.subckt csa in drain out rst vgf vcasn vcasp vbp vdd vss
.ends
* disc, extracted by Magic
.subckt disc inp inn trim_p trim_n vbd hit vdd vss
.ends
* repbias
.subckt repbias ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss
.ends
