taisamp startup
.include $ROOT/bench/common/slice.inc

* supply ramps in 100 ns, reset released at 150 ns, a fixed input
.param supply_start=0 supply_ramp=100n
.param startup_level=0.2
vrst rst_src 0 pwl(0 0 150n 0 150.1n {vdd})
vtm tm_src 0 dc 0
vin_p in_p 0 dc {0.6+startup_level/2}
vin_n in_n 0 dc {0.6-startup_level/2}

.control
set num_threads=1
save clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* a largest step of 50 ps: with 0.5 ns trap stopped the ripple run at
* ff_cold 605 ns into it with a collapsed time step, and 50 ps ran it through
tran 0.1n 500n 0 50p
rusage time

* a transient that stopped short of its end collapsed
let collapsed_runs = time[length(time)-1] lt 499.5e-9
echo "collapsed_runs = $&collapsed_runs"

wrdata startup.txt clk phi_a phi_b dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
