* Bench fixture of the whole-circuit decks (tran, ac, startup, selftest, offset): the references, the
* source impedances and the output loads. The deck itself defines the supply source VDD (node vdd), the
* signal sources ck_s (clock), ip_s / in_s (input), test_s (TEST), each through 50 ohm here, and the
* circuit: guash_th (with benches/guash_th.inc), or its blocks one by one (ac).
.include $ROOT/spice/guash_seq.spice
.include $ROOT/spice/guash_th.spice

* Bench references, as fractions of the supply (datasheet, "Bench references"): VCMI from a divider buffer,
* so that it follows a supply ramp; the self-test's thresholds. Window VTHL..VTHH for VCTRL: the low edge is
* 0.35 VDD, since the stack's VCTRL reaches 0.398 VDD at the sf crossing (1.62 V, -40 C), where 0.40 VDD failed
* five good parts in ten mismatch samples (doc/failures.md, 22); VCTRL spans 0.40-0.59 VDD over the corners and
* crossings. Common-mode window VCML..VCMH: VCMI +- 0.06 VDD (+-97 mV at 1.62 V) against a hold CM within
* +-26 mV of VCMI at every corner and crossing, the half offset and three latch sigmas. Size window: the held
* step's nominal value is 2*Ct*VDD/Cs = 0.2236 VDD (0.2246 VDD by the MIM edge-term model they were placed
* with, 0.4 % more); its edges are a*fszl*VDD and a*fszh*VDD with a the
* self-test's sampling divider (0.88 at tt, 6 x 6 um caps: the edges the latches saw at the slow, typical and
* fast corners lay within +-3 % of their mean, selftest bench), set for 84 % and 112 % of that nominal (the mean
* of the edges the latches saw over the five corners; 0.212 and 0.277 before the sampling capacitors' dummy
* switches, which lowered the edges by 1.4 and 2.3 points, doc/notes_selftest_o2.md): a good
* part holds 89-95 % of it (finite gain and the summing nodes' parasitics), a half-dead amplifier (closed-loop
* gain 0.78) about 73 %.
.param fvcmi=0.47 fthl=0.35 fthh=0.87 fcml=0.41 fcmh=0.53 fszl=0.215 fszh=0.283
ECM  vcm_s 0 vdd 0 {fvcmi}
RCM  vcm_s vcmi 50
ETHL thl_s 0 vdd 0 {fthl}
RTHL thl_s vthl 50
ETHH thh_s 0 vdd 0 {fthh}
RTHH thh_s vthh 50
ECML cml_s 0 vdd 0 {fcml}
RCML cml_s vcml 50
ECMH cmh_s 0 vdd 0 {fcmh}
RCMH cmh_s vcmh 50
ESZL szl_s 0 vdd 0 {fszl}
RSZL szl_s vszl 50
ESZH szh_s 0 vdd 0 {fszh}
RSZH szh_s vszh 50

* The residue-amplifier mode's references (architecture, "New ports"): the DAC references VRP, VRN = VCMI +- 0.25 V
* and the sub-ADC's thresholds VTP, VTN = VCMI +- 62.5 mV (+-VR/4 differential), each an ideal source through
* 50 ohm. MODE (static) from the deck's parameter mode: 0 = track-and-hold (every bench of the T/H's rows),
* 1 = residue amplifier. All follow the supply (a start-up ramp), at their values once it is up.
.param mode=0
BRP vrp_s 0 V=({fvcmi}+0.25/{vdd})*V(vdd)
RRP vrp_s vrp 50
BRN vrn_s 0 V=({fvcmi}-0.25/{vdd})*V(vdd)
RRN vrn_s vrn 50
BTP vtp_s 0 V=({fvcmi}+0.0625/{vdd})*V(vdd)
RTP vtp_s vtp 50
BTN vtn_s 0 V=({fvcmi}-0.0625/{vdd})*V(vdd)
RTN vtn_s vtn 50
EMD md_s 0 vdd 0 {mode}
RMD md_s mode 50

* Signals through 50 ohm.
RCK ck_s clk 50
RIP ip_s inp 50
RIN in_s inn 50
RTS test_s test 50

* Load: the next stage on each output.
CLP outp 0 300f
CLN outn 0 300f
