v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 97.5 -142.5 102.5 -137.5 {name=top_p dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=top_n dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=set6 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=set5 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=set4 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=set3 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=set2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=set1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=set0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clr6 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=clr5 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clr4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=clr3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=clr2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=clr1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=clr0 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=rst dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=vrefp dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=vrefn dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vcm dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {top_p} 95 -146 0 1 0.15 0.15 {}
T {top_n} 95 -126 0 1 0.15 0.15 {}
T {set6} -95 -146 0 0 0.15 0.15 {}
T {set5} -95 -126 0 0 0.15 0.15 {}
T {set4} -95 -106 0 0 0.15 0.15 {}
T {set3} -95 -86 0 0 0.15 0.15 {}
T {set2} -95 -66 0 0 0.15 0.15 {}
T {set1} -95 -46 0 0 0.15 0.15 {}
T {set0} -95 -26 0 0 0.15 0.15 {}
T {clr6} -95 -6 0 0 0.15 0.15 {}
T {clr5} -95 14 0 0 0.15 0.15 {}
T {clr4} -95 34 0 0 0.15 0.15 {}
T {clr3} -95 54 0 0 0.15 0.15 {}
T {clr2} -95 74 0 0 0.15 0.15 {}
T {clr1} -95 94 0 0 0.15 0.15 {}
T {clr0} -95 114 0 0 0.15 0.15 {}
T {rst} -95 134 0 0 0.15 0.15 {}
T {vrefp} 95 -106 0 1 0.15 0.15 {}
T {vrefn} 95 -86 0 1 0.15 0.15 {}
T {vcm} 95 -66 0 1 0.15 0.15 {}
T {vdd} 95 -46 0 1 0.15 0.15 {}
T {vss} 95 -26 0 1 0.15 0.15 {}
P 4 5 -100 -170 100 -170 100 170 -100 170 -100 -170 {}
T {@name} -95 -185 0 0 0.2 0.2 {}
T {@symname} -95 175 0 0 0.2 0.2 {}
