* ac: the loops of GUASH at one corner, from operating points of a transient in this deck.
*
* The blocks are instantiated one by one (as in guash_th) so that probes can sit between the flip switches'
* side of TA/TB (the sampler) and the core's switched capacitor plates, and between the CMFB's state node
* VCTRL and the VCR gates VCTRLG (the core's two ports that guash_th joins).
* Hold loops: in hold the flipped Cs carry both the differential and the common-mode loop (the CMFB's
* capacitors sit on VCMI in hold). Track loop: in track the CMFB capacitors couple the equalised outputs onto
* VCTRL and VCTRL drives the outputs back through the VCRs (design review R2).
* 1) A transient, input at VCMI: 14 regular cycles, a hold stretched to t_op = 330 ns (the hold op), a track
* stretched to t_trk = 369.5 ns (the track op); then two held full-scale inputs, +FS sampled at 380-390 ns and
* held to 429.5 ns, -FS sampled at 430-440 ns and held to 479.5 ns, for the A0 cross-check (design review O3).
* 2) Hold op: bench-only DC fixtures (a source through 1 GH, switched in only now) hold AIP, AIN and VCTRL at
* their values at t_op, the clock sits low. 3) It must agree with the transient within 2 mV on AIP, AIN,
* VCTRL, OUTP and OUTN (op_err_mv; the post fails otherwise). 4) Four AC runs through the TA/TB probes
* (voltage and current injection, differential and common mode, both sides broken together) give the hold
* loop gains (Middlebrook's double injection) and the amplifier's own differential gain with its real loads.
* 5) Track op: the clock sits high, only VCTRL is held (AIP and AIN sit on VCMI through the bottom-plate
* switches), checked against the transient at t_trk within 2 mV (op_track_err_mv). 6) Two AC runs through the
* VCTRL/VCTRLG probe give the track-phase common-mode loop gain.
* The held full-scale values are printed (hold_od_*_mv = OUTP - OUTN, hold_id_*_mv = AIN - AIP, at t_op for
* zero input and at the two full-scale holds). scripts/guash_measure.py ac computes the figures. At the hold
* op the deck also runs .noise and prints noise_hold_uv (an estimate, see below).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc

* 14 regular cycles, then a hold stretched to 50 ns so that the loop is settled at t_op (330 ns); then the
* stretched track (330-370 ns), a regular hold, and the two full-scale samples, each held for 40 ns (VCKX).
* VCKT is the clock's DC level for the track op (0 in the transient).
.param vhi={fvcmi*vdd+0.25} vlo={fvcmi*vdd-0.25}
VCKP ckp 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VCKG ckg 0 PWL(0 1 289.9n 1 290n 0)
VCKX ckx 0 PWL(0 0 330n 0 330.1n 1 370n 1 370.1n 0 380n 0 380.1n 1 390n 1 390.1n 0 430n 0 430.1n 1 440n 1
+ 440.1n 0)
VCKT ckt 0 0
BCK ck_s 0 V = v(ckp) * v(ckg) + {vdd} * (v(ckx) + v(ckt))
* Input at VCMI, then +FS from 375 ns (in the hold before its track) and -FS from 415 ns (in the +FS hold).
VIP ip_s 0 PWL(0 {fvcmi*vdd} 375n {fvcmi*vdd} 375.1n {vhi} 415n {vhi} 415.1n {vlo})
VIN in_s 0 PWL(0 {fvcmi*vdd} 375n {fvcmi*vdd} 375.1n {vlo} 415n {vlo} 415.1n {vhi})
* Normal mode: the sequencer's outputs low (the logic is not in this deck).
VTS tsel_s 0 0
RTSL tsel_s tsel 50
VTT tstep_s 0 0
RTT tstep_s tstep 50
VSL sel_s 0 0
RSLC sel_s selcm 50
RSLS sel_s selsz 50
RKK sel_s kick 50
VSB strb_s 0 0
RSB strb_s strben 50
VTE test_s 0 0

