* guash_latch bench: resolve time, decisions, idle current, kickback and offset
*
* ck (xa, xk): 100 ps edges through 50 ohm, period 20 ns (one strobe a 50 MS/s cycle), high 14 ns,
*   first rise at 2 ns. The long evaluation leaves room for the slow decisions at CM 0.55 V.
* xa (decisions): inputs from 50 ohm sources. Strobe 0 is a dummy (-5 mV) that sets the latch;
*   strobes 1-4: +5/-5/+5/-5 mV at CM 0.8 V, 5-6: +5/-5 mV at CM 0.55 V, 7-8: +5/-5 mV at CM 1.15 V.
*   Inputs change 3 ns before each strobe, in the precharge; every strobe toggles Q.
* xk (kickback): inputs are sampled nodes, 30 fF each, held through 1 Gohm (tau 30 us) at 0.8 V +-2.5 mV.
* xo (offset): own clock cko, period 5 ns (high 2.5 ns); differential ramp -40..+40 mV at CM 0.8 V
*   over 160 strobes (0.5 mV a strobe) from 50 ohm; the offset is the input at the strobe where Q
*   first goes to 1.
* Each DUT has its own supply source (to read its current) at {vdd}; Q/QB load 20 fF (next stage).

vdda vdda 0 {vdd}
vddk vddk 0 {vdd}
vddo vddo 0 {vdd}
vhalf vhalf 0 {vdd/2}

* ck stops (low) after strobe 9 (at 200 ns) so the static current can be read long after the precharge
vck ck_p 0 pulse(0 {vdd} 2n 100p 100p 13.9n 20n)
bck ck_s 0 v = time < 200e-9 ? v(ck_p) : 0
rck ck_s ck 50
vcko cko_s 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rcko cko_s cko 50

* decisions
vinpa inpa_s 0 pwl(0n 0.7975 19n 0.7975 19.1n 0.8025 39n 0.8025 39.1n 0.7975 59n 0.7975
+ 59.1n 0.8025 79n 0.8025 79.1n 0.7975 99n 0.7975 99.1n 0.5525 119n 0.5525
+ 119.1n 0.5475 139n 0.5475 139.1n 1.1525 159n 1.1525 159.1n 1.1475)
vinna inna_s 0 pwl(0n 0.8025 19n 0.8025 19.1n 0.7975 39n 0.7975 39.1n 0.8025 59n 0.8025
+ 59.1n 0.7975 79n 0.7975 79.1n 0.8025 99n 0.8025 99.1n 0.5475 119n 0.5475
+ 119.1n 0.5525 139n 0.5525 139.1n 1.1475 159n 1.1475 159.1n 1.1525)
rinpa inpa_s inpa 50
rinna inna_s inna 50
xa vdda 0 ck inpa inna qa qba guash_latch
cqa qa 0 20f
cqba qba 0 20f

* kickback on 30 fF sampled nodes
vinpk inpk_s 0 0.8025
vinnk innk_s 0 0.7975
rinpk inpk_s inpk 1g
rinnk innk_s innk 1g
cinpk inpk 0 30f
cinnk innk 0 30f
xk vddk 0 ck inpk innk qk qbk guash_latch
cqk qk 0 20f
cqbk qbk 0 20f

* offset ramp
vinpo inpo_s 0 pwl(0 0.78 1n 0.78 801n 0.82)
vinno inno_s 0 pwl(0 0.82 1n 0.82 801n 0.78)
rinpo inpo_s inpo 50
rinno inno_s inno 50
xo vddo 0 cko inpo inno qo qbo guash_latch
cqo qo 0 20f
cqbo qbo 0 20f

.save v(ck) v(cko) v(vhalf) v(qa) v(qba) v(inpk) v(innk) v(qk) v(qbk) v(inpo) v(inno) v(qo) v(qbo) i(vdda)
.tran 50p 803n

.control
run
let vh = v(vhalf)[0]
let thr = 1.8*vh
let dqa = v(qa)-v(qba)
let dqo = v(qo)-v(qbo)
let dinpo = v(inpo)-v(inno)

