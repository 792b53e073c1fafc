taisamp test mode
.include $ROOT/bench/common/slice.inc
.include $ROOT/build/bench/testmode_input.inc

* integrate with gear: trap stopped this bench at tt and ff_cold with a
* time step that collapsed to 6e-22 s (90.7 ns into the run at tt)
.option method=gear

* non-zero trims, so neither channel sits exactly on its threshold
.param trim_a=3 trim_b=-2
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})

.control
set num_threads=1
save clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.1n 3110n 0 0.5n
rusage time
wrdata testmode.txt clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
