* schematic with one unit instance
.subckt unit A B
R1 A B 1k
.ends unit
.subckt pair TANKP TANKN VSS
XU0 TANKP TANKN unit
.ends pair
