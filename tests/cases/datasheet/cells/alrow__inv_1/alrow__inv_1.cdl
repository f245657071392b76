* alrow__inv_1 test case: Y = !A
.SUBCKT alrow__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
.ENDS alrow__inv_1
