* NAND3 of A and two inverted copies of it, whose nfet stack three moving nets gate
.subckt sky130_fd_sc_hd__case_nand3_chain A VGND VNB VPB VPWR Y
X0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 ann an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 ann an VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y ann VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A m1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 m1 an m2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 m2 ann VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
