v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 97.5 -42.5 102.5 -37.5 {name=mid_p dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=mid_n dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tm dir=in}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
P 4 5 -100 -60.0 100 -60.0 100 60.0 -100 60.0 -100 -60.0 {}
T {mid_p} 90 -46.0 0 1 0.15 0.15 {}
T {mid_n} 90 -26.0 0 1 0.15 0.15 {}
T {vcm} 90 -6.0 0 1 0.15 0.15 {}
T {tm} -90 -46.0 0 0 0.15 0.15 {}
T {vdd} 90 14.0 0 1 0.15 0.15 {}
T {vss} 90 34.0 0 1 0.15 0.15 {}
T {@name} -95 -75.0 0 0 0.2 0.2 {}
T {@symname} -95 65.0 0 0 0.2 0.2 {}
