LNA supply bench: supply current and DC voltages

Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f

Ve e 0 dc 0 ac 1
Rs e rfin 50

* Vdd also feeds both bias sources, so its current is the whole idd.
.control
op
let idd_ma = -i(vdd) * 1e3
let v_ibias = v(ibias)
let v_ib2 = v(ib2)
let v_rfout = v(rfout)
let v_rfin = v(rfin)
let i_rfin_ua = i(ve) * 1e6
let v_x1 = v(xdut.x1)
let v_s2 = v(xdut.s2)
let v_vg2 = v(xdut.vg2)
echo "idd_ma = $&idd_ma"
echo "v_ibias = $&v_ibias"
echo "v_ib2 = $&v_ib2"
echo "v_rfout = $&v_rfout"
echo "v_rfin = $&v_rfin"
echo "i_rfin_ua = $&i_rfin_ua"
echo "v_x1 = $&v_x1"
echo "v_s2 = $&v_s2"
echo "v_vg2 = $&v_vg2"
.endc

.end
