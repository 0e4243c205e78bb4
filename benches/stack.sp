* stack: the amplifier's bias and stack at the hold-phase operating point (a sizing deck, no row).
*
* Run with `signoff sim signoff/guash.toml stack --corner C --schematic` (device probes name schematic devices).
* Whole circuit (guash_th), normal mode. 1) A transient of 14 cycles with the input at VCMI, then a hold stretched
* to 45 ns, ends 40 ns into that hold (t_op = 330 ns), as in the ac bench. 2) Bench-only DC fixtures (a source
* through 1 GH, switched in only now) hold AIP, AIN and VCTRL at their values at t_op and an operating point is
* solved there (op_err_mv: its largest difference from the transient on AIP, AIN, VCTRL, OUTP, OUTN). 3) The
* same with a full-scale input (INP - INN = +0.5 V sampled), so that OUTP sits at VCMI + 0.25 V and OUTN at
* VCMI - 0.25 V: each inverter device's Vds at its swing end (MP1 and MN2 at their smallest).
*
* Printed (mV, uA, 1/V), for MVP, MP1, MN1, MVN: vds, vdsat (region: |Vds| against vdsat), vth (at the device's
* own bias, DIBL and body included), vov = |Vgs| - |vth|, gm/Id, gds/Id, gm/gds and f_T = gm/(2 pi Cgg) in GHz;
* the stack current, VP, VN, VCTRL, VCMI; the two stack sums of the architecture:
*   n: VCMI - Vtn,inv  against  VN + Vov,n            (sumn_lhs_mv, sumn_rhs_mv)
*   p: VDD - VCMI - |Vtp,inv|  against  (VDD - VP) + Vov,p   (sump_lhs_mv, sump_rhs_mv)
* (they differ by the inverter gate's offset from VCMI, AIN - VCMI, printed as gate_err_mv), and at the swing
* ends (prefix fs_) each inverter device's Vds and vdsat.

VDD vdd 0 {vdd}
.include $ROOT/benches/guash_fixture.inc
.include $ROOT/benches/guash_th.inc

* 14 regular cycles, then a hold stretched to 45 ns (t_op 40 ns into it).
VCKP ckp 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VCKG ckg 0 PWL(0 1 289.9n 1 290n 0)
BCK ck_s 0 V = v(ckp) * v(ckg)
VIP ip_s 0 {fvcmi*vdd}
VIN in_s 0 {fvcmi*vdd}
VTS test_s 0 0

* DC fixtures on the summing nodes and VCTRL, off during the transients.
.model fixsw sw vt=0.5 vh=0.1 ron=1 roff=1e15
VSWC swc 0 0
VFA fa 0 0
LFA fa fa2 1e9
SFA fa2 xth.aip swc 0 fixsw
VFN fn 0 0
LFN fn fn2 1e9
SFN fn2 xth.ain swc 0 fixsw
VFC fc 0 0
LFC fc fc2 1e9
SFC fc2 xth.vctrl swc 0 fixsw

.ic v(xth.vctrl)={0.6*vdd}
.save v(vdd) v(xth.aip) v(xth.ain) v(xth.vctrl) v(outp) v(outn) v(vcmi) v(xth.vp) v(xth.vn)
.control
* 1) input at VCMI
tran 20p 330n
meas tran aip_t find v(xth.aip) at=330n
meas tran ain_t find v(xth.ain) at=330n
meas tran vctrl_t find v(xth.vctrl) at=330n
meas tran outp_t find v(outp) at=330n
meas tran outn_t find v(outn) at=330n
meas tran vcmi_t find v(vcmi) at=330n
alter vfa dc = $&aip_t
alter vfn dc = $&ain_t
alter vfc dc = $&vctrl_t
alter vswc dc = 1
op
let e1 = abs(v(xth.aip) - tran1.aip_t)
let e2 = abs(v(xth.ain) - tran1.ain_t)
let e3 = abs(v(xth.vctrl) - tran1.vctrl_t)
let e4 = abs(v(outp) - tran1.outp_t)
let e5 = abs(v(outn) - tran1.outn_t)

