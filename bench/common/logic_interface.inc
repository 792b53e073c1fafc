* taisamp logic interface

* bridge into the logic; 20 ps in place of 1 ps moved, but did not remove,
* the time steps that collapse on a slow decision at the threshold
.param bridge_delay=20p
aadc [clk phi_a phi_b outp_a outn_a outp_b outn_b]
+ [d_clk d_phi_a d_phi_b d_outp_a d_outn_a d_outp_b d_outn_b] logic_adc
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})

* Verilator starts its two-state values at 0, so a reset held low from time
* zero gives the logic no edge; a pulse to 25 ps ORed into rst_n makes one.
* The OR's least delay is 1 ps, so rst_n's bridge is 1 ps shorter.
aadc_reset [rst_n] [d_rst_pin] logic_adc_reset
.model logic_adc_reset adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay-1e-12} fall_delay={bridge_delay-1e-12})
vpower_on power_on 0 pwl(0 {vdd} 25p {vdd} 26p 0)
apower_on [power_on] [d_power_on] logic_power_on
.model logic_power_on adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
areset [d_rst_pin d_power_on] d_rst_n logic_or
.model logic_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* mark every logic input with a breakpoint, so that each accepted step
* ends on an input; d_cosim in ngspice 45 cannot take a step back, so it
* drops inputs queued behind an output, and two output changes in one
* step cancel
amark [d_rst_n d_clk d_phi_a d_phi_b d_outp_a d_outn_a d_outp_b d_outn_b]
+ [mark_rst_n mark_clk mark_phi_a mark_phi_b mark_outp_a mark_outn_a mark_outp_b mark_outn_b] logic_marker
.model logic_marker dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
rmark_rst_n mark_rst_n 0 1meg
rmark_clk mark_clk 0 1meg
rmark_phi_a mark_phi_a 0 1meg
rmark_phi_b mark_phi_b 0 1meg
rmark_outp_a mark_outp_a 0 1meg
rmark_outn_a mark_outn_a 0 1meg
rmark_outp_b mark_outp_b 0 1meg
rmark_outn_b mark_outn_b 0 1meg

* logic with the corner's delay less the input bridge's; its ports come
* dout first, then the inverted controls; keep one d_cosim a deck, because
* one instance can discard the outputs that another posted
acosim [d_rst_n d_clk d_phi_a d_phi_b d_outp_a d_outn_a d_outp_b d_outn_b]
+ [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  dn_stop_a dn_stop_b
+  dn_set_a6 dn_set_a5 dn_set_a4 dn_set_a3 dn_set_a2 dn_set_a1 dn_set_a0
+  dn_clr_a6 dn_clr_a5 dn_clr_a4 dn_clr_a3 dn_clr_a2 dn_clr_a1 dn_clr_a0
+  dn_set_b6 dn_set_b5 dn_set_b4 dn_set_b3 dn_set_b2 dn_set_b1 dn_set_b0
+  dn_clr_b6 dn_clr_b5 dn_clr_b4 dn_clr_b3 dn_clr_b2 dn_clr_b1 dn_clr_b0] logic_model
.model logic_model d_cosim(simulation="$ROOT/build/cosim/taisamp_cosim.so" delay={logic_ns*1e-9-bridge_delay})

* bridge out of the logic with 50 ps edges
adac [dn_stop_a dn_stop_b
+  dn_set_a6 dn_set_a5 dn_set_a4 dn_set_a3 dn_set_a2 dn_set_a1 dn_set_a0
+  dn_clr_a6 dn_clr_a5 dn_clr_a4 dn_clr_a3 dn_clr_a2 dn_clr_a1 dn_clr_a0
+  dn_set_b6 dn_set_b5 dn_set_b4 dn_set_b3 dn_set_b2 dn_set_b1 dn_set_b0
+  dn_clr_b6 dn_clr_b5 dn_clr_b4 dn_clr_b3 dn_clr_b2 dn_clr_b1 dn_clr_b0]
+ [ln_stop_a ln_stop_b
+  ln_set_a6 ln_set_a5 ln_set_a4 ln_set_a3 ln_set_a2 ln_set_a1 ln_set_a0
+  ln_clr_a6 ln_clr_a5 ln_clr_a4 ln_clr_a3 ln_clr_a2 ln_clr_a1 ln_clr_a0
+  ln_set_b6 ln_set_b5 ln_set_b4 ln_set_b3 ln_set_b2 ln_set_b1 ln_set_b0
+  ln_clr_b6 ln_clr_b5 ln_clr_b4 ln_clr_b3 ln_clr_b2 ln_clr_b1 ln_clr_b0] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50e-12 t_fall=50e-12)

* output code for the bench, no load
adout [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic_dac
