v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 97.5 -72.5 102.5 -67.5 {name=mid_p dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=mid_n dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=top_ap dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=top_an dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=top_bp dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=top_bn dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=phi_a dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=phi_b dir=in}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
P 4 5 -100 -90.0 100 -90.0 100 90.0 -100 90.0 -100 -90.0 {}
T {mid_p} 90 -76.0 0 1 0.15 0.15 {}
T {mid_n} 90 -56.0 0 1 0.15 0.15 {}
T {top_ap} 90 -36.0 0 1 0.15 0.15 {}
T {top_an} 90 -16.0 0 1 0.15 0.15 {}
T {top_bp} 90 4.0 0 1 0.15 0.15 {}
T {top_bn} 90 24.0 0 1 0.15 0.15 {}
T {phi_a} -90 -76.0 0 0 0.15 0.15 {}
T {phi_b} -90 -56.0 0 0 0.15 0.15 {}
T {vdd} 90 44.0 0 1 0.15 0.15 {}
T {vss} 90 64.0 0 1 0.15 0.15 {}
T {@name} -95 -105.0 0 0 0.2 0.2 {}
T {@symname} -95 95.0 0 0 0.2 0.2 {}
