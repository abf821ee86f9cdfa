* NAND2 of A and the inverted B, so the output stage sees the internal net bn
.subckt sky130_fd_sc_hd__case_nand_inv A B VGND VNB VPB VPWR Y
X0 bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 bn B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR bn Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 mid bn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
