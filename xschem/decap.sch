v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=pin_vrefp lab=vrefp}
C {iopin.sym} -300 40 0 0 {name=pin_vrefn lab=vrefn}
C {iopin.sym} -300 80 0 0 {name=pin_vcm lab=vcm}
C {iopin.sym} -300 120 0 0 {name=pin_vdd lab=vdd}
C {iopin.sym} -300 160 0 0 {name=pin_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cref model=cap_cmim w=70e-6 l=70e-6 m=50 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 30 0 0 {name=p2 sig_type=std_logic lab=vrefn}
T {reference droop 0.25 LSB} 30 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Ccm model=cap_cmim w=70e-6 l=70e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 30 0 0 {name=p4 sig_type=std_logic lab=vss}
T {vcm reset charge} 330 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mvdd l=2u w=10u ng=1 m=440 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p8 sig_type=std_logic lab=vss}
T {vdd 100 pF inversion} 640 -10 0 0 0.15 0.15 {}
