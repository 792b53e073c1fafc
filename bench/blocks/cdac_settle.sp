cdac MSB settling and reset switch
.param vdd=1.2
.csparam vddc={vdd}

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp 0 0.835
vrn vrefn 0 0.365
vcm vcm 0 0.6

* controls: reset for 2 ns, then the MSB set at 5 ns
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vset6 set6 0 pwl(0 0 5n 0 5.05n {vdd})
vclr6 clr6 0 0
x1 top_p top_n set6 0 0 0 0 0 0 clr6 0 0 0 0 0 0 rst vrefp vrefn vcm vdd 0 cdac

* second copy held in reset, top plates forced to read the switch resistance
vx sx 0 0.6
vtest sx tx 0
x2 tx tn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vrefp vrefn vcm vdd 0 cdac
vtn tn 0 0.6

.control
set num_threads=1

* reset switch resistance over the input range
echo "sweeping the reset switch"
dc vx 0.41 0.81 0.02
let ron = abs(v(sx) - 0.6) / abs(i(vtest))
meas dc rmax max ron from=0.41 to=0.81
echo "ron_max = $&rmax"

* MSB step and its settling
echo "running the MSB step"
tran 2p 8n
let vd = v(top_p) - v(top_n)
meas tran vd_before find vd at=4.9n
meas tran vd_final find vd at=8n
let err = abs(vd - vd_final)
meas tran t_settle when err=0.33m cross=LAST
let step = vd_before - vd_final
let ts = t_settle - 5.025n
let ts_ns = ts * 1e9
echo "msb_step = $&step"
echo "msb_settle_ns = $&ts_ns"
meas tran vtop find v(top_p) at=1.95n
let rerr = abs(vtop - 0.6) * 1e3
echo "reset_error_mv = $&rerr"
.endc
.end
