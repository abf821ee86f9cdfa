* two inverters in a loop with an input inverter, as in a latch's keeper
.subckt sky130_fd_sc_hd__case_latch D VGND VNB VPB VPWR Q
X0 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 n1 Q VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 n1 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
