* hand-written case: a transistor line without its model
.subckt inv_case A VGND VNB VPB VPWR Y
X0 Y A VGND VNB
.ends inv_case
