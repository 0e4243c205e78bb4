* subadc_tau: the sub-ADC's sampling cell against the main sampling path, track time constant over the swing
*
* The main path as built (guash_sampler's input mux TG n 40/0.15 + p 480/0.35 lvt and sampling TG n 70/0.15 +
* p 80/0.35 lvt, gates static on; Cs 0.54 pF as four 8 x 8 um MIM units; its estimated 15 fF top-plate wire;
* the bottom-plate TG n 33/0.15 + p 60/0.35 lvt to VCMI) and guash_subadc in track (P1E high, EN high), both
* fed from one 50 ohm source. At five levels about VCMI (-0.25 .. +0.25 V a side) a 20 mV step at 2 ns; tau is
* the time to 63.2 % of the step on the Cs top plate (TA) and on the cell's sampled node (GUP, the upper
* comparator's INP sample). Figures: tau_main_ps_K, tau_cell_ps_K, K = 0..4 from the lowest level, and the
* worst ratios tau_ratio_max / tau_ratio_min (cell over main). The main path here lacks the summing node's
* other loads (amplifier, Cn), so its tau is a little under the model bench's 0.20-0.46 ns at ss_cold.
vdd vdd 0 {vdd}
ecm vcmi 0 vdd 0 0.47
vlev lev 0 0
bin in 0 v = 0.47*v(vdd) + v(lev) + (time > 2n ? 0.01 : -0.01)
rin in inp 50
xmxn inp vdd ta1 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=3.48 as=3.48 pd=24 ps=24
xmxp inp 0 ta1 vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=24 ad=34.8 as=34.8 pd=200 ps=200
xsn ta1 vdd ta 0 sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=5.8 as=5.8 pd=42 ps=42
xsp ta1 0 ta vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=4 ad=7 as=7 pd=44 ps=44
xcs ta ain sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4
cw ta 0 15f
xbn ain vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=33 l=0.15 nf=4 ad=2.9 as=2.9 pd=20 ps=20
xbp ain 0 vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=5.2 as=5.2 pd=32 ps=32
xdut vdd 0 inp vcmi vcmi vcmi vcmi vdd 0 vdd 0 0 vdd vdd dp dn guash_subadc
.save v(ta) v(xdut.gup)
.control
let levs = vector(5)
let levs[0] = -0.25
let levs[1] = -0.125
let levs[2] = 0
let levs[3] = 0.125
let levs[4] = 0.25
set rmax = 0
set rmin = 10
let k = 0
while k < 5
  let lv = levs[k]
  alter vlev dc = $&lv
  tran 2p 6n
  meas tran v0m find v(ta) at=1.99n
  meas tran v1m find v(ta) at=5.9n
  let th = v0m + 0.632*(v1m - v0m)
  meas tran tm when v(ta)=$&th rise=1 from=2n
  meas tran v0c find v(xdut.gup) at=1.99n
  meas tran v1c find v(xdut.gup) at=5.9n
  let thc = v0c + 0.632*(v1c - v0c)
  meas tran tc when v(xdut.gup)=$&thc rise=1 from=2n
  let taum = (tm - 2n)*1e12
  let tauc = (tc - 2n)*1e12
  let ratio = tauc/taum
  echo tau_main_ps_$&k = $&taum
  echo tau_cell_ps_$&k = $&tauc
  if ratio > $rmax
    set rmax = "$&ratio"
  end
  if ratio < $rmin
    set rmin = "$&ratio"
  end
  destroy all
  let k = k + 1
end
echo tau_ratio_max = $rmax
echo tau_ratio_min = $rmin
.endc
.end
