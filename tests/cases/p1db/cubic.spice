* Cubic stand-in for the LNA: 50 ohm input, RFOUT = 4 v(RFIN) - 200 v(RFIN)^3
.subckt lna RFIN RFOUT IBIAS IB2 VDD VSS
rin RFIN VSS 50
bout RFOUT VSS v=4*v(RFIN,VSS)-200*v(RFIN,VSS)^3
ribias IBIAS VSS 10k
rib2 IB2 VSS 10k
.ends
