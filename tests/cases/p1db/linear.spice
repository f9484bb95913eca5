* Linear stand-in for the LNA: 50 ohm input, gain 4 behind 1 kohm into the bench's 100 fF
.subckt lna RFIN RFOUT IBIAS IB2 VDD VSS
rin RFIN VSS 50
bout drive VSS v=4*v(RFIN,VSS)
rout drive RFOUT 1k
ribias IBIAS VSS 10k
rib2 IB2 VSS 10k
.ends
