* ============================================================================
* global_reference.spice        bench model of the global baseline reference
* ============================================================================
* Replica of the amplifier input device M1 (nfet_01v8 W=8 L=1 at 6 uA), with
* sixteen instances so that its mismatch is a quarter of one device's.

.subckt global_reference vref vsupply vss

* Replica devices
XR1  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR4  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR5  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR6  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR7  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR8  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR9  vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR10 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR11 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR12 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR13 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR14 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR15 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR16 vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bench currents, one for each replica
I1  vsupply vref 6u
I2  vsupply vref 6u
I3  vsupply vref 6u
I4  vsupply vref 6u
I5  vsupply vref 6u
I6  vsupply vref 6u
I7  vsupply vref 6u
I8  vsupply vref 6u
I9  vsupply vref 6u
I10 vsupply vref 6u
I11 vsupply vref 6u
I12 vsupply vref 6u
I13 vsupply vref 6u
I14 vsupply vref 6u
I15 vsupply vref 6u
I16 vsupply vref 6u

.ends global_reference
