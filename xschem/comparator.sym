v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inn dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=start dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=stop dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trim4 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim0 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=tm dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
P 4 5 -120 -140 120 -140 120 140 -120 140 -120 -140 {}
T {inp} -115 -106 0 0 0.15 0.15 {}
T {inn} -115 -86 0 0 0.15 0.15 {}
T {start} -115 -66 0 0 0.15 0.15 {}
T {stop} -115 -46 0 0 0.15 0.15 {}
T {outp} 80 -26 0 0 0.15 0.15 {}
T {outn} 80 14 0 0 0.15 0.15 {}
T {trim4} -115 -26 0 0 0.15 0.15 {}
T {trim3} -115 -6 0 0 0.15 0.15 {}
T {trim2} -115 14 0 0 0.15 0.15 {}
T {trim1} -115 34 0 0 0.15 0.15 {}
T {trim0} -115 54 0 0 0.15 0.15 {}
T {tm} -115 74 0 0 0.15 0.15 {}
T {@name} -115 -165 0 0 0.2 0.2 {}
T {@symname} -115 145 0 0 0.2 0.2 {}
