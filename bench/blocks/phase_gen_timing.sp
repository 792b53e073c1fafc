phase_gen windows, delays and test-mode retiming
.param vdd=1.2
.csparam vddc={vdd}

* supply, 50 MHz clock from 50 ohm, reset and test mode
vdd vdd 0 {vdd}
vck ckin 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
rck ckin clk 50
vrn rst_n 0 pwl(0 0 15n 0 15.05n {vdd})
vtm test_mode 0 pwl(0 0 105.3n 0 105.35n {vdd} 145.3n {vdd} 145.35n 0)

x1 clk rst_n test_mode fclk phi_a phi_b rst_a rst_b cnv_a cnv_b tm vdd 0 phase_gen

* next-stage loads
cf fclk 0 20f
cpa phi_a 0 40f
cpb phi_b 0 40f
cra rst_a 0 20f
crb rst_b 0 20f
cca cnv_a 0 5f
ccb cnv_b 0 5f
ctm tm 0 15f

.control
set num_threads=1
echo "running 175 ns"
tran 5p 175n
let h = $&vddc / 2

* both phases held low in reset, so both bootstrap capacitors charge
meas tran pa_rst max v(phi_a) from=1n to=14.9n
meas tran pb_rst max v(phi_b) from=1n to=14.9n
echo "phi_a_max_in_reset = $&pa_rst"
echo "phi_b_max_in_reset = $&pb_rst"

* first windows after reset is released
meas tran trel when v(rst_n)=$&h rise=1
meas tran tfirst_b when v(phi_b)=$&h rise=1 td=$&trel
meas tran tfirst_a when v(phi_a)=$&h rise=1 td=$&trel
let fb = (tfirst_b - trel) * 1e9
let fa = (tfirst_a - trel) * 1e9
echo "first_phi_b_after_release = $&fb"
echo "first_phi_a_after_release = $&fa"

* delays of phase_a after a clock falling edge, in normal mode
meas tran tpf_a when v(phi_a)=$&h fall=1 td=69n
let tw = tpf_a - 5n
meas tran tck_a when v(clk)=$&h fall=1 td=$&tw
meas tran tfk_a when v(fclk)=$&h fall=1 td=$&tw
let dcf = (tpf_a - tck_a) * 1e9
let dff = (tfk_a - tck_a) * 1e9
let dd = dcf - dff
echo "clk_to_phi_fall_a = $&dcf"
echo "clk_to_fclk_fall = $&dff"
echo "d_a = $&dd"

* non-overlap as phase_a falls and phase_b rises
meas tran tor_a when v(phi_b)=$&h rise=1 td=$&tpf_a
let nn = (tor_a - tpf_a) * 1e9
echo "n_a = $&nn"

* conversion start of channel a
meas tran tcr_a when v(cnv_a)=$&h rise=1 td=$&tpf_a
let cd = (tcr_a - tpf_a) * 1e9
echo "cnv_delay_a = $&cd"

* next window of phase_a, its reset pulse and the conversion start falling first
meas tran tpr_a when v(phi_a)=$&h rise=1 td=$&tpf_a
meas tran tcf_a when v(cnv_a)=$&h fall=1 td=$&tpf_a
let lead = (tpr_a - tcf_a) * 1e9
echo "cnv_fall_lead_a = $&lead"
meas tran tpg_a when v(phi_a)=$&h fall=1 td=$&tpr_a
let wid = (tpg_a - tpr_a) * 1e9
echo "phi_width_a = $&wid"
let tw = tpr_a - 1n
meas tran trr_a when v(rst_a)=$&h rise=1 td=$&tw
meas tran trf_a when v(rst_a)=$&h fall=1 td=$&trr_a
let rw = (trf_a - trr_a) * 1e9
let rl = (trr_a - tpr_a) * 1e9
echo "rst_width_a = $&rw"
echo "rst_skew_a = $&rl"

* delays of phase_b after a clock falling edge, in normal mode
meas tran tpf_b when v(phi_b)=$&h fall=1 td=69n
let tw = tpf_b - 5n
meas tran tck_b when v(clk)=$&h fall=1 td=$&tw
meas tran tfk_b when v(fclk)=$&h fall=1 td=$&tw
let dcf = (tpf_b - tck_b) * 1e9
let dff = (tfk_b - tck_b) * 1e9
let dd = dcf - dff
echo "clk_to_phi_fall_b = $&dcf"
echo "clk_to_fclk_fall = $&dff"
echo "d_b = $&dd"

* non-overlap as phase_b falls and phase_a rises
meas tran tor_b when v(phi_a)=$&h rise=1 td=$&tpf_b
let nn = (tor_b - tpf_b) * 1e9
echo "n_b = $&nn"

* conversion start of channel b
meas tran tcr_b when v(cnv_b)=$&h rise=1 td=$&tpf_b
let cd = (tcr_b - tpf_b) * 1e9
echo "cnv_delay_b = $&cd"

* next window of phase_b, its reset pulse and the conversion start falling first
meas tran tpr_b when v(phi_b)=$&h rise=1 td=$&tpf_b
meas tran tcf_b when v(cnv_b)=$&h fall=1 td=$&tpf_b
let lead = (tpr_b - tcf_b) * 1e9
echo "cnv_fall_lead_b = $&lead"
meas tran tpg_b when v(phi_b)=$&h fall=1 td=$&tpr_b
let wid = (tpg_b - tpr_b) * 1e9
echo "phi_width_b = $&wid"
let tw = tpr_b - 1n
meas tran trr_b when v(rst_b)=$&h rise=1 td=$&tw
meas tran trf_b when v(rst_b)=$&h fall=1 td=$&trr_b
let rw = (trf_b - trr_b) * 1e9
let rl = (trr_b - tpr_b) * 1e9
echo "rst_width_b = $&rw"
echo "rst_skew_b = $&rl"

* test mode enters inside a front pulse: that pulse must end with the clock
meas tran tck5 when v(clk)=$&h fall=1 td=105n
meas tran tfk5 when v(fclk)=$&h fall=1 td=105n
let fd = (tfk5 - tck5) * 1e9
echo "fclk_fall_at_entry = $&fd"

* tm follows at the next window start
meas tran ttm when v(tm)=$&h rise=1
let tw = ttm - 1.5n
meas tran twa when v(phi_a)=$&h rise=1 td=$&tw
let tmd = (ttm - twa) * 1e9
echo "tm_after_window_start = $&tmd"

* front clock held low in test mode, back after it
meas tran fk_tm max v(fclk) from=112n to=155n
echo "fclk_max_test = $&fk_tm"

* first front pulse after test mode is whole
meas tran tkr when v(clk)=$&h rise=1 td=155n
meas tran tkf when v(clk)=$&h fall=1 td=155n
meas tran tfr when v(fclk)=$&h rise=1 td=155n
meas tran tff when v(fclk)=$&h fall=1 td=155n
let fw = ((tff - tfr) - (tkf - tkr)) * 1e9
echo "fclk_width_error_after = $&fw"
.endc
.end
