v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped front sampler} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=inp}
C {iopin.sym} -200 40 0 0 {name=p1 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p2 lab=mid_p}
C {iopin.sym} -200 120 0 0 {name=p3 lab=mid_n}
C {ipin.sym} -200 160 0 0 {name=p4 lab=fclk}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=clk_bar}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=fclk}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
T {drives turn-off} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=p12 lab=fclk}
C {lab_pin.sym} 340 30 0 1 {name=p13 lab=clk_bar}
C {lab_pin.sym} 340 0 0 1 {name=p14 lab=vdd}
T {drives turn-off} 390 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=p15 lab=clk_buf}
C {lab_pin.sym} 620 0 0 0 {name=p16 lab=clk_bar}
C {lab_pin.sym} 660 30 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=p18 lab=vss}
T {turn-on phase} 710 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=p19 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=p20 lab=clk_bar}
C {lab_pin.sym} 980 30 0 1 {name=p21 lab=clk_buf}
C {lab_pin.sym} 980 0 0 1 {name=p22 lab=vdd}
T {turn-on phase} 1030 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=p23 lab=clk_reset}
C {lab_pin.sym} 1260 0 0 0 {name=p24 lab=clk_late}
C {lab_pin.sym} 1300 30 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=p26 lab=vss}
T {strong: clk_reset not kicked past the rails} 1350 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p27 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=p28 lab=clk_late}
C {lab_pin.sym} 1620 30 0 1 {name=p29 lab=clk_reset}
C {lab_pin.sym} 1620 0 0 1 {name=p30 lab=vdd}
T {fast rise once gate is off, small kick} 1670 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSp l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p31 lab=inp}
C {lab_pin.sym} -20 240 0 0 {name=p32 lab=gate_p}
C {lab_pin.sym} 20 270 0 1 {name=p33 lab=mid_p}
C {lab_pin.sym} 20 240 0 1 {name=p34 lab=well_p}
T {Ron 50 ohm at ss_cold} 70 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CBp model=cap_cmim w=18.4u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=p35 lab=boost_top_p}
C {lab_pin.sym} 320 270 0 1 {name=p36 lab=boost_bottom_p}
T {0.52 pF boost: Ron with late plate reset} 390 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MCp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=p37 lab=boost_top_p}
C {lab_pin.sym} 620 240 0 0 {name=p38 lab=gate_p}
C {lab_pin.sym} 660 270 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} 660 240 0 1 {name=p40 lab=boost_top_p}
T {recharge; 2u feeds turn-on from vdd} 710 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MGp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=p41 lab=boost_top_p}
C {lab_pin.sym} 940 240 0 0 {name=p42 lab=pgate_p}
C {lab_pin.sym} 980 270 0 1 {name=p43 lab=gate_p}
C {lab_pin.sym} 980 240 0 1 {name=p44 lab=boost_top_p}
T {gate rise in 0.2 ns} 1030 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MIp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=p45 lab=inp}
C {lab_pin.sym} 1260 240 0 0 {name=p46 lab=gate_p}
C {lab_pin.sym} 1300 270 0 1 {name=p47 lab=boost_bottom_p}
C {lab_pin.sym} 1300 240 0 1 {name=p48 lab=well_p}
T {lifts bottom plate} 1350 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=p49 lab=boost_bottom_p}
C {lab_pin.sym} 1580 240 0 0 {name=p50 lab=clk_reset}
C {lab_pin.sym} 1620 270 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=p52 lab=vss}
T {plate reset; 4u holds it near vss at turn-on} 1670 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MAp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=p53 lab=pgate_p}
C {lab_pin.sym} -20 480 0 0 {name=p54 lab=gate_p}
C {lab_pin.sym} 20 510 0 1 {name=p55 lab=boost_bottom_p}
C {lab_pin.sym} 20 480 0 1 {name=p56 lab=well_p}
T {holds pgate at input} 70 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MKp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=p57 lab=pgate_p}
C {lab_pin.sym} 300 480 0 0 {name=p58 lab=clk_buf}
C {lab_pin.sym} 340 510 0 1 {name=p59 lab=boost_bottom_p}
C {lab_pin.sym} 340 480 0 1 {name=p60 lab=vss}
T {kick-starts turn-on} 390 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=MPp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=p62 lab=clk_buf}
C {lab_pin.sym} 660 510 0 1 {name=p63 lab=pgate_p}
C {lab_pin.sym} 660 480 0 1 {name=p64 lab=vdd}
T {parks MG off} 710 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MDp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=p65 lab=gate_p}
C {lab_pin.sym} 940 480 0 0 {name=p66 lab=vdd}
C {lab_pin.sym} 980 510 0 1 {name=p67 lab=pull_p}
C {lab_pin.sym} 980 480 0 1 {name=p68 lab=well_p}
T {fast turn-off, stress guard} 1030 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MEp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=p69 lab=pull_p}
C {lab_pin.sym} 1260 480 0 0 {name=p70 lab=clk_bar}
C {lab_pin.sym} 1300 510 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1300 480 0 1 {name=p72 lab=vss}
T {fast turn-off} 1350 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MWp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=p73 lab=inp}
C {lab_pin.sym} 1580 480 0 0 {name=p74 lab=gate_p}
C {lab_pin.sym} 1620 510 0 1 {name=p75 lab=well_p}
C {lab_pin.sym} 1620 480 0 1 {name=p76 lab=well_p}
T {well follows input} 1670 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MVp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=p77 lab=well_p}
C {lab_pin.sym} -20 720 0 0 {name=p78 lab=clk_reset}
C {lab_pin.sym} 20 750 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=p80 lab=vss}
T {well to vss after gate is off} 70 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MSn l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=p81 lab=inn}
C {lab_pin.sym} 300 720 0 0 {name=p82 lab=gate_n}
C {lab_pin.sym} 340 750 0 1 {name=p83 lab=mid_n}
C {lab_pin.sym} 340 720 0 1 {name=p84 lab=well_n}
T {Ron 50 ohm at ss_cold} 390 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 720 0 0 {name=CBn model=cap_cmim w=18.4u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=p85 lab=boost_top_n}
C {lab_pin.sym} 640 750 0 1 {name=p86 lab=boost_bottom_n}
T {0.52 pF boost: Ron with late plate reset} 710 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MCn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=p87 lab=boost_top_n}
C {lab_pin.sym} 940 720 0 0 {name=p88 lab=gate_n}
C {lab_pin.sym} 980 750 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 980 720 0 1 {name=p90 lab=boost_top_n}
T {recharge; 2u feeds turn-on from vdd} 1030 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=MGn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=p91 lab=boost_top_n}
C {lab_pin.sym} 1260 720 0 0 {name=p92 lab=pgate_n}
C {lab_pin.sym} 1300 750 0 1 {name=p93 lab=gate_n}
C {lab_pin.sym} 1300 720 0 1 {name=p94 lab=boost_top_n}
T {gate rise in 0.2 ns} 1350 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MIn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=p95 lab=inn}
C {lab_pin.sym} 1580 720 0 0 {name=p96 lab=gate_n}
C {lab_pin.sym} 1620 750 0 1 {name=p97 lab=boost_bottom_n}
C {lab_pin.sym} 1620 720 0 1 {name=p98 lab=well_n}
T {lifts bottom plate} 1670 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=p99 lab=boost_bottom_n}
C {lab_pin.sym} -20 960 0 0 {name=p100 lab=clk_reset}
C {lab_pin.sym} 20 990 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=p102 lab=vss}
T {plate reset; 4u holds it near vss at turn-on} 70 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=MAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 1 {name=p103 lab=pgate_n}
C {lab_pin.sym} 300 960 0 0 {name=p104 lab=gate_n}
C {lab_pin.sym} 340 990 0 1 {name=p105 lab=boost_bottom_n}
C {lab_pin.sym} 340 960 0 1 {name=p106 lab=well_n}
T {holds pgate at input} 390 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MKn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=p107 lab=pgate_n}
C {lab_pin.sym} 620 960 0 0 {name=p108 lab=clk_buf}
C {lab_pin.sym} 660 990 0 1 {name=p109 lab=boost_bottom_n}
C {lab_pin.sym} 660 960 0 1 {name=p110 lab=vss}
T {kick-starts turn-on} 710 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=p111 lab=vdd}
C {lab_pin.sym} 940 960 0 0 {name=p112 lab=clk_buf}
C {lab_pin.sym} 980 990 0 1 {name=p113 lab=pgate_n}
C {lab_pin.sym} 980 960 0 1 {name=p114 lab=vdd}
T {parks MG off} 1030 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MDn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=p115 lab=gate_n}
C {lab_pin.sym} 1260 960 0 0 {name=p116 lab=vdd}
C {lab_pin.sym} 1300 990 0 1 {name=p117 lab=pull_n}
C {lab_pin.sym} 1300 960 0 1 {name=p118 lab=well_n}
T {fast turn-off, stress guard} 1350 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MEn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=p119 lab=pull_n}
C {lab_pin.sym} 1580 960 0 0 {name=p120 lab=clk_bar}
C {lab_pin.sym} 1620 990 0 1 {name=p121 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=p122 lab=vss}
T {fast turn-off} 1670 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MWn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p123 lab=inn}
C {lab_pin.sym} -20 1200 0 0 {name=p124 lab=gate_n}
C {lab_pin.sym} 20 1230 0 1 {name=p125 lab=well_n}
C {lab_pin.sym} 20 1200 0 1 {name=p126 lab=well_n}
T {well follows input} 70 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MVn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=p127 lab=well_n}
C {lab_pin.sym} 300 1200 0 0 {name=p128 lab=clk_reset}
C {lab_pin.sym} 340 1230 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=p130 lab=vss}
T {well to vss after gate is off} 390 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=p137 lab=clk_late_bar}
C {lab_pin.sym} -20 1440 0 0 {name=p138 lab=clk_buf}
C {lab_pin.sym} 20 1470 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=p140 lab=vss}
T {reset delay} 70 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MP4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=p141 lab=vdd}
C {lab_pin.sym} 300 1440 0 0 {name=p142 lab=clk_buf}
C {lab_pin.sym} 340 1470 0 1 {name=p143 lab=clk_late_bar}
C {lab_pin.sym} 340 1440 0 1 {name=p144 lab=vdd}
T {slow rise: reset waits for gate} 390 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MN5 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=p145 lab=clk_late}
C {lab_pin.sym} 620 1440 0 0 {name=p146 lab=clk_late_bar}
C {lab_pin.sym} 660 1470 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 660 1440 0 1 {name=p148 lab=vss}
T {slow fall: reset waits for gate} 710 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=p149 lab=vdd}
C {lab_pin.sym} 940 1440 0 0 {name=p150 lab=clk_late_bar}
C {lab_pin.sym} 980 1470 0 1 {name=p151 lab=clk_late}
C {lab_pin.sym} 980 1440 0 1 {name=p152 lab=vdd}
T {reset delay} 1030 1380 0 0 0.15 0.15 {}
T {The bootstrap bottom plate and the switched well reset about 0.1 ns after the gate has fallen below the input,} 0 1540 0 0 0.15 0.15 {}
T {so that the input source does not supply the reset charge while the switch still samples.} 0 1560 0 0 0.15 0.15 {}
