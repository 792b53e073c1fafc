front_sampler on-resistance, turn-off delay and stress
.param vdd=1.2

* supply and clock
vdd vdd 0 {vdd}
vclk fclk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)

* three input pairs, middle nodes loaded by 5 kohm
vp1 in1p 0 0.4
vn1 in1n 0 0.8
vp2 in2p 0 0.5
vn2 in2n 0 0.7
vp3 in3p 0 0.6
vn3 in3n 0 0.6
x1 in1p in1n m1p m1n fclk vdd 0 front_sampler
x2 in2p in2n m2p m2n fclk vdd 0 front_sampler
x3 in3p in3n m3p m3n fclk vdd 0 front_sampler
r1p m1p 0 5k
r1n m1n 0 5k
r2p m2p 0 5k
r2n m2n 0 5k
r3p m3p 0 5k
r3n m3n 0 5k
.csparam vddc={vdd}

.control
set num_threads=1
save v(fclk) v(in1p) v(in1n) v(m1p) v(m1n) v(in2p) v(in2n) v(m2p) v(m2n) v(in3p) v(in3n) v(m3p) v(m3n)
+ v(x1.gate_p) v(x1.gate_n) v(x2.gate_p) v(x2.gate_n) v(x1.boost_top_p) v(x1.boost_top_n)
+ v(x1.well_n) v(x1.boost_bottom_n) v(x1.pgate_n) v(x1.pull_n) v(x1.boost_top_n)
+ v(x1.well_p) v(x1.boost_bottom_p) v(x1.pgate_p) v(x1.pull_p)
tran 5p 45n

* measure on-resistance late in the second on phase
let ron1p = (v(in1p) - v(m1p)) / (v(m1p) / 5k)
let ron1n = (v(in1n) - v(m1n)) / (v(m1n) / 5k)
let ron2p = (v(in2p) - v(m2p)) / (v(m2p) / 5k)
let ron2n = (v(in2n) - v(m2n)) / (v(m2n) / 5k)
let ron3p = (v(in3p) - v(m3p)) / (v(m3p) / 5k)
meas tran r040 find ron1p at=30n
meas tran r080 find ron1n at=30n
meas tran r050 find ron2p at=30n
meas tran r070 find ron2n at=30n
meas tran r060 find ron3p at=30n
let rons = vector(5)
let rons[0] = r040
let rons[1] = r050
let rons[2] = r060
let rons[3] = r070
let rons[4] = r080
let ron_max = vecmax(rons)
let ron_min = vecmin(rons)
let ron_var = 100 * (ron_max - ron_min) / ron_min
echo "ron_040 = $&r040"
echo "ron_060 = $&r060"
echo "ron_080 = $&r080"
echo "ron_max = $&ron_max"
echo "ron_var_pct = $&ron_var"

* measure turn-off delay from fclk falling to gate at the input level
let half = $&vddc / 2
meas tran tclk when v(fclk)=half fall=2
let off1p = v(x1.gate_p) - v(in1p)
let off1n = v(x1.gate_n) - v(in1n)
let off2p = v(x2.gate_p) - v(in2p)
meas tran t040 when off1p=0 fall=2
meas tran t080 when off1n=0 fall=2
meas tran t050 when off2p=0 fall=2
let toff = vector(3)
let toff[0] = t040 - tclk
let toff[1] = t080 - tclk
let toff[2] = t050 - tclk
let toff_ns = 1e9 * vecmax(toff)
echo "toff_ns = $&toff_ns"

* check every terminal pair of the boosted nodes
let stress = 0
let main_stress = 0
let side = 0
repeat 2
  if side = 0
    let gate = v(x1.gate_p)
    let top = v(x1.boost_top_p)
    let input = v(in1p)
    let mid = v(m1p)
    let well = v(x1.well_p)
    let bottom = v(x1.boost_bottom_p)
    let pgate = v(x1.pgate_p)
    let pull = v(x1.pull_p)
  else
    let gate = v(x1.gate_n)
    let top = v(x1.boost_top_n)
    let input = v(in1n)
    let mid = v(m1n)
    let well = v(x1.well_n)
    let bottom = v(x1.boost_bottom_n)
    let pgate = v(x1.pgate_n)
    let pull = v(x1.pull_n)
  end
  let supply = 0 * gate + $&vddc
  let pairs = vector(12)
  let pairs[0] = vecmax(abs(gate - input))
  let pairs[1] = vecmax(abs(gate - mid))
  let pairs[2] = vecmax(abs(gate - well))
  let pairs[3] = vecmax(abs(gate - bottom))
  let pairs[4] = vecmax(abs(gate - pgate))
  let pairs[5] = vecmax(abs(gate - pull))
  let pairs[6] = vecmax(abs(gate - supply))
  let pairs[7] = vecmax(abs(top - supply))
  let pairs[8] = vecmax(abs(top - gate))
  let pairs[9] = vecmax(abs(top - pgate))
  let pairs[10] = vecmax(abs(top - bottom))
  let pairs[11] = vecmax(abs(pull - well))
  let worst = vecmax(pairs)
  let main = pairs[0]
  if pairs[1] > main
    let main = pairs[1]
  end
  if pairs[2] > main
    let main = pairs[2]
  end
  if main > main_stress
    let main_stress = main
  end
  if worst > stress
    let stress = worst
  end
  let side = side + 1
end
echo "stress_main_v = $&main_stress"
echo "stress_max_v = $&stress"
.endc
.end
