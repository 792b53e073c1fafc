v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 97.5 -42.5 102.5 -37.5 {name=vrefp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vrefn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vrefp} 95 -46 0 1 0.15 0.15 {}
T {vrefn} 95 -26 0 1 0.15 0.15 {}
T {vcm} 95 -6 0 1 0.15 0.15 {}
T {vdd} 95 14 0 1 0.15 0.15 {}
T {vss} 95 34 0 1 0.15 0.15 {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
T {@name} -95 -85 0 0 0.2 0.2 {}
T {@symname} -95 75 0 0 0.2 0.2 {}
