* alrow__fill_1: wells, implants and rails only
.SUBCKT alrow__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS alrow__fill_1
