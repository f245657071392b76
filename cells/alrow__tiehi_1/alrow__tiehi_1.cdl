* alrow__tiehi_1: HI = 1, the pfet's gate held low by the nfet
.SUBCKT alrow__tiehi_1 HI VGND VNB VPB VPWR
*.PININFO HI:O VGND:I VNB:I VPB:I VPWR:I
MP HI N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN N HI VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
.ENDS alrow__tiehi_1
