* Two inverters side by side, so B never reaches the stage of Y
.subckt sky130_fd_sc_hd__case_two_inv A B VGND VNB VPB VPWR Y Z
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
