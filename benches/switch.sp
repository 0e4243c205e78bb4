* switch: on-resistance of GUASH's analog transmission gates over VCMI +- 0.25 V (a make target, `make sizing`).
*
* Each TG is drawn at its schematic size (guash_sampler, guash_cmfb), gates fully on (n at VDD, p at VSS), with
* 1 mV across it while both terminals are swept together from VCMI - 0.25 V to VCMI + 0.25 V (VCMI = 0.47 VDD).
* Figures: the worst on-resistance of each TG over the sweep (r_<tg>_max_ohm), the bottom-plate TG at VCMI
* (r_bot_vcmi_ohm), and track_tau_ns, the sampling network's time constant at the worst input level:
* (50 ohm + mux + sampling TG + bottom TG at VCMI) * 0.54 pF (Cs), an estimate beside the tran bench's figures.

VDD vdd 0 {vdd}
EA a0 0 vdd 0 0.47
VOFF a a0 0

.subckt tgpair a b vdd wn=1 wp=2 lp=0.35 nfn=1 nfp=1
XN b vdd a 0 sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 nf={nfn} ad={int((nfn+1)/2)*wn/nfn*0.29}
+ as={int((nfn+2)/2)*wn/nfn*0.29} pd={2*int((nfn+1)/2)*(wn/nfn+0.29)} ps={2*int((nfn+2)/2)*(wn/nfn+0.29)}
XP a 0 b vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L={lp} nf={nfp} ad={int((nfp+1)/2)*wp/nfp*0.29}
+ as={int((nfp+2)/2)*wp/nfp*0.29} pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)}
.ends

VMUX bmux a 1m
XMUX a bmux vdd tgpair wn=40 wp=480 nfn=4 nfp=24
VSMP bsmp a 1m
XSMP a bsmp vdd tgpair wn=70 wp=80 nfn=7 nfp=4
VBOT bbot a 1m
XBOT a bbot vdd tgpair wn=33 wp=60 nfn=4 nfp=4
VFLP bflp a 1m
XFLP a bflp vdd tgpair wn=16 wp=64 nfn=2 nfp=4
VCMF bcmf a 1m
XCMF a bcmf vdd tgpair wn=1 wp=1

.control
dc voff -0.25 0.25 0.01
let r_mux = 1m / abs(i(vmux))
let r_smp = 1m / abs(i(vsmp))
let r_bot = 1m / abs(i(vbot))
let r_flp = 1m / abs(i(vflp))
let r_cmf = 1m / abs(i(vcmf))
let r_mux_max_ohm = vecmax(r_mux)
let r_samp_max_ohm = vecmax(r_smp)
let r_flip_max_ohm = vecmax(r_flp)
let r_cmfb_max_ohm = vecmax(r_cmf)
meas dc r_bot_vcmi_ohm find r_bot at=0
let track_tau_ns = (50 + vecmax(r_mux + r_smp) + r_bot_vcmi_ohm) * 0.54e-12 * 1e9
print r_mux_max_ohm r_samp_max_ohm r_flip_max_ohm r_cmfb_max_ohm track_tau_ns
.endc
.end
