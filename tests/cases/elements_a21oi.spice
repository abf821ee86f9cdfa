* AOI21: the A1-A2 nfet pair in series, in parallel with the B1 nfet
.subckt sky130_fd_sc_hd__case_a21oi A1 A2 B1 VGND VNB VPB VPWR Y
X0 pmid A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR A2 pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B1 pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A1 nmid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 nmid A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
