* alrow__nand2_1 test case: Y = !(A & B), MPA drawn as two fingers
.SUBCKT alrow__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MA Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
MB n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt
+ W=0.42 L=0.5
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
MPA_f1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
.ENDS alrow__nand2_1
