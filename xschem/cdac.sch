v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -600 0 0 0 {name=pin_top_p lab=top_p}
C {iopin.sym} -600 30 0 0 {name=pin_top_n lab=top_n}
C {ipin.sym} -600 60 0 0 {name=pin_set6 lab=set6}
C {ipin.sym} -600 90 0 0 {name=pin_set5 lab=set5}
C {ipin.sym} -600 120 0 0 {name=pin_set4 lab=set4}
C {ipin.sym} -600 150 0 0 {name=pin_set3 lab=set3}
C {ipin.sym} -600 180 0 0 {name=pin_set2 lab=set2}
C {ipin.sym} -600 210 0 0 {name=pin_set1 lab=set1}
C {ipin.sym} -600 240 0 0 {name=pin_set0 lab=set0}
C {ipin.sym} -600 270 0 0 {name=pin_clr6 lab=clr6}
C {ipin.sym} -600 300 0 0 {name=pin_clr5 lab=clr5}
C {ipin.sym} -600 330 0 0 {name=pin_clr4 lab=clr4}
C {ipin.sym} -600 360 0 0 {name=pin_clr3 lab=clr3}
C {ipin.sym} -600 390 0 0 {name=pin_clr2 lab=clr2}
C {ipin.sym} -600 420 0 0 {name=pin_clr1 lab=clr1}
C {ipin.sym} -600 450 0 0 {name=pin_clr0 lab=clr0}
C {ipin.sym} -600 480 0 0 {name=pin_rst lab=rst}
C {iopin.sym} -600 510 0 0 {name=pin_vrefp lab=vrefp}
C {iopin.sym} -600 540 0 0 {name=pin_vrefn lab=vrefn}
C {iopin.sym} -600 570 0 0 {name=pin_vcm lab=vcm}
C {iopin.sym} -600 600 0 0 {name=pin_vdd lab=vdd}
C {iopin.sym} -600 630 0 0 {name=pin_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mis6p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=p2 sig_type=std_logic lab=set6}
C {lab_pin.sym} 220 30 0 0 {name=p3 sig_type=std_logic lab=setb6}
C {lab_pin.sym} 220 0 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mis6n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=p5 sig_type=std_logic lab=setb6}
C {lab_pin.sym} 220 130 0 0 {name=p6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=p7 sig_type=std_logic lab=vss}
N 180 0 180 100 {}
T {a quarter of the driver} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mic6p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=p9 sig_type=std_logic lab=clr6}
C {lab_pin.sym} 520 30 0 0 {name=p10 sig_type=std_logic lab=clrb6}
C {lab_pin.sym} 520 0 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mic6n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=p12 sig_type=std_logic lab=clrb6}
C {lab_pin.sym} 520 130 0 0 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=p14 sig_type=std_logic lab=vss}
N 480 0 480 100 {}
T {a quarter of the driver} 540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mdph6p l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=p15 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 180 400 0 0 {name=p16 sig_type=std_logic lab=set6}
C {lab_pin.sym} 220 430 0 0 {name=p17 sig_type=std_logic lab=bph6}
C {lab_pin.sym} 220 400 0 0 {name=p18 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=Mdph6n l=0.3u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=p19 sig_type=std_logic lab=bph6}
C {lab_pin.sym} 220 530 0 0 {name=p20 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 220 500 0 0 {name=p21 sig_type=std_logic lab=vss}
N 180 400 180 500 {}
T {MSB step 0.4 ns ss_cold} 240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=Mdpl6p l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=p22 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 480 400 0 0 {name=p23 sig_type=std_logic lab=clrb6}
C {lab_pin.sym} 520 430 0 0 {name=p24 sig_type=std_logic lab=bpl6}
C {lab_pin.sym} 520 400 0 0 {name=p25 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=Mdpl6n l=0.3u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=p26 sig_type=std_logic lab=bpl6}
C {lab_pin.sym} 520 530 0 0 {name=p27 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 520 500 0 0 {name=p28 sig_type=std_logic lab=vss}
N 480 400 480 500 {}
T {MSB step 0.4 ns ss_cold} 540 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mdnh6p l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=p29 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 180 1000 0 0 {name=p30 sig_type=std_logic lab=clr6}
C {lab_pin.sym} 220 1030 0 0 {name=p31 sig_type=std_logic lab=bnh6}
C {lab_pin.sym} 220 1000 0 0 {name=p32 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=Mdnh6n l=0.3u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=p33 sig_type=std_logic lab=bnh6}
C {lab_pin.sym} 220 1130 0 0 {name=p34 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 220 1100 0 0 {name=p35 sig_type=std_logic lab=vss}
N 180 1000 180 1100 {}
T {MSB step 0.4 ns ss_cold} 240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=Mdnl6p l=0.13u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=p36 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 480 1000 0 0 {name=p37 sig_type=std_logic lab=setb6}
C {lab_pin.sym} 520 1030 0 0 {name=p38 sig_type=std_logic lab=bnl6}
C {lab_pin.sym} 520 1000 0 0 {name=p39 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=Mdnl6n l=0.3u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=p40 sig_type=std_logic lab=bnl6}
C {lab_pin.sym} 520 1130 0 0 {name=p41 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 520 1100 0 0 {name=p42 sig_type=std_logic lab=vss}
N 480 1000 480 1100 {}
T {MSB step 0.4 ns ss_cold} 540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=Cph6[63:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=p43 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 200 1730 0 0 {name=p44 sig_type=std_logic lab=bph6}
T {64 units} 230 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 350 1700 0 0 {name=Cpl6[63:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 1670 0 0 {name=p45 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 350 1730 0 0 {name=p46 sig_type=std_logic lab=bpl6}
T {64 units} 380 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1700 0 0 {name=Cnh6[63:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 0 {name=p47 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 500 1730 0 0 {name=p48 sig_type=std_logic lab=bnh6}
T {64 units} 530 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 1700 0 0 {name=Cnl6[63:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 1670 0 0 {name=p49 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 650 1730 0 0 {name=p50 sig_type=std_logic lab=bnl6}
T {64 units} 680 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mis5p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=p52 sig_type=std_logic lab=set5}
C {lab_pin.sym} 920 30 0 0 {name=p53 sig_type=std_logic lab=setb5}
C {lab_pin.sym} 920 0 0 0 {name=p54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mis5n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=p55 sig_type=std_logic lab=setb5}
C {lab_pin.sym} 920 130 0 0 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=p57 sig_type=std_logic lab=vss}
N 880 0 880 100 {}
T {a quarter of the driver} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mic5p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p59 sig_type=std_logic lab=clr5}
C {lab_pin.sym} 1220 30 0 0 {name=p60 sig_type=std_logic lab=clrb5}
C {lab_pin.sym} 1220 0 0 0 {name=p61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mic5n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=p62 sig_type=std_logic lab=clrb5}
C {lab_pin.sym} 1220 130 0 0 {name=p63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=p64 sig_type=std_logic lab=vss}
N 1180 0 1180 100 {}
T {a quarter of the driver} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=Mdph5p l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=p65 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 880 400 0 0 {name=p66 sig_type=std_logic lab=set5}
C {lab_pin.sym} 920 430 0 0 {name=p67 sig_type=std_logic lab=bph5}
C {lab_pin.sym} 920 400 0 0 {name=p68 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mdph5n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=p69 sig_type=std_logic lab=bph5}
C {lab_pin.sym} 920 530 0 0 {name=p70 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 920 500 0 0 {name=p71 sig_type=std_logic lab=vss}
N 880 400 880 500 {}
T {scaled by weight} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mdpl5p l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=p72 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1180 400 0 0 {name=p73 sig_type=std_logic lab=clrb5}
C {lab_pin.sym} 1220 430 0 0 {name=p74 sig_type=std_logic lab=bpl5}
C {lab_pin.sym} 1220 400 0 0 {name=p75 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mdpl5n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=p76 sig_type=std_logic lab=bpl5}
C {lab_pin.sym} 1220 530 0 0 {name=p77 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 500 0 0 {name=p78 sig_type=std_logic lab=vss}
N 1180 400 1180 500 {}
T {scaled by weight} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mdnh5p l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=p79 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 880 1000 0 0 {name=p80 sig_type=std_logic lab=clr5}
C {lab_pin.sym} 920 1030 0 0 {name=p81 sig_type=std_logic lab=bnh5}
C {lab_pin.sym} 920 1000 0 0 {name=p82 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mdnh5n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=p83 sig_type=std_logic lab=bnh5}
C {lab_pin.sym} 920 1130 0 0 {name=p84 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 920 1100 0 0 {name=p85 sig_type=std_logic lab=vss}
N 880 1000 880 1100 {}
T {scaled by weight} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mdnl5p l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=p86 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1180 1000 0 0 {name=p87 sig_type=std_logic lab=setb5}
C {lab_pin.sym} 1220 1030 0 0 {name=p88 sig_type=std_logic lab=bnl5}
C {lab_pin.sym} 1220 1000 0 0 {name=p89 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=Mdnl5n l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=p90 sig_type=std_logic lab=bnl5}
C {lab_pin.sym} 1220 1130 0 0 {name=p91 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 1100 0 0 {name=p92 sig_type=std_logic lab=vss}
N 1180 1000 1180 1100 {}
T {scaled by weight} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1700 0 0 {name=Cph5[31:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=p93 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 900 1730 0 0 {name=p94 sig_type=std_logic lab=bph5}
T {32 units} 930 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1700 0 0 {name=Cpl5[31:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1670 0 0 {name=p95 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1050 1730 0 0 {name=p96 sig_type=std_logic lab=bpl5}
T {32 units} 1080 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=Cnh5[31:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=p97 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1200 1730 0 0 {name=p98 sig_type=std_logic lab=bnh5}
T {32 units} 1230 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 1700 0 0 {name=Cnl5[31:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1670 0 0 {name=p99 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1350 1730 0 0 {name=p100 sig_type=std_logic lab=bnl5}
T {32 units} 1380 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mis4p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=p101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=p102 sig_type=std_logic lab=set4}
C {lab_pin.sym} 1620 30 0 0 {name=p103 sig_type=std_logic lab=setb4}
C {lab_pin.sym} 1620 0 0 0 {name=p104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=Mis4n l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=p105 sig_type=std_logic lab=setb4}
C {lab_pin.sym} 1620 130 0 0 {name=p106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=p107 sig_type=std_logic lab=vss}
N 1580 0 1580 100 {}
T {a quarter of the driver} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Mic4p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=p108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=p109 sig_type=std_logic lab=clr4}
C {lab_pin.sym} 1920 30 0 0 {name=p110 sig_type=std_logic lab=clrb4}
C {lab_pin.sym} 1920 0 0 0 {name=p111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=Mic4n l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=p112 sig_type=std_logic lab=clrb4}
C {lab_pin.sym} 1920 130 0 0 {name=p113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=p114 sig_type=std_logic lab=vss}
N 1880 0 1880 100 {}
T {a quarter of the driver} 1940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=Mdph4p l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=p115 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 400 0 0 {name=p116 sig_type=std_logic lab=set4}
C {lab_pin.sym} 1620 430 0 0 {name=p117 sig_type=std_logic lab=bph4}
C {lab_pin.sym} 1620 400 0 0 {name=p118 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=Mdph4n l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=p119 sig_type=std_logic lab=bph4}
C {lab_pin.sym} 1620 530 0 0 {name=p120 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1620 500 0 0 {name=p121 sig_type=std_logic lab=vss}
N 1580 400 1580 500 {}
T {scaled by weight} 1640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=Mdpl4p l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=p122 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1880 400 0 0 {name=p123 sig_type=std_logic lab=clrb4}
C {lab_pin.sym} 1920 430 0 0 {name=p124 sig_type=std_logic lab=bpl4}
C {lab_pin.sym} 1920 400 0 0 {name=p125 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=Mdpl4n l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=p126 sig_type=std_logic lab=bpl4}
C {lab_pin.sym} 1920 530 0 0 {name=p127 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1920 500 0 0 {name=p128 sig_type=std_logic lab=vss}
N 1880 400 1880 500 {}
T {scaled by weight} 1940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Mdnh4p l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=p129 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 1000 0 0 {name=p130 sig_type=std_logic lab=clr4}
C {lab_pin.sym} 1620 1030 0 0 {name=p131 sig_type=std_logic lab=bnh4}
C {lab_pin.sym} 1620 1000 0 0 {name=p132 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=Mdnh4n l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=p133 sig_type=std_logic lab=bnh4}
C {lab_pin.sym} 1620 1130 0 0 {name=p134 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1620 1100 0 0 {name=p135 sig_type=std_logic lab=vss}
N 1580 1000 1580 1100 {}
T {scaled by weight} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1000 0 0 {name=Mdnl4p l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 0 {name=p136 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1880 1000 0 0 {name=p137 sig_type=std_logic lab=setb4}
C {lab_pin.sym} 1920 1030 0 0 {name=p138 sig_type=std_logic lab=bnl4}
C {lab_pin.sym} 1920 1000 0 0 {name=p139 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=Mdnl4n l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=p140 sig_type=std_logic lab=bnl4}
C {lab_pin.sym} 1920 1130 0 0 {name=p141 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1920 1100 0 0 {name=p142 sig_type=std_logic lab=vss}
N 1880 1000 1880 1100 {}
T {scaled by weight} 1940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1700 0 0 {name=Cph4[15:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 0 {name=p143 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1600 1730 0 0 {name=p144 sig_type=std_logic lab=bph4}
T {16 units} 1630 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1750 1700 0 0 {name=Cpl4[15:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 1670 0 0 {name=p145 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1750 1730 0 0 {name=p146 sig_type=std_logic lab=bpl4}
T {16 units} 1780 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1700 0 0 {name=Cnh4[15:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 0 {name=p147 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1900 1730 0 0 {name=p148 sig_type=std_logic lab=bnh4}
T {16 units} 1930 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2050 1700 0 0 {name=Cnl4[15:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 1670 0 0 {name=p149 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2050 1730 0 0 {name=p150 sig_type=std_logic lab=bnl4}
T {16 units} 2080 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=Mis3p l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=p151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=p152 sig_type=std_logic lab=set3}
C {lab_pin.sym} 2320 30 0 0 {name=p153 sig_type=std_logic lab=setb3}
C {lab_pin.sym} 2320 0 0 0 {name=p154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=Mis3n l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=p155 sig_type=std_logic lab=setb3}
C {lab_pin.sym} 2320 130 0 0 {name=p156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=p157 sig_type=std_logic lab=vss}
N 2280 0 2280 100 {}
T {a quarter of the driver} 2340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Mic3p l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=p158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=p159 sig_type=std_logic lab=clr3}
C {lab_pin.sym} 2620 30 0 0 {name=p160 sig_type=std_logic lab=clrb3}
C {lab_pin.sym} 2620 0 0 0 {name=p161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=Mic3n l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=p162 sig_type=std_logic lab=clrb3}
C {lab_pin.sym} 2620 130 0 0 {name=p163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 0 0 {name=p164 sig_type=std_logic lab=vss}
N 2580 0 2580 100 {}
T {a quarter of the driver} 2640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=Mdph3p l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=p165 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2280 400 0 0 {name=p166 sig_type=std_logic lab=set3}
C {lab_pin.sym} 2320 430 0 0 {name=p167 sig_type=std_logic lab=bph3}
C {lab_pin.sym} 2320 400 0 0 {name=p168 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=Mdph3n l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=p169 sig_type=std_logic lab=bph3}
C {lab_pin.sym} 2320 530 0 0 {name=p170 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2320 500 0 0 {name=p171 sig_type=std_logic lab=vss}
N 2280 400 2280 500 {}
T {scaled by weight} 2340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=Mdpl3p l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=p172 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2580 400 0 0 {name=p173 sig_type=std_logic lab=clrb3}
C {lab_pin.sym} 2620 430 0 0 {name=p174 sig_type=std_logic lab=bpl3}
C {lab_pin.sym} 2620 400 0 0 {name=p175 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=Mdpl3n l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=p176 sig_type=std_logic lab=bpl3}
C {lab_pin.sym} 2620 530 0 0 {name=p177 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2620 500 0 0 {name=p178 sig_type=std_logic lab=vss}
N 2580 400 2580 500 {}
T {scaled by weight} 2640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=Mdnh3p l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=p179 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2280 1000 0 0 {name=p180 sig_type=std_logic lab=clr3}
C {lab_pin.sym} 2320 1030 0 0 {name=p181 sig_type=std_logic lab=bnh3}
C {lab_pin.sym} 2320 1000 0 0 {name=p182 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=Mdnh3n l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 0 {name=p183 sig_type=std_logic lab=bnh3}
C {lab_pin.sym} 2320 1130 0 0 {name=p184 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2320 1100 0 0 {name=p185 sig_type=std_logic lab=vss}
N 2280 1000 2280 1100 {}
T {scaled by weight} 2340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=Mdnl3p l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=p186 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2580 1000 0 0 {name=p187 sig_type=std_logic lab=setb3}
C {lab_pin.sym} 2620 1030 0 0 {name=p188 sig_type=std_logic lab=bnl3}
C {lab_pin.sym} 2620 1000 0 0 {name=p189 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=Mdnl3n l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=p190 sig_type=std_logic lab=bnl3}
C {lab_pin.sym} 2620 1130 0 0 {name=p191 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2620 1100 0 0 {name=p192 sig_type=std_logic lab=vss}
N 2580 1000 2580 1100 {}
T {scaled by weight} 2640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1700 0 0 {name=Cph3[7:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1670 0 0 {name=p193 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2300 1730 0 0 {name=p194 sig_type=std_logic lab=bph3}
T {8 units} 2330 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2450 1700 0 0 {name=Cpl3[7:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2450 1670 0 0 {name=p195 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2450 1730 0 0 {name=p196 sig_type=std_logic lab=bpl3}
T {8 units} 2480 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1700 0 0 {name=Cnh3[7:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1670 0 0 {name=p197 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2600 1730 0 0 {name=p198 sig_type=std_logic lab=bnh3}
T {8 units} 2630 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2750 1700 0 0 {name=Cnl3[7:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2750 1670 0 0 {name=p199 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2750 1730 0 0 {name=p200 sig_type=std_logic lab=bnl3}
T {8 units} 2780 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Mis2p l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=p201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=p202 sig_type=std_logic lab=set2}
C {lab_pin.sym} 3020 30 0 0 {name=p203 sig_type=std_logic lab=setb2}
C {lab_pin.sym} 3020 0 0 0 {name=p204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=Mis2n l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=p205 sig_type=std_logic lab=setb2}
C {lab_pin.sym} 3020 130 0 0 {name=p206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 100 0 0 {name=p207 sig_type=std_logic lab=vss}
N 2980 0 2980 100 {}
T {a quarter of the driver} 3040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=Mic2p l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=p208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=p209 sig_type=std_logic lab=clr2}
C {lab_pin.sym} 3320 30 0 0 {name=p210 sig_type=std_logic lab=clrb2}
C {lab_pin.sym} 3320 0 0 0 {name=p211 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=Mic2n l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 0 {name=p212 sig_type=std_logic lab=clrb2}
C {lab_pin.sym} 3320 130 0 0 {name=p213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 100 0 0 {name=p214 sig_type=std_logic lab=vss}
N 3280 0 3280 100 {}
T {a quarter of the driver} 3340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=Mdph2p l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=p215 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2980 400 0 0 {name=p216 sig_type=std_logic lab=set2}
C {lab_pin.sym} 3020 430 0 0 {name=p217 sig_type=std_logic lab=bph2}
C {lab_pin.sym} 3020 400 0 0 {name=p218 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=Mdph2n l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=p219 sig_type=std_logic lab=bph2}
C {lab_pin.sym} 3020 530 0 0 {name=p220 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3020 500 0 0 {name=p221 sig_type=std_logic lab=vss}
N 2980 400 2980 500 {}
T {scaled by weight} 3040 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=Mdpl2p l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=p222 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3280 400 0 0 {name=p223 sig_type=std_logic lab=clrb2}
C {lab_pin.sym} 3320 430 0 0 {name=p224 sig_type=std_logic lab=bpl2}
C {lab_pin.sym} 3320 400 0 0 {name=p225 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=Mdpl2n l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 0 {name=p226 sig_type=std_logic lab=bpl2}
C {lab_pin.sym} 3320 530 0 0 {name=p227 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3320 500 0 0 {name=p228 sig_type=std_logic lab=vss}
N 3280 400 3280 500 {}
T {scaled by weight} 3340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=Mdnh2p l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=p229 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2980 1000 0 0 {name=p230 sig_type=std_logic lab=clr2}
C {lab_pin.sym} 3020 1030 0 0 {name=p231 sig_type=std_logic lab=bnh2}
C {lab_pin.sym} 3020 1000 0 0 {name=p232 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=Mdnh2n l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=p233 sig_type=std_logic lab=bnh2}
C {lab_pin.sym} 3020 1130 0 0 {name=p234 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3020 1100 0 0 {name=p235 sig_type=std_logic lab=vss}
N 2980 1000 2980 1100 {}
T {scaled by weight} 3040 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1000 0 0 {name=Mdnl2p l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 0 {name=p236 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3280 1000 0 0 {name=p237 sig_type=std_logic lab=setb2}
C {lab_pin.sym} 3320 1030 0 0 {name=p238 sig_type=std_logic lab=bnl2}
C {lab_pin.sym} 3320 1000 0 0 {name=p239 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1100 0 0 {name=Mdnl2n l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1070 0 0 {name=p240 sig_type=std_logic lab=bnl2}
C {lab_pin.sym} 3320 1130 0 0 {name=p241 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3320 1100 0 0 {name=p242 sig_type=std_logic lab=vss}
N 3280 1000 3280 1100 {}
T {scaled by weight} 3340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1700 0 0 {name=Cph2[3:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1670 0 0 {name=p243 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 3000 1730 0 0 {name=p244 sig_type=std_logic lab=bph2}
T {4 units} 3030 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3150 1700 0 0 {name=Cpl2[3:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 1670 0 0 {name=p245 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 3150 1730 0 0 {name=p246 sig_type=std_logic lab=bpl2}
T {4 units} 3180 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3300 1700 0 0 {name=Cnh2[3:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 1670 0 0 {name=p247 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 3300 1730 0 0 {name=p248 sig_type=std_logic lab=bnh2}
T {4 units} 3330 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1700 0 0 {name=Cnl2[3:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 1670 0 0 {name=p249 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 3450 1730 0 0 {name=p250 sig_type=std_logic lab=bnl2}
T {4 units} 3480 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=Mis1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=p251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 0 0 0 {name=p252 sig_type=std_logic lab=set1}
C {lab_pin.sym} 3720 30 0 0 {name=p253 sig_type=std_logic lab=setb1}
C {lab_pin.sym} 3720 0 0 0 {name=p254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=Mis1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=p255 sig_type=std_logic lab=setb1}
C {lab_pin.sym} 3720 130 0 0 {name=p256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 100 0 0 {name=p257 sig_type=std_logic lab=vss}
N 3680 0 3680 100 {}
T {a quarter of the driver} 3740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=Mic1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=p258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=p259 sig_type=std_logic lab=clr1}
C {lab_pin.sym} 4020 30 0 0 {name=p260 sig_type=std_logic lab=clrb1}
C {lab_pin.sym} 4020 0 0 0 {name=p261 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 100 0 0 {name=Mic1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 70 0 0 {name=p262 sig_type=std_logic lab=clrb1}
C {lab_pin.sym} 4020 130 0 0 {name=p263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 100 0 0 {name=p264 sig_type=std_logic lab=vss}
N 3980 0 3980 100 {}
T {a quarter of the driver} 4040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 400 0 0 {name=Mdph1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 0 {name=p265 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3680 400 0 0 {name=p266 sig_type=std_logic lab=set1}
C {lab_pin.sym} 3720 430 0 0 {name=p267 sig_type=std_logic lab=bph1}
C {lab_pin.sym} 3720 400 0 0 {name=p268 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 500 0 0 {name=Mdph1n l=0.3u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 0 {name=p269 sig_type=std_logic lab=bph1}
C {lab_pin.sym} 3720 530 0 0 {name=p270 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3720 500 0 0 {name=p271 sig_type=std_logic lab=vss}
N 3680 400 3680 500 {}
T {scaled by weight} 3740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 400 0 0 {name=Mdpl1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=p272 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3980 400 0 0 {name=p273 sig_type=std_logic lab=clrb1}
C {lab_pin.sym} 4020 430 0 0 {name=p274 sig_type=std_logic lab=bpl1}
C {lab_pin.sym} 4020 400 0 0 {name=p275 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=Mdpl1n l=0.3u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 0 {name=p276 sig_type=std_logic lab=bpl1}
C {lab_pin.sym} 4020 530 0 0 {name=p277 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4020 500 0 0 {name=p278 sig_type=std_logic lab=vss}
N 3980 400 3980 500 {}
T {scaled by weight} 4040 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1000 0 0 {name=Mdnh1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 0 {name=p279 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3680 1000 0 0 {name=p280 sig_type=std_logic lab=clr1}
C {lab_pin.sym} 3720 1030 0 0 {name=p281 sig_type=std_logic lab=bnh1}
C {lab_pin.sym} 3720 1000 0 0 {name=p282 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1100 0 0 {name=Mdnh1n l=0.3u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1070 0 0 {name=p283 sig_type=std_logic lab=bnh1}
C {lab_pin.sym} 3720 1130 0 0 {name=p284 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3720 1100 0 0 {name=p285 sig_type=std_logic lab=vss}
N 3680 1000 3680 1100 {}
T {scaled by weight} 3740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=Mdnl1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=p286 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3980 1000 0 0 {name=p287 sig_type=std_logic lab=setb1}
C {lab_pin.sym} 4020 1030 0 0 {name=p288 sig_type=std_logic lab=bnl1}
C {lab_pin.sym} 4020 1000 0 0 {name=p289 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1100 0 0 {name=Mdnl1n l=0.3u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1070 0 0 {name=p290 sig_type=std_logic lab=bnl1}
C {lab_pin.sym} 4020 1130 0 0 {name=p291 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4020 1100 0 0 {name=p292 sig_type=std_logic lab=vss}
N 3980 1000 3980 1100 {}
T {scaled by weight} 4040 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1700 0 0 {name=Cph1[1:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 1670 0 0 {name=p293 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 3700 1730 0 0 {name=p294 sig_type=std_logic lab=bph1}
T {2 units} 3730 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3850 1700 0 0 {name=Cpl1[1:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3850 1670 0 0 {name=p295 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 3850 1730 0 0 {name=p296 sig_type=std_logic lab=bpl1}
T {2 units} 3880 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1700 0 0 {name=Cnh1[1:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1670 0 0 {name=p297 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 4000 1730 0 0 {name=p298 sig_type=std_logic lab=bnh1}
T {2 units} 4030 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4150 1700 0 0 {name=Cnl1[1:0] model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4150 1670 0 0 {name=p299 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 4150 1730 0 0 {name=p300 sig_type=std_logic lab=bnl1}
T {2 units} 4180 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Mis0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=p301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 0 0 0 {name=p302 sig_type=std_logic lab=set0}
C {lab_pin.sym} 4420 30 0 0 {name=p303 sig_type=std_logic lab=setb0}
C {lab_pin.sym} 4420 0 0 0 {name=p304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=Mis0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 70 0 0 {name=p305 sig_type=std_logic lab=setb0}
C {lab_pin.sym} 4420 130 0 0 {name=p306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 100 0 0 {name=p307 sig_type=std_logic lab=vss}
N 4380 0 4380 100 {}
T {a quarter of the driver} 4440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 0 0 0 {name=Mic0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 0 {name=p308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 0 0 0 {name=p309 sig_type=std_logic lab=clr0}
C {lab_pin.sym} 4720 30 0 0 {name=p310 sig_type=std_logic lab=clrb0}
C {lab_pin.sym} 4720 0 0 0 {name=p311 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 100 0 0 {name=Mic0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 70 0 0 {name=p312 sig_type=std_logic lab=clrb0}
C {lab_pin.sym} 4720 130 0 0 {name=p313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 100 0 0 {name=p314 sig_type=std_logic lab=vss}
N 4680 0 4680 100 {}
T {a quarter of the driver} 4740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 400 0 0 {name=Mdph0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=p315 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4380 400 0 0 {name=p316 sig_type=std_logic lab=set0}
C {lab_pin.sym} 4420 430 0 0 {name=p317 sig_type=std_logic lab=bph0}
C {lab_pin.sym} 4420 400 0 0 {name=p318 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 500 0 0 {name=Mdph0n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 470 0 0 {name=p319 sig_type=std_logic lab=bph0}
C {lab_pin.sym} 4420 530 0 0 {name=p320 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4420 500 0 0 {name=p321 sig_type=std_logic lab=vss}
N 4380 400 4380 500 {}
T {scaled by weight} 4440 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 400 0 0 {name=Mdpl0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 370 0 0 {name=p322 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4680 400 0 0 {name=p323 sig_type=std_logic lab=clrb0}
C {lab_pin.sym} 4720 430 0 0 {name=p324 sig_type=std_logic lab=bpl0}
C {lab_pin.sym} 4720 400 0 0 {name=p325 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 500 0 0 {name=Mdpl0n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 470 0 0 {name=p326 sig_type=std_logic lab=bpl0}
C {lab_pin.sym} 4720 530 0 0 {name=p327 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4720 500 0 0 {name=p328 sig_type=std_logic lab=vss}
N 4680 400 4680 500 {}
T {scaled by weight} 4740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1000 0 0 {name=Mdnh0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 970 0 0 {name=p329 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4380 1000 0 0 {name=p330 sig_type=std_logic lab=clr0}
C {lab_pin.sym} 4420 1030 0 0 {name=p331 sig_type=std_logic lab=bnh0}
C {lab_pin.sym} 4420 1000 0 0 {name=p332 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1100 0 0 {name=Mdnh0n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1070 0 0 {name=p333 sig_type=std_logic lab=bnh0}
C {lab_pin.sym} 4420 1130 0 0 {name=p334 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4420 1100 0 0 {name=p335 sig_type=std_logic lab=vss}
N 4380 1000 4380 1100 {}
T {scaled by weight} 4440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1000 0 0 {name=Mdnl0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 970 0 0 {name=p336 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4680 1000 0 0 {name=p337 sig_type=std_logic lab=setb0}
C {lab_pin.sym} 4720 1030 0 0 {name=p338 sig_type=std_logic lab=bnl0}
C {lab_pin.sym} 4720 1000 0 0 {name=p339 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1100 0 0 {name=Mdnl0n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1070 0 0 {name=p340 sig_type=std_logic lab=bnl0}
C {lab_pin.sym} 4720 1130 0 0 {name=p341 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4720 1100 0 0 {name=p342 sig_type=std_logic lab=vss}
N 4680 1000 4680 1100 {}
T {scaled by weight} 4740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4400 1700 0 0 {name=Cph0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 1670 0 0 {name=p343 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 4400 1730 0 0 {name=p344 sig_type=std_logic lab=bph0}
T {1 units} 4430 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4550 1700 0 0 {name=Cpl0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4550 1670 0 0 {name=p345 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 4550 1730 0 0 {name=p346 sig_type=std_logic lab=bpl0}
T {1 units} 4580 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4700 1700 0 0 {name=Cnh0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 1670 0 0 {name=p347 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 4700 1730 0 0 {name=p348 sig_type=std_logic lab=bnh0}
T {1 units} 4730 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4850 1700 0 0 {name=Cnl0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 1670 0 0 {name=p349 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 4850 1730 0 0 {name=p350 sig_type=std_logic lab=bnl0}
T {1 units} 4880 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=Ct0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=p351 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 200 2030 0 0 {name=p352 sig_type=std_logic lab=vrefp}
T {termination unit} 230 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 350 2000 0 0 {name=Ct1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 1970 0 0 {name=p353 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 350 2030 0 0 {name=p354 sig_type=std_logic lab=vrefn}
T {termination unit} 380 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=Ct2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=p355 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 500 2030 0 0 {name=p356 sig_type=std_logic lab=vrefp}
T {termination unit} 530 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 2000 0 0 {name=Ct3 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 1970 0 0 {name=p357 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 650 2030 0 0 {name=p358 sig_type=std_logic lab=vrefn}
T {termination unit} 680 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=Mirp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=p359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2000 0 0 {name=p360 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 2030 0 0 {name=p361 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 2000 0 0 {name=p362 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=Mirn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=p363 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 2130 0 0 {name=p364 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=p365 sig_type=std_logic lab=vss}
N 1180 2000 1180 2100 {}
T {drives two PMOS gates} 1240 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=Mrnp l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=p366 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1580 2000 0 0 {name=p367 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 2030 0 0 {name=p368 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 2000 0 0 {name=p369 sig_type=std_logic lab=vss}
T {Ron 500 ohm ss_cold, long L} 1640 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=Mrpp l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=p370 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 2200 0 0 {name=p371 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 2230 0 0 {name=p372 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1620 2200 0 0 {name=p373 sig_type=std_logic lab=vcm}
T {well at vcm, no body effect} 1640 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=Mrnn l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=p374 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1980 2000 0 0 {name=p375 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 2030 0 0 {name=p376 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 2000 0 0 {name=p377 sig_type=std_logic lab=vss}
T {Ron 500 ohm ss_cold, long L} 2040 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=Mrpn l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 0 {name=p378 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 2200 0 0 {name=p379 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2020 2230 0 0 {name=p380 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2020 2200 0 0 {name=p381 sig_type=std_logic lab=vcm}
T {well at vcm, no body effect} 2040 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2000 0 0 {name=Cwp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=p382 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 2400 2030 0 0 {name=p383 sig_type=std_logic lab=vss}
T {top plate wiring} 2430 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 2000 0 0 {name=Cwn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 1970 0 0 {name=p384 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2600 2030 0 0 {name=p385 sig_type=std_logic lab=vss}
T {top plate wiring} 2630 1990 0 0 0.15 0.15 {}
