cm_short on-resistance and leakage
.param vdd=1.2

* supply, common mode and test mode
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vtm tm 0 {vdd}
vmp mid_p 0 0.6
vmn mid_n 0 0.6
x1 mid_p mid_n vcm tm vdd 0 cm_short
.csparam vddc={vdd}

.control
set num_threads=1

* sweep one middle node with the short on
dc vmp 0.4 0.8 0.005
let rlarge = (v(mid_p) - 0.6) / (-i(vmp) + 1e-15)
let rsmall = 1 / deriv(-i(vmp))
meas dc r040 find rlarge at=0.4
meas dc r050 find rlarge at=0.5
meas dc r070 find rlarge at=0.7
meas dc r080 find rlarge at=0.8
meas dc r060 find rsmall at=0.6
let rons = vector(5)
let rons[0] = r040
let rons[1] = r050
let rons[2] = r060
let rons[3] = r070
let rons[4] = r080
let ron_max = vecmax(rons)
echo "ron_040 = $&r040"
echo "ron_060 = $&r060"
echo "ron_080 = $&r080"
echo "ron_max = $&ron_max"

* leakage into a middle node with the short off
alter vtm dc = 0
dc vmp 0.4 0.8 0.4
let leak = abs(i(vmp))
let leak_max = vecmax(leak)
echo "leak_off_a = $&leak_max"
.endc
.end
