* Hand-written netlist in the form of Magic's RC extraction of a two-segment resistor, read by the wiring study's tests
.subckt probe A B VSS
X0 A.t0 mid.t0 VSS.t0 sky130_fd_pr__res_high_po_1p41 l=4
X1 B.t0 mid.t1 VSS.t1
+ sky130_fd_pr__res_high_po_1p41 l=4
C0 A VSS 0.4f
R0 A A.n0 10
R1 A.n0 A.t0 20
R2 A.t0 A.n0 20
R3 mid.t0 mid.n0 30
R4 mid.n0 mid.t1 30
R5 mid.t0 mid.t1 0.06k
R6 B B.t0 5
R7 VSS VSS.t0 1
R8 VSS.t0 VSS.t1 2
.ends
