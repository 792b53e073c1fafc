* taisamp_analog: every analog block of the slice

.subckt taisamp_analog inp inn vrefp vrefn vcm clk rst_n test_mode
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ phi_a phi_b outp_a outn_a outp_b outn_b stop_a stop_b
+ set_a6 set_a5 set_a4 set_a3 set_a2 set_a1 set_a0 clr_a6 clr_a5 clr_a4 clr_a3 clr_a2 clr_a1 clr_a0
+ set_b6 set_b5 set_b4 set_b3 set_b2 set_b1 set_b0 clr_b6 clr_b5 clr_b4 clr_b3 clr_b2 clr_b1 clr_b0
+ vdd vss

* clocks and test-mode re-timing
xphase clk rst_n test_mode fclk phi_a phi_b rst_a rst_b cnv_a cnv_b tm vdd vss phase_gen

* front switch and the test-mode short on the middle nodes
xfront inp inn mid_p mid_n fclk vdd vss front_sampler
xshort mid_p mid_n vcm tm vdd vss cm_short

* both channels' SAR switches, no buffer after the front switch
xswitches mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd vss sar_switches

* channel A
xchannel_a top_ap top_an
+ set_a6 set_a5 set_a4 set_a3 set_a2 set_a1 set_a0 clr_a6 clr_a5 clr_a4 clr_a3 clr_a2 clr_a1 clr_a0
+ rst_a cnv_a stop_a outp_a outn_a trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 tm
+ vrefp vrefn vcm vdd vss sar_channel

* channel B
xchannel_b top_bp top_bn
+ set_b6 set_b5 set_b4 set_b3 set_b2 set_b1 set_b0 clr_b6 clr_b5 clr_b4 clr_b3 clr_b2 clr_b1 clr_b0
+ rst_b cnv_b stop_b outp_b outn_b trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 tm
+ vrefp vrefn vcm vdd vss sar_channel

* decoupling
xdecap vrefp vrefn vcm vdd vss decap

* wires between the cells, estimated until the slice is drawn
xwire_fclk fclk vss cparasitic c=10f
xwire_mid_p mid_p vss cparasitic c=15f
xwire_mid_n mid_n vss cparasitic c=15f
xwire_phi_a phi_a vss cparasitic c=20f
xwire_phi_b phi_b vss cparasitic c=20f
.ends taisamp_analog
