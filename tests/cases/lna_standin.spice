* Linear stand-in for the LNA with its ports and inner nets, for the bench tests
.subckt lna RFIN RFOUT IBIAS IB2 VDD VSS

* input: 50 ohm at half the supply, with 0.2 pF
rtop VDD RFIN 100
rbottom RFIN VSS 100
cin RFIN VSS 0.2p

* 40 mS into 250 ohm at half the supply, with 0.3 pF
ex1 x1 VSS VDD VSS 0.5
ccouple RFIN g 10p
rg g x1 100k noisy=0
gm RFOUT VSS g x1 40m
rltop VDD RFOUT 500
rlbottom RFOUT VSS 500
cout RFOUT VSS 0.3p

* bias pins
ribias IBIAS s2 6k noisy=0
rs2 s2 VSS 4k noisy=0
rib2 IB2 vg2 4k noisy=0
rvg2 vg2 VSS 20k noisy=0

.ends
