comparator outputs near metastability
.param top_cm=0.5
.csparam vddc={vdd}
.csparam topc={top_cm}

* supply and controls
vdd vdd 0 {vdd}
vstart start 0 pulse(0 {vdd} 0.5n 50p 50p 30n 60n)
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

* lightest logic input load, which lets a partial rise go furthest
clp outp 0 2f
cln outn 0 2f

.control
set num_threads=1
save v(outp) v(outn) v(x1.ck)
let half = vddc/2
let high = 0.9*vddc
let loser = vector(2)
let rose = vector(2)
let decision = vector(2)

* bisect the threshold to 0.1 uV, the first comparison from reset
let low = -200u
let upper = 200u
repeat 12
  let mid = (low + upper)/2
  let side = topc + mid/2
  alter vinp dc = $&side
  let side = topc - mid/2
  alter vinn dc = $&side
  tran 2p 3.2n
  let peakp = -1
  let peakn = -1
  meas tran peakp max v(outp) from=0.5n to=3.2n
  meas tran peakn max v(outn) from=0.5n to=3.2n
  if peakp gt peakn
    let upper = mid
  else
    let low = mid
  end
  destroy tran1
end
let threshold = (low + upper)/2
let threshold_uv = threshold*1e6
echo "threshold_uv = $&threshold_uv"

* a threshold at the end of the search range was not found
if abs(threshold) gt 190u
  echo "no threshold within 0.2 mV"
end

* 1 uV above and below the threshold
let run = 0
while run lt 2
  let offset = threshold + 1u - 2u*run
  let side = topc + offset/2
  alter vinp dc = $&side
  let side = topc - offset/2
  alter vinn dc = $&side
  tran 2p 5n
  if run eq 0
    let winner = v(outp)
    let other = v(outn)
  else
    let winner = v(outn)
    let other = v(outp)
  end

  * the decision runs from the clock edge to the next comparison
  let tck = 0
  let tend = 0
  let tdec = 0
  meas tran tck when v(x1.ck)=$&half rise=1
  meas tran tend when v(x1.ck)=$&half rise=2
  meas tran tdec when winner=$&half rise=1
  if tend eq 0
    let tend = 5n
  end

  * the loser from start to the end of the bit cycle
  let peak = vddc
  let top = 0
  meas tran peak max other from=0.5n to=$&tend
  meas tran top max winner from=0.5n to=$&tend
  let loser[run] = peak
  let rose[run] = (top gt high)*(tdec gt tck)
  let decision[run] = (tdec - tck)*1e9

  * no comparison, or the wrong output first, cannot pass
  if tck eq 0
    echo "no comparison in run $&run"
    let loser[run] = vddc
    let rose[run] = 0
  end
  if abs(threshold) gt 190u
    let loser[run] = vddc
    let rose[run] = 0
  end
  if tdec eq 0
    echo "no decision in run $&run"
    let rose[run] = 0
    let decision[run] = 100
  end
  destroy tran1
  let run = run + 1
end

* worst of both signs
let loser_max_v = vecmax(loser)
let winner_rose = vecmin(rose)
let metastable_decision_ns = vecmax(decision)
let loser_plus_v = loser[0]
let loser_minus_v = loser[1]
echo "loser_plus_v = $&loser_plus_v"
echo "loser_minus_v = $&loser_minus_v"
echo "loser_max_v = $&loser_max_v"
echo "winner_rose = $&winner_rose"
echo "metastable_decision_ns = $&metastable_decision_ns"
.endc
.end
