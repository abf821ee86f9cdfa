* Hand-written two-stage buffer, once in drive order and once output stage first
.subckt sky130_fd_sc_hd__case_buf A VGND VNB VPB VPWR X
X0 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__case_buf_reversed A VGND VNB VPB VPWR X
X0 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
