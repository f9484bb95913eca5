LNA null bench: residue of a current injected at X1, with IB2 swept

Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f

Ve e 0 dc 0 ac 1
Rs e rfin 50

* 1 uA beside M1's drain current, on only in the second ac run of each point
Iinj 0 xdut.x1 dc 0 ac 0

* IB2 from 6.25 to 100 uA, 4 points per octave, 25 uA at index 8. Each point adds one
* block with its own header to null.txt: the first wrdata starts the file and the rest
* append, so no table of an earlier run survives.
.control
set wr_singlescale
set wr_vecnames
unset appendwrite
let nominal = 25u
let index = 0
while index < 17
  let current = nominal * 2^((index - 8) / 4)
  alter ib2 dc = current

  * source EMF alone
  alter @ve[acmag] = 1
  alter @iinj[acmag] = 0
  ac lin 81 0.2g 1g
  set emf = $curplot

  * injection alone
  alter @ve[acmag] = 0
  alter @iinj[acmag] = 1u
  ac lin 81 0.2g 1g

  let ib2_dc = real(frequency) * 0 + current
  let g_x1 = {$emf}.v(xdut.x1) / {$emf}.v(e)
  let g_out = {$emf}.v(rfout) / {$emf}.v(e)
  let h_x1 = v(xdut.x1) / 1u
  let h_out = v(rfout) / 1u
  wrdata null.txt ib2_dc g_x1 g_out h_x1 h_out
  set appendwrite

  destroy all
  let index = index + 1
end
.endc

.end
