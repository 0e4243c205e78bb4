* guash_seq: the self-test sequencer (rtl/guash_seq.sv), run in ngspice through
* d_cosim (Icarus, ivlng), with kit-transistor buffers on every pin.
*
* Ports (all logic at VDD/VSS levels, active high):
*   VDD VSS                 supply
*   CKD                     clock, buffered P2: rises at the start of each hold
*   TEST                    low: normal operation, sequencer in reset, outputs 0
*   QA QAN QB QBN           latch A and latch B, Q and QB
*   TSEL TSTEP STRBEN       test controls to the T/H and the latches
*   SELCM SELSZ             latch input mux: held output CM / held step size (both 0: VCTRL window)
*   KICK                    drives VCTRL to a rail for one cycle (recovery test)
*   PASS FAIL DONE          result flags, held until TEST falls
*
* Path: pin (loaded by a kit inverter) -> adc_bridge -> d_cosim (Icarus) ->
* dac_bridge (node <out>_m) -> two kit inverters sized for 20..60 fF -> pin.
* An X from the RTL shows as VDD/2 on <out>_m only: the CMOS driver then
* resolves it to some rail, as silicon would; benches look at both.
*
* The compiled RTL must exist: `make rtl` writes build/rtl/guash_seq.vvp.
* $ROOT is the project's root: the sign-off tool reads .included files into
* the deck and substitutes $ROOT in them too.

* One inverter of kit devices; junctions drawn as 0.29 um of diffusion.
.subckt guash_seq_inv VDD VSS A Y wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends guash_seq_inv

.subckt guash_seq VDD VSS CKD TEST QA QAN QB QBN TSEL TSTEP STRBEN SELCM SELSZ
+ KICK PASS FAIL DONE

* --- input load: a minimum kit inverter on each pin, the gate load (about
* 2 fF) of a real input stage. The bridges read the pins themselves, so that
* a latch output left near mid-supply stays unknown instead of being resolved
* by a buffer into a valid-looking level.
XL1 VDD VSS CKD  ckd_l  guash_seq_inv wn=0.42 wp=0.84
XL2 VDD VSS TEST test_l guash_seq_inv wn=0.42 wp=0.84
XL3 VDD VSS QA   qa_l   guash_seq_inv wn=0.42 wp=0.84
XL4 VDD VSS QAN  qan_l  guash_seq_inv wn=0.42 wp=0.84
XL5 VDD VSS QB   qb_l   guash_seq_inv wn=0.42 wp=0.84
XL6 VDD VSS QBN  qbn_l  guash_seq_inv wn=0.42 wp=0.84

* --- analog to digital ---
* CKD and TEST: one threshold at VDD/2. A band would pass 0 -> X -> 1, which
* Verilog takes as two rising edges: the sequence then ran twice as fast.
ABCK [CKD TEST] [ckd_d test_d] guash_seq_adck
.model guash_seq_adck adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
* Latch outputs: between 0.3 and 0.7 VDD reads as unknown, and so as a fail.
ABQ [QA QAN QB QBN] [qa_d qan_d qb_d qbn_d] guash_seq_adq
.model guash_seq_adq adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=10p fall_delay=10p

* --- the RTL: inputs then outputs, each vector in the module's port order ---
* delay 150p stands for a flop's clock-to-Q.
ASEQ [ckd_d test_d qa_d qan_d qb_d qbn_d]
+ [tsel_d tstep_d strb_d selcm_d selsz_d kick_d pass_d fail_d done_d] guash_seq_rtl
.model guash_seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/guash_seq.vvp"] delay=150p

* --- digital to analog: 30 ps edges into the first output inverter ---
ABOUT [tsel_d tstep_d strb_d selcm_d selsz_d kick_d pass_d fail_d done_d]
+ [tsel_m tstep_m strb_m selcm_m selsz_m kick_m pass_m fail_m done_m] guash_seq_dac
.model guash_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=30p t_fall=30p

* --- output drivers: fan-out 4; last stage 2/4 um: TSEL 10-90 % rise into 50 fF
* measured 144 ps (ff_cold) to 262 ps (ss_cold), small against the 10 ns phases ---
XO1A VDD VSS tsel_m  tsel_b  guash_seq_inv wn=0.5 wp=1
XO1B VDD VSS tsel_b  TSEL    guash_seq_inv wn=2 wp=4
XO2A VDD VSS tstep_m tstep_b guash_seq_inv wn=0.5 wp=1
XO2B VDD VSS tstep_b TSTEP   guash_seq_inv wn=2 wp=4
XO3A VDD VSS strb_m  strb_b  guash_seq_inv wn=0.5 wp=1
XO3B VDD VSS strb_b  STRBEN  guash_seq_inv wn=2 wp=4
XO4A VDD VSS selcm_m selcm_b guash_seq_inv wn=0.5 wp=1
XO4B VDD VSS selcm_b SELCM   guash_seq_inv wn=2 wp=4
XO8A VDD VSS selsz_m selsz_b guash_seq_inv wn=0.5 wp=1
XO8B VDD VSS selsz_b SELSZ   guash_seq_inv wn=2 wp=4
XO9A VDD VSS kick_m  kick_b  guash_seq_inv wn=0.5 wp=1
XO9B VDD VSS kick_b  KICK    guash_seq_inv wn=2 wp=4
XO5A VDD VSS pass_m  pass_b  guash_seq_inv wn=0.5 wp=1
XO5B VDD VSS pass_b  PASS    guash_seq_inv wn=2 wp=4
XO6A VDD VSS fail_m  fail_b  guash_seq_inv wn=0.5 wp=1
XO6B VDD VSS fail_b  FAIL    guash_seq_inv wn=2 wp=4
XO7A VDD VSS done_m  done_b  guash_seq_inv wn=0.5 wp=1
XO7B VDD VSS done_b  DONE    guash_seq_inv wn=2 wp=4

.ends guash_seq
