* Capacitor-only struck nodes for the hand calculation of Qcrit
* The resistor only sets the starting level: its time constant (20 s) is far beyond the 3 ns transient.
.subckt capnode_high VGND VNB VPB VPWR Y
C1 Y VGND 20f
R1 Y VPWR 1e15
.ends
.subckt capnode_low VGND VNB VPB VPWR Y
C1 Y VGND 20f
R1 Y VGND 1e15
.ends
* A fan-out that loads the node with nothing but a 1e18 ohm resistor
.subckt probe A VGND VNB VPB VPWR Y
R1 A VGND 1e18
R2 Y VGND 1k
.ends
