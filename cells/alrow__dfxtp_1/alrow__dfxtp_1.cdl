* alrow__dfxtp_1: D flip-flop, rising CK, Q output
.SUBCKT alrow__dfxtp_1 CK D VGND VNB VPB VPWR Q
*.PININFO CK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* A second finger is named NAME_f1. At ss and tt the kit's pfet carries the
* most current per micron near W = 0.6 um, so a strong pfet is drawn as
* fingers of 0.5 to 0.6 um.

* input inverter, N1 stage
M11 DB D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
M15 DB D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M12 N1 CK DB VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
M13 N1 N2 a VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.25
M14 a D VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5

* N2 precharge and keeper. Two fingers each on M6 and M1 let N2 precharge
* within half a 32.768 kHz period at ss -40 C.
M6 b CK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
M6_f1 b CK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
M1 N2 DB b VPB sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
M1_f1 N2 DB b VPB sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
M2 N2 N3 b VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* N2 pull-down while CK is low, D = 0 and Q = 0 (added), so that N2 never
* floats high after a D pulse. Minimum length keeps it weak at ss and fs.
M21 N2 DB h VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
M22 h N3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15

* N1 and N2 held while CK is high. M19 is long because at fs 85 C its
* off-current, with M12's, lifted a low N1 through a long CK-high phase.
M19 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25
M20 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* M16 only holds N1 low, on a clocked foot of its own (added) that is two
* short devices in series. At sf -40 C with a slowly rising CK the race at
* the edge is decided by the feet M18B and M18, so M18B is weak and M18 has
* two fingers. A longer stack would lose N1 to pfet leakage at fs 85 C.
M16 N1 N2 c VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
M18B c CK m18b_s1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
M18B_1 m18b_s1 CK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15

* N2 discharge at the rising edge, clocked device on top
M18 N2 CK g VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.25
M18_f1 N2 CK g VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.25
M17 g N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5

* N3 stage. The node between M4 and M5 is dn, because SPICE and LVS read d
* and the pin D as one net.
M3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
M4 N3 CK dn VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.25
M5 dn N2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.25

* N3 keepers
M7 e Q VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M8 N3 CK e VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M9 N3 Q f VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
M10 f N2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15

* output inverter
MQP Q N3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
MQN Q N3 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
.ENDS alrow__dfxtp_1
