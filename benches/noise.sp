LNA noise bench: noise at RFOUT referred to the source EMF

Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f

* The source resistor is noiseless, so inoise holds the LNA's noise alone and
* islib.measure.noise adds the 290 K source itself.
Ve e 0 dc 0 ac 1
Rs e rfin 50 noisy=0

* 10 MHz steps, both band ends included
.control
noise v(rfout) ve lin 81 0.2g 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
