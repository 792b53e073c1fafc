comparator trim step at every code by threshold bisection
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
compose codes start=-16 stop=15 step=1
let count = length(codes)
let threshold = vector(count)

* bisect the differential threshold of each code
let i = 0
while i lt count
  let word = codes[i] + 32*(codes[i] lt 0)
  let bit4 = floor(word/16) - 2*floor(word/32)
  let bit3 = floor(word/8) - 2*floor(word/16)
  let bit2 = floor(word/4) - 2*floor(word/8)
  let bit1 = floor(word/2) - 2*floor(word/4)
  let bit0 = word - 2*floor(word/2)
  let level = bit4*vddc
  alter vt4 dc = $&level
  let level = bit3*vddc
  alter vt3 dc = $&level
  let level = bit2*vddc
  alter vt2 dc = $&level
  let level = bit1*vddc
  alter vt1 dc = $&level
  let level = bit0*vddc
  alter vt0 dc = $&level
  let low = -24m
  let high = 24m
  repeat 14
    let mid = (low + high)/2
    let side = topc + mid/2
    alter vinp dc = $&side
    let side = topc - mid/2
    alter vinn dc = $&side
    tran 2p 2.6n
    let peakp = -1
    let peakn = -1
    meas tran peakp max v(outp) from=0.2n to=2.6n
    meas tran peakn max v(outn) from=0.2n to=2.6n
    if peakp gt peakn
      let high = mid
    else
      let low = mid
    end
    destroy tran1
  end
  let threshold[i] = (low + high)/2
  let shown = threshold[i]*1000
  let code = codes[i]
  echo "code $&code threshold $&shown mV"
  let i = i + 1
end

* each step from one code to the next, and the range from code 0 (index 16)
let step_min_mv = 1e3
let step_max_mv = -1e3
let k = 0
while k lt count - 1
  let step = (threshold[k] - threshold[k+1])*1000
  if step lt step_min_mv
    let step_min_mv = step
    let code_min = codes[k]
  end
  if step gt step_max_mv
    let step_max_mv = step
    let code_max = codes[k]
  end
  let k = k + 1
end
let range_neg_mv = (threshold[0] - threshold[16])*1000
let range_pos_mv = (threshold[16] - threshold[count-1])*1000
echo "step_min_mv = $&step_min_mv"
echo "step_min_from_code = $&code_min"
echo "step_max_mv = $&step_max_mv"
echo "step_max_from_code = $&code_max"
echo "range_neg_mv = $&range_neg_mv"
echo "range_pos_mv = $&range_pos_mv"
.endc
.end
