cdac step sizes of every set and clear
.param vdd=1.2
.csparam vddc={vdd}

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp 0 0.835
vrn vrefn 0 0.365
vcm vcm 0 0.6

* reset for 2 ns, then each control alone for 1 ns every 2 ns
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vset6 set6 0 pwl(0 0 3.00n 0 3.05n {vdd} 4.00n {vdd} 4.05n 0)
vset5 set5 0 pwl(0 0 5.00n 0 5.05n {vdd} 6.00n {vdd} 6.05n 0)
vset4 set4 0 pwl(0 0 7.00n 0 7.05n {vdd} 8.00n {vdd} 8.05n 0)
vset3 set3 0 pwl(0 0 9.00n 0 9.05n {vdd} 10.00n {vdd} 10.05n 0)
vset2 set2 0 pwl(0 0 11.00n 0 11.05n {vdd} 12.00n {vdd} 12.05n 0)
vset1 set1 0 pwl(0 0 13.00n 0 13.05n {vdd} 14.00n {vdd} 14.05n 0)
vset0 set0 0 pwl(0 0 15.00n 0 15.05n {vdd} 16.00n {vdd} 16.05n 0)
vclr6 clr6 0 pwl(0 0 17.00n 0 17.05n {vdd} 18.00n {vdd} 18.05n 0)
vclr5 clr5 0 pwl(0 0 19.00n 0 19.05n {vdd} 20.00n {vdd} 20.05n 0)
vclr4 clr4 0 pwl(0 0 21.00n 0 21.05n {vdd} 22.00n {vdd} 22.05n 0)
vclr3 clr3 0 pwl(0 0 23.00n 0 23.05n {vdd} 24.00n {vdd} 24.05n 0)
vclr2 clr2 0 pwl(0 0 25.00n 0 25.05n {vdd} 26.00n {vdd} 26.05n 0)
vclr1 clr1 0 pwl(0 0 27.00n 0 27.05n {vdd} 28.00n {vdd} 28.05n 0)
vclr0 clr0 0 pwl(0 0 29.00n 0 29.05n {vdd} 30.00n {vdd} 30.05n 0)
x1 top_p top_n set6 set5 set4 set3 set2 set1 set0 clr6 clr5 clr4 clr3 clr2 clr1 clr0 rst vrefp vrefn vcm vdd 0 cdac

.control
set num_threads=1
echo "running 31 ns"
tran 5p 31n
let vd = v(top_p) - v(top_n)
let vc = (v(top_p) + v(top_n)) / 2

* set6
meas tran b_set6 find vd at=2.95n
meas tran a_set6 find vd at=3.95n
meas tran c_set6 find vc at=3.95n
let s_set6 = a_set6 - b_set6
* set5
meas tran b_set5 find vd at=4.95n
meas tran a_set5 find vd at=5.95n
meas tran c_set5 find vc at=5.95n
let s_set5 = a_set5 - b_set5
* set4
meas tran b_set4 find vd at=6.95n
meas tran a_set4 find vd at=7.95n
meas tran c_set4 find vc at=7.95n
let s_set4 = a_set4 - b_set4
* set3
meas tran b_set3 find vd at=8.95n
meas tran a_set3 find vd at=9.95n
meas tran c_set3 find vc at=9.95n
let s_set3 = a_set3 - b_set3
* set2
meas tran b_set2 find vd at=10.95n
meas tran a_set2 find vd at=11.95n
meas tran c_set2 find vc at=11.95n
let s_set2 = a_set2 - b_set2
* set1
meas tran b_set1 find vd at=12.95n
meas tran a_set1 find vd at=13.95n
meas tran c_set1 find vc at=13.95n
let s_set1 = a_set1 - b_set1
* set0
meas tran b_set0 find vd at=14.95n
meas tran a_set0 find vd at=15.95n
meas tran c_set0 find vc at=15.95n
let s_set0 = a_set0 - b_set0
* clr6
meas tran b_clr6 find vd at=16.95n
meas tran a_clr6 find vd at=17.95n
meas tran c_clr6 find vc at=17.95n
let s_clr6 = a_clr6 - b_clr6
* clr5
meas tran b_clr5 find vd at=18.95n
meas tran a_clr5 find vd at=19.95n
meas tran c_clr5 find vc at=19.95n
let s_clr5 = a_clr5 - b_clr5
* clr4
meas tran b_clr4 find vd at=20.95n
meas tran a_clr4 find vd at=21.95n
meas tran c_clr4 find vc at=21.95n
let s_clr4 = a_clr4 - b_clr4
* clr3
meas tran b_clr3 find vd at=22.95n
meas tran a_clr3 find vd at=23.95n
meas tran c_clr3 find vc at=23.95n
let s_clr3 = a_clr3 - b_clr3
* clr2
meas tran b_clr2 find vd at=24.95n
meas tran a_clr2 find vd at=25.95n
meas tran c_clr2 find vc at=25.95n
let s_clr2 = a_clr2 - b_clr2
* clr1
meas tran b_clr1 find vd at=26.95n
meas tran a_clr1 find vd at=27.95n
meas tran c_clr1 find vc at=27.95n
let s_clr1 = a_clr1 - b_clr1
* clr0
meas tran b_clr0 find vd at=28.95n
meas tran a_clr0 find vd at=29.95n
meas tran c_clr0 find vc at=29.95n
let s_clr0 = a_clr0 - b_clr0

