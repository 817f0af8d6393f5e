* hand-written case: a device model the reader does not know
.subckt inv_case A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
.ends inv_case
