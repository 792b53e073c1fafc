sar_switches hold droop and feedthrough
.param vdd=1.2

* supply, channel A samples once, channel B stays open
vdd vdd 0 {vdd}
vpa phi_a 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
vpb phi_b 0 0

* full-scale differential step on the middle nodes at 40 ns
vmp src_p 0 pwl(0 0.8 40n 0.8 40.05n 0.4)
vmn src_n 0 pwl(0 0.4 40n 0.4 40.05n 0.8)
rmp src_p mid_p 25
rmn src_n mid_n 25
x1 mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd 0 sar_switches

* top plates: DAC plus 15 % parasitic
cap top_ap 0 0.644p
can top_an 0 0.644p
cbp top_bp 0 0.644p
cbn top_bn 0 0.644p
.csparam vddc={vdd}

.control
set num_threads=1
save v(top_ap) v(top_an) v(mid_p) v(mid_n)
tran 10p 80n

* measure droop of the held differential value over 20 ns
let held = v(top_ap) - v(top_an)
meas tran v15 find held at=15n
meas tran v35 find held at=35n
meas tran v39 find held at=39.9n
meas tran v45 find held at=45n
meas tran v65 find held at=65n
let lsb = 3.3m
let droop_same = abs(v15 - v35) / lsb
let droop_opposite = abs(v45 - v65) / lsb
let feed = abs(v45 - v39) / lsb
let droop_max = droop_same
if droop_opposite > droop_max
  let droop_max = droop_opposite
end
echo "droop_same_lsb = $&droop_same"
echo "droop_opposite_lsb = $&droop_opposite"
echo "droop_lsb = $&droop_max"
echo "feedthrough_lsb = $&feed"
.endc
.end
