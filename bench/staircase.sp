taisamp staircase
.include $ROOT/bench/common/slice.inc
.include $ROOT/build/bench/staircase_input.inc

* reset released at 15 ns, normal mode
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
vtm tm_src 0 dc 0

.control
set num_threads=1
save clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 stop_a stop_b xdut.top_ap xdut.top_an xdut.top_bp xdut.top_bn xdut.xchannel_a.xcomparator.ck xdut.xchannel_b.xcomparator.ck
* a largest step of 50 ps: with 0.5 ns trap stopped the ripple run at
* ff_cold 605 ns into it with a collapsed time step, and 50 ps ran it through
tran 0.1n 830n 0 50p
rusage time

* a transient that stopped short of its end collapsed
let collapsed_runs = time[length(time)-1] lt 829.5e-9
echo "collapsed_runs = $&collapsed_runs"

wrdata staircase.txt clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 stop_a stop_b xdut.top_ap xdut.top_an xdut.top_bp xdut.top_bn xdut.xchannel_a.xcomparator.ck xdut.xchannel_b.xcomparator.ck
.endc
.end
