* taisamp logic with its control drivers

.include $ROOT/bench/common/logic_interface.inc

* the logic's input pins on each comparator output, from the typical
* Liberty: outp clocks eight set registers (dfrbpq_1, 2.77 fF) and feeds
* valid's or2 (2.47 fF), outn clocks seven clear registers and feeds it
* too (2.30 fF)
.param outp_pins=24.6f outn_pins=21.7f
cpins_outp_a outp_a 0 {outp_pins}
cpins_outn_a outn_a 0 {outn_pins}
cpins_outp_b outp_b 0 {outp_pins}
cpins_outn_b outn_b 0 {outn_pins}

* the logic's output cell on each control: an inverter on vdd whose pull-up
* and pull-down conductances follow the bridge's edge, so its current comes
* from vdd and supply ripple reaches the controls as on silicon; 1 kohm a
* unit of size is the switching resistance of a 1u/2u sg13_lv inverter at
* tt (733 ohm pull-down, 1016 ohm pull-up at 50 mV, 1.7 kohm at mid-swing);
* size scales with each control's load, because logic_ns already runs to
* the DAC pin (MSB input about 80 fF)
.param rdrive=1k
.subckt logic_driver a y vdd vss size=1
bup vdd y i = {size/rdrive} * (1 - v(a,vss)/{vdd}) * v(vdd,y)
bdown y vss i = {size/rdrive} * v(a,vss)/{vdd} * v(y,vss)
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
