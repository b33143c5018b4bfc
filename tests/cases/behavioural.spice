* Behavioural cells with known thresholds and faults

* Inverter with its threshold at 0.7373 V, linear for 45 mV either side
.subckt behav_inv A VGND VNB VPB VPWR Y
b1 Y VGND V = max(0, min(V(VPWR,VGND), V(VPWR,VGND)/2 - 20*(V(A,VGND) - 0.7373)))
.ends

* Buffer with its threshold at 1.0219 V
.subckt behav_buf A VGND VNB VPB VPWR Y
b1 Y VGND V = max(0, min(V(VPWR,VGND), V(VPWR,VGND)/2 + 20*(V(A,VGND) - 1.0219)))
.ends

* High only while A lies between 0.6 V and 1.2 V, so every sweep of A crosses twice
.subckt behav_window A B VGND VNB VPB VPWR Y
b1 Y VGND V = V(VPWR,VGND) * u(V(A,VGND) - 0.6) * u(1.2 - V(A,VGND))
.ends

* NAND whose output sits at half supply when both inputs are high
.subckt behav_weak A B VGND VNB VPB VPWR Y
b1 Y VGND V = V(VPWR,VGND) * (1 - 0.5 * u(V(A,VGND) - 0.9) * u(V(B,VGND) - 0.9))
.ends

* NANDs whose output with both inputs high sits at 0.11 and 0.09 of the supply, either side of the 10% margin
.subckt behav_near_011 A B VGND VNB VPB VPWR Y
b1 Y VGND V = V(VPWR,VGND) * (1 - 0.89 * u(V(A,VGND) - 0.9) * u(V(B,VGND) - 0.9))
.ends
.subckt behav_near_009 A B VGND VNB VPB VPWR Y
b1 Y VGND V = V(VPWR,VGND) * (1 - 0.91 * u(V(A,VGND) - 0.9) * u(V(B,VGND) - 0.9))
.ends
