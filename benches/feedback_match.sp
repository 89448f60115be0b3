feedback device against the mean of its replicas
* ============================================================================
* feedback_match.sp         Mf's current against its ten replicas
* ============================================================================

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

* Ten replicas carry 1 nA each, near the saturation current that they
* hand to Mf, and Mf sits at their gate with 10 mV across it.
Iref   0       gate    10n
Vdrain drain   0       10m

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

XMf    drain gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr0   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr1   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr2   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr3   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr4   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr5   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr6   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr7   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr8   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMr9   gate  gate 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let mf_ln_ratio = ln(abs(i(vdrain)) / 1n)
let gate_v = v(gate)
print mf_ln_ratio gate_v
.endc

.end
