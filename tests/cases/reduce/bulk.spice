* a bulk-only piece p inside the mesh of three source pieces
.subckt bulk vss g d
X1 d g vss__a vss__p sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 d g vss__b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X3 d g vss__c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1
R1 vss vss__a 5
R2 vss__a vss__b 3
R3 vss__b vss__c 6
R4 vss__p vss__a 1
R5 vss__p vss__b 2
R6 vss__p vss__c 4
C1 vss__a d 1e-15
.ends bulk
