v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped SAR switches, channels A and B} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=mid_p}
C {iopin.sym} -200 40 0 0 {name=p1 lab=mid_n}
C {iopin.sym} -200 80 0 0 {name=p2 lab=top_ap}
C {iopin.sym} -200 120 0 0 {name=p3 lab=top_an}
C {iopin.sym} -200 160 0 0 {name=p4 lab=top_bp}
C {iopin.sym} -200 200 0 0 {name=p5 lab=top_bn}
C {ipin.sym} -200 240 0 0 {name=p6 lab=phi_a}
C {ipin.sym} -200 280 0 0 {name=p7 lab=phi_b}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=phi_a_bar}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=phi_a}
C {lab_pin.sym} 20 30 0 1 {name=p12 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p13 lab=vss}
T {drives turn-off} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP1a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=p15 lab=phi_a}
C {lab_pin.sym} 340 30 0 1 {name=p16 lab=phi_a_bar}
C {lab_pin.sym} 340 0 0 1 {name=p17 lab=vdd}
T {drives turn-off} 390 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=p18 lab=phi_a_buf}
C {lab_pin.sym} 620 0 0 0 {name=p19 lab=phi_a_bar}
C {lab_pin.sym} 660 30 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=p21 lab=vss}
T {turn-on phase} 710 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=p22 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=p23 lab=phi_a_bar}
C {lab_pin.sym} 980 30 0 1 {name=p24 lab=phi_a_buf}
C {lab_pin.sym} 980 0 0 1 {name=p25 lab=vdd}
T {turn-on phase} 1030 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=p26 lab=phi_a_reset}
C {lab_pin.sym} 1260 0 0 0 {name=p27 lab=phi_a_late}
C {lab_pin.sym} 1300 30 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=p29 lab=vss}
T {strong: clk_reset not kicked past the rails} 1350 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p30 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=p31 lab=phi_a_late}
C {lab_pin.sym} 1620 30 0 1 {name=p32 lab=phi_a_reset}
C {lab_pin.sym} 1620 0 0 1 {name=p33 lab=vdd}
T {fast rise once gate is off, small kick} 1670 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSap l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p34 lab=mid_p}
C {lab_pin.sym} -20 240 0 0 {name=p35 lab=gate_ap}
C {lab_pin.sym} 20 270 0 1 {name=p36 lab=top_ap}
C {lab_pin.sym} 20 240 0 1 {name=p37 lab=well_ap}
T {Ron 67 ohm at ss_cold} 70 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CBap model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=p38 lab=boost_top_ap}
C {lab_pin.sym} 320 270 0 1 {name=p39 lab=boost_bottom_ap}
T {0.41 pF boost: Ron with late plate reset} 390 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MCap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=p40 lab=boost_top_ap}
C {lab_pin.sym} 620 240 0 0 {name=p41 lab=gate_ap}
C {lab_pin.sym} 660 270 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 660 240 0 1 {name=p43 lab=boost_top_ap}
T {recharge; 2u feeds turn-on from vdd} 710 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MGap l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=p44 lab=boost_top_ap}
C {lab_pin.sym} 940 240 0 0 {name=p45 lab=pgate_ap}
C {lab_pin.sym} 980 270 0 1 {name=p46 lab=gate_ap}
C {lab_pin.sym} 980 240 0 1 {name=p47 lab=boost_top_ap}
T {gate rise in 0.2 ns} 1030 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MIap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=p48 lab=mid_p}
C {lab_pin.sym} 1260 240 0 0 {name=p49 lab=gate_ap}
C {lab_pin.sym} 1300 270 0 1 {name=p50 lab=boost_bottom_ap}
C {lab_pin.sym} 1300 240 0 1 {name=p51 lab=well_ap}
T {lifts bottom plate} 1350 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=p52 lab=boost_bottom_ap}
C {lab_pin.sym} 1580 240 0 0 {name=p53 lab=phi_a_reset}
C {lab_pin.sym} 1620 270 0 1 {name=p54 lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=p55 lab=vss}
T {plate reset; 4u holds it near vss at turn-on} 1670 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MAap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=p56 lab=pgate_ap}
C {lab_pin.sym} -20 480 0 0 {name=p57 lab=gate_ap}
C {lab_pin.sym} 20 510 0 1 {name=p58 lab=boost_bottom_ap}
C {lab_pin.sym} 20 480 0 1 {name=p59 lab=well_ap}
T {holds pgate at input} 70 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MKap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=p60 lab=pgate_ap}
C {lab_pin.sym} 300 480 0 0 {name=p61 lab=phi_a_buf}
C {lab_pin.sym} 340 510 0 1 {name=p62 lab=boost_bottom_ap}
C {lab_pin.sym} 340 480 0 1 {name=p63 lab=vss}
T {kick-starts turn-on} 390 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MPap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=p65 lab=phi_a_buf}
C {lab_pin.sym} 660 510 0 1 {name=p66 lab=pgate_ap}
C {lab_pin.sym} 660 480 0 1 {name=p67 lab=vdd}
T {parks MG off} 710 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MDap l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=p68 lab=gate_ap}
C {lab_pin.sym} 940 480 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 980 510 0 1 {name=p70 lab=pull_ap}
C {lab_pin.sym} 980 480 0 1 {name=p71 lab=well_ap}
T {fast turn-off, stress guard} 1030 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MEap l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=p72 lab=pull_ap}
C {lab_pin.sym} 1260 480 0 0 {name=p73 lab=phi_a_bar}
C {lab_pin.sym} 1300 510 0 1 {name=p74 lab=vss}
C {lab_pin.sym} 1300 480 0 1 {name=p75 lab=vss}
T {fast turn-off} 1350 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MWap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=p76 lab=mid_p}
C {lab_pin.sym} 1580 480 0 0 {name=p77 lab=gate_ap}
C {lab_pin.sym} 1620 510 0 1 {name=p78 lab=well_ap}
C {lab_pin.sym} 1620 480 0 1 {name=p79 lab=well_ap}
T {well follows input} 1670 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MVap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=p80 lab=well_ap}
C {lab_pin.sym} -20 720 0 0 {name=p81 lab=phi_a_reset}
C {lab_pin.sym} 20 750 0 1 {name=p82 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=p83 lab=vss}
T {well to vss after gate is off} 70 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MSan l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=p84 lab=mid_n}
C {lab_pin.sym} 300 720 0 0 {name=p85 lab=gate_an}
C {lab_pin.sym} 340 750 0 1 {name=p86 lab=top_an}
C {lab_pin.sym} 340 720 0 1 {name=p87 lab=well_an}
T {Ron 67 ohm at ss_cold} 390 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 720 0 0 {name=CBan model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=p88 lab=boost_top_an}
C {lab_pin.sym} 640 750 0 1 {name=p89 lab=boost_bottom_an}
T {0.41 pF boost: Ron with late plate reset} 710 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MCan l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=p90 lab=boost_top_an}
C {lab_pin.sym} 940 720 0 0 {name=p91 lab=gate_an}
C {lab_pin.sym} 980 750 0 1 {name=p92 lab=vdd}
C {lab_pin.sym} 980 720 0 1 {name=p93 lab=boost_top_an}
T {recharge; 2u feeds turn-on from vdd} 1030 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=MGan l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=p94 lab=boost_top_an}
C {lab_pin.sym} 1260 720 0 0 {name=p95 lab=pgate_an}
C {lab_pin.sym} 1300 750 0 1 {name=p96 lab=gate_an}
C {lab_pin.sym} 1300 720 0 1 {name=p97 lab=boost_top_an}
T {gate rise in 0.2 ns} 1350 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MIan l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=p98 lab=mid_n}
C {lab_pin.sym} 1580 720 0 0 {name=p99 lab=gate_an}
C {lab_pin.sym} 1620 750 0 1 {name=p100 lab=boost_bottom_an}
C {lab_pin.sym} 1620 720 0 1 {name=p101 lab=well_an}
T {lifts bottom plate} 1670 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNan l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=p102 lab=boost_bottom_an}
C {lab_pin.sym} -20 960 0 0 {name=p103 lab=phi_a_reset}
C {lab_pin.sym} 20 990 0 1 {name=p104 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=p105 lab=vss}
T {plate reset; 4u holds it near vss at turn-on} 70 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=MAan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=p106 lab=pgate_an}
C {lab_pin.sym} 300 960 0 0 {name=p107 lab=gate_an}
C {lab_pin.sym} 340 990 0 1 {name=p108 lab=boost_bottom_an}
C {lab_pin.sym} 340 960 0 1 {name=p109 lab=well_an}
T {holds pgate at input} 390 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MKan l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=p110 lab=pgate_an}
C {lab_pin.sym} 620 960 0 0 {name=p111 lab=phi_a_buf}
C {lab_pin.sym} 660 990 0 1 {name=p112 lab=boost_bottom_an}
C {lab_pin.sym} 660 960 0 1 {name=p113 lab=vss}
T {kick-starts turn-on} 710 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=p114 lab=vdd}
C {lab_pin.sym} 940 960 0 0 {name=p115 lab=phi_a_buf}
C {lab_pin.sym} 980 990 0 1 {name=p116 lab=pgate_an}
C {lab_pin.sym} 980 960 0 1 {name=p117 lab=vdd}
T {parks MG off} 1030 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MDan l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=p118 lab=gate_an}
C {lab_pin.sym} 1260 960 0 0 {name=p119 lab=vdd}
C {lab_pin.sym} 1300 990 0 1 {name=p120 lab=pull_an}
C {lab_pin.sym} 1300 960 0 1 {name=p121 lab=well_an}
T {fast turn-off, stress guard} 1350 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MEan l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=p122 lab=pull_an}
C {lab_pin.sym} 1580 960 0 0 {name=p123 lab=phi_a_bar}
C {lab_pin.sym} 1620 990 0 1 {name=p124 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=p125 lab=vss}
T {fast turn-off} 1670 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MWan l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p126 lab=mid_n}
C {lab_pin.sym} -20 1200 0 0 {name=p127 lab=gate_an}
C {lab_pin.sym} 20 1230 0 1 {name=p128 lab=well_an}
C {lab_pin.sym} 20 1200 0 1 {name=p129 lab=well_an}
T {well follows input} 70 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MVan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=p130 lab=well_an}
C {lab_pin.sym} 300 1200 0 0 {name=p131 lab=phi_a_reset}
C {lab_pin.sym} 340 1230 0 1 {name=p132 lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=p133 lab=vss}
T {well to vss after gate is off} 390 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MN1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=p134 lab=phi_b_bar}
C {lab_pin.sym} 620 1200 0 0 {name=p135 lab=phi_b}
C {lab_pin.sym} 660 1230 0 1 {name=p136 lab=vss}
C {lab_pin.sym} 660 1200 0 1 {name=p137 lab=vss}
T {drives turn-off} 710 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MP1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=p138 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=p139 lab=phi_b}
C {lab_pin.sym} 980 1230 0 1 {name=p140 lab=phi_b_bar}
C {lab_pin.sym} 980 1200 0 1 {name=p141 lab=vdd}
T {drives turn-off} 1030 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MN2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=p142 lab=phi_b_buf}
C {lab_pin.sym} 1260 1200 0 0 {name=p143 lab=phi_b_bar}
C {lab_pin.sym} 1300 1230 0 1 {name=p144 lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=p145 lab=vss}
T {turn-on phase} 1350 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=p146 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=p147 lab=phi_b_bar}
C {lab_pin.sym} 1620 1230 0 1 {name=p148 lab=phi_b_buf}
C {lab_pin.sym} 1620 1200 0 1 {name=p149 lab=vdd}
T {turn-on phase} 1670 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=p150 lab=phi_b_reset}
C {lab_pin.sym} -20 1440 0 0 {name=p151 lab=phi_b_late}
C {lab_pin.sym} 20 1470 0 1 {name=p152 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=p153 lab=vss}
T {strong: clk_reset not kicked past the rails} 70 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MP3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=p154 lab=vdd}
C {lab_pin.sym} 300 1440 0 0 {name=p155 lab=phi_b_late}
C {lab_pin.sym} 340 1470 0 1 {name=p156 lab=phi_b_reset}
C {lab_pin.sym} 340 1440 0 1 {name=p157 lab=vdd}
T {fast rise once gate is off, small kick} 390 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MSbp l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=p158 lab=mid_p}
C {lab_pin.sym} 620 1440 0 0 {name=p159 lab=gate_bp}
C {lab_pin.sym} 660 1470 0 1 {name=p160 lab=top_bp}
C {lab_pin.sym} 660 1440 0 1 {name=p161 lab=well_bp}
T {Ron 67 ohm at ss_cold} 710 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 1440 0 0 {name=CBbp model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=p162 lab=boost_top_bp}
C {lab_pin.sym} 960 1470 0 1 {name=p163 lab=boost_bottom_bp}
T {0.41 pF boost: Ron with late plate reset} 1030 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1440 0 0 {name=MCbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=p164 lab=boost_top_bp}
C {lab_pin.sym} 1260 1440 0 0 {name=p165 lab=gate_bp}
C {lab_pin.sym} 1300 1470 0 1 {name=p166 lab=vdd}
C {lab_pin.sym} 1300 1440 0 1 {name=p167 lab=boost_top_bp}
T {recharge; 2u feeds turn-on from vdd} 1350 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=MGbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=p168 lab=boost_top_bp}
C {lab_pin.sym} 1580 1440 0 0 {name=p169 lab=pgate_bp}
C {lab_pin.sym} 1620 1470 0 1 {name=p170 lab=gate_bp}
C {lab_pin.sym} 1620 1440 0 1 {name=p171 lab=boost_top_bp}
T {gate rise in 0.2 ns} 1670 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MIbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=p172 lab=mid_p}
C {lab_pin.sym} -20 1680 0 0 {name=p173 lab=gate_bp}
C {lab_pin.sym} 20 1710 0 1 {name=p174 lab=boost_bottom_bp}
C {lab_pin.sym} 20 1680 0 1 {name=p175 lab=well_bp}
T {lifts bottom plate} 70 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1680 0 0 {name=MNbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=p176 lab=boost_bottom_bp}
C {lab_pin.sym} 300 1680 0 0 {name=p177 lab=phi_b_reset}
C {lab_pin.sym} 340 1710 0 1 {name=p178 lab=vss}
C {lab_pin.sym} 340 1680 0 1 {name=p179 lab=vss}
T {plate reset; 4u holds it near vss at turn-on} 390 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MAbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=p180 lab=pgate_bp}
C {lab_pin.sym} 620 1680 0 0 {name=p181 lab=gate_bp}
C {lab_pin.sym} 660 1710 0 1 {name=p182 lab=boost_bottom_bp}
C {lab_pin.sym} 660 1680 0 1 {name=p183 lab=well_bp}
T {holds pgate at input} 710 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MKbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=p184 lab=pgate_bp}
C {lab_pin.sym} 940 1680 0 0 {name=p185 lab=phi_b_buf}
C {lab_pin.sym} 980 1710 0 1 {name=p186 lab=boost_bottom_bp}
C {lab_pin.sym} 980 1680 0 1 {name=p187 lab=vss}
T {kick-starts turn-on} 1030 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1680 0 0 {name=MPbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 1 {name=p188 lab=vdd}
C {lab_pin.sym} 1260 1680 0 0 {name=p189 lab=phi_b_buf}
C {lab_pin.sym} 1300 1710 0 1 {name=p190 lab=pgate_bp}
C {lab_pin.sym} 1300 1680 0 1 {name=p191 lab=vdd}
T {parks MG off} 1350 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1680 0 0 {name=MDbp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 1 {name=p192 lab=gate_bp}
C {lab_pin.sym} 1580 1680 0 0 {name=p193 lab=vdd}
C {lab_pin.sym} 1620 1710 0 1 {name=p194 lab=pull_bp}
C {lab_pin.sym} 1620 1680 0 1 {name=p195 lab=well_bp}
T {fast turn-off, stress guard} 1670 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MEbp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=p196 lab=pull_bp}
C {lab_pin.sym} -20 1920 0 0 {name=p197 lab=phi_b_bar}
C {lab_pin.sym} 20 1950 0 1 {name=p198 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=p199 lab=vss}
T {fast turn-off} 70 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1920 0 0 {name=MWbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1890 0 1 {name=p200 lab=mid_p}
C {lab_pin.sym} 300 1920 0 0 {name=p201 lab=gate_bp}
C {lab_pin.sym} 340 1950 0 1 {name=p202 lab=well_bp}
C {lab_pin.sym} 340 1920 0 1 {name=p203 lab=well_bp}
T {well follows input} 390 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1920 0 0 {name=MVbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=p204 lab=well_bp}
C {lab_pin.sym} 620 1920 0 0 {name=p205 lab=phi_b_reset}
C {lab_pin.sym} 660 1950 0 1 {name=p206 lab=vss}
C {lab_pin.sym} 660 1920 0 1 {name=p207 lab=vss}
T {well to vss after gate is off} 710 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1920 0 0 {name=MSbn l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=p208 lab=mid_n}
C {lab_pin.sym} 940 1920 0 0 {name=p209 lab=gate_bn}
C {lab_pin.sym} 980 1950 0 1 {name=p210 lab=top_bn}
C {lab_pin.sym} 980 1920 0 1 {name=p211 lab=well_bn}
T {Ron 67 ohm at ss_cold} 1030 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1920 0 0 {name=CBbn model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=p212 lab=boost_top_bn}
C {lab_pin.sym} 1280 1950 0 1 {name=p213 lab=boost_bottom_bn}
T {0.41 pF boost: Ron with late plate reset} 1350 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=MCbn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 1 {name=p214 lab=boost_top_bn}
C {lab_pin.sym} 1580 1920 0 0 {name=p215 lab=gate_bn}
C {lab_pin.sym} 1620 1950 0 1 {name=p216 lab=vdd}
C {lab_pin.sym} 1620 1920 0 1 {name=p217 lab=boost_top_bn}
T {recharge; 2u feeds turn-on from vdd} 1670 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MGbn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=p218 lab=boost_top_bn}
C {lab_pin.sym} -20 2160 0 0 {name=p219 lab=pgate_bn}
C {lab_pin.sym} 20 2190 0 1 {name=p220 lab=gate_bn}
C {lab_pin.sym} 20 2160 0 1 {name=p221 lab=boost_top_bn}
T {gate rise in 0.2 ns} 70 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2160 0 0 {name=MIbn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2130 0 1 {name=p222 lab=mid_n}
C {lab_pin.sym} 300 2160 0 0 {name=p223 lab=gate_bn}
C {lab_pin.sym} 340 2190 0 1 {name=p224 lab=boost_bottom_bn}
C {lab_pin.sym} 340 2160 0 1 {name=p225 lab=well_bn}
T {lifts bottom plate} 390 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2160 0 0 {name=MNbn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2130 0 1 {name=p226 lab=boost_bottom_bn}
C {lab_pin.sym} 620 2160 0 0 {name=p227 lab=phi_b_reset}
C {lab_pin.sym} 660 2190 0 1 {name=p228 lab=vss}
C {lab_pin.sym} 660 2160 0 1 {name=p229 lab=vss}
T {plate reset; 4u holds it near vss at turn-on} 710 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2160 0 0 {name=MAbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 1 {name=p230 lab=pgate_bn}
C {lab_pin.sym} 940 2160 0 0 {name=p231 lab=gate_bn}
C {lab_pin.sym} 980 2190 0 1 {name=p232 lab=boost_bottom_bn}
C {lab_pin.sym} 980 2160 0 1 {name=p233 lab=well_bn}
T {holds pgate at input} 1030 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2160 0 0 {name=MKbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=p234 lab=pgate_bn}
C {lab_pin.sym} 1260 2160 0 0 {name=p235 lab=phi_b_buf}
C {lab_pin.sym} 1300 2190 0 1 {name=p236 lab=boost_bottom_bn}
C {lab_pin.sym} 1300 2160 0 1 {name=p237 lab=vss}
T {kick-starts turn-on} 1350 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2160 0 0 {name=MPbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=p238 lab=vdd}
C {lab_pin.sym} 1580 2160 0 0 {name=p239 lab=phi_b_buf}
C {lab_pin.sym} 1620 2190 0 1 {name=p240 lab=pgate_bn}
C {lab_pin.sym} 1620 2160 0 1 {name=p241 lab=vdd}
T {parks MG off} 1670 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MDbn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=p242 lab=gate_bn}
C {lab_pin.sym} -20 2400 0 0 {name=p243 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=p244 lab=pull_bn}
C {lab_pin.sym} 20 2400 0 1 {name=p245 lab=well_bn}
T {fast turn-off, stress guard} 70 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=MEbn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=p246 lab=pull_bn}
C {lab_pin.sym} 300 2400 0 0 {name=p247 lab=phi_b_bar}
C {lab_pin.sym} 340 2430 0 1 {name=p248 lab=vss}
C {lab_pin.sym} 340 2400 0 1 {name=p249 lab=vss}
T {fast turn-off} 390 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MWbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=p250 lab=mid_n}
C {lab_pin.sym} 620 2400 0 0 {name=p251 lab=gate_bn}
C {lab_pin.sym} 660 2430 0 1 {name=p252 lab=well_bn}
C {lab_pin.sym} 660 2400 0 1 {name=p253 lab=well_bn}
T {well follows input} 710 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MVbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=p254 lab=well_bn}
C {lab_pin.sym} 940 2400 0 0 {name=p255 lab=phi_b_reset}
C {lab_pin.sym} 980 2430 0 1 {name=p256 lab=vss}
C {lab_pin.sym} 980 2400 0 1 {name=p257 lab=vss}
T {well to vss after gate is off} 1030 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=p262 lab=phi_a_late_bar}
C {lab_pin.sym} -20 2640 0 0 {name=p263 lab=phi_a_buf}
C {lab_pin.sym} 20 2670 0 1 {name=p264 lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=p265 lab=vss}
T {reset delay} 70 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2640 0 0 {name=MP4a l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2610 0 1 {name=p266 lab=vdd}
C {lab_pin.sym} 300 2640 0 0 {name=p267 lab=phi_a_buf}
C {lab_pin.sym} 340 2670 0 1 {name=p268 lab=phi_a_late_bar}
C {lab_pin.sym} 340 2640 0 1 {name=p269 lab=vdd}
T {slow rise: reset waits for gate} 390 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2640 0 0 {name=MN5a l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2610 0 1 {name=p270 lab=phi_a_late}
C {lab_pin.sym} 620 2640 0 0 {name=p271 lab=phi_a_late_bar}
C {lab_pin.sym} 660 2670 0 1 {name=p272 lab=vss}
C {lab_pin.sym} 660 2640 0 1 {name=p273 lab=vss}
T {slow fall: reset waits for gate} 710 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2640 0 0 {name=MP5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 1 {name=p274 lab=vdd}
C {lab_pin.sym} 940 2640 0 0 {name=p275 lab=phi_a_late_bar}
C {lab_pin.sym} 980 2670 0 1 {name=p276 lab=phi_a_late}
C {lab_pin.sym} 980 2640 0 1 {name=p277 lab=vdd}
T {reset delay} 1030 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 1 {name=p278 lab=phi_b_late_bar}
C {lab_pin.sym} 1260 2640 0 0 {name=p279 lab=phi_b_buf}
C {lab_pin.sym} 1300 2670 0 1 {name=p280 lab=vss}
C {lab_pin.sym} 1300 2640 0 1 {name=p281 lab=vss}
T {reset delay} 1350 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2640 0 0 {name=MP4b l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 1 {name=p282 lab=vdd}
C {lab_pin.sym} 1580 2640 0 0 {name=p283 lab=phi_b_buf}
C {lab_pin.sym} 1620 2670 0 1 {name=p284 lab=phi_b_late_bar}
C {lab_pin.sym} 1620 2640 0 1 {name=p285 lab=vdd}
T {slow rise: reset waits for gate} 1670 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MN5b l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=p286 lab=phi_b_late}
C {lab_pin.sym} -20 2880 0 0 {name=p287 lab=phi_b_late_bar}
C {lab_pin.sym} 20 2910 0 1 {name=p288 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=p289 lab=vss}
T {slow fall: reset waits for gate} 70 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2880 0 0 {name=MP5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2850 0 1 {name=p290 lab=vdd}
C {lab_pin.sym} 300 2880 0 0 {name=p291 lab=phi_b_late_bar}
C {lab_pin.sym} 340 2910 0 1 {name=p292 lab=phi_b_late}
C {lab_pin.sym} 340 2880 0 1 {name=p293 lab=vdd}
T {reset delay} 390 2820 0 0 0.15 0.15 {}
T {The bootstrap bottom plate and the switched well reset about 0.1 ns after the gate has fallen below the input,} 640 2820 0 0 0.15 0.15 {}
T {so that the turn-off draws no charge from the floating middle node while the main switch conducts.} 640 2840 0 0 0.15 0.15 {}
