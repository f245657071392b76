* alrow__nand2_1: Y = !(A & B)
.SUBCKT alrow__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNA Y A X VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5
MNB X B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
.ENDS alrow__nand2_1
