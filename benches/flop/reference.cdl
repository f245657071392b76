* alrow__dfxtp_1 as first read from the reference: shared foot M18 under
* M16 and M17, with the starting sizes of the feasibility probe. The sizing
* rounds of dfxtp_1.py start from this netlist.
.SUBCKT alrow__dfxtp_1 CK D VGND VNB VPB VPWR Q
M11 DB D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M15 DB D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M12 N1 CK DB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M13 N1 N2 a VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M14 a D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M6 b CK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M1 N2 DB b VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M2 N2 N3 b VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M19 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M20 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M16 N1 N2 c VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4
M17 N2 N1 c VNB sky130_fd_pr__nfet_01v8_lvt W=4.02 L=0.35
M18 c CK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=4.02 L=0.35
M3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M4 N3 CK dn VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M5 dn N2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M7 e Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M8 N3 CK e VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M9 N3 Q f VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M10 f N2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
MQP Q N3 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
MQN Q N3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
.ENDS alrow__dfxtp_1
