v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode short} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=mid_p}
C {iopin.sym} -200 40 0 0 {name=p1 lab=mid_n}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vcm}
C {ipin.sym} -200 120 0 0 {name=p3 lab=tm}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNp l=1u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=mid_p}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=tm}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=vcm}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=vss}
T {Ron 730 ohm at ss_cold} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNn l=1u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=p10 lab=mid_n}
C {lab_pin.sym} 300 0 0 0 {name=p11 lab=tm}
C {lab_pin.sym} 340 30 0 1 {name=p12 lab=vcm}
C {lab_pin.sym} 340 0 0 1 {name=p13 lab=vss}
T {Ron 730 ohm at ss_cold} 390 -60 0 0 0.15 0.15 {}
