Drain current of a 90 um, 18-finger nfet against 18 single 5 um fingers
.include corner.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

Vgs g 0 0.9
Vds d 0 0.9

* one device of 18 fingers
Vwide d dw 0
XWIDE dw g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
+ ad={dad(90,18)} as={das(90,18)} pd={dpd(90,18)} ps={dps(90,18)}

* one single finger, counted 18 times
Vsingle d ds 0
XSINGLE ds g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad={dad(5,1)} as={das(5,1)} pd={dpd(5,1)} ps={dps(5,1)}

.control
op
let id_wide_ma = i(vwide)*1e3
let id_fingers_ma = 18*i(vsingle)*1e3
let excess_percent = (id_wide_ma/id_fingers_ma - 1)*100
print id_wide_ma id_fingers_ma excess_percent
.endc
.end
