taisamp staircase
.include $ROOT/bench/common/slice.inc
.include $ROOT/build/bench/staircase_input.inc

* integrate with gear here, because trap stopped this bench at ff_cold with a
* time step that collapsed to 6e-22 s; gear costs about 1.6 times the CPU
.option method=gear

* reset released at 15 ns, normal mode
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
vtm tm_src 0 dc 0

.control
set num_threads=1
save clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 stop_a stop_b xdut.top_ap xdut.top_an xdut.top_bp xdut.top_bn xdut.xchannel_a.xcomparator.ck xdut.xchannel_b.xcomparator.ck
tran 0.1n 830n 0 0.5n
rusage time
wrdata staircase.txt clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 stop_a stop_b xdut.top_ap xdut.top_an xdut.top_bp xdut.top_bn xdut.xchannel_a.xcomparator.ck xdut.xchannel_b.xcomparator.ck
.endc
.end
