* A behavioural inverter whose output holds a 20 fF capacitor through 10 kohm, for the hand check of Cout
.subckt capinv A VGND VNB VPB VPWR Y
B1 N VGND V = V(VPWR,VGND) * (V(A,VGND) < V(VPWR,VGND)/2 ? 1 : 0)
R1 N Y 10k
C1 Y VGND 20f
.ends
