* inner_loop: the gain of the core's cross-coupled inner loop in the non-overlap gap (design review, repair 1).
*
* In the gap (P1 and P2 both low) every switch on the summing nodes is open: AIP and AIN float, TA and TB float,
* and the neutralising MIMs close a positive-feedback loop AIN -> OUTP -> XCNB -> AIP -> OUTN -> XCNA -> AIN.
* If its gain reached 1 the amplifier would latch in the gap. The CMFB's output equaliser TG5 is on whenever P2 is low,
* in the gaps too, and breaks that loop (with TG5 on P1, as first drawn, L read 1.5-1.75 at ss_cold).
* The core is a black box here (its ports only), so
* the deck runs on the schematic and on the extracted core alike.
* 1) A transient with ideal phases (the clock generator cannot hold both phases low): 15 regular cycles, input
* at VCMI, then the 16th hold stretched to 50 ns (310-360 ns) so that the loop is settled at t_op = 358.5 ns; the
* clock then stops in the gap (P2 low from 359.8 ns, P1 never rises again) for 10 ns. The gap's state is the
* settled hold's, every switch open: the gap lasts 0.3-0.5 ns in operation, too short for the amplifier to move.
* The differential output 10 ns into the stopped gap is printed (gap_od_mv; a latching loop runs to a rail).
* 2) Gap op: bench-only DC fixtures (a source through 1 GH, switched in only now) hold AIP, AIN, TA, TB and
* VCTRL, the nodes that float in the gap, at their values at t_op, and VGAP holds every phase in the gap state.
* It must agree with the transient at t_op within 2 mV on those nodes and on OUTP and OUTN (op_err_mv; the post
* fails otherwise). The CMFB's own plates float inside the core and take their op from leakage: they load
* OUTP/OUTN only through the CMFB capacitors.
* 3) Two AC runs: a unit differential source drives the summing nodes through 1 fF each (CIJP, CIJN); run 1 with
* the loop active, run 2 with OUTP and OUTN AC-grounded by 1 mF (CGP, CGN, 1 aF in the other runs). With v1 and
* v0 the summing nodes' differential response (AIN - AIP) of each, the loop gain is L = 1 - v0/v1
* (scripts/guash_review.py inner_loop). Diagnostics: the amplifier's gain in the gap (ag) and, from v0, each
* summing node's capacitance to AC ground with the outputs grounded (2 * 1 fF / |v0|).
* mode: 0 = track-and-hold, 1 = residue amplifier (the fixture's MODE source): with MODE high the second VCR pair
* raises the stack current and the summing-node dummies are on. The halves' plates TA1, TA2 (TB1, TB2) float
* apart in the gap, each with its own fixture. DP and DN are held low (D = 0: no sub-ADC in this deck).

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.param mode=0

xsmp  vdd 0 inp inn vcmi vrp vrn aip ain ta ta2 tb tb2 outp outn p1 p1b p1e p1eb p2 p2b tsel tstep mode dp dn mdc
+ guash_sampler
xcore vdd 0 aip ain ta ta2 tb tb2 outp outn vcmi vctrl vctrl vp vn p1 p1b p2 p2b guash_core
xvcr2 vdd 0 vctrl vp vn mode guash_vcr2
VDPL dp 0 0
VDNL dn 0 0
xst   vdd 0 vctrl vthl vthh vcml vcmh vszl vszh outp outn p2e p1 tsel selcm selsz strben kick qa qan qb qbn
+ guash_selftest
* the sequencer's input load on the latch outputs
CQA qa 0 2f
CQAN qan 0 2f
CQB qb 0 2f
CQBN qbn 0 2f

* Ideal phases, 20 ns period, edges 0.3 ns, the clock generator's order: track (P1, P1E) from 0, P1E falls
* 0.2 ns before P1, P2 rises 0.4 ns after P1 is low, P2E falls 0.4 ns before P2, P2 low 0.2 ns before P1
* rises. VEN stops the pulses at 312 ns, inside the 16th hold, which VHX and VHXE stretch to 359.5 ns; VGAP = 1
* forces the gap state at DC.
VTR tr 0 PULSE(1 0 9.5n 0.3n 0.3n 10.2n 20n)
VTRE tre 0 PULSE(1 0 9.3n 0.3n 0.3n 10.4n 20n)
VHD hd 0 PULSE(0 1 10.2n 0.3n 0.3n 9.0n 20n)
VHE hde 0 PULSE(0 1 10.2n 0.3n 0.3n 8.6n 20n)
VEN en 0 PWL(0 1 312n 1 312.05n 0)
VHX hx 0 PWL(0 0 311n 0 311.05n 1 359.5n 1 359.8n 0)
VHXE hxe 0 PWL(0 0 311n 0 311.05n 1 359.1n 1 359.4n 0)
VGAP gap 0 0
BP1  p1  0 V = {vdd} * v(tr) * v(en) * (1 - v(gap))
BP1E p1e 0 V = {vdd} * v(tre) * v(en) * (1 - v(gap))
BP2  p2  0 V = {vdd} * max(v(hd) * v(en), v(hx)) * (1 - v(gap))
BP2E p2e 0 V = {vdd} * max(v(hde) * v(en), v(hxe)) * (1 - v(gap))
BP1B p1b 0 V = {vdd} - v(p1)
BP1EB p1eb 0 V = {vdd} - v(p1e)
BP2B p2b 0 V = {vdd} - v(p2)
* the clock pin (not used: the phases are ideal) and the input at VCMI
VCK ck_s 0 0
VIP ip_s 0 {fvcmi*vdd}
VIN in_s 0 {fvcmi*vdd}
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
VTS2 test_s 0 0

* Injection into the summing nodes (1 fF each, opposite phases) and the outputs' AC grounds (altered to 1 mF).
VIJP ijp 0 dc 0 ac 0
VIJN ijn 0 dc 0 ac 0
CIJP ijp aip 1f
CIJN ijn ain 1f
CGP outp 0 1a
CGN outn 0 1a

* DC fixtures, off during the transient.
.model fixsw sw vt=0.5 vh=0.1 ron=1 roff=1e15
VSWF swf 0 0
VFA fa 0 0
LFA fa fa2 1e9
SFA fa2 aip swf 0 fixsw
VFN fn 0 0
LFN fn fn2 1e9
SFN fn2 ain swf 0 fixsw
VFTA fta 0 0
LFTA fta fta2 1e9
SFTA fta2 ta swf 0 fixsw
VFTB ftb 0 0
LFTB ftb ftb2 1e9
SFTB ftb2 tb swf 0 fixsw
VFTA2 fta2x 0 0
LFTA2 fta2x fta2y 1e9
SFTA2 fta2y ta2 swf 0 fixsw
VFTB2 ftb2x 0 0
LFTB2 ftb2x ftb2y 1e9
SFTB2 ftb2y tb2 swf 0 fixsw
VFC fc 0 0
LFC fc fc2 1e9
SFC fc2 vctrl swf 0 fixsw

.ic v(vctrl)={0.6*vdd}
.save v(aip) v(ain) v(ta) v(tb) v(ta2) v(tb2) v(vctrl) v(outp) v(outn) v(vcmi) v(p2)
.control
tran 20p 370n
meas tran aip_t find v(aip) at=358.5n
meas tran ain_t find v(ain) at=358.5n
meas tran ta_t find v(ta) at=358.5n
meas tran tb_t find v(tb) at=358.5n
meas tran ta2_t find v(ta2) at=358.5n
meas tran tb2_t find v(tb2) at=358.5n
meas tran vctrl_t find v(vctrl) at=358.5n
meas tran outp_t find v(outp) at=358.5n
meas tran outn_t find v(outn) at=358.5n
meas tran vcmi_t find v(vcmi) at=358.5n
* the held state at t_op and the stopped gap 10 ns on (369.8 ns), mV
meas tran outp_g find v(outp) at=369.8n
meas tran outn_g find v(outn) at=369.8n
let hold_id_mv = 1000 * (ain_t - aip_t)
let hold_od_mv = 1000 * (outp_t - outn_t)
let hold_ocm_mv = 1000 * ((outp_t + outn_t) / 2 - vcmi_t)
let gap_od_mv = 1000 * (outp_g - outn_g)
let gap_ocm_mv = 1000 * ((outp_g + outn_g) / 2 - vcmi_t)
print hold_id_mv hold_od_mv hold_ocm_mv gap_od_mv gap_ocm_mv
* the gap op
alter vfa dc = $&aip_t
alter vfn dc = $&ain_t
alter vfta dc = $&ta_t
alter vftb dc = $&tb_t
alter vfta2 dc = $&ta2_t
alter vftb2 dc = $&tb2_t
alter vfc dc = $&vctrl_t
alter vswf dc = 1
alter vgap dc = 1
op
let e1 = abs(v(aip) - tran1.aip_t)
let e2 = abs(v(ain) - tran1.ain_t)
let e3 = abs(v(ta) - tran1.ta_t)
let e4 = abs(v(tb) - tran1.tb_t)
let e5 = abs(v(vctrl) - tran1.vctrl_t)
let e6 = abs(v(outp) - tran1.outp_t)
let e7 = abs(v(outn) - tran1.outn_t)
let e8 = max(abs(v(ta2) - tran1.ta2_t), abs(v(tb2) - tran1.tb2_t))
let op_err_mv = 1000 * max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(e7, e8)))
print op_err_mv
print v(aip) v(ain) v(ta) v(tb) v(vctrl) v(outp) v(outn)
* run 1: the loop active
alter vijp acmag = 1
alter vijn acmag = 1
alter vijn acphase = 180
ac dec 20 1k 10G
* run 2: the outputs AC-grounded
alter cgp = 1m
alter cgn = 1m
ac dec 20 1k 10G
let v1 = ac1.v(ain) - ac1.v(aip)
let v0 = ac2.v(ain) - ac2.v(aip)
* the amplifier's differential gain in the gap, (OUTP - OUTN) / (AIN - AIP) of run 1 (a diagnostic)
let ag = (ac1.v(outp) - ac1.v(outn)) / v1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata inner_loop.dat real(v1) imag(v1) real(v0) imag(v0) real(ag) imag(ag)
.endc
.end
