taisamp cost deck
.include $ROOT/bench/common/slice.inc

* reset released at 25 ns, a 0.8 Vpp sine near Nyquist
.param signal_frequency={61/128*50meg}
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
vtm tm_src 0 dc 0
vin_p in_p 0 sin(0.6 0.2 {signal_frequency})
vin_n in_n 0 sin(0.6 -0.2 {signal_frequency})

.control
set num_threads=1
save clk phi_a phi_b
tran 0.1n 225n 0 50p
rusage all
let collapsed_runs = time[length(time)-1] lt 224.5e-9
echo "collapsed_runs = $&collapsed_runs"
.endc
.end
