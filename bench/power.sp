taisamp power
.include $ROOT/bench/common/slice.inc

* converting the SNDR input
.param signal_frequency={61/128*50meg}
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
vtm tm_src 0 dc 0
vin_p in_p 0 sin(0.6 0.2 {signal_frequency})
vin_n in_n 0 sin(0.6 -0.2 {signal_frequency})

.control
set num_threads=1
save vsupply#branch vrefp_src#branch vrefn_src#branch vvcm_src#branch
* a largest step of 50 ps: with 0.5 ns trap stopped the ripple run at
* ff_cold 605 ns into it with a collapsed time step, and 50 ps ran it through
tran 0.1n 380n 0 50p
rusage time

* a transient that stopped short of its end collapsed
let collapsed_runs = time[length(time)-1] lt 379.5e-9
echo "collapsed_runs = $&collapsed_runs"

* average each source's power over 16 whole periods (8 conversions a
* channel) after start-up: reset is released at 15 ns, and the first
* conversions end by 60 ns
let window_from = 60n
let window_to = 380n
meas tran supply_current avg vsupply#branch from=$&window_from to=$&window_to
meas tran refp_current avg vrefp_src#branch from=$&window_from to=$&window_to
meas tran refn_current avg vrefn_src#branch from=$&window_from to=$&window_to
meas tran vcm_current avg vvcm_src#branch from=$&window_from to=$&window_to
let supply_mw = -1e3 * supply_current * $&vddc
let reference_mw = -1e3 * (refp_current * $&vrefpc + refn_current * $&vrefnc + vcm_current * $&vcmc)
let analog_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "analog_mw = $&analog_mw"
echo "power: total_mw is not measured, because the logic's power comes from OpenSTA on the routed netlist, which does not exist yet"
.endc
.csparam vddc={vdd} vrefpc={vrefp_level} vrefnc={vrefn_level} vcmc={vcm_level}
.end
