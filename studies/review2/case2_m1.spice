M1 inverter input capacitance at its switching point
.include corner.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

* k scales the 90/180 um plan sizing in 5 um fingers, each device as two equal instances.
* With hsa the model bin follows W/nf, so the total width sets no bin limit.
.param k = 1
.param wn = {45*k} wp = {90*k}
.param nfn = {max(1, floor(wn/5 + 0.5))} nfp = {max(1, floor(wp/5 + 0.5))}

* inverter on a 3.5 mA head current, gates driven through a large coupling capacitor
Vdd vdd 0 1.8
Ihead vdd ps 3.5m
Cps ps 0 1
XP1A x1 in ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nfp}
+ ad={dad(wp,nfp)} as={das(wp,nfp)} pd={dpd(wp,nfp)} ps={dps(wp,nfp)}
XP1B x1 in ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nfp}
+ ad={dad(wp,nfp)} as={das(wp,nfp)} pd={dpd(wp,nfp)} ps={dps(wp,nfp)}
XN1A x1 in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nfn}
+ ad={dad(wn,nfn)} as={das(wn,nfn)} pd={dpd(wn,nfn)} ps={dps(wn,nfn)}
XN1B x1 in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nfn}
+ ad={dad(wn,nfn)} as={das(wn,nfn)} pd={dpd(wn,nfn)} ps={dps(wn,nfn)}
RF x1 in 330
Vac drive 0 dc 0 ac 1
Cdrive drive in 1

* M2 source as 1/g_m2 = 1/7.2 mS on X1
Rm2 x1 m2 138.9
Cm2 m2 0 1

* a copy fed from 50 ohm, with a test current into X1 and no M2 load
Ihead_z vdd ps_z 3.5m
Cps_z ps_z 0 1
XP1ZA x1z inz ps_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nfp}
+ ad={dad(wp,nfp)} as={das(wp,nfp)} pd={dpd(wp,nfp)} ps={dps(wp,nfp)}
XP1ZB x1z inz ps_z vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nfp}
+ ad={dad(wp,nfp)} as={das(wp,nfp)} pd={dpd(wp,nfp)} ps={dps(wp,nfp)}
XN1ZA x1z inz 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nfn}
+ ad={dad(wn,nfn)} as={das(wn,nfn)} pd={dpd(wn,nfn)} ps={dps(wn,nfn)}
XN1ZB x1z inz 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nfn}
+ ad={dad(wn,nfn)} as={das(wn,nfn)} pd={dpd(wn,nfn)} ps={dps(wn,nfn)}
RFZ x1z inz 330
Rsource inz src 50
Csource src 0 1
Itest 0 x1z dc 0 ac 1

.control
let lo = 0.3
let hi = 10
let kk = 1
let k_gm60 = 0
let k_rin50 = 0
let rin_hi = 0

* plan sizing on the held current
op
let gm1_plan_ms = (@m.xn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xp1a.msky130_fd_pr__pfet_01v8[gm])*2e3
let v_head_plan = v(ps)
print gm1_plan_ms v_head_plan
ac lin 1 1g 1g
let cin_plan_pf = imag(-i(vac)/v(in))/(2*pi*1g)*1e12
let rin_plan = 1/real(-i(vac)/v(in))
print cin_plan_pf rin_plan

* g_m1 = 60 mS, g_m1 rises with the width at a held current
repeat 30
  let kk = sqrt(lo*hi)
  alterparam k = $&kk
  reset
  op
  let gm1 = (@m.xn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xp1a.msky130_fd_pr__pfet_01v8[gm])*2
  if gm1 < 60m
    let lo = kk
  else
    let hi = kk
  end
end
let k_gm60 = kk
alterparam k = $&k_gm60
reset
op
let gm1_ms = (@m.xn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xp1a.msky130_fd_pr__pfet_01v8[gm])*2e3
let wn_um = @m.xn1a.msky130_fd_pr__nfet_01v8[w]*2e6
let wp_um = @m.xp1a.msky130_fd_pr__pfet_01v8[w]*2e6
let v_in = v(in)
let v_head = v(ps)
print k_gm60 wn_um wp_um gm1_ms v_in v_head
ac lin 1 1g 1g
let cin_pf = imag(-i(vac)/v(in))/(2*pi*1g)*1e12
let rin = 1/real(-i(vac)/v(in))
let av1 = mag(v(x1)/v(in))
let zx1 = mag(v(x1z))
print cin_pf rin av1 zx1
ac lin 1 1.5g 1.5g
let cin_1g5_pf = imag(-i(vac)/v(in))/(2*pi*1.5g)*1e12
print cin_1g5_pf

* R_in at the largest k, then the k that brings it to 50 ohm if there is one
alterparam k = 10
reset
op
let gm1_hi_ms = (@m.xn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xp1a.msky130_fd_pr__pfet_01v8[gm])*2e3
let v_head_hi = v(ps)
print gm1_hi_ms v_head_hi
ac lin 1 1g 1g
let rin_hi = 1/real(-i(vac)/v(in))
let cin_hi_pf = imag(-i(vac)/v(in))/(2*pi*1g)*1e12
print rin_hi cin_hi_pf
if rin_hi < 50
  let lo = 0.3
  let hi = 10
  repeat 30
    let kk = sqrt(lo*hi)
    alterparam k = $&kk
    reset
    ac lin 1 1g 1g
    if 1/real(-i(vac)/v(in)) > 50
      let lo = kk
    else
      let hi = kk
    end
  end
  let k_rin50 = kk
  alterparam k = $&k_rin50
  reset
  op
  let gm1_rin50_ms = (@m.xn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xp1a.msky130_fd_pr__pfet_01v8[gm])*2e3
  let v_head_rin50 = v(ps)
  print k_rin50 gm1_rin50_ms v_head_rin50
  ac lin 1 1g 1g
  let cin_rin50_pf = imag(-i(vac)/v(in))/(2*pi*1g)*1e12
  let rin_rin50 = 1/real(-i(vac)/v(in))
  print cin_rin50_pf rin_rin50
end
.endc
.end
