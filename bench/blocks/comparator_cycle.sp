comparator self-timed bit cycle
.param top_cm=0.5
.csparam vddc={vdd}
.csparam topc={top_cm}
.csparam logicc={logic_ns}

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
save v(outp) v(outn) v(x1.ck)
let half = vddc/2
let decision = vector(2)
let rearm = vector(2)
let cycle = vector(2)
let hold = vector(2)

* run 1/4 LSB of each sign and time the second bit cycle
let run = 0
while run lt 2
  if run eq 1
    let side = topc - 0.4m
    alter vinp dc = $&side
    let side = topc + 0.4m
    alter vinn dc = $&side
  end
  tran 2p 8n
  let tck2 = 0
  let tck3 = 0
  let tdec2 = 0
  let tckf2 = 0
  meas tran tck2 when v(x1.ck)=$&half rise=2
  meas tran tck3 when v(x1.ck)=$&half rise=3
  meas tran tckf2 when v(x1.ck)=$&half fall=2
  if run eq 0
    meas tran tdec2 when v(outp)=$&half rise=2
  else
    meas tran tdec2 when v(outn)=$&half rise=2
  end
  if tdec2 eq 0
    echo "no decision in run $&run"
  end
  let decision[run] = (tdec2 - tck2)*1e9
  let rearm[run] = (tck3 - tdec2)*1e9
  let cycle[run] = (tck3 - tck2)*1e9
  let hold[run] = (tckf2 - tdec2)*1e9
  destroy tran1
  let run = run + 1
end

* worst of both signs
let decision_ns = vecmax(decision)
let rearm_ns = vecmin(rearm)
let cycle_ns = vecmax(cycle)
let hold_ns = vecmin(hold)
let dac_window_ns = rearm_ns - logicc - 0.1
let conversion_ns = 0.3 + 8*cycle_ns
echo "decision_ns = $&decision_ns"
echo "rearm_ns = $&rearm_ns"
echo "dac_window_ns = $&dac_window_ns"
echo "hold_ns = $&hold_ns"
echo "cycle_ns = $&cycle_ns"
echo "conversion_ns = $&conversion_ns"
.endc
.end
