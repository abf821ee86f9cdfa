* Hand-written CDL cells that must each be refused

.SUBCKT sky130_fd_sc_hdll__case_unknown_key A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 nf=2
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18
.ENDS sky130_fd_sc_hdll__case_unknown_key

.SUBCKT sky130_fd_sc_hdll__case_wrong_direction A VGND VNB VPB VPWR Y
*.PININFO A:O VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18
.ENDS sky130_fd_sc_hdll__case_wrong_direction

.SUBCKT sky130_fd_sc_hdll__case_garbled_pininfo A VGND VNB VPB VPWR Y
*.PININFO A:I VGND VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18
.ENDS sky130_fd_sc_hdll__case_garbled_pininfo

.SUBCKT sky130_fd_sc_hdll__case_diode DIODE A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18
dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64
.ENDS sky130_fd_sc_hdll__case_diode
