comparator offset by threshold bisection
.param top_cm=0.5
.csparam vddc={vdd}
.csparam topc={top_cm}

* supply and controls
vdd vdd 0 {vdd}
vstart start 0 pulse(0 {vdd} 0.2n 50p 50p 30n 60n)
vstop stop 0 0
vtm tm 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* inputs float on the DAC top plates
vcm cm 0 {top_cm}
vinp srcp 0 {top_cm}
vinn srcn 0 {top_cm}
rbp srcp inp 1g
rbn srcn inn 1g
ctp inp cm 0.55p
ctn inn cm 0.55p

x1 inp inn start stop outp outn trim4 trim3 trim2 trim1 trim0 tm vdd 0 comparator

* logic input load
clp outp 0 2f
cln outn 0 2f

.control
set num_threads=1
save v(outp) v(outn)

* bisect the differential threshold at code 0
let low = -30m
let high = 30m
repeat 13
  let mid = (low + high)/2
  let side = topc + mid/2
  alter vinp dc = $&side
  let side = topc - mid/2
  alter vinn dc = $&side
  tran 2p 1.6n
  let peakp = -1
  let peakn = -1
  meas tran peakp max v(outp) from=0.2n to=1.6n
  meas tran peakn max v(outn) from=0.2n to=1.6n
  if peakp gt peakn
    let high = mid
  else
    let low = mid
  end
  destroy tran1
end
let offset_mv = (low + high)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
