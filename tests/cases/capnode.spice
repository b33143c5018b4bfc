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
* Nodes held by dividers at 0.89 and 0.91 of the 1.8 V supply, either side of the 10% rail margin
.subckt capnode_089 VGND VNB VPB VPWR Y
C1 Y VGND 20f
R1 Y VPWR 1e15
R2 Y VGND 8.0909e15
.ends
.subckt capnode_091 VGND VNB VPB VPWR Y
C1 Y VGND 20f
R1 Y VPWR 1e15
R2 Y VGND 10.1111e15
.ends
* Large nodes whose Qcrit at a 0.6 V threshold (15.6 and 16.8 pC) lie either side of 1 fC doubled 14 times
.subckt capnode_13p VGND VNB VPB VPWR Y
C1 Y VGND 13p
R1 Y VPWR 1e15
.ends
.subckt capnode_14p VGND VNB VPB VPWR Y
C1 Y VGND 14p
R1 Y VPWR 1e15
.ends
