* NOR2 whose pfet stack has A at the rail and B at the output
.subckt sky130_fd_sc_hd__case_nor2 A B VGND VNB VPB VPWR Y
X0 pmid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
