* taisamp logic, co-simulated

* bridge into the logic; 20 ps in place of 1 ps moved, but did not remove,
* the time steps that collapse on a slow decision at the threshold
.param bridge_delay=20p
aadc [rst_n clk phi_a phi_b outp_a outn_a outp_b outn_b]
+ [d_rst_n d_clk d_phi_a d_phi_b d_outp_a d_outn_a d_outp_b d_outn_b] logic_adc
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})

* logic with the corner's delay less the input bridge's; its ports come
* dout first, then the inverted controls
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

* one inverting driver a control on vdd, so supply ripple reaches the
* controls as on silicon; width scaled to each control's load, because
* logic_ns already runs to the DAC pin (MSB input about 80 fF)
.subckt logic_driver a y vdd vss size=1
xn y a vss vss sg13_lv_nmos w={size*1u} l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w={size*2u} l=0.13u ng=1 m=1
.ends logic_driver

xdrive_stop_a ln_stop_a stop_a vdd 0 logic_driver
xdrive_stop_b ln_stop_b stop_b vdd 0 logic_driver
xdrive_set_a6 ln_set_a6 set_a6 vdd 0 logic_driver size=6
xdrive_set_a5 ln_set_a5 set_a5 vdd 0 logic_driver size=3
xdrive_set_a4 ln_set_a4 set_a4 vdd 0 logic_driver size=2
xdrive_set_a3 ln_set_a3 set_a3 vdd 0 logic_driver
xdrive_set_a2 ln_set_a2 set_a2 vdd 0 logic_driver
xdrive_set_a1 ln_set_a1 set_a1 vdd 0 logic_driver
xdrive_set_a0 ln_set_a0 set_a0 vdd 0 logic_driver
xdrive_clr_a6 ln_clr_a6 clr_a6 vdd 0 logic_driver size=6
xdrive_clr_a5 ln_clr_a5 clr_a5 vdd 0 logic_driver size=3
xdrive_clr_a4 ln_clr_a4 clr_a4 vdd 0 logic_driver size=2
xdrive_clr_a3 ln_clr_a3 clr_a3 vdd 0 logic_driver
xdrive_clr_a2 ln_clr_a2 clr_a2 vdd 0 logic_driver
xdrive_clr_a1 ln_clr_a1 clr_a1 vdd 0 logic_driver
xdrive_clr_a0 ln_clr_a0 clr_a0 vdd 0 logic_driver
xdrive_set_b6 ln_set_b6 set_b6 vdd 0 logic_driver size=6
xdrive_set_b5 ln_set_b5 set_b5 vdd 0 logic_driver size=3
xdrive_set_b4 ln_set_b4 set_b4 vdd 0 logic_driver size=2
xdrive_set_b3 ln_set_b3 set_b3 vdd 0 logic_driver
xdrive_set_b2 ln_set_b2 set_b2 vdd 0 logic_driver
xdrive_set_b1 ln_set_b1 set_b1 vdd 0 logic_driver
xdrive_set_b0 ln_set_b0 set_b0 vdd 0 logic_driver
xdrive_clr_b6 ln_clr_b6 clr_b6 vdd 0 logic_driver size=6
xdrive_clr_b5 ln_clr_b5 clr_b5 vdd 0 logic_driver size=3
xdrive_clr_b4 ln_clr_b4 clr_b4 vdd 0 logic_driver size=2
xdrive_clr_b3 ln_clr_b3 clr_b3 vdd 0 logic_driver
xdrive_clr_b2 ln_clr_b2 clr_b2 vdd 0 logic_driver
xdrive_clr_b1 ln_clr_b1 clr_b1 vdd 0 logic_driver
xdrive_clr_b0 ln_clr_b0 clr_b0 vdd 0 logic_driver
