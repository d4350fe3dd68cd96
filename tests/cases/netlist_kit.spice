* port order of two made-up cells, in the kit's style
.subckt kit_inv A VGND VNB VPB VPWR Y
.ends
.subckt kit_tie VGND VNB VPB VPWR HI LO
.ends
