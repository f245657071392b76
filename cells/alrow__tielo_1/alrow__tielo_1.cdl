* alrow__tielo_1: LO = 0, the nfet's gate held high by the pfet
.SUBCKT alrow__tielo_1 LO VGND VNB VPB VPWR
*.PININFO LO:O VGND:I VNB:I VPB:I VPWR:I
MN LO P VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
MP P LO VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS alrow__tielo_1
