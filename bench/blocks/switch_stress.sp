front_sampler and sar_switches terminal stress
.param vdd=1.2

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp 0 0.835
vrn vrefn 0 0.365
vcms vcm 0 0.6
vtm tm 0 0

* front pulses at 1, 21, 41, 61 and 81 ns; phi_a and phi_b as in the slice (d = 1.2 ns, n = 0.4 ns)
vclk fclk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
vpa phi_a 0 pulse(0 {vdd} 12.6n 50p 50p 19.55n 40n)
vpb phi_b 0 pulse(0 {vdd} 32.6n 50p 50p 19.55n 40n)

* top-plate resets in the first 2 ns of each phase, and at 0 ns so that the operating point
* finds the tops of the open channel (they float on the DAC alone otherwise)
vra rst_a 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12.6n 0 12.65n {vdd} 14.6n {vdd} 14.65n 0
+ 52.6n 0 52.65n {vdd} 54.6n {vdd} 54.65n 0 92.6n 0 92.65n {vdd} 94.6n {vdd} 94.65n 0)
vrb rst_b 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 32.6n 0 32.65n {vdd} 34.6n {vdd} 34.65n 0
+ 72.6n 0 72.65n {vdd} 74.6n {vdd} 74.65n 0)

* full-scale input steps in the off phases: 0.8, 0.4, 0.4, 0.8 and 0.8 V on inp, so each
* channel samples both ends on each side
vip src_p 0 pwl(0 0.8 16n 0.8 16.05n 0.4 56n 0.4 56.05n 0.8)
vin src_n 0 pwl(0 0.4 16n 0.4 16.05n 0.8 56n 0.8 56.05n 0.4)
rip src_p inp 25
rin src_n inn 25

* the sampling path with its own loads
x1 inp inn mid_p mid_n fclk vdd 0 front_sampler
x2 mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd 0 sar_switches
x3 mid_p mid_n vcm tm vdd 0 cm_short
x4 top_ap top_an 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst_a vrefp vrefn vcm vdd 0 cdac
x5 top_bp top_bn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst_b vrefp vrefn vcm vdd 0 cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn mid_p mid_n fclk vdd top_ap top_an top_bp top_bn phi_a phi_b
+ x1.clk_bar x1.clk_buf x1.clk_late x1.clk_late_bar x1.clk_reset
+ x1.gate_p x1.well_p x1.boost_top_p x1.boost_bottom_p x1.pgate_p x1.pull_p
+ x1.gate_n x1.well_n x1.boost_top_n x1.boost_bottom_n x1.pgate_n x1.pull_n
+ x2.phi_a_bar x2.phi_a_buf x2.phi_a_late x2.phi_a_late_bar x2.phi_a_reset
+ x2.phi_b_bar x2.phi_b_buf x2.phi_b_late x2.phi_b_late_bar x2.phi_b_reset
+ x2.gate_ap x2.well_ap x2.boost_top_ap x2.boost_bottom_ap x2.pgate_ap x2.pull_ap
+ x2.gate_an x2.well_an x2.boost_top_an x2.boost_bottom_an x2.pgate_an x2.pull_an
+ x2.gate_bp x2.well_bp x2.boost_top_bp x2.boost_bottom_bp x2.pgate_bp x2.pull_bp
+ x2.gate_bn x2.well_bn x2.boost_top_bn x2.boost_bottom_bn x2.pgate_bn x2.pull_bn
* a largest step of 5 ps keeps each turn-on's 80 ps peak within a few points
tran 1p 95n 0 5p
rusage time

* write every saved node for the terminal-pair check of the post script
wrdata stress.txt inp inn mid_p mid_n fclk vdd top_ap top_an top_bp top_bn phi_a phi_b
+ x1.clk_bar x1.clk_buf x1.clk_late x1.clk_late_bar x1.clk_reset
+ x1.gate_p x1.well_p x1.boost_top_p x1.boost_bottom_p x1.pgate_p x1.pull_p
+ x1.gate_n x1.well_n x1.boost_top_n x1.boost_bottom_n x1.pgate_n x1.pull_n
+ x2.phi_a_bar x2.phi_a_buf x2.phi_a_late x2.phi_a_late_bar x2.phi_a_reset
+ x2.phi_b_bar x2.phi_b_buf x2.phi_b_late x2.phi_b_late_bar x2.phi_b_reset
+ x2.gate_ap x2.well_ap x2.boost_top_ap x2.boost_bottom_ap x2.pgate_ap x2.pull_ap
+ x2.gate_an x2.well_an x2.boost_top_an x2.boost_bottom_an x2.pgate_an x2.pull_an
+ x2.gate_bp x2.well_bp x2.boost_top_bp x2.boost_bottom_bp x2.pgate_bp x2.pull_bp
+ x2.gate_bn x2.well_bn x2.boost_top_bn x2.boost_bottom_bn x2.pgate_bn x2.pull_bn
.endc
.end
