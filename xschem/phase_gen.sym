v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -102.5 -92.5 -97.5 -87.5 {name=clk dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=rst_n dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=test_mode dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=fclk dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=phi_a dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=phi_b dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=rst_a dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=rst_b dir=out}
B 5 97.5 7.5 102.5 12.5 {name=cnv_a dir=out}
B 5 97.5 27.5 102.5 32.5 {name=cnv_b dir=out}
B 5 97.5 47.5 102.5 52.5 {name=tm dir=out}
B 5 97.5 67.5 102.5 72.5 {name=vdd dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=vss dir=inout}
T {clk} -95 -96 0 0 0.15 0.15 {}
T {rst_n} -95 -76 0 0 0.15 0.15 {}
T {test_mode} -95 -56 0 0 0.15 0.15 {}
T {fclk} 95 -96 0 1 0.15 0.15 {}
T {phi_a} 95 -76 0 1 0.15 0.15 {}
T {phi_b} 95 -56 0 1 0.15 0.15 {}
T {rst_a} 95 -36 0 1 0.15 0.15 {}
T {rst_b} 95 -16 0 1 0.15 0.15 {}
T {cnv_a} 95 4 0 1 0.15 0.15 {}
T {cnv_b} 95 24 0 1 0.15 0.15 {}
T {tm} 95 44 0 1 0.15 0.15 {}
T {vdd} 95 64 0 1 0.15 0.15 {}
T {vss} 95 84 0 1 0.15 0.15 {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
T {@name} -95 -135 0 0 0.2 0.2 {}
T {@symname} -95 125 0 0 0.2 0.2 {}
