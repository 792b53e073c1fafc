comparator decision time and kickback
.param top_cm=0.5
.csparam vddc={vdd}
.csparam topc={top_cm}

* supply and controls
vdd vdd 0 {vdd}
vstart start 0 pulse(0 {vdd} 0.5n 50p 50p 2.5n 10n)
vstop stop 0 0
vtm tm 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* inputs float on the DAC top plates
vcm cm 0 {top_cm}
vinp srcp 0 {top_cm+0.4m}
vinn srcn 0 {top_cm-0.4m}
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
save v(outp) v(outn) v(x1.ck) v(start) v(inp) v(inn)
let half = vddc/2
let decision = vector(2)
let enable = vector(2)
let kick = vector(2)
let residue = vector(2)
let wrong = vector(2)

* first comparison from reset, 1/4 LSB of each sign
let run = 0
while run lt 2
  if run eq 1
    let side = topc - 0.4m
    alter vinp dc = $&side
    let side = topc + 0.4m
    alter vinn dc = $&side
  end
  tran 2p 4.5n
  let tstart = 0
  let tck = 0
  let tdec = 0
  meas tran tstart when v(start)=$&half rise=1
  meas tran tck when v(x1.ck)=$&half rise=1
  if run eq 0
    meas tran tdec when v(outp)=$&half rise=1
    meas tran loser max v(outn) from=0.5n to=4.5n
  else
    meas tran tdec when v(outn)=$&half rise=1
    meas tran loser max v(outp) from=0.5n to=4.5n
  end
  if tdec eq 0
    echo "no decision in run $&run"
  end
  let vdiff = v(inp) - v(inn)
  meas tran before find vdiff at=0.4n
  meas tran after find vdiff at=4.4n
  meas tran upper max vdiff from=0.5n to=4.5n
  meas tran lower min vdiff from=0.5n to=4.5n
  let decision[run] = (tdec - tck)*1e9
  let enable[run] = (tck - tstart)*1e9
  let kick[run] = abs(upper - before)*1e3
  if abs(lower - before) gt abs(upper - before)
    let kick[run] = abs(lower - before)*1e3
  end
  let residue[run] = abs(after - before)*1e3
  let wrong[run] = loser
  destroy tran1
  let run = run + 1
end

* worst of both signs
let decision_ns = vecmax(decision)
let enable_ns = vecmax(enable)
let kickback_mv = vecmax(kick)
let kick_residue_mv = vecmax(residue)
let loser_peak_v = vecmax(wrong)
echo "decision_ns = $&decision_ns"
echo "enable_ns = $&enable_ns"
echo "kickback_mv = $&kickback_mv"
echo "kick_residue_mv = $&kick_residue_mv"
echo "loser_peak_v = $&loser_peak_v"
.endc
.end
