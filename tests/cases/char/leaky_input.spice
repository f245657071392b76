* Stand-in inverter with a leaky input, for the pin-capacitance test
.subckt alrow__inv_1 A VGND VNB VPB VPWR Y
* rleak conducts only while A is high, which is most of a rising-edge run and only its start on a falling one.
rleak A VGND 10meg
cmiller A Y 2f
einv drive VGND VPWR A 1
rout drive Y 10k
.ends