xclk  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb ckd guash_clkgen
* The probes sit on the plates that flip to the outputs in hold: with MODE low both halves of each Cs (TA1 and TA2
* join on both sides of the probe: tas / ta), with MODE high (the residue mode) Cf's alone (TA1), while Cd's plate
* TA2 goes straight from the sampler's DAC switches to the core. The joints are bench-only resistors set by mode:
* 1 mohm closed, 1 Tohm open (16 Mohm is 1 pF at the lowest analysed frequency, 10 kHz).
xsmp  vdd 0 inp inn vcmi vrp vrn aip ain tas tas2 tbs tbs2 outp outn p1 p1b p1e p1eb p2 p2b tsel tstep mode dp dn mdc
+ guash_sampler
xcore vdd 0 aip ain ta ta2 tb tb2 outp outn vcmi vctrl vctrlg vp vn p1 p1b p2 p2b guash_core
RJA1 tas2 tas {1e-3 + mode*1e12}
RJA2 ta2 ta {1e-3 + mode*1e12}
RJA3 tas2 ta2 {1e-3 + (1 - mode)*1e12}
RJB1 tbs2 tbs {1e-3 + mode*1e12}
RJB2 tb2 tb {1e-3 + mode*1e12}
RJB3 tbs2 tb2 {1e-3 + (1 - mode)*1e12}
xvcr2 vdd 0 vctrlg vp vn mode guash_vcr2
xsadc vdd 0 inp inn vcmi vtp vtn p1 p1b p1e p1eb p2 p2b mdc dp dn guash_subadc
CDP dp 0 20f
CDN dn 0 20f
xst   vdd 0 vctrl vthl vthh vcml vcmh vszl vszh outp outn p2e p1 tsel selcm selsz strben kick qa qan qb qbn
+ guash_selftest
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
* Track-loop probe: the driving side is the CMFB's state node VCTRL, the load side the VCR gates VCTRLG.
VPRC vctrl vctrlg dc 0 ac 0
IIC 0 vctrlg dc 0 ac 0

* DC fixtures, off during the transient.
.model fixsw sw vt=0.5 vh=0.1 ron=1 roff=1e15
VSWC swc 0 0
VSWV swv 0 0
VFA fa 0 0
LFA fa fa2 1e9
SFA fa2 aip swc 0 fixsw
VFN fn 0 0
LFN fn fn2 1e9
SFN fn2 ain swc 0 fixsw
VFC fc 0 0
LFC fc fc2 1e9
SFC fc2 vctrl swv 0 fixsw

