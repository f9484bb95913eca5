NMOS M3 input capacitance at g_m = 55 mS and 5 mA, with and without a cascode
.include corner.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

.param w3 = 300
.param nf3 = {max(1, floor(w3/5 + 0.5))}

* M3 under an NMOS cascode of the same width, drain on the supply
Vtop top 0 1.8
Vcasc gc 0 1.3
XMC top gc s3 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w3} nf={nf3}
+ ad={dad(w3,nf3)} as={das(w3,nf3)} pd={dpd(w3,nf3)} ps={dps(w3,nf3)}
XM3 s3 in 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W={w3} nf={nf3}
+ ad={dad(w3,nf3)} as={das(w3,nf3)} pd={dpd(w3,nf3)} ps={dps(w3,nf3)}
Vg in drive dc 0.8
Vac drive 0 dc 0 ac 1

* the same M3 straight into R_L3 = 180 ohm
Vtop0 top0 0 1.8
RL3 top0 d0 180
XM30 d0 in0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W={w3} nf={nf3}
+ ad={dad(w3,nf3)} as={das(w3,nf3)} pd={dpd(w3,nf3)} ps={dps(w3,nf3)}
Vg0 in0 drive0 dc 0.8
Vac0 drive0 0 dc 0 ac 1

.control
let lo = 50
let hi = 1000
let w = 300
let vg3 = 0.8
let vg30 = 0.8
let w3_um = 0

* bisection on width for g_m = 55 mS, gate found for 5 mA at each step
repeat 25
  let w = sqrt(lo*hi)
  alterparam w3 = $&w
  reset
  dc vg 0.3 1.8 1m
  meas dc vg_found when i(vtop)=-5m
  let vg3 = vg_found
  alter vg dc = $&vg3
  op
  if @m.xm3.msky130_fd_pr__nfet_01v8[gm] < 55m
    let lo = w
  else
    let hi = w
  end
end

let w3_um = floor(w*200 + 0.5)/200
alterparam w3 = $&w3_um
reset
dc vg 0.3 1.8 1m
meas dc vg_found when i(vtop)=-5m
let vg3 = vg_found
alter vg dc = $&vg3
dc vg0 0.3 1.8 1m
meas dc vg0_found when i(vtop0)=-5m
let vg30 = vg0_found
alter vg0 dc = $&vg30

op
let id3_ma = -i(vtop)*1e3
let gm3_ms = @m.xm3.msky130_fd_pr__nfet_01v8[gm]*1e3
let vds3_margin = @m.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vdsc_margin = @m.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let cgg3_pf = @m.xm3.msky130_fd_pr__nfet_01v8[cgg]*1e12
let id30_ma = -i(vtop0)*1e3
let gm30_ms = @m.xm30.msky130_fd_pr__nfet_01v8[gm]*1e3
print w3_um vg3 id3_ma gm3_ms vds3_margin vdsc_margin cgg3_pf
print vg30 id30_ma gm30_ms

ac lin 1 1g 1g
let cin_casc_pf = imag(-i(vac)/v(in))/(2*pi*1g)*1e12
let rin_casc = 1/real(-i(vac)/v(in))
let cin_plain_pf = imag(-i(vac0)/v(in0))/(2*pi*1g)*1e12
let av_plain = mag(v(d0)/v(in0))
print cin_casc_pf rin_casc cin_plain_pf av_plain
ac lin 1 1.5g 1.5g
let cin_casc_1g5_pf = imag(-i(vac)/v(in))/(2*pi*1.5g)*1e12
print cin_casc_1g5_pf
.endc
.end
