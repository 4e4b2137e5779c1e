* ----------------------------------------------------------------------------
* r3_copy.spice  copy of the LTE buffer's R3 for current readings
* ----------------------------------------------------------------------------
* The strips follow XR3A to XR3D of lte_buffer. A testbench holds the copy at
* N2's voltage with an E source, and its current is M13's, because device
* probes do not reach into an extracted buffer.
.subckt r3_copy top
XR3A top  r3b  0 sky130_fd_pr__res_high_po_1p41 l=24.2
XR3B r3b  r3c  0 sky130_fd_pr__res_high_po_1p41 l=24.2
XR3C r3c  r3d  0 sky130_fd_pr__res_high_po_1p41 l=24.2
XR3D r3d  0    0 sky130_fd_pr__res_high_po_1p41 l=24.2
.ends r3_copy
