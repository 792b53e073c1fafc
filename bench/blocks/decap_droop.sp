decap reference droop with two DAC channels
.param vdd=1.2
.csparam vddc={vdd}

* supplies, references through 20 ohm
vdd vdd 0 {vdd}
vrp rp 0 0.835
vrn rn 0 0.365
vcs cs 0 0.6
rrp rp vrefp 20
rrn rn vrefn 20
rcm cs vcm 20
x1 vrefp vrefn vcm vdd 0 decap

* second copy whose supply ramps by 10 mV in 1 ns, for its vdd capacitance
vt vt 0 pwl(0 {vdd} 21n {vdd} 22n {vdd + 0.01})
x2 rp rn cs vt 0 decap

* channel A resets, then converts with every bit set in turn
vrsa rsta 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vs6 sa6 0 pwl(0 0 3n 0 3.05n {vdd})
vs5 sa5 0 pwl(0 0 5n 0 5.05n {vdd})
vs4 sa4 0 pwl(0 0 7n 0 7.05n {vdd})
vs3 sa3 0 pwl(0 0 9n 0 9.05n {vdd})
vs2 sa2 0 pwl(0 0 11n 0 11.05n {vdd})
vs1 sa1 0 pwl(0 0 13n 0 13.05n {vdd})
vs0 sa0 0 pwl(0 0 15n 0 15.05n {vdd})
vqa vrefp pa 0
xa tap tan sa6 sa5 sa4 sa3 sa2 sa1 sa0 0 0 0 0 0 0 0 rsta pa vrefn vcm vdd 0 cdac

* channel B holds a full code and returns to reset as A starts
vsb sb 0 pwl(0 {vdd} 3.3n {vdd} 3.35n 0)
vrsb rstb 0 pwl(0 0 3.3n 0 3.35n {vdd} 5.3n {vdd} 5.35n 0)
vqb vrefp pb 0
xb tbp tbn sb sb sb sb sb sb sb 0 0 0 0 0 0 0 rstb pb vrefn vcm vdd 0 cdac

.control
set num_threads=1
echo "running 25 ns"
tran 5p 25n
let vr = v(vrefp) - v(vrefn)
meas tran vr0 find vr at=2.9n
meas tran vr_min min vr from=3n to=20n
meas tran vr_max max vr from=3n to=20n
let droop = max(vr0 - vr_min, vr_max - vr0) * 1e3
echo "ref_droop_mv = $&droop"
let droop_lsb = droop / 3.38
echo "ref_droop_lsb = $&droop_lsb"
meas tran vc_min min v(vcm) from=3n to=20n
meas tran vc_max max v(vcm) from=3n to=20n
let cmd = max(0.6 - vc_min, vc_max - 0.6) * 1e3
echo "vcm_droop_mv = $&cmd"

* charge drawn from vrefp by each channel
meas tran qa integ i(vqa) from=2.9n to=20n
meas tran qb integ i(vqb) from=2.9n to=20n
let qaf = qa * 1e15
let qbf = qb * 1e15
echo "charge_a_fc = $&qaf"
echo "charge_b_fc = $&qbf"

* supply decoupling from the ramp current
meas tran ivt avg i(vt) from=21.3n to=21.9n
let cvdd = -ivt * 1n / 0.01 * 1e12
echo "vdd_decap_pf = $&cvdd"
.endc
.end
