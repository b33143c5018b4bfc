* Behavioural inverter with a line that ngspice cannot parse
.subckt behav_inv A VGND VNB VPB VPWR Y
b1 Y VGND V = max(0, min(V(VPWR,VGND), V(VPWR,VGND)/2 - 20*(V(A,VGND) - 0.7373)))
this line is no device
.ends
