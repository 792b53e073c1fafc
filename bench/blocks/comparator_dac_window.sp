comparator re-arm against the MSB step of the DAC
.param top_cm=0.5
.csparam vddc={vdd}

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp 0 0.835
vrn vrefn 0 0.365
vcm vcm 0 {top_cm}

* DAC reset until 2 ns, then the conversion from 3 ns
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vstart start 0 pwl(0 0 3n 0 3.05n {vdd})
vstop stop 0 0
vkick kick 0 pwl(0 0 2.3n 0 2.35n 0.5)

* one DAC, comparator and first-bit logic
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_dff d_dff(clk_delay={logic_ns*1e-9} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model logic_zero d_pulldown(load=1e-15)
.model logic_one d_pullup(load=1e-15)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50e-12 t_fall=50e-12)

.subckt window_channel top_p top_n kick start stop rst vrefp vrefn vcm vdd
x1 top_p top_n set6 0 0 0 0 0 0 clr6 0 0 0 0 0 0 rst vrefp vrefn vcm vdd 0 cdac
x2 top_p top_n start stop outp outn 0 0 0 0 0 0 vdd 0 comparator
clp outp 0 2f
cln outn 0 2f

* 1/4 LSB on the held top plates
ckick kick top_p 1f
ckickn 0 top_n 1f

* the first decision steps the MSB after logic_ns, through the slice's
* bridge edge and driver, and holds the other control off
aout [outp outn] [d_outp d_outn] logic_adc
aone one logic_one
azero zero logic_zero
aset one d_outp zero q_clr q_set qn_set logic_dff
aclr one d_outn zero q_set q_clr qn_clr logic_dff
abridge [qn_set qn_clr] [ln_set ln_clr] logic_dac
xns set6 ln_set 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xps set6 ln_set vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xnc clr6 ln_clr 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xpc clr6 ln_clr vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
.ends window_channel

* a channel for each sign of the first decision
ekickn kickn 0 kick 0 -1
xa tpa tna kick start stop rst vrefp vrefn vcm vdd window_channel
xb tpb tnb kickn start stop rst vrefp vrefn vcm vdd window_channel

.control
set num_threads=1
save v(tpa) v(tna) v(tpb) v(tnb) v(xa.x2.ck) v(xb.x2.ck)
let half = vddc/2
tran 2p 10n
let margin = vector(2)
let error = vector(2)

* DAC error before the second comparison, each channel
let side = 0
while side lt 2
  if side eq 0
    let vd = v(tpa) - v(tna)
    let ck = v(xa.x2.ck)
  else
    let vd = v(tpb) - v(tnb)
    let ck = v(xb.x2.ck)
  end
  let tck1 = 0
  let tck2 = 0
  let tck3 = 0
  meas tran tck1 when ck=$&half fall=1
  meas tran tck2 when ck=$&half rise=2
  meas tran tck3 when ck=$&half rise=3
  if tck3 eq 0
    echo "fewer than three comparisons on side $&side"
  end

  * error 0.1 ns before the comparison against the level before a later
  * one, in the same phase
  let tsee = tck2 - 0.1n
  let tref = tck3 - 0.1n
  let vd_see = 1
  let vd_ref = 0
  meas tran vd_see find vd at=$&tsee
  meas tran vd_ref find vd at=$&tref
  let error[side] = abs(vd_see - vd_ref)*1e3

  * how long before that point the DAC came within 0.1 LSB for good
  let err = abs(vd - vd_ref) * (time lt tsee) * (time gt tck1)
  let tsettle = tsee
  meas tran tsettle when err=0.32m cross=LAST
  let margin[side] = (tsee - tsettle)*1e9
  if error[side] gt 0.32
    let margin[side] = 0
  end

  * a run without its comparisons cannot pass
  if tck3 eq 0
    let margin[side] = 0
    let error[side] = 1000
  end
  let side = side + 1
end

* worst of both signs: the error must stay within 0.32 mV (0.1 LSB)
let error_before_mv = vecmax(error)
let settle_slack_ns = vecmin(margin)
echo "error_before_mv = $&error_before_mv"
echo "settle_slack_ns = $&settle_slack_ns"
.endc
.end