* unit step from the MSB, then every step in units
let unit = -s_set6 / 64
let cu = 2 * 0.505 / unit
echo "c_total_units = $&cu"
let ustep = unit * 1e3
echo "unit_step_mv = $&ustep"
let worst = 0
let w = -s_set6 / unit
echo "set6_units = $&w"
let e = abs(w - 64)
if e > worst
  let worst = e
end
let w = -s_set5 / unit
echo "set5_units = $&w"
let e = abs(w - 32)
if e > worst
  let worst = e
end
let w = -s_set4 / unit
echo "set4_units = $&w"
let e = abs(w - 16)
if e > worst
  let worst = e
end
let w = -s_set3 / unit
echo "set3_units = $&w"
let e = abs(w - 8)
if e > worst
  let worst = e
end
let w = -s_set2 / unit
echo "set2_units = $&w"
let e = abs(w - 4)
if e > worst
  let worst = e
end
let w = -s_set1 / unit
echo "set1_units = $&w"
let e = abs(w - 2)
if e > worst
  let worst = e
end
let w = -s_set0 / unit
echo "set0_units = $&w"
let e = abs(w - 1)
if e > worst
  let worst = e
end
let w = s_clr6 / unit
echo "clr6_units = $&w"
let e = abs(w - 64)
if e > worst
  let worst = e
end
let w = s_clr5 / unit
echo "clr5_units = $&w"
let e = abs(w - 32)
if e > worst
  let worst = e
end
let w = s_clr4 / unit
echo "clr4_units = $&w"
let e = abs(w - 16)
if e > worst
  let worst = e
end
let w = s_clr3 / unit
echo "clr3_units = $&w"
let e = abs(w - 8)
if e > worst
  let worst = e
end
let w = s_clr2 / unit
echo "clr2_units = $&w"
let e = abs(w - 4)
if e > worst
  let worst = e
end
let w = s_clr1 / unit
echo "clr1_units = $&w"
let e = abs(w - 2)
if e > worst
  let worst = e
end
let w = s_clr0 / unit
echo "clr0_units = $&w"
let e = abs(w - 1)
if e > worst
  let worst = e
end
echo "step_error_units = $&worst"

* common mode at the settled samples, and its largest glitch
meas tran c_reset find vc at=2.9n
let cms = 0
meas tran vc_max max vc from=2.5n to=31n
meas tran vc_min min vc from=2.5n to=31n
let e = abs(c_set6 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_set5 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_set4 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_set3 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_set2 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_set1 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_set0 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr6 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr5 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr4 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr3 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr2 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr1 - c_reset)
if e > cms
  let cms = e
end
let e = abs(c_clr0 - c_reset)
if e > cms
  let cms = e
end
let cms = cms * 1e3
echo "cm_settled_shift_mv = $&cms"
let cmv = (vc_max - vc_min) * 1e3
echo "cm_glitch_mv = $&cmv"
.endc
.end
