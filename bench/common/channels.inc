* taisamp channels alone, with the logic on the bench board

.include $ROOT/spice/sar_channel.spice
.include $ROOT/bench/common/board.inc
.include $ROOT/bench/common/logic.inc

* trim codes, two's complement, 50 ohm a pin
.param trim_a=0 trim_b=0
.param trim_a_code={trim_a+32} trim_b_code={trim_b+32}
.func trim_bit(code, k) {vdd*(floor(code/2**k) - 2*floor(code/2**(k+1)))}
vtrim_a4 trim_a4_src 0 dc {trim_bit(trim_a_code, 4)}
vtrim_a3 trim_a3_src 0 dc {trim_bit(trim_a_code, 3)}
vtrim_a2 trim_a2_src 0 dc {trim_bit(trim_a_code, 2)}
vtrim_a1 trim_a1_src 0 dc {trim_bit(trim_a_code, 1)}
vtrim_a0 trim_a0_src 0 dc {trim_bit(trim_a_code, 0)}
vtrim_b4 trim_b4_src 0 dc {trim_bit(trim_b_code, 4)}
vtrim_b3 trim_b3_src 0 dc {trim_bit(trim_b_code, 3)}
vtrim_b2 trim_b2_src 0 dc {trim_bit(trim_b_code, 2)}
vtrim_b1 trim_b1_src 0 dc {trim_bit(trim_b_code, 1)}
vtrim_b0 trim_b0_src 0 dc {trim_bit(trim_b_code, 0)}
rtrim_a4 trim_a4_src trim_a4 50
rtrim_a3 trim_a3_src trim_a3 50
rtrim_a2 trim_a2_src trim_a2 50
rtrim_a1 trim_a1_src trim_a1 50
rtrim_a0 trim_a0_src trim_a0 50
rtrim_b4 trim_b4_src trim_b4 50
rtrim_b3 trim_b3_src trim_b3 50
rtrim_b2 trim_b2_src trim_b2 50
rtrim_b1 trim_b1_src trim_b1 50
rtrim_b0 trim_b0_src trim_b0 50

* middle nodes: the board's 25 ohm source plus 50 ohm in place of the front switch
rfront_p inp mid_p 50
rfront_n inn mid_n 50

* clocks and test-mode re-timing; fclk has no front switch to drive
xphase clk rst_n test_mode fclk phi_a phi_b rst_a rst_b cnv_a cnv_b tm vdd 0 phase_gen

* both channels' SAR switches
xswitches mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd 0 sar_switches

* channel A
xchannel_a top_ap top_an
+ set_a6 set_a5 set_a4 set_a3 set_a2 set_a1 set_a0 clr_a6 clr_a5 clr_a4 clr_a3 clr_a2 clr_a1 clr_a0
+ rst_a cnv_a stop_a outp_a outn_a trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 tm
+ vrefp vrefn vcm vdd 0 sar_channel

* channel B
xchannel_b top_bp top_bn
+ set_b6 set_b5 set_b4 set_b3 set_b2 set_b1 set_b0 clr_b6 clr_b5 clr_b4 clr_b3 clr_b2 clr_b1 clr_b0
+ rst_b cnv_b stop_b outp_b outn_b trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 tm
+ vrefp vrefn vcm vdd 0 sar_channel

* decoupling
xdecap vrefp vrefn vcm vdd 0 decap