.ic v(vctrl)={0.6*vdd}
* Initial guesses for the track op: the stack's nodes at the transient's values at t_trk, set by alterparam and
* reset before that op (below). At ss, 1.98 V, -40 C the track op fails to converge from ngspice's own start
* (gmin and source stepping both fail, and its transient op lands 441 mV away), with nodes on only the switches'
* leakage. A nodeset only starts the iteration: the op is still checked against the transient within 2 mV.
* Until then (the transient's start and the hold op) they are the values the loop aims at.
.param ns_outp={fvcmi*vdd} ns_outn={fvcmi*vdd} ns_aip={fvcmi*vdd} ns_ain={fvcmi*vdd} ns_vp={vdd-0.1} ns_vn=0.1
.nodeset v(outp)={ns_outp} v(outn)={ns_outn} v(aip)={ns_aip} v(ain)={ns_ain} v(vp)={ns_vp} v(vn)={ns_vn}
* The sampler's three re-latch flops (TSEL, TSTEP, TSQ: master and slave) and the self-test latches' outputs,
* bistable at DC with the clock still, start in the state the transient holds them in with TSEL and TSTEP low;
* from ngspice's own start the hold op latched TSEL high (the self-test configuration).
.nodeset v(xsmp.fsmb)={vdd} v(xsmp.tsqi)=0 v(xsmp.ftmb)={vdd} v(xsmp.tstq)=0 v(xsmp.fpmb)={vdd} v(xsmp.tsp)=0
+ v(qa)=0 v(qb)=0 v(qan)={vdd} v(qbn)={vdd}
.save v(aip) v(ain) v(vctrl) v(vctrlg) v(outp) v(outn) v(ta) v(tb) v(vcmi) v(vp) v(vn) v(vdd) i(vprp) i(vprn) i(vprc)
.control
tran 20p 480n
meas tran aip_t find v(aip) at=330n
meas tran ain_t find v(ain) at=330n
meas tran vctrl_t find v(vctrl) at=330n
meas tran outp_t find v(outp) at=330n
meas tran outn_t find v(outn) at=330n
meas tran aip_k find v(aip) at=369.5n
meas tran ain_k find v(ain) at=369.5n
meas tran vctrl_k find v(vctrl) at=369.5n
meas tran outp_k find v(outp) at=369.5n
meas tran outn_k find v(outn) at=369.5n
meas tran aip_p find v(aip) at=429.5n
meas tran ain_p find v(ain) at=429.5n
meas tran outp_p find v(outp) at=429.5n
meas tran outn_p find v(outn) at=429.5n
meas tran aip_m find v(aip) at=479.5n
meas tran ain_m find v(ain) at=479.5n
meas tran outp_m find v(outp) at=479.5n
meas tran outn_m find v(outn) at=479.5n
* the held transfer of the amplifier (A0 cross-check): output and summing-node differences, mV
let hold_od_zero_mv = 1000 * (outp_t - outn_t)
let hold_id_zero_mv = 1000 * (ain_t - aip_t)
let hold_od_pos_mv = 1000 * (outp_p - outn_p)
let hold_id_pos_mv = 1000 * (ain_p - aip_p)
let hold_od_neg_mv = 1000 * (outp_m - outn_m)
let hold_id_neg_mv = 1000 * (ain_m - aip_m)
print hold_od_zero_mv hold_id_zero_mv hold_od_pos_mv hold_id_pos_mv hold_od_neg_mv hold_id_neg_mv
* the hold op
alter vfa dc = $&aip_t
alter vfn dc = $&ain_t
alter vfc dc = $&vctrl_t
alter vswc dc = 1
alter vswv dc = 1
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
* the stack from node voltages (VCR drops; the device figures are in the sizing run)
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
alter iip acmag = 0
alter iin acmag = 0
* Noise of the hold-phase loop at the held output (an estimate: ngspice has no periodic noise analysis, so
* this is the hold state's noise alone; the sampled kT/C of the track is added in the datasheet by formula).
* Integrated over 1 kHz - 10 GHz, differential OUTP - OUTN, in uV rms.
save onoise_spectrum onoise_total inoise_spectrum inoise_total
noise v(outp, outn) vprp dec 20 1k 10G
let noise_hold_uv = 1e6 * sqrt(onoise_total^2)
print noise_hold_uv
* the track op: clock high, AIP and AIN free (on VCMI through the bottom-plate switches), VCTRL held. The
* nodesets take the transient's values at t_trk; reset reloads the circuit with them (the sources' DC and AC
* values return to the deck's, the fixtures open; the plots and the run's mismatch stay).
setplot tran1
meas tran vp_k find v(vp) at=369.5n
meas tran vn_k find v(vn) at=369.5n
alterparam ns_outp = $&outp_k
alterparam ns_outn = $&outn_k
alterparam ns_aip = $&aip_k
alterparam ns_ain = $&ain_k
alterparam ns_vp = $&vp_k
alterparam ns_vn = $&vn_k
reset
alter vswv dc = 1
alter vfc dc = $&vctrl_k
alter vckt dc = 1
op
let k1 = abs(v(aip) - tran1.aip_k)
let k2 = abs(v(ain) - tran1.ain_k)
let k3 = abs(v(vctrl) - tran1.vctrl_k)
let k4 = abs(v(outp) - tran1.outp_k)
let k5 = abs(v(outn) - tran1.outn_k)
let op_track_err_mv = 1000 * max(max(max(k1, k2), max(k3, k4)), k5)
print op_track_err_mv
let op_track_vctrl_mv = 1000 * v(vctrl)
let op_track_ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmi))
print op_track_vctrl_mv op_track_ocm_mv
* track common mode, voltage injection
alter vprc acmag = 1
ac dec 20 10k 20G
* track common mode, current injection
alter vprc acmag = 0
alter iic acmag = 1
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
let tk_vu = ac5.v(vctrlg)
let tk_ix = ac6.i(vprc)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ac.dat real(dm_vu) imag(dm_vu) real(dm_iu) imag(dm_iu) real(dm_vx) imag(dm_vx) real(dm_ix) imag(dm_ix) real(cm_vu) imag(cm_vu) real(cm_iu) imag(cm_iu) real(cm_vx) imag(cm_vx) real(cm_ix) imag(cm_ix) real(aol) imag(aol) real(tk_vu) imag(tk_vu) real(tk_ix) imag(tk_ix)
.endc
.end
