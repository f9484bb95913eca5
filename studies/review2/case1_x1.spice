X1 level at the M1 operating point
.include corner.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

* plain self-biased 90/180 inverter
Vdd vdd 0 1.8
XP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=180 nf=36
+ ad={dad(180,36)} as={das(180,36)} pd={dpd(180,36)} ps={dps(180,36)}
XN1 x1 in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
+ ad={dad(90,18)} as={das(90,18)} pd={dpd(90,18)} ps={dps(90,18)}
RF x1 in 330

* M1 NMOS at 3.5 mA of M1 plus 1 mA of M2
I90 0 x90 4.5m
XN90 x90 x90 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
+ ad={dad(90,18)} as={das(90,18)} pd={dpd(90,18)} ps={dps(90,18)}

* the same at twice the width
I180 0 x180 4.5m
XN180 x180 x180 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36
+ ad={dad(180,36)} as={das(180,36)} pd={dpd(180,36)} ps={dps(180,36)}

* M1 NMOS without the M2 current
I35 0 x35 3.5m
XN35 x35 x35 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
+ ad={dad(90,18)} as={das(90,18)} pd={dpd(90,18)} ps={dps(90,18)}

.control
op

let x1_plain = v(x1)
let i_plain_ma = -i(vdd)*1e3

let x1_w90 = v(x90)
let vth_w90 = @m.xn90.msky130_fd_pr__nfet_01v8[vth]
let vov_w90 = x1_w90 - vth_w90
let vdsat_w90 = @m.xn90.msky130_fd_pr__nfet_01v8[vdsat]
let gm_w90_ms = @m.xn90.msky130_fd_pr__nfet_01v8[gm]*1e3

let x1_w180 = v(x180)
let vov_w180 = x1_w180 - @m.xn180.msky130_fd_pr__nfet_01v8[vth]

let x1_w90_3m5 = v(x35)

print x1_plain i_plain_ma
print x1_w90 vth_w90 vov_w90 vdsat_w90 gm_w90_ms
print x1_w180 vov_w180 x1_w90_3m5
.endc
.end
