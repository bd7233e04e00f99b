* Resistor mesh between three ports, with a capacitor on one inner node and a tap on another
.subckt netreduce_mesh P1 P2 P3
R1 P1 n11 2.5
R2 n11 n12 10
R3 n12 n13 12
R4 n21 n22 15
R5 n22 n23 11
R6 n31 n32 9
R7 n32 n33 14
R8 n11 n21 13
R9 n21 n31 8
R10 n12 n22 16
R11 n22 n32 7
R12 n13 n23 6
R13 n23 n33 17
R14 n33 P2 3.3
R15 n31 P3
+ 4.7
R16 n12 n23 20
R17 n32 n33 28
R18 n21 n21 5
C1 n22 P3 2n
X1 P3 n13 netreduce_tap
.ends
