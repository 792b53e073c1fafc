sar_switches on-resistance, turn-off delay and stress
.param vdd=1.2

* supply and phases, phi_a in the first half and phi_b in the second
vdd vdd 0 {vdd}
vpa phi_a 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vpb phi_b 0 pulse(0 {vdd} 11n 50p 50p 9.95n 20n)

* two input pairs at the middle nodes, tops loaded by 5 kohm
vp1 m1p 0 0.4
vn1 m1n 0 0.8
vp2 m2p 0 0.5
vn2 m2n 0 0.7
x1 m1p m1n t1ap t1an t1bp t1bn phi_a phi_b vdd 0 sar_switches
x2 m2p m2n t2ap t2an t2bp t2bn phi_a phi_b vdd 0 sar_switches
r1ap t1ap 0 5k
r1an t1an 0 5k
r1bp t1bp 0 5k
r1bn t1bn 0 5k
r2ap t2ap 0 5k
r2an t2an 0 5k
r2bp t2bp 0 5k
r2bn t2bn 0 5k
.csparam vddc={vdd}

.control
set num_threads=1
save v(phi_a) v(m1p) v(m1n) v(m2p) v(m2n) v(t1ap) v(t1an) v(t2ap) v(t2an) v(t1bp) v(t1bn)
+ v(x1.gate_ap) v(x1.gate_an) v(x2.gate_ap) v(x1.gate_bp) v(x1.gate_bn)
+ v(x1.boost_top_an) v(x1.well_an) v(x1.boost_bottom_an) v(x1.pgate_an) v(x1.pull_an)
tran 5p 45n

* measure on-resistance late in the second phi_a window
let ron1p = (v(m1p) - v(t1ap)) / (v(t1ap) / 5k)
let ron1n = (v(m1n) - v(t1an)) / (v(t1an) / 5k)
let ron2p = (v(m2p) - v(t2ap)) / (v(t2ap) / 5k)
let ron2n = (v(m2n) - v(t2an)) / (v(t2an) / 5k)
let ron1bn = (v(m1n) - v(t1bn)) / (v(t1bn) / 5k)
meas tran r040 find ron1p at=30n
meas tran r080 find ron1n at=30n
meas tran r050 find ron2p at=30n
meas tran r070 find ron2n at=30n
meas tran rb080 find ron1bn at=40n
let rons = vector(5)
let rons[0] = r040
let rons[1] = r050
let rons[2] = r070
let rons[3] = r080
let rons[4] = rb080
let ron_max = vecmax(rons)
let ron_var = 100 * (ron_max - vecmin(rons)) / vecmin(rons)
echo "ron_040 = $&r040"
echo "ron_080 = $&r080"
echo "ron_max = $&ron_max"
echo "ron_var_pct = $&ron_var"

* measure turn-off delay from phi_a falling to gate at the middle node level
let half = $&vddc / 2
meas tran tphi when v(phi_a)=half fall=2
let off1p = v(x1.gate_ap) - v(m1p)
let off1n = v(x1.gate_an) - v(m1n)
meas tran t040 when off1p=0 fall=2
meas tran t080 when off1n=0 fall=2
let toff = vector(2)
let toff[0] = t040 - tphi
let toff[1] = t080 - tphi
let toff_ns = 1e9 * vecmax(toff)
echo "toff_ns = $&toff_ns"

* check the boosted nodes against every terminal they meet, 0.8 V side
let gate = v(x1.gate_an)
let top = v(x1.boost_top_an)
let supply = 0 * gate + $&vddc
let pairs = vector(13)
let pairs[0] = vecmax(abs(gate - v(m1n)))
let pairs[1] = vecmax(abs(gate - v(t1an)))
let pairs[2] = vecmax(abs(gate - v(x1.well_an)))
let pairs[3] = vecmax(abs(gate - v(x1.boost_bottom_an)))
let pairs[4] = vecmax(abs(gate - v(x1.pgate_an)))
let pairs[5] = vecmax(abs(gate - v(x1.pull_an)))
let pairs[6] = vecmax(abs(gate - supply))
let pairs[7] = vecmax(abs(top - supply))
let pairs[8] = vecmax(abs(top - gate))
let pairs[9] = vecmax(abs(top - v(x1.pgate_an)))
let pairs[10] = vecmax(abs(top - v(x1.boost_bottom_an)))
let pairs[11] = vecmax(abs(v(x1.pull_an) - v(x1.well_an)))
let pairs[12] = vecmax(abs(v(t1an) - v(x1.well_an)))
let main_stress = pairs[0]
if pairs[1] > main_stress
  let main_stress = pairs[1]
end
if pairs[2] > main_stress
  let main_stress = pairs[2]
end
let stress = vecmax(pairs)
echo "stress_main_v = $&main_stress"
echo "stress_max_v = $&stress"
.endc
.end
