* seq: smoke bench of the self-test sequencer guash_seq (d_cosim + kit buffers)
*
* CKD: 50 MHz, 100 ps edges, through 50 ohm; rising edges at 1 ns + k*20 ns.
* Edge n of a case is the n-th CKD edge after TEST rises; the sequencer reads
* the latches at edges 8 (window), 10 (CM), 12 (size), 14 (kicked VCTRL) and
* 17 (recovered VCTRL), and raises DONE at edge 17 (WAIT = 4, REC = 3).
* Case 1 (passing latches): TEST rises at 50 ns (late in the hold that starts
* at 41 ns); edge n at 41 + 20n ns. Both pairs read (1,0) except at the kick
* read (edge 14, 321 ns), where latch B reads (0,1): QB low, QBN high from
* 310 to 330 ns, as for VCTRL kicked to VDD.
* Case 2 (latch B stuck: QB low, QBN high): TEST falls at 420 ns, the latch
* sources change at 430 ns, TEST rises again at 450 ns.
* Case 3 (latch B good again, QA left at VDD/2, an unresolved latch): TEST
* falls at 820 ns, sources change at 830 ns, TEST rises at 850 ns.
* Each output carries 50 fF, inside the 20..60 fF that the analog blocks present.
* Figures:
*   seq_done_cycles   CKD edges from TEST rising to DONE rising (case 1)
*   seq_pass          1 if PASS high and FAIL low at DONE (case 1)
*   seq2_done_cycles  the same for case 2
*   seq2_fail         1 if FAIL high and PASS low at DONE (case 2)
*   seq3_done_cycles, seq3_fail   the same for case 3
*   seq_x             1 if any output, at its pin or at its dac_bridge node
*                     inside the wrapper (where an X from the RTL shows), sits
*                     between 0.3 and 0.7 VDD at any time point from 3 to 19 ns
*                     after a CKD edge, else 0
*   seq_selcm_cycles, seq_selsz_cycles, seq_kick_cycles   CKD edges from TEST
*                     rising to SELCM, SELSZ, KICK rising (case 1; 8, 10, 12)
*   seq_ck_tsel_ns    CKD rising (50%) to TSEL rising (50%)
*   seq_ck_done_ns    CKD rising (50%) to DONE rising (50%), case 1
*   seq_tsel_rise_ps  TSEL 10-90% rise time into 50 fF

.include $ROOT/spice/guash_seq.spice

VDD vdd 0 {vdd}

VCK ck_s 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)
RCK ck_s ckd 50
VTEST test_s 0 PWL(0 0 50n 0 50.1n {vdd} 420n {vdd} 420.1n 0 450n 0 450.1n {vdd}
+ 820n {vdd} 820.1n 0 850n 0 850.1n {vdd})
RTEST test_s test 50

