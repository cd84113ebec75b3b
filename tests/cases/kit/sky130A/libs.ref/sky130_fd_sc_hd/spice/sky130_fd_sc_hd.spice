.subckt madeup_buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt madeup_iq_1 CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt madeup_garbled_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt madeup_tie_1 VGND VNB VPB VPWR HI
X0 HI VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt madeup_kapwr_1 A KAPWR VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt madeup_flop_1 CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

