LNA compression bench: input 1 dB compression point at 500 MHz

Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f

* One tone behind 50 ohm. Each step sets its peak EMF from the available power, A^2/(8 * 50 ohm).
Ve e 0 dc 0 sin(0 2m 500meg)
Rs e rfin 50

* Step 0 is the small-signal reference at -50 dBm, where a cubic with its 1 dB point at -18 dBm
* is down 0.0006 dB. Steps 1 to 7 bisect -32 to 0 dBm down to 0.25 dB, and
* islib.measure.p1db interpolates inside the last bracket from the table.
.control
set tone = 500e6
set level = -50
set low = -32
set high = 0
set step = 0
save v(e) v(rfout)
echo "step set_dbm source_dbm gain_db cycles" > p1db.txt

repeat 8
  let amplitude = sqrt(0.4 * 10^($level / 10))
  alter @ve[sin] = [ 0 $&amplitude $tone ]
  tran 10p 18n 10n 10p

  * fundamental over 4 cycles from 10 ns, rectangular window
  * The grid's last point closes the window, so it is left out of the sums.
  linearize v(e) v(rfout)
  let last = length(time) - 2
  let cycles = (time[last + 1] - time[0]) * $tone
  let phase = 2 * pi * $tone * (time[0,last] - time[0])
  let source = 2 * sqrt(mean(v(e)[0,last] * cos(phase))^2 + mean(v(e)[0,last] * sin(phase))^2)
  let output = 2 * sqrt(mean(v(rfout)[0,last] * cos(phase))^2 + mean(v(rfout)[0,last] * sin(phase))^2)
  let source_dbm = 10 * log10(source^2 / 0.4)
  let gain_db = 20 * log10(output / source)
  echo "$step $level $&source_dbm $&gain_db $&cycles" >> p1db.txt

  * bisection on the fall from the reference
  if $step = 0
    set reference = "$&gain_db"
  else
    let drop = $reference - gain_db
    if drop >= 1
      set high = $level
    else
      set low = $level
    end
  end
  let middle = ($low + $high) / 2
  set level = "$&middle"
  let next = $step + 1
  set step = "$&next"
end
.endc

.end
