* subadc_bisect.inc: the trip points by bisection (see benches/subadc.sp, 1.), a control block shared by
* benches/subadc.sp and benches/subadc_trip.sp; it leaves tripu and tripl (V) for a later block.
.control

set lou = 0.045
set hiu = 0.205
set lol = -0.205
set hil = -0.045
let k = 0
while k < 10
  let mu = ($lou + $hiu)/2
  let ml = ($lol + $hil)/2
  alter vdu dc = $&mu
  alter vdl dc = $&ml
  tran 50p 42n
  let vh = 0.5*v(vdd)[0]
  let dpu = 0
  let dnl = 0
  meas tran dpu find v(dp) at=21.9n
  meas tran dnl find v(dn) at=41.9n
  if dpu > vh
    set hiu = "$&mu"
  else
    set lou = "$&mu"
  end
  if dnl > vh
    set lol = "$&ml"
  else
    set hil = "$&ml"
  end
  echo bisect step $&k upper $&mu dp $&dpu lower $&ml dn $&dnl
  destroy all
  let k = k + 1
end
let tripu = ($lou + $hiu)/2
let tripl = ($lol + $hil)/2
let trip_err_hi_mv = 1e3*(tripu - 0.125)
let trip_err_lo_mv = 1e3*(tripl + 0.125)
print trip_err_hi_mv trip_err_lo_mv
.endc
