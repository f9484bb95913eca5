* Linear stand-in for the LNA's cancelling paths, for the null bench tests
.subckt lna RFIN RFOUT IBIAS IB2 VDD VSS

* M1 with its feedback: 40 mS from RFIN into 250 ohm at x1, 200 ohm back to RFIN
ra RFIN VSS 100
rf RFIN x1 200
g1 x1 VSS RFIN VSS 40m
r1 x1 VSS 250

* M2 path: 20 pF onto 100 ohm, then 0.02 S/V times the IB2 pin voltage into RFOUT.
* The IB2 pin holds DC only, so b2 stays linear in the signal, in ac and in tran.
c2 x1 s2 20p
r2 s2 VSS 100
rib2 IB2 VSS 10k
b2 VSS RFOUT i=0.02*v(s2)*v(IB2)

* M3 path: 60 mS from RFIN
g3 RFOUT VSS RFIN VSS 60m
rl RFOUT VSS 200

ribias IBIAS VSS 10k
rdd VDD VSS 10k

.ends