* decisions of xa: sign wanted for Q-QB after strobes 1..8 (strobe 0 is the dummy)
let want = vector(9)
let want[0] = -1
let want[1] = 1
let want[2] = -1
let want[3] = 1
let want[4] = -1
let want[5] = 1
let want[6] = -1
let want[7] = 1
let want[8] = -1
let tres = vector(9)
let qok = 1
let k = 1
while k < 9
  let tck = -1
  let tq = -1
  let okr = 0
  let okh = 0
  let nr = k + 1
  meas tran tck when v(ck)=$&vh rise=$&nr
  let tto = tck + 13.5e-9
  let thold = tck + 19.5e-9
  * the right decision makes h cross 0 upward. h is held low before the strobe and forced up 13 ns
  * into the evaluation so the measure never fails: a missed decision, or a latch already in the
  * wanted state (the previous decision was wrong), reads as 13 ns, and q_ok = 0
  let wk = want[k]
  let tforce = tck + 13e-9
  let tfrom = tck - 0.2e-9
  let h = wk*dqa + 4*vh*(time gt tforce) - 4*vh*(time lt tck)
  meas tran tq when h=0 rise=1 from=$&tfrom to=$&tto
  meas tran okr find dqa at=$&tto
  meas tran okh find dqa at=$&thold
  let tres[k] = tq - tck
  if tres[k] < 0.06e-9
    let tres[k] = 13e-9
  end
  * right sign and full levels at the end of the evaluation and at the end of the hold
  let sr = okr*want[k]
  let sh = okh*want[k]
  if sr < thr
    let qok = 0
  end
  if sh < thr
    let qok = 0
  end
  let k = k + 1
end
let t1 = tres[1]
let t2 = tres[2]
let t3 = tres[3]
let t4 = tres[4]
let t5 = tres[5]
let t6 = tres[6]
let t7 = tres[7]
let t8 = tres[8]
let tw = t1
if t2 > tw
  let tw = t2
end
if t3 > tw
  let tw = t3
end
if t4 > tw
  let tw = t4
end
let t_resolve_ns = 1e9*tw
let tw = t5
if t6 > tw
  let tw = t6
end
let t_resolve_cm055_ns = 1e9*tw
let tw = t7
if t8 > tw
  let tw = t8
end
let t_resolve_cm115_ns = 1e9*tw
let q_ok = qok
print t_resolve_ns t_resolve_cm055_ns t_resolve_cm115_ns q_ok
* a pair that is not complementary: the highest that Q and QB both reach together over strobes 1-8
* (it includes the Q/QB crossing level of each normal toggle; a glitch of both high would show the
* outputs' common-mode dip reaching the SR latch)
let qmin = 0.5*(v(qa)+v(qba)-abs(dqa))
let both_high_v = 0
meas tran both_high_v max qmin from=21n to=196n

* supply current of xa: idle_ua with CK low long after the precharge (500-800 ns; CK stopped at
* 196 ns), idle_5ns_ua 4.5-5.9 ns after CK fell (the tail node still charging through the pair),
* idle_ckhigh_ua with CK high after decision 8
let ilo = 0
let ilo5 = 0
let ihi = 0
meas tran ilo avg i(vdda) from=500n to=800n
meas tran ilo5 avg i(vdda) from=180.5n to=181.9n
meas tran ihi avg i(vdda) from=170n to=175n
let idle_ua = -1e6*ilo
let idle_5ns_ua = -1e6*ilo5
let idle_ckhigh_ua = -1e6*ihi
print idle_ua idle_5ns_ua idle_ckhigh_ua

* kickback: step on each 30 fF node from just before strobe 0 to 5 ns into its evaluation,
* and what is left after the precharge (just before strobe 1)
let p0 = 0
let p1 = 0
let p2 = 0
let n0 = 0
let n1 = 0
let n2 = 0
meas tran p0 find v(inpk) at=1.95n
meas tran p1 find v(inpk) at=7n
meas tran p2 find v(inpk) at=21.9n
meas tran n0 find v(innk) at=1.95n
meas tran n1 find v(innk) at=7n
meas tran n2 find v(innk) at=21.9n
let kp = 1e3*(p1-p0)
let kn = 1e3*(n1-n0)
let kick_mv = abs(kp)
if abs(kn) > kick_mv
  let kick_mv = abs(kn)
end
let kick_diff_mv = kp - kn
let kick_fc = 0.03*kick_mv
let kick_left_mv = 1e3*(p2-p0)
let kick_left_diff_mv = 1e3*((p2-p0)-(n2-n0))
let qk1 = 0
meas tran qk1 find v(qk) at=7n
let q_kick_ok = 0
if qk1 > thr
  let q_kick_ok = 1
end
print kick_mv kick_diff_mv kick_fc kick_left_mv kick_left_diff_mv q_kick_ok

* offset: first rise of Q-QB after the first two strobes, then the input at the CK rise before it
* (forced up at 800 ns so that the measure never fails: no flip in the ramp reads as +40 mV)
let tflip = -1
let ho = dqo + 4*vh*(time gt 799e-9)
meas tran tflip when ho=0 rise=1 td=8n
let kf = floor((tflip - 2.05e-9)/5e-9)
let tst = 2.05e-9 + kf*5e-9
let vflip = 0
meas tran vflip find dinpo at=$&tst
let offset_mv = 1e3*vflip - 0.25
print offset_mv
.endc
.end
