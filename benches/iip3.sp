LNA two-tone bench: tones at 490 and 510 MHz at -30 and -25 dBm each

Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f

* Two tones of equal available power, A^2/(8 * 50 ohm) each, in series behind 50 ohm.
* 20 mV peak is -30 dBm, 35.566 mV is -25 dBm.
.param amp=0.02
Vlow e mid dc 0 sin(0 {amp} 490meg)
Vhigh mid 0 dc 0 sin(0 {amp} 510meg)
Rs e rfin 50

* Each record runs 100 ns after 20 ns, so every tone and IM3 product holds whole cycles.
* islib.measure.iip3 resamples it to a 10 ps grid.
.control
set wr_singlescale
set wr_vecnames
tran 10p 120n 20n 10p
wrdata tone_30.txt v(e) v(rfout)
alterparam amp=0.035566
reset
tran 10p 120n 20n 10p
wrdata tone_25.txt v(e) v(rfout)
.endc

.end
