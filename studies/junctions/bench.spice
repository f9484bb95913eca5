Source and drain capacitance of @CELL@ at 1 GHz
.include corner.spice
.include netlist.spice

.param s_offset=@OFFSET@

* Each dummy sits at V_DS = 0, where the model picks its source side by the sign
* of V_DS. s_offset (0 or +-1 uV on S) settles that sign instead of rounding.

* saturation, S driven
XSAT_S dsat_s gsat ssat_s 0 @CELL@
Vdsat_s dsat_s 0 0.9
Vssat_s ssat_s 0 {s_offset} ac 1

* saturation, D driven
XSAT_D dsat_d gsat 0 0 @CELL@
Vdsat_d dsat_d 0 0.9 ac 1

* off, S driven
XOFF_S doff_s 0 soff_s 0 @CELL@
Vdoff_s doff_s 0 0.9
Vsoff_s soff_s 0 {s_offset} ac 1

* off, D driven
XOFF_D doff_d 0 0 0 @CELL@
Vdoff_d doff_d 0 0.9 ac 1

Vgsat gsat 0 0.9

.control
set numdgt=7
op
let id_sat_ua = -i(vdsat_s)*1e6
let id_off_ua = -i(vdoff_s)*1e6
print id_sat_ua id_off_ua

* current into the cell is minus the source's current
ac lin 1 1e9 1e9
let omega = 2*pi*1e9
let cs_sat_ff = -imag(i(vssat_s))/omega*1e15
let cd_sat_ff = -imag(i(vdsat_d))/omega*1e15
let cs_off_ff = -imag(i(vsoff_s))/omega*1e15
let cd_off_ff = -imag(i(vdoff_d))/omega*1e15
print cs_sat_ff cd_sat_ff cs_off_ff cd_off_ff
.endc
.end