* Latch outputs: pass pattern, latch B (0,1) from 310 to 330 ns for the kick
* read; latch B stuck (QB low, QBN high) from 430 ns; latch B good and QA at
* VDD/2 from 830 ns.
VQA  qa_s  0 PWL(0 {vdd} 830n {vdd} 830.1n {0.5*vdd})
RQA  qa_s  qa 50
VQAN qan_s 0 0
RQAN qan_s qan 50
VQB  qb_s  0 PWL(0 {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 430n {vdd} 430.1n 0
+ 830n 0 830.1n {vdd})
RQB  qb_s  qb 50
VQBN qbn_s 0 PWL(0 0 310n 0 310.1n {vdd} 330n {vdd} 330.1n 0 430n 0 430.1n {vdd}
+ 830n {vdd} 830.1n 0)
RQBN qbn_s qbn 50

XSEQ vdd 0 ckd test qa qan qb qbn tsel tstep strben selcm selsz kick pass fail done
+ guash_seq

CL1 tsel   0 50f
CL2 tstep  0 50f
CL3 strben 0 50f
CL4 selcm  0 50f
CL5 selsz  0 50f
CL6 kick   0 50f
CL7 pass   0 50f
CL8 fail   0 50f
CL9 done   0 50f

.save v(vdd) v(ckd) v(test) v(tsel) v(tstep) v(strben) v(selcm) v(selsz) v(kick)
+ v(pass) v(fail) v(done)
+ v(xseq.tsel_m) v(xseq.tstep_m) v(xseq.strb_m) v(xseq.selcm_m) v(xseq.selsz_m)
+ v(xseq.kick_m) v(xseq.pass_m) v(xseq.fail_m) v(xseq.done_m)

.control
tran 20p 1220n 0 100p

let vs = mean(v(vdd))
let vh = 0.5*vs
let per = 20n

* Sentinels: a measure that fails leaves its vector at -1, and the figures built on it say so.
let t_ck1 = -1
let t_test = -1
let t_done = -1
let t_tsel = -1
let t_test2 = -1
let t_done2 = -1
let t_test3 = -1
let t_done3 = -1
let t_r10 = -1
let t_r90 = -1
let t_selcm = -1
let t_selsz = -1
let t_kick = -1
meas tran t_ck1  when v(ckd)=vh rise=1
meas tran t_test when v(test)=vh rise=1
meas tran t_done when v(done)=vh rise=1
meas tran t_tsel when v(tsel)=vh rise=1
meas tran t_test2 when v(test)=vh rise=2
meas tran t_done2 when v(done)=vh rise=2
meas tran t_test3 when v(test)=vh rise=3
meas tran t_done3 when v(done)=vh rise=3
let v10 = 0.1*vs
let v90 = 0.9*vs
meas tran t_r10 when v(tsel)=v10 rise=1
meas tran t_r90 when v(tsel)=v90 rise=1
meas tran t_selcm when v(selcm)=vh rise=1
meas tran t_selsz when v(selsz)=vh rise=1
meas tran t_kick when v(kick)=vh rise=1

* CKD edges at or before t: floor((t - t_ck1)/per) + 1
let seq_done_cycles = floor((t_done - t_ck1)/per) - floor((t_test - t_ck1)/per)
let seq2_done_cycles = floor((t_done2 - t_ck1)/per) - floor((t_test2 - t_ck1)/per)
let seq3_done_cycles = floor((t_done3 - t_ck1)/per) - floor((t_test3 - t_ck1)/per)
let seq_selcm_cycles = floor((t_selcm - t_ck1)/per) - floor((t_test - t_ck1)/per)
let seq_selsz_cycles = floor((t_selsz - t_ck1)/per) - floor((t_test - t_ck1)/per)
let seq_kick_cycles = floor((t_kick - t_ck1)/per) - floor((t_test - t_ck1)/per)
let seq_tsel_rise_ps = (t_r90 - t_r10)/1p
let seq_ck_tsel_ns = (t_tsel - t_ck1 - per*floor((t_tsel - t_ck1)/per))/1n
let seq_ck_done_ns = (t_done - t_ck1 - per*floor((t_done - t_ck1)/per))/1n

* Flags 2 ns after DONE, well clear of its edge.
let ta = t_done + 2n
meas tran vpass1 find v(pass) at=$&ta
meas tran vfail1 find v(fail) at=$&ta
let tb = t_done2 + 2n
meas tran vpass2 find v(pass) at=$&tb
meas tran vfail2 find v(fail) at=$&tb
let seq_pass = (vpass1 gt 0.7*vs) and (vfail1 lt 0.3*vs)
let seq2_fail = (vfail2 gt 0.7*vs) and (vpass2 lt 0.3*vs)
let tc = t_done3 + 2n
meas tran vpass3 find v(pass) at=$&tc
meas tran vfail3 find v(fail) at=$&tc
let seq3_fail = (vfail3 gt 0.7*vs) and (vpass3 lt 0.3*vs)

* Undriven or unknown outputs: any point 3..19 ns after an edge between 0.3 and 0.7 VDD.
let ph = time - t_ck1 - per*floor((time - t_ck1)/per)
let win = (time gt t_ck1) and (ph gt 3n) and (ph lt 19n)
let nbad = 0
foreach nd tsel tstep strben selcm selsz kick pass fail done xseq.tsel_m xseq.tstep_m xseq.strb_m xseq.selcm_m xseq.selsz_m xseq.kick_m xseq.pass_m xseq.fail_m xseq.done_m
  let mid = (v($nd) gt 0.3*vs) and (v($nd) lt 0.7*vs)
  let nbad = nbad + mean(win and mid)
end
let seq_x = nbad gt 0

* A missed measure leaves a sentinel: say so in the figures.
if (t_ck1 lt 0) or (t_test lt 0) or (t_done lt 0)
  let seq_done_cycles = -1
  let seq_pass = 0
end
if (t_test2 lt 0) or (t_done2 lt 0)
  let seq2_done_cycles = -1
  let seq2_fail = 0
end
if (t_test3 lt 0) or (t_done3 lt 0)
  let seq3_done_cycles = -1
  let seq3_fail = 0
end
if (t_test lt 0) or (t_selcm lt 0)
  let seq_selcm_cycles = -1
end
if (t_test lt 0) or (t_selsz lt 0)
  let seq_selsz_cycles = -1
end
if (t_test lt 0) or (t_kick lt 0)
  let seq_kick_cycles = -1
end
if (t_tsel lt 0) or (t_r10 lt 0) or (t_r90 lt 0)
  let seq_ck_tsel_ns = -1
  let seq_tsel_rise_ps = -1
end
print seq_done_cycles seq_pass seq2_done_cycles seq2_fail seq3_done_cycles seq3_fail
print seq_selcm_cycles seq_selsz_cycles seq_kick_cycles
print seq_x seq_ck_tsel_ns seq_ck_done_ns seq_tsel_rise_ps
.endc
.end
