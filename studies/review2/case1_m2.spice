M2 width and V_GS at 1 mA and I_D/g_m = 0.25 V
.include corner.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

.param w2 = 10

* M2 as its own diode replica, body on source
I2 0 g2 1m
XM2 g2 g2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W={w2} nf=1
+ ad={dad(w2,1)} as={das(w2,1)} pd={dpd(w2,1)} ps={dps(w2,1)}

.control
let lo = 1
let hi = 400
let w = 10
let w2_um = 0

* bisection on width, I_D/g_m falls as the width grows
repeat 40
  let w = sqrt(lo*hi)
  alterparam w2 = $&w
  reset
  op
  let ratio = 1m/@m.xm2.msky130_fd_pr__nfet_01v8[gm]
  if ratio > 0.25
    let lo = w
  else
    let hi = w
  end
end

* final point on the 5 nm grid
let w2_um = floor(w*200 + 0.5)/200
alterparam w2 = $&w2_um
reset
op
let vgs2 = v(g2)
let vth2 = @m.xm2.msky130_fd_pr__nfet_01v8[vth]
let id_over_gm2 = @m.xm2.msky130_fd_pr__nfet_01v8[id]/@m.xm2.msky130_fd_pr__nfet_01v8[gm]
print w2_um vgs2 vth2 id_over_gm2
echo ".param w2fixed = $&w2_um" > m2_width.spice
.endc
.end
