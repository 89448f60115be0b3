* ============================================================================
* pixel.spice                     one channel of the photon-counting pixel
* ============================================================================
* Included by the benches and never listed as a cell, so that the layout of
* each leaf block stays visible to the sign-off.

.subckt pixel in out vth ibias clk code4 code3 code2 code1 code0 half rst done hit vdd vss

* Amplifier and its bias
Xcsa   in out out rst done vgf vcasn vcasp vbp vdd vss                  csa
Xbias  ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss            repbias

* Discriminator and trim
Xdisc  out vth trim_p trim_n vbd hit vdd vss                        disc
Xdac   code4 code3 code2 code1 code0 half trim_p trim_n vbt vdd vss trimdac

* Estimated wire loads
* The links between blocks stay estimates: csa_out runs a short way to the
* disc pair, and the bias lines cross the pixel. The input node lies wholly
* inside the drawn amplifier, whose extracted netlist carries its wiring.
Cw_out   out   vss  3f
Cw_vgf   vgf   vss  5f
Cw_vbd   vbd   vss  5f
Cw_vbt   vbt   vss  5f
Cw_trimp trim_p vss 2f
Cw_trimn trim_n vss 2f

.ends pixel
