taisamp test mode
.include $ROOT/bench/common/slice.inc
.include $ROOT/build/bench/testmode_input.inc

* non-zero trims, so neither channel sits exactly on its threshold
.param trim_a=3 trim_b=-2
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})

.control
set num_threads=1
* top plates and comparator clocks for the common mode at the first comparison
save clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.top_ap xdut.top_an xdut.top_bp xdut.top_bn xdut.xchannel_a.xcomparator.ck xdut.xchannel_b.xcomparator.ck
* a largest step of 50 ps: with 0.5 ns trap stopped the ripple run at
* ff_cold 605 ns into it with a collapsed time step, and 50 ps ran it through
tran 0.1n 3110n 0 50p
rusage time

* a transient that stopped short of its end collapsed
let collapsed_runs = time[length(time)-1] lt 3109.5e-9
echo "collapsed_runs = $&collapsed_runs"

wrdata testmode.txt clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.top_ap xdut.top_an xdut.top_bp xdut.top_bn xdut.xchannel_a.xcomparator.ck xdut.xchannel_b.xcomparator.ck
.endc
.end
