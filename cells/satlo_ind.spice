* satlo inductor model

.subckt satlo_ind TANKP TANKN VSS
* model both halves with Q of 10 at 2.45 GHz
L1 TANKP mid1 1.0n
R1 mid1 CENTER 1.54
L2 TANKN mid2 1.0n
R2 mid2 CENTER 1.54
C1 TANKP VSS 40f
C2 TANKN VSS 40f
.ends satlo_ind
