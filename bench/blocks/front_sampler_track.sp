front_sampler and sar_switches tracking of a full-scale step
.param vdd=1.2

* supply, common mode and test mode off
vdd vdd 0 {vdd}
vcms vcm_src 0 0.6
rcm vcm_src vcm 20
vtm tm 0 0

* front pulses at 1 and 21 ns, channel A closed until 32.2 ns
vclk fclk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vpa phi_a 0 pwl(0 0 0.4n 0 0.45n {vdd} 32.2n {vdd} 32.25n 0)
vpb phi_b 0 0

* input steps from negative to positive full scale just before the second pulse
vip src_p 0 pwl(0 0.4 20.5n 0.4 20.55n 0.8)
vin src_n 0 pwl(0 0.8 20.5n 0.8 20.55n 0.4)
rip src_p inp 25
rin src_n inn 25
x1 inp inn mid_p mid_n fclk vdd 0 front_sampler
x2 mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd 0 sar_switches
x3 mid_p mid_n vcm tm vdd 0 cm_short

* top plates: DAC plus 15 % parasitic
cap top_ap 0 0.644p
can top_an 0 0.644p
cbp top_bp 0 0.644p
cbn top_bn 0 0.644p
.csparam vddc={vdd}

.control
set num_threads=1
save v(fclk) v(top_ap) v(top_an) v(src_p) v(src_n) v(inp) v(inn)
tran 10p 36n

* measure tracking error at the sampling instant and the held value
let lsb = 3.3m
let half = $&vddc / 2
meas tran tsample when v(fclk)=half fall=2
let err = (v(top_ap) - v(top_an)) - (v(src_p) - v(src_n))
meas tran err_sample find err at=tsample
meas tran err_5ns find err at=25.5n
meas tran front_off find err at=32n
meas tran held find err at=35n
let settle = abs(err_sample) / lsb
let settle_5 = abs(err_5ns) / lsb
let held_lsb = held / lsb
let front_lsb = front_off / lsb
echo "settle_error_lsb = $&settle"
echo "settle_error_5ns_lsb = $&settle_5"
echo "held_error_lsb = $&held_lsb"
echo "front_off_error_lsb = $&front_lsb"
.endc
.end
