VG2 on X1 and on a held 0.3 V source, with the NMOS sink and its noise
.include corner.spice
.include m2_width.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

.param ws = 80 nfs = 8

* M2 stacked on the M1 NMOS as planned
I1 0 x1 3.5m
XN1 x1 x1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18
+ ad={dad(90,18)} as={das(90,18)} pd={dpd(90,18)} ps={dps(90,18)}
I2 0 g2 1m
XM2 g2 g2 x1 x1 sky130_fd_pr__nfet_01v8 L=0.3 W={w2fixed} nf=1
+ ad={dad(w2fixed,1)} as={das(w2fixed,1)} pd={dpd(w2fixed,1)} ps={dps(w2fixed,1)}

* M2 with its source held at 0.3 V
Vs2 s2 0 0.3
I3 0 g3 1m
XM2H g3 g3 s2 s2 sky130_fd_pr__nfet_01v8 L=0.3 W={w2fixed} nf=1
+ ad={dad(w2fixed,1)} as={das(w2fixed,1)} pd={dpd(w2fixed,1)} ps={dps(w2fixed,1)}

* sink at V_DS = 0.3 V, 80 um so that V_DSsat stays near 0.2 V at 125 C
Vds ds 0 0.3
Vsink ds dsi 0
Vgs gs 0 0.6 ac 1
XMS dsi gs 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W={ws} nf={nfs}
+ ad={dad(ws,nfs)} as={das(ws,nfs)} pd={dpd(ws,nfs)} ps={dps(ws,nfs)}
Hsink nsink 0 Vsink 1

* M2 alone at its replica bias, for its drain noise
Vg2n g2n 0 1 ac 1
Vd2n d2n 0 1
Vm2 d2n d2ni 0
XM2N d2ni g2n 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W={w2fixed} nf=1
+ ad={dad(w2fixed,1)} as={das(w2fixed,1)} pd={dpd(w2fixed,1)} ps={dps(w2fixed,1)}
Hm2 nm2 0 Vm2 1

.control
let w2_um = 0
let vgs_m2 = 0
let vgs_sink = 0
let vg2_planned = 0
let x1_level = 0
let sid_sink = 0
let sid_m2 = 0
let sid_sink_1g = 0
let sid_m2_1g = 0
let vg2_fix = 0
let id_over_gm2 = 0
let gm2_ms = 0

* sink gate for 1 mA
dc vgs 0.2 1.6 1m
meas dc vgs_found when i(vsink)=1m
let vgs_sink = vgs_found
alter vgs dc = $&vgs_sink

op
let w2_um = @m.xm2.msky130_fd_pr__nfet_01v8[w]*1e6
let x1_level = v(x1)
let vg2_planned = v(g2)
let vg2_fix = v(g3)
let vgs_m2 = v(g3) - v(s2)
let id_over_gm2 = @m.xm2h.msky130_fd_pr__nfet_01v8[id]/@m.xm2h.msky130_fd_pr__nfet_01v8[gm]
let gm2_ms = @m.xm2h.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_sink_ma = i(vsink)*1e3
let vdsat_sink = @m.xms.msky130_fd_pr__nfet_01v8[vdsat]
let gm_sink_ms = @m.xms.msky130_fd_pr__nfet_01v8[gm]*1e3
let gds_sink_ms = @m.xms.msky130_fd_pr__nfet_01v8[gds]*1e3
print w2_um x1_level vg2_planned vgs_m2 vg2_fix id_over_gm2 gm2_ms
print vgs_sink id_sink_ma vdsat_sink gm_sink_ms gds_sink_ms

* M2 noise copy at the held-source bias, noise read at 500 MHz and 1 GHz
alter vg2n dc = $&vgs_m2
alter vd2n dc = $&vgs_m2
op
let id_m2n_ma = i(vm2)*1e3
print id_m2n_ma

noise v(nsink) vgs lin 1 500meg 500meg
let sid_sink = onoise_spectrum^2
noise v(nm2) vg2n lin 1 500meg 500meg
let sid_m2 = onoise_spectrum^2
noise v(nsink) vgs lin 1 1g 1g
let sid_sink_1g = onoise_spectrum^2
noise v(nm2) vg2n lin 1 1g 1g
let sid_m2_1g = onoise_spectrum^2
let sid_ratio = sid_sink/sid_m2
let sid_ratio_1g = sid_sink_1g/sid_m2_1g
print sid_sink sid_m2 sid_ratio sid_sink_1g sid_m2_1g sid_ratio_1g
.endc
.end
