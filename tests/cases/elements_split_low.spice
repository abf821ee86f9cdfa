* Y = !(A & (B | C)), with the pin's nfets at the rail end of both branches
.subckt sky130_fd_sc_hd__case_split_low A B C VGND VNB VPB VPWR Y
X0 Y B p VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 p A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y C q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 q A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 r B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y C r VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
