* taisamp bench board

* references around vcm, span set from the top-plate parasitic
.param vcm_level=0.6 vref_span=0.505
.param vrefp_level={vcm_level+vref_span/2} vrefn_level={vcm_level-vref_span/2}

* supply through the package, ramped so that the operating point is the
* trivial one with everything off, and an optional ripple
.param supply_start=0 supply_ramp=5n ripple_amplitude=0
vsupply vdd_src 0 pwl(0 {supply_start} {supply_ramp} {vdd})
vripple vdd_ripple vdd_src dc 0 sin(0 {ripple_amplitude} 3.125meg)
rsupply vdd_ripple vdd_pkg 0.5
lsupply vdd_pkg vdd 0.5n

* references, 20 ohm each
vrefp_src vrefp_board 0 dc {vrefp_level}
vrefn_src vrefn_board 0 dc {vrefn_level}
vvcm_src vcm_board 0 dc {vcm_level}
rrefp vrefp_board vrefp 20
rrefn vrefn_board vrefn 20
rvcm vcm_board vcm 20

* 50 MHz clock, 50 ohm, 50 ps edges, first rising edge at 10 ns
vclk_src clk_board 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
rclk clk_board clk 50

* input, 25 ohm a side, from the bench's in_p and in_n sources
rinp in_p inp 25
rinn in_n inn 25

* control pins through 50 ohm from the bench's rst_src and tm_src
rrst rst_src rst_n 50
rtm tm_src test_mode 50
