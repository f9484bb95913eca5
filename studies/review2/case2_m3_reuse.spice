Current-reuse M3 input capacitance at g_m = 55 mS and 5 mA, both halves cascoded
.include corner.spice

.func dad(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func das(w, nf) {floor((nf + 2)/2)*w/nf*0.29}
.func dpd(w, nf) {2*floor((nf + 1)/2)*(w/nf + 0.29)}
.func dps(w, nf) {2*floor((nf + 2)/2)*(w/nf + 0.29)}

.param wn = 200 wp = 400
.param nfn = {max(1, floor(wn/5 + 0.5))} nfp = {max(1, floor(wp/5 + 0.5))}

* output held at mid-supply, each half read through its own sense source
Vdd vdd 0 1.8
Vout out 0 0.9
Vsn out dn 0
Vsp dp out 0

* NMOS half
XMCN dn gcn sn 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={nfn}
+ ad={dad(wn,nfn)} as={das(wn,nfn)} pd={dpd(wn,nfn)} ps={dps(wn,nfn)}
XM3N sn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W={wn} nf={nfn}
+ ad={dad(wn,nfn)} as={das(wn,nfn)} pd={dpd(wn,nfn)} ps={dps(wn,nfn)}

* PMOS half
XMCP dp gcp sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={nfp}
+ ad={dad(wp,nfp)} as={das(wp,nfp)} pd={dpd(wp,nfp)} ps={dps(wp,nfp)}
XM3P sp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W={wp} nf={nfp}
+ ad={dad(wp,nfp)} as={das(wp,nfp)} pd={dpd(wp,nfp)} ps={dps(wp,nfp)}

* both gates on one drive, each on its own bias
Vac drive 0 dc 0 ac 1
Egn gn drive bn 0 1
Egp gp drive bp 0 1

* DC-only bias loops, 5 mA in each half and 0.45 V across each device.
* The 1 F filters put their poles far below the band, so the AC drive sees open loops.
Bbn bn0 0 V = max(0, min(1.8, 0.8 + 1e5*(5m - i(vsn))))
Rbn bn0 bn 1meg
Cbn bn 0 1
Bbp bp0 0 V = max(0, min(1.8, 0.9 - 1e5*(5m - i(vsp))))
Rbp bp0 bp 1meg
Cbp bp 0 1
Bcn gcn0 0 V = max(0, min(1.8, 1.2 + 100*(0.45 - v(sn))))
Rcn gcn0 gcn 1meg
Ccn gcn 0 1
Bcp gcp0 0 V = max(0, min(1.8, 0.4 + 100*(1.35 - v(sp))))
Rcp gcp0 gcp 1meg
Ccp gcp 0 1

.control
let share_list = vector(8)*0.05 + 0.4
let index = 0
let share = 0
let lo = 0
let hi = 0
let w = 0
let wn_um = 0
let wp_um = 0
let cin_best_pf = 100
let share_best = 0
let saturated = 0

* the NMOS half takes this share of the 55 mS and the PMOS half the rest,
* and only splits with all four devices in saturation count
repeat 8
  let share = share_list[index]

  let lo = 10
  let hi = 1000
  repeat 20
    let w = sqrt(lo*hi)
    alterparam wn = $&w
    reset
    op
    if @m.xm3n.msky130_fd_pr__nfet_01v8[gm] < share*55m
      let lo = w
    else
      let hi = w
    end
  end
  let wn_um = floor(w*200 + 0.5)/200

  let lo = 10
  let hi = 1000
  repeat 20
    let w = sqrt(lo*hi)
    alterparam wp = $&w
    reset
    op
    if @m.xm3p.msky130_fd_pr__pfet_01v8[gm] < (1 - share)*55m
      let lo = w
    else
      let hi = w
    end
  end
  let wp_um = floor(w*200 + 0.5)/200

  alterparam wn = $&wn_um
  alterparam wp = $&wp_um
  reset
  op
  let idn_ma = i(vsn)*1e3
  let idp_ma = i(vsp)*1e3
  let gmn_ms = @m.xm3n.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gmp_ms = @m.xm3p.msky130_fd_pr__pfet_01v8[gm]*1e3
  let margin_n = @m.xm3n.msky130_fd_pr__nfet_01v8[vds] - @m.xm3n.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_cn = @m.xmcn.msky130_fd_pr__nfet_01v8[vds] - @m.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_p = @m.xm3p.msky130_fd_pr__pfet_01v8[vds] - @m.xm3p.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_cp = @m.xmcp.msky130_fd_pr__pfet_01v8[vds] - @m.xmcp.msky130_fd_pr__pfet_01v8[vdsat]
  print share wn_um wp_um idn_ma idp_ma gmn_ms gmp_ms
  let saturated = (margin_n gt 0) and (margin_cn gt 0) and (margin_p gt 0) and (margin_cp gt 0)
  print margin_n margin_cn margin_p margin_cp saturated
  ac lin 1 1g 1g
  let cin_reuse_pf = imag(-i(vac)/v(drive))/(2*pi*1g)*1e12
  print cin_reuse_pf
  if saturated and (cin_reuse_pf lt cin_best_pf)
    let cin_best_pf = cin_reuse_pf
    let share_best = share
  end
  let index = index + 1
end
print share_best cin_best_pf
.endc
.end
