* core_ac: open-loop differential DC gain of the drawn core (guash_core alone, extracted) in its hold-phase loop.
*
* The core with its real loads: 300 fF on each output, the flip switches TA->OUTP and TB->OUTN as kit
* transmission gates (the sampler's sizes), and for the track phase the sampler's sampling switches (TA/TB to
* the input, here VCMI) and bottom-plate switches (AIP/AIN to VCMI), also as kit gates. VCMI = 0.47*VDD through
* 50 ohm; VCTRL joined to VCTRLG (as in guash_th). Everything is fed from {vdd}.
* 1) A transient of 14 regular cycles (P1 track, P2 hold, 50 MHz, 0.5 ns non-overlap), then P1 stays low and P2
*    high: the hold is stretched, and the operating point is taken 40 ns into it (t_op), where it has settled.
* 2) Bench-only DC fixtures (a source through 1 GH, switched in only now) hold AIP, AIN and VCTRL at their values
*    at t_op; they are open at every analysed frequency. The clocks stay static: P1 low, P2 high (hold).
* 3) The operating point must agree with the transient at t_op within 2 mV on AIP, AIN, VCTRL, OUTP and OUTN
*    (op_err_mv); otherwise the deck prints no gain and the run fails.
* 4) One AC run with a differential voltage injected between the flip switches and TA/TB gives the core's own
*    signed differential gain (OUTP-OUTN)/(AIP-AIN) at 10 kHz (gain_signed, +A for a correct core, since AIN
*    drives OUTP through an inverter); gain_db = 20*log10 of it, -120 dB if its sign is wrong.

VDD vdd 0 {vdd}
ECM vcm_s 0 vdd 0 0.47
RCM vcm_s vcmi 50

* two-phase clocks; after 14 tracks P1 stays low and P2 rises for good (the gate g falls before 270.5 ns)
VP1G p1g 0 PULSE(0 1 0.5n 100p 100p 9.3n 20n)
VP2G p2g 0 PULSE(0 1 10.5n 100p 100p 9.3n 20n)
VGT g 0 PWL(0 1 270.3n 1 270.4n 0)
* VHLD (0 in the transient, 1 from the operating point on) holds the hold state at DC: the sources' own DC values
* are their t = 0 values (P1 and P2 both low, the non-overlap gap), which is not the state the transient reached.
VHLD hld 0 0
BP1 p1 0 V = {vdd} * v(p1g) * v(g) * (1 - v(hld))
BP2 p2 0 V = {vdd} * max(v(p2g) * v(g) + 1 - v(g), v(hld))
BP1B p1b 0 V = {vdd} - v(p1)
BP2B p2b 0 V = {vdd} - v(p2)

* the core (VCTRL and VCTRLG joined)
xcore vdd 0 aip ain ta ta tb tb outp outn vcmi vctrl vctrl vp vn p1 p1b p2 p2b guash_core
CLP outp 0 300f
CLN outn 0 300f

* kit transmission gates of the sampler: sampling (P1) 70/0.15 + 80/0.35, bottom plate (P1) 30/0.15 + 60/0.35,
* flip (P2) 16/0.15 + 64/0.35; n and p lvt
.subckt benchtg a b ck ckb vdd vss wn=1 nfn=1 wp=1 nfp=1
XN a ck b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf={nfn} ad={int((nfn+1)/2)*wn/nfn*0.29} as={int((nfn+2)/2)*wn/nfn*0.29}
+ pd={2*int((nfn+1)/2)*(wn/nfn+0.29)} ps={2*int((nfn+2)/2)*(wn/nfn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0
XP a ckb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf={nfp} ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0
.ends
xsa ta vcmi p1 p1b vdd 0 benchtg wn=70 nfn=7 wp=80 nfp=4
xsb tb vcmi p1 p1b vdd 0 benchtg wn=70 nfn=7 wp=80 nfp=4
xba ain vcmi p1 p1b vdd 0 benchtg wn=30 nfn=4 wp=60 nfp=4
xbb aip vcmi p1 p1b vdd 0 benchtg wn=30 nfn=4 wp=60 nfp=4
xfa outp tas p2 p2b vdd 0 benchtg wn=16 nfn=2 wp=64 nfp=4
xfb outn tbs p2 p2b vdd 0 benchtg wn=16 nfn=2 wp=64 nfp=4

* AC injection between the flip switches and the switched plates (0 V at DC)
VPRP tas ta dc 0 ac 0
VPRN tbs tb dc 0 ac 0

* DC fixtures, off during the transient
.model fixsw sw vt=0.5 vh=0.1 ron=1 roff=1e15
VSWC swc 0 0
VFA fa 0 0
LFA fa fa2 1e9
SFA fa2 aip swc 0 fixsw
VFN fn 0 0
LFN fn fn2 1e9
SFN fn2 ain swc 0 fixsw
VFC fc 0 0
LFC fc fc2 1e9
SFC fc2 vctrl swc 0 fixsw

.ic v(vctrl)={0.6*vdd}
.save v(aip) v(ain) v(vctrl) v(outp) v(outn) v(ta) v(tb) v(vcmi) v(vp) v(vn) v(vdd)
.control
tran 20p 310.5n
meas tran aip_t find v(aip) at=310.5n
meas tran ain_t find v(ain) at=310.5n
meas tran vctrl_t find v(vctrl) at=310.5n
meas tran outp_t find v(outp) at=310.5n
meas tran outn_t find v(outn) at=310.5n
alter vfa dc = $&aip_t
alter vfn dc = $&ain_t
alter vfc dc = $&vctrl_t
alter vswc dc = 1
alter vhld dc = 1
op
let e1 = abs(v(aip) - tran1.aip_t)
let e2 = abs(v(ain) - tran1.ain_t)
let e3 = abs(v(vctrl) - tran1.vctrl_t)
let e4 = abs(v(outp) - tran1.outp_t)
let e5 = abs(v(outn) - tran1.outn_t)
let op_err_mv = 1000 * max(max(max(e1, e2), max(e3, e4)), e5)
print op_err_mv
let op_vctrl_mv = 1000 * v(vctrl)
let op_ocm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmi))
let vcrp_drop_mv = 1000 * (v(vdd) - v(vp))
let vcrn_drop_mv = 1000 * v(vn)
print op_vctrl_mv op_ocm_err_mv vcrp_drop_mv vcrn_drop_mv
* differential voltage injection
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 10 10k 10G
let a = (v(outp) - v(outn)) / (v(aip) - v(ain))
let gain_signed = real(a[0])
print gain_signed
if op1.op_err_mv < 2
  if gain_signed > 1e-6
    let gain_db = 20 * log10(gain_signed)
  else
    let gain_db = -120
  end
  print gain_db
else
  echo "core_ac: the operating point differs from the transient by more than 2 mV: no gain printed"
end
.endc
.end
