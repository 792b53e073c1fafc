* taisamp slice with its logic on the bench board

.include $ROOT/spice/sar_channel.spice
.include $ROOT/spice/taisamp_analog.spice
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

* the slice
xdut inp inn vrefp vrefn vcm clk rst_n test_mode
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ phi_a phi_b outp_a outn_a outp_b outn_b stop_a stop_b
+ set_a6 set_a5 set_a4 set_a3 set_a2 set_a1 set_a0 clr_a6 clr_a5 clr_a4 clr_a3 clr_a2 clr_a1 clr_a0
+ set_b6 set_b5 set_b4 set_b3 set_b2 set_b1 set_b0 clr_b6 clr_b5 clr_b4 clr_b3 clr_b2 clr_b1 clr_b0
+ vdd 0 taisamp_analog
