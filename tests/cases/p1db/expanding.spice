* Stand-in for the LNA whose gain rises 0.48 dB before it falls: RFOUT = 4 v + 200 v^3 - 40000 v^5
.subckt lna RFIN RFOUT IBIAS IB2 VDD VSS
rin RFIN VSS 50
bout RFOUT VSS v=4*v(RFIN,VSS)+200*v(RFIN,VSS)^3-40000*v(RFIN,VSS)^5
ribias IBIAS VSS 10k
rib2 IB2 VSS 10k
.ends
