* ============================================================================
* resistor_copy.spice      channel copy with a resistor in place of Cref
* ============================================================================
* ngspice has no periodic analysis, so the AC and noise runs bias this copy
* through a kit poly resistor of 1/(f Cref) instead of the switched Cref.

* ----------------------------------------------------------------------------
* Stand-in size
* ----------------------------------------------------------------------------
* Cref as drawn in repbias (two 2.75 um units) and the stand-in's length
* from the kit's own capacitance and sheet-resistance parameters at this
* corner
.param fclk  = 10e6
.param cref  = {2 * sw_cap_mim_ca * (2.75 + sw_cap_mim_dw * 1e6) * (2.75 + sw_cap_mim_dw * 1e6)}
.param rsc_w = 1
.param rsc_l = {rsc_w / (sw_sky130_fd_pr__res_high_po_rs * fclk * cref) - 0.247}

* ----------------------------------------------------------------------------
* Channel copy
* ----------------------------------------------------------------------------
.subckt pixel_resistor in drain out vth ibias clk rst done vgf vdd vss
Xcsa   in drain out rst done vgf vcasn vcasp vbp vdd vss csa
Xbias  ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss sc repbias_core
Xrsc   sc vss vss sky130_fd_pr__res_high_po w={rsc_w} l={rsc_l}
Xdisc  out vth trim_p trim_n vbd hit vdd vss disc
Xdac   vdd vss vss vss vss vss trim_p trim_n vbt vdd vss trimdac
Xload  hit vss vss vdd vdd hitbuf sky130_fd_sc_hd__buf_1
Cw_out out vss 3f
Cw_vgf vgf vss 5f
.ends pixel_resistor
