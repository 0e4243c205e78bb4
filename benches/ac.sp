* ac: the hold-phase loops of GUASH at one corner, from the operating point of a transient in this deck.
*
* The blocks are instantiated one by one (as in guash_th) so that a probe can sit between the flip switches'
* side of TA/TB (the sampler) and the core's switched capacitor plates: in hold that is the only path of both
* the differential and the common-mode loop through the flipped Cs (the CMFB's capacitors sit on VCMI in
* hold). 1) A transient of 14 cycles with the input at VCMI, then a hold stretched
* to 45 ns, ends 40 ns into that hold (t_op), where the loop has settled. 2) Bench-only DC fixtures (a source through 1 GH, switched in only now) hold AIP, AIN and VCTRL
* at their values at t_op; the clock source sits at its DC value, low (hold). 3) The operating point must
* agree with the transient at t_op within 2 mV on AIP, AIN, VCTRL, OUTP and OUTN (op_err_mv; the post fails
* otherwise). 4) Four AC runs through the two probes (voltage and current injection, differential and common
* mode, the two sides broken together) give the loop gains (Middlebrook's double injection) and the
* amplifier's own differential gain with its real loads. scripts/guash_measure.py ac computes the figures.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc

* 14 regular cycles, then a hold stretched to 45 ns so that the loop is settled at t_op (40 ns into it).
VCKP ckp 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VCKG ckg 0 PWL(0 1 289.9n 1 290n 0)
BCK ck_s 0 V = v(ckp) * v(ckg)
VIP ip_s 0 {fvcmi*vdd}
VIN in_s 0 {fvcmi*vdd}
* Normal mode: the sequencer's outputs low (the logic is not in this deck).
VTS tsel_s 0 0
RTSL tsel_s tsel 50
VTT tstep_s 0 0
RTT tstep_s tstep 50
VSL sel_s 0 0
RSL sel_s sel 50
VSB strb_s 0 0
RSB strb_s strben 50
VTE test_s 0 0

xclk  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ckd guash_clkgen
xsmp  vdd 0 inp inn vcmi aip ain tas tbs outp outn p1 p1b p1e p1eb p2 p2b tsel tstep guash_sampler
xcore vdd 0 aip ain ta tb outp outn vcmi vctrl vctrl vp vn p1 p1b p2 p2b guash_core
xst   vdd 0 vctrl vthl vthh vszl vszh outp outn p2e p1 tsel sel strben qa qan qb qbn guash_selftest
* the sequencer's input load on CKD and on the latch outputs
CCK ckd 0 2f
CQA qa 0 2f
CQAN qan 0 2f
CQB qb 0 2f
CQBN qbn 0 2f

* Probes: V(driving side) - V(load side) = vpr; current injected into the load side. The driving side is the
* flip switch's end of TA (driven by OUTP in hold), the load side the core's switched plate of CSA.
VPRP tas ta dc 0 ac 0
IIP 0 ta dc 0 ac 0
VPRN tbs tb dc 0 ac 0
IIN 0 tb dc 0 ac 0

* DC fixtures, off during the transient.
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
.save v(aip) v(ain) v(vctrl) v(outp) v(outn) v(ta) v(tb) v(vcmi) v(vp) v(vn) v(vdd) i(vprp) i(vprn)
.control
tran 20p 330n
meas tran aip_t find v(aip) at=330n
meas tran ain_t find v(ain) at=330n
meas tran vctrl_t find v(vctrl) at=330n
meas tran outp_t find v(outp) at=330n
meas tran outn_t find v(outn) at=330n
alter vfa dc = $&aip_t
alter vfn dc = $&ain_t
alter vfc dc = $&vctrl_t
alter vswc dc = 1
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
print op_vctrl_mv op_ocm_err_mv
* the stack from node voltages (VCR drops; the device figures are in the sizing run, benches/stack.sp)
let vcrp_drop_mv = 1000 * (v(vdd) - v(vp))
let vcrn_drop_mv = 1000 * v(vn)
print vcrp_drop_mv vcrn_drop_mv
* differential, voltage injection
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 20 10k 20G
* differential, current injection
alter vprp acmag = 0
alter vprn acmag = 0
alter iip acmag = 1
alter iin acmag = 1
alter iin acphase = 180
ac dec 20 10k 20G
* common mode, voltage injection
alter iip acmag = 0
alter iin acmag = 0
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 0
ac dec 20 10k 20G
* common mode, current injection
alter vprp acmag = 0
alter vprn acmag = 0
alter iip acmag = 1
alter iin acmag = 1
alter iin acphase = 0
ac dec 20 10k 20G
let dm_vu = (ac1.v(ta) - ac1.v(tb)) / 2
let dm_iu = (ac1.i(vprp) - ac1.i(vprn)) / 2
let dm_vx = (ac2.v(ta) - ac2.v(tb)) / 2
let dm_ix = (ac2.i(vprp) - ac2.i(vprn)) / 2
let cm_vu = (ac3.v(ta) + ac3.v(tb)) / 2
let cm_iu = (ac3.i(vprp) + ac3.i(vprn)) / 2
let cm_vx = (ac4.v(ta) + ac4.v(tb)) / 2
let cm_ix = (ac4.i(vprp) + ac4.i(vprn)) / 2
let aol = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(ain) - ac1.v(aip))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ac.dat real(dm_vu) imag(dm_vu) real(dm_iu) imag(dm_iu) real(dm_vx) imag(dm_vx) real(dm_ix) imag(dm_ix) real(cm_vu) imag(cm_vu) real(cm_iu) imag(cm_iu) real(cm_vx) imag(cm_vx) real(cm_ix) imag(cm_ix) real(aol) imag(aol)
.endc
.end
