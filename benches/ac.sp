LNA ac bench: gain from the source EMF, bandwidth and S11

Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f

* 50 ohm source straight into RFIN
Ve e 0 dc 0 ac 1
Rs e rfin 50

* 50 points per decade, with the band edges interpolated by islib.measure.ac
.control
ac dec 50 10meg 20g
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(e) v(rfin) v(rfout)
.endc

.end
