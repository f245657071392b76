* alrow__tap_1: ntap on VPWR, ptap on VGND
.SUBCKT alrow__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS alrow__tap_1
