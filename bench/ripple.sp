taisamp supply ripple
.include $ROOT/bench/common/slice.inc

* 30 mVpp at 3.125 MHz on the supply and a full-range input at 20.3 MHz,
* both coherent with a 32-point record (bins 2 and 13), trims at zero;
* 32 points hold two ripple periods, the shortest record the row allows,
* and bin 13's harmonics (6, 7, 12, 1) miss the ripple's bin
.param ripple_amplitude=15m
.param signal_frequency={13/32*50meg}
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
vtm tm_src 0 dc 0
vin_p in_p 0 sin(0.6 0.2 {signal_frequency})
vin_n in_n 0 sin(0.6 -0.2 {signal_frequency})

.control
set num_threads=1
save clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* a largest step of 50 ps: with 0.5 ns trap stopped the ripple run at
* ff_cold 605 ns into it with a collapsed time step, and 50 ps ran it through
tran 0.1n 810n 0 50p
rusage time

* a transient that stopped short of its end collapsed
let collapsed_runs = time[length(time)-1] lt 809.5e-9
echo "collapsed_runs = $&collapsed_runs"

wrdata ripple.txt clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
