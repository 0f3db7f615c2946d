* Expected CDL of oxscan__inv_1, from the sizing table
.SUBCKT oxscan__inv_1 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.42 l=1.05
MMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w=0.42 l=1.05
.ENDS oxscan__inv_1
