* alrow__dfxtp_1 as chosen in sizing round 5 (candidate s7); round 6 of clocking.py starts from it
.SUBCKT alrow__dfxtp_1 CK D VGND VNB VPB VPWR Q
*.PININFO CK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* input inverter, N1 stage
M11 DB D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M15 DB D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M12 N1 CK DB VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M13 N1 N2 a VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M14 a D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5

* N2 precharge and keeper
M6 b CK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M1 N2 DB b VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M2 N2 N3 b VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* N1 and N2 held during CK high
M19 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M20 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* M16 only holds N1 low, so it is kept at minimum length, where the lvt
* nfet is weakest at the cold corners and loads N2 least.
M16 N1 N2 c VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
M18B c CK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15

* N2 discharge at the rising edge. M18 sits above M17 with its own node g,
* so that g stays at VGND while CK is low and N1 is high, and a floating N2
* cannot precharge a foot shared with M16. Two fingers of 1.34 um each, for
* the race against M16 at sf and the D pulse case at ss and fs.
M18 N2 CK g VNB sky130_fd_pr__nfet_01v8_lvt W=2.68 L=0.35
M17 g N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=2.68 L=0.35

* N3 stage. The node between M4 and M5 is dn, because SPICE and LVS read d
* and the pin D as one net. M5 is at minimum length, its weakest at ss and
* fs, so that an N2 left high by a D pulse cannot pull N3 down at the edge
* before M17 and M18 discharge it.
M3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M4 N3 CK dn VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M5 dn N2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15

* N3 keepers
M7 e Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M8 N3 CK e VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M9 N3 Q f VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M10 f N2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5

* output inverter
MQP Q N3 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.65 L=0.15
MQN Q N3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
.ENDS alrow__dfxtp_1
