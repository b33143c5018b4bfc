* Internal capacitor nodes behind an ideal stage, for the hand calculation of Qcrit on an internal node
* The node n follows input A through a resistor whose time constant (20 us) is far beyond the 3 ns
* transient. The output is an ideal function of n, so the strike's Qcrit is 20 fF times the swing of n
* that takes the output across the threshold, whatever the load. M1's gate makes n an internal node
* that drives a gate, and M2, gated by A with both diffusions on n, labels it int_A; neither conducts,
* and the 1 Gohm resistor holds n against the junctions and ngspice's gmin within 0.3% of A.
.model nfet_case nmos level=1 is=1e-30
.subckt capstage_inv A VGND VNB VPB VPWR Y
R1 n A 1e9
C1 n VGND 20f
E1 Y VGND VPWR n 1
M1 Y n VGND VNB nfet_case w=1u l=1u
M2 n A n VNB nfet_case w=1u l=1u
.ends
.subckt capstage_buf A VGND VNB VPB VPWR Y
R1 n A 1e9
C1 n VGND 20f
E1 Y VGND n VGND 1
M1 Y n VGND VNB nfet_case w=1u l=1u
M2 n A n VNB nfet_case w=1u l=1u
.ends
* Two internal nodes that drive gates and are both driven by devices gated by A
.subckt twin A VGND VNB VPB VPWR Y
M1 p A VGND VNB nfet_case w=1u l=1u
M2 q A VGND VNB nfet_case w=1u l=1u
M3 Y p VGND VNB nfet_case w=1u l=1u
M4 Y q VGND VNB nfet_case w=1u l=1u
.ends
* An internal node driven by a device whose gate is another internal node
.subckt chain A VGND VNB VPB VPWR Y
M1 p A VGND VNB nfet_case w=1u l=1u
M2 q p VGND VNB nfet_case w=1u l=1u
M3 Y q VGND VNB nfet_case w=1u l=1u
.ends
