taisamp lossless logic interface
.param vdd=1.2 logic_ns=0.4
.option reltol=3e-4 xtrtol=7 cshunt=1e-17
.include $ROOT/bench/common/logic_interface.inc
.include lossless_input.inc
.csparam logic_delay={logic_ns*1e-9}

* force rejected time steps, as the slice's sharp edges do: 1 ps edges
* into 5 ps, on a period that no input edge shares
vkick kick 0 pulse(0 {vdd} 0 1p 1p 23p 97p)
rkick kick kick_rc 1k
ckick kick_rc 0 5f

.control
set num_threads=1
esave d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 dn_stop_a dn_stop_b dn_set_a6 dn_set_a5 dn_set_a4 dn_set_a3 dn_set_a2 dn_set_a1 dn_set_a0 dn_clr_a6 dn_clr_a5 dn_clr_a4 dn_clr_a3 dn_clr_a2 dn_clr_a1 dn_clr_a0 dn_set_b6 dn_set_b5 dn_set_b4 dn_set_b3 dn_set_b2 dn_set_b1 dn_set_b0 dn_clr_b6 dn_clr_b5 dn_clr_b4 dn_clr_b3 dn_clr_b2 dn_clr_b1 dn_clr_b0
save kick_rc
tran 1p $&lossless_stop 0 100p
rusage all
let end_time = time[length(time) - 1]
print end_time logic_delay
eprvcd -t 1f d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 dn_stop_a dn_stop_b dn_set_a6 dn_set_a5 dn_set_a4 dn_set_a3 dn_set_a2 dn_set_a1 dn_set_a0 dn_clr_a6 dn_clr_a5 dn_clr_a4 dn_clr_a3 dn_clr_a2 dn_clr_a1 dn_clr_a0 dn_set_b6 dn_set_b5 dn_set_b4 dn_set_b3 dn_set_b2 dn_set_b1 dn_set_b0 dn_clr_b6 dn_clr_b5 dn_clr_b4 dn_clr_b3 dn_clr_b2 dn_clr_b1 dn_clr_b0 > lossless.vcd
.endc
.end
