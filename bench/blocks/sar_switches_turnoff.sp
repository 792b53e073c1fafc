sar_switches turn-off charge from the floating middle node
.param vdd=1.2

* supply, common mode and test mode off
vdd vdd 0 {vdd}
vcms vcm 0 0.6
vtm tm 0 0

* channel A samples, channel B stays open, front opens 1.2 ns before phi_a falls
vpa phi_a 0 pwl(0 0 1n 0 1.05n {vdd} 10.3n {vdd} 10.35n 0)
vpb phi_b 0 0
vclk fclk 0 pwl(0 0 1n 0 1.05n {vdd} 9.1n {vdd} 9.15n 0)

* positive and negative 0.3 V differential inputs, one copy each
vp1 src1p 0 0.75
vn1 src1n 0 0.45
vp2 src2p 0 0.45
vn2 src2n 0 0.75
x5 src1p src1n mid1p mid1n fclk vdd 0 front_sampler
x6 src2p src2n mid2p mid2n fclk vdd 0 front_sampler
x1 mid1p mid1n top1ap top1an top1bp top1bn phi_a phi_b vdd 0 sar_switches
x2 mid2p mid2n top2ap top2an top2bp top2bn phi_a phi_b vdd 0 sar_switches
x3 mid1p mid1n vcm tm vdd 0 cm_short
x4 mid2p mid2n vcm tm vdd 0 cm_short

* top plates of both channels: DAC plus 15 % parasitic
c1ap top1ap 0 0.644p
c1an top1an 0 0.644p
c1bp top1bp 0 0.644p
c1bn top1bn 0 0.644p
c2ap top2ap 0 0.644p
c2an top2an 0 0.644p
c2bp top2bp 0 0.644p
c2bn top2bn 0 0.644p
.csparam vddc={vdd}

.control
set num_threads=1
save v(top1ap) v(top1an) v(top2ap) v(top2an) v(mid1p) v(mid1n)
tran 5p 14n

* measure the held top plates after the front opens and after phi_a falls
let d1 = v(top1ap) - v(top1an)
let d2 = v(top2ap) - v(top2an)
let c1 = (v(top1ap) + v(top1an)) / 2
let c2 = (v(top2ap) + v(top2an)) / 2
meas tran d1_before find d1 at=10.28n
meas tran d1_after find d1 at=13.5n
meas tran d2_before find d2 at=10.28n
meas tran d2_after find d2 at=13.5n
meas tran c1_before find c1 at=10.28n
meas tran c1_after find c1 at=13.5n
meas tran c2_before find c2 at=10.28n
meas tran c2_after find c2 at=13.5n

* report the turn-off's share in millivolts and as gain and offset errors
let dd_pos = 1e3 * (d1_after - d1_before)
let dd_neg = 1e3 * (d2_after - d2_before)
let dc_pos = 1e3 * (c1_after - c1_before)
let dc_neg = 1e3 * (c2_after - c2_before)
let gain = 100 * (d1_after - d2_after) / (d1_before - d2_before) - 100
let offset = (dd_pos + dd_neg) / 2
echo "diff_change_pos_mv = $&dd_pos"
echo "diff_change_neg_mv = $&dd_neg"
echo "cm_change_pos_mv = $&dc_pos"
echo "cm_change_neg_mv = $&dc_neg"
echo "gain_error_pct = $&gain"
echo "offset_mv = $&offset"
.endc
.end
