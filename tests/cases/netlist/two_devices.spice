* hand-written case: an inverter with one wiring capacitor
.subckt inv_case A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1
+ l=0.15
Cw0 A VGND 1e-16
.ends inv_case
