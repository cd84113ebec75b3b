* a made-up two-input NAND: two parallel PMOS pull-ups and a series NMOS stack
.subckt qd_nand2_parallel A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
