* An nfet bridge: three A-gated nfets meet at m and join Y to the stack nodes k1 and k2,
* so one piece spans three model nodes
.subckt sky130_fd_sc_hd__case_bridge A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A m VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 m A k1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 m A k2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y B k1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y B k2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 k1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 k2 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