let op_err_mv = 1000 * max(max(max(e1, e2), max(e3, e4)), e5)
print op_err_mv
let vp = v(xth.vp)
let vn = v(xth.vn)
let vctrl_mv = 1000 * v(xth.vctrl)
let vcmi_mv = 1000 * v(vcmi)
let vp_mv = 1000 * vp
let vn_mv = 1000 * vn
let ocm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmi))
let gate_err_mv = 1000 * ((v(xth.aip) + v(xth.ain)) / 2 - v(vcmi))
let vcr_p_drop_mv = 1000 * (v(vdd) - vp)
let vcr_n_drop_mv = 1000 * vn
let stack_ua = 1e6 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[id])
print vctrl_mv vcmi_mv vp_mv vn_mv ocm_err_mv gate_err_mv stack_ua vcr_p_drop_mv vcr_n_drop_mv
* MVP
let id = abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[id])
let mvp_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[vds])
let mvp_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mvp_vth_mv = 1000 * abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[vth])
let mvp_vov_mv = 1000 * abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - mvp_vth_mv
let mvp_gm_us = 1e6 * @m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[gm]
let mvp_gmid = @m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[gm] / id
let mvp_gdsid = @m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[gds] / id
let mvp_gmgds = @m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[gds]
let mvp_cgg_ff = 1e15 * abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[cgg])
let mvp_ft_ghz = 1e-9 * @m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[gm] / (2 * 3.14159265 * abs(@m.xth.xcore.xamp.xmvp.msky130_fd_pr__pfet_01v8_lvt[cgg]))
print mvp_vds_mv mvp_vdsat_mv mvp_vth_mv mvp_vov_mv mvp_gm_us mvp_gmid mvp_gdsid mvp_gmgds mvp_cgg_ff mvp_ft_ghz
* MP1
let id = abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let mp1_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
let mp1_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mp1_vth_mv = 1000 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let mp1_vov_mv = 1000 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - mp1_vth_mv
let mp1_gm_us = 1e6 * @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let mp1_gmid = @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] / id
let mp1_gdsid = @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds] / id
let mp1_gmgds = @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let mp1_cgg_ff = 1e15 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[cgg])
let mp1_ft_ghz = 1e-9 * @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] / (2 * 3.14159265 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[cgg]))
print mp1_vds_mv mp1_vdsat_mv mp1_vth_mv mp1_vov_mv mp1_gm_us mp1_gmid mp1_gdsid mp1_gmgds mp1_cgg_ff mp1_ft_ghz
* MN1
let id = abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[id])
let mn1_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds])
let mn1_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn1_vth_mv = 1000 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth])
let mn1_vov_mv = 1000 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vgs]) - mn1_vth_mv
let mn1_gm_us = 1e6 * @m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let mn1_gmid = @m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] / id
let mn1_gdsid = @m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] / id
let mn1_gmgds = @m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let mn1_cgg_ff = 1e15 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[cgg])
let mn1_ft_ghz = 1e-9 * @m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * 3.14159265 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[cgg]))
print mn1_vds_mv mn1_vdsat_mv mn1_vth_mv mn1_vov_mv mn1_gm_us mn1_gmid mn1_gdsid mn1_gmgds mn1_cgg_ff mn1_ft_ghz
* MVN
let id = abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[id])
let mvn_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[vds])
let mvn_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mvn_vth_mv = 1000 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[vth])
let mvn_vov_mv = 1000 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[vgs]) - mvn_vth_mv
let mvn_gm_us = 1e6 * @m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[gm]
let mvn_gmid = @m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[gm] / id
let mvn_gdsid = @m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[gds] / id
let mvn_gmgds = @m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[gds]
let mvn_cgg_ff = 1e15 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[cgg])
let mvn_ft_ghz = 1e-9 * @m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * 3.14159265 * abs(@m.xth.xcore.xamp.xmvn.msky130_fd_pr__nfet_01v8_lvt[cgg]))
print mvn_vds_mv mvn_vdsat_mv mvn_vth_mv mvn_vov_mv mvn_gm_us mvn_gmid mvn_gdsid mvn_gmgds mvn_cgg_ff mvn_ft_ghz
* one inverter: the NMOS share of gm and its own gain (gmn + gmp)/(gdsn + gdsp)
let gm_n_share = mn1_gm_us / (mn1_gm_us + mp1_gm_us)
let inv_gain_db = 20 * log10((@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]) / (@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]))
print gm_n_share inv_gain_db
* the two stack sums
let sumn_lhs_mv = vcmi_mv - mn1_vth_mv
let sumn_rhs_mv = vn_mv + mn1_vov_mv
let sump_lhs_mv = 1000 * v(vdd) - vcmi_mv - mp1_vth_mv
let sump_rhs_mv = vcr_p_drop_mv + mp1_vov_mv
print sumn_lhs_mv sumn_rhs_mv sump_lhs_mv sump_rhs_mv
* 2) full-scale input: OUTP at VCMI + 0.25 V, OUTN at VCMI - 0.25 V
alter vswc dc = 0
let vhi = tran1.vcmi_t + 0.25
let vlo = tran1.vcmi_t - 0.25
alter vip dc = $&vhi
alter vin dc = $&vlo
tran 20p 330n
meas tran aip_t find v(xth.aip) at=330n
meas tran ain_t find v(xth.ain) at=330n
meas tran vctrl_t find v(xth.vctrl) at=330n
meas tran outp_t find v(outp) at=330n
meas tran outn_t find v(outn) at=330n
meas tran vcmi_t find v(vcmi) at=330n
alter vfa dc = $&aip_t
alter vfn dc = $&ain_t
alter vfc dc = $&vctrl_t
alter vswc dc = 1
op
let e1 = abs(v(xth.aip) - tran2.aip_t)
let e2 = abs(v(xth.ain) - tran2.ain_t)
let e3 = abs(v(xth.vctrl) - tran2.vctrl_t)
let e4 = abs(v(outp) - tran2.outp_t)
let e5 = abs(v(outn) - tran2.outn_t)

let fs_op_err_mv = 1000 * max(max(max(e1, e2), max(e3, e4)), e5)
let fs_outp_mv = 1000 * (v(outp) - v(vcmi))
let fs_outn_mv = 1000 * (v(outn) - v(vcmi))
print fs_op_err_mv fs_outp_mv fs_outn_mv
let fs_mp1_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
let fs_mp1_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print fs_mp1_vds_mv fs_mp1_vdsat_mv
let fs_mn1_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds])
let fs_mn1_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print fs_mn1_vds_mv fs_mn1_vdsat_mv
let fs_mp2_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])
let fs_mp2_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print fs_mp2_vds_mv fs_mp2_vdsat_mv
let fs_mn2_vds_mv = 1000 * abs(@m.xth.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds])
let fs_mn2_vdsat_mv = 1000 * abs(@m.xth.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print fs_mn2_vds_mv fs_mn2_vdsat_mv
let fs_vds_min_mv = min(min(fs_mp1_vds_mv, fs_mn1_vds_mv), min(fs_mp2_vds_mv, fs_mn2_vds_mv))
print fs_vds_min_mv
.endc
.end
