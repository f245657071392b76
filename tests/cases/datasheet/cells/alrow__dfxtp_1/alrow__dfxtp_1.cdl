* alrow__dfxtp_1 test case: the clock inverter and output stage of a flop
.SUBCKT alrow__dfxtp_1 CK D Q VGND VNB VPB VPWR
*.PININFO CK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I
MCKN ckb CK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
MCKP ckb CK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MQN Q s VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
MQP Q s VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
.ENDS alrow__dfxtp_1
