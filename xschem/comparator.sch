v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W*L 10.8 um2, offset} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {W*L 10.8 um2, offset} 300 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M0 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {short integration} 560 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M3 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=la}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=lb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {L 0.3 um for offset} 820 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=lb}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=la}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {L 0.3 um for offset} 1080 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=la}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=lb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {regeneration at ss_cold} 1340 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=lb}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=la}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {regeneration at ss_cold} 1600 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=la}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
T {output reset in 0.2 ns} 1860 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=lb}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {output reset in 0.2 ns} 40 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M9 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 230 0 0 {name=l38 lab=dp}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
T {full reset before re-arm} 300 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 540 230 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=ck}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=vdd}
T {full reset before re-arm} 560 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=la}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=vdd}
T {low threshold, 7 fF load} 820 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=la}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vss}
T {low threshold, 7 fF load} 1080 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=lb}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vdd}
T {low threshold, 7 fF load} 1340 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1580 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=lb}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=vss}
T {low threshold, 7 fF load} 1600 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1820 200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1820 230 0 0 {name=l62 lab=vss}
T {wire to logic} 1840 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 0 430 0 0 {name=l64 lab=vss}
T {wire to logic} 20 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 280 430 0 0 {name=l66 lab=nv1}
C {lab_pin.sym} 240 400 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 280 400 0 0 {name=l68 lab=vdd}
T {valid detect} 300 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l69 lab=nv1}
C {lab_pin.sym} 540 430 0 0 {name=l70 lab=nv}
C {lab_pin.sym} 500 400 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 540 400 0 0 {name=l72 lab=vdd}
T {valid detect} 560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l73 lab=nv}
C {lab_pin.sym} 800 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 800 400 0 0 {name=l76 lab=vss}
T {valid detect} 820 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l77 lab=nv}
C {lab_pin.sym} 1060 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1060 400 0 0 {name=l80 lab=vss}
T {valid detect} 1080 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M19 l=0.38u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1320 430 0 0 {name=l82 lab=dly1}
C {lab_pin.sym} 1280 400 0 0 {name=l83 lab=nv}
C {lab_pin.sym} 1320 400 0 0 {name=l84 lab=vdd}
T {decision hold, slow rise} 1340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l85 lab=dly1}
C {lab_pin.sym} 1580 430 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1540 400 0 0 {name=l87 lab=nv}
C {lab_pin.sym} 1580 400 0 0 {name=l88 lab=vss}
T {fast re-arm edge} 1600 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1840 430 0 0 {name=l90 lab=nvd}
C {lab_pin.sym} 1800 400 0 0 {name=l91 lab=dly1}
C {lab_pin.sym} 1840 400 0 0 {name=l92 lab=vdd}
T {fast re-arm edge} 1860 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M22 l=0.38u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l93 lab=nvd}
C {lab_pin.sym} 20 630 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=dly1}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=vss}
T {decision hold, slow fall} 40 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 280 630 0 0 {name=l98 lab=nstop}
C {lab_pin.sym} 240 600 0 0 {name=l99 lab=stop}
C {lab_pin.sym} 280 600 0 0 {name=l100 lab=vdd}
T {minimum, static} 300 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l101 lab=nstop}
C {lab_pin.sym} 540 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l103 lab=stop}
C {lab_pin.sym} 540 600 0 0 {name=l104 lab=vss}
T {minimum, static} 560 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 760 600 0 0 {name=l107 lab=start}
C {lab_pin.sym} 800 600 0 0 {name=l108 lab=vdd}
T {clock gate} 820 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1060 630 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 1020 600 0 0 {name=l111 lab=nstop}
C {lab_pin.sym} 1060 600 0 0 {name=l112 lab=vdd}
T {clock gate} 1080 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 1280 600 0 0 {name=l115 lab=nvd}
C {lab_pin.sym} 1320 600 0 0 {name=l116 lab=vdd}
T {clock gate} 1340 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 1580 630 0 0 {name=l118 lab=g1}
C {lab_pin.sym} 1540 600 0 0 {name=l119 lab=nvd}
C {lab_pin.sym} 1580 600 0 0 {name=l120 lab=vss}
T {clock gate} 1600 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l121 lab=g1}
C {lab_pin.sym} 1840 630 0 0 {name=l122 lab=g2}
C {lab_pin.sym} 1800 600 0 0 {name=l123 lab=nstop}
C {lab_pin.sym} 1840 600 0 0 {name=l124 lab=vss}
T {clock gate} 1860 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l125 lab=g2}
C {lab_pin.sym} 20 830 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l127 lab=start}
C {lab_pin.sym} 20 800 0 0 {name=l128 lab=vss}
T {clock gate} 40 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=M32 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 280 830 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 240 800 0 0 {name=l131 lab=ckb}
C {lab_pin.sym} 280 800 0 0 {name=l132 lab=vdd}
T {drives tail and resets} 300 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M33 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 540 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l135 lab=ckb}
C {lab_pin.sym} 540 800 0 0 {name=l136 lab=vss}
T {drives tail and resets} 560 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=M34 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 800 830 0 0 {name=l138 lab=trimb4}
C {lab_pin.sym} 760 800 0 0 {name=l139 lab=trim4}
C {lab_pin.sym} 800 800 0 0 {name=l140 lab=vdd}
T {drive scales with weight} 820 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M35 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l141 lab=trimb4}
C {lab_pin.sym} 1060 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l143 lab=trim4}
C {lab_pin.sym} 1060 800 0 0 {name=l144 lab=vss}
T {drive scales with weight} 1080 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M36 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1320 830 0 0 {name=l146 lab=trimd4}
C {lab_pin.sym} 1280 800 0 0 {name=l147 lab=trimb4}
C {lab_pin.sym} 1320 800 0 0 {name=l148 lab=vdd}
T {drive scales with weight} 1340 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M37 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l149 lab=trimd4}
C {lab_pin.sym} 1580 830 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l151 lab=trimb4}
C {lab_pin.sym} 1580 800 0 0 {name=l152 lab=vss}
T {drive scales with weight} 1600 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=M38 l=0.13u w=0.218u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l153 lab=trimb4}
C {lab_pin.sym} 1840 830 0 0 {name=l154 lab=trimb4}
C {lab_pin.sym} 1800 800 0 0 {name=l155 lab=dp}
C {lab_pin.sym} 1840 800 0 0 {name=l156 lab=vss}
T {16 units, 0.5 mV each at tt} 1860 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M39 l=0.13u w=0.218u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l157 lab=trimd4}
C {lab_pin.sym} 20 1030 0 0 {name=l158 lab=trimd4}
C {lab_pin.sym} -20 1000 0 0 {name=l159 lab=dn}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=vss}
T {16 units, 0.5 mV each at tt} 40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=M40 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 280 1030 0 0 {name=l162 lab=trimb3}
C {lab_pin.sym} 240 1000 0 0 {name=l163 lab=trim3}
C {lab_pin.sym} 280 1000 0 0 {name=l164 lab=vdd}
T {drive scales with weight} 300 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l165 lab=trimb3}
C {lab_pin.sym} 540 1030 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l167 lab=trim3}
C {lab_pin.sym} 540 1000 0 0 {name=l168 lab=vss}
T {drive scales with weight} 560 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=M42 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 800 1030 0 0 {name=l170 lab=trimd3}
C {lab_pin.sym} 760 1000 0 0 {name=l171 lab=trimb3}
C {lab_pin.sym} 800 1000 0 0 {name=l172 lab=vdd}
T {drive scales with weight} 820 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l173 lab=trimd3}
C {lab_pin.sym} 1060 1030 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l175 lab=trimb3}
C {lab_pin.sym} 1060 1000 0 0 {name=l176 lab=vss}
T {drive scales with weight} 1080 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M44 l=0.13u w=0.218u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l177 lab=trimd3}
C {lab_pin.sym} 1320 1030 0 0 {name=l178 lab=trimd3}
C {lab_pin.sym} 1280 1000 0 0 {name=l179 lab=dp}
C {lab_pin.sym} 1320 1000 0 0 {name=l180 lab=vss}
T {8 units, 0.5 mV each at tt} 1340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=M45 l=0.13u w=0.218u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l181 lab=trimb3}
C {lab_pin.sym} 1580 1030 0 0 {name=l182 lab=trimb3}
C {lab_pin.sym} 1540 1000 0 0 {name=l183 lab=dn}
C {lab_pin.sym} 1580 1000 0 0 {name=l184 lab=vss}
T {8 units, 0.5 mV each at tt} 1600 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1840 1030 0 0 {name=l186 lab=trimb2}
C {lab_pin.sym} 1800 1000 0 0 {name=l187 lab=trim2}
C {lab_pin.sym} 1840 1000 0 0 {name=l188 lab=vdd}
T {drive scales with weight} 1860 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l189 lab=trimb2}
C {lab_pin.sym} 20 1230 0 0 {name=l190 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l191 lab=trim2}
C {lab_pin.sym} 20 1200 0 0 {name=l192 lab=vss}
T {drive scales with weight} 40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 280 1230 0 0 {name=l194 lab=trimd2}
C {lab_pin.sym} 240 1200 0 0 {name=l195 lab=trimb2}
C {lab_pin.sym} 280 1200 0 0 {name=l196 lab=vdd}
T {drive scales with weight} 300 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l197 lab=trimd2}
C {lab_pin.sym} 540 1230 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l199 lab=trimb2}
C {lab_pin.sym} 540 1200 0 0 {name=l200 lab=vss}
T {drive scales with weight} 560 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=M50 l=0.13u w=0.218u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l201 lab=trimd2}
C {lab_pin.sym} 800 1230 0 0 {name=l202 lab=trimd2}
C {lab_pin.sym} 760 1200 0 0 {name=l203 lab=dp}
C {lab_pin.sym} 800 1200 0 0 {name=l204 lab=vss}
T {4 units, 0.5 mV each at tt} 820 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M51 l=0.13u w=0.218u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l205 lab=trimb2}
C {lab_pin.sym} 1060 1230 0 0 {name=l206 lab=trimb2}
C {lab_pin.sym} 1020 1200 0 0 {name=l207 lab=dn}
C {lab_pin.sym} 1060 1200 0 0 {name=l208 lab=vss}
T {4 units, 0.5 mV each at tt} 1080 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1320 1230 0 0 {name=l210 lab=trimb1}
C {lab_pin.sym} 1280 1200 0 0 {name=l211 lab=trim1}
C {lab_pin.sym} 1320 1200 0 0 {name=l212 lab=vdd}
T {drive scales with weight} 1340 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l213 lab=trimb1}
C {lab_pin.sym} 1580 1230 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1540 1200 0 0 {name=l215 lab=trim1}
C {lab_pin.sym} 1580 1200 0 0 {name=l216 lab=vss}
T {drive scales with weight} 1600 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1840 1230 0 0 {name=l218 lab=trimd1}
C {lab_pin.sym} 1800 1200 0 0 {name=l219 lab=trimb1}
C {lab_pin.sym} 1840 1200 0 0 {name=l220 lab=vdd}
T {drive scales with weight} 1860 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l221 lab=trimd1}
C {lab_pin.sym} 20 1430 0 0 {name=l222 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l223 lab=trimb1}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=vss}
T {drive scales with weight} 40 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=M56 l=0.13u w=0.218u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l225 lab=trimd1}
C {lab_pin.sym} 280 1430 0 0 {name=l226 lab=trimd1}
C {lab_pin.sym} 240 1400 0 0 {name=l227 lab=dp}
C {lab_pin.sym} 280 1400 0 0 {name=l228 lab=vss}
T {2 units, 0.5 mV each at tt} 300 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M57 l=0.13u w=0.218u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l229 lab=trimb1}
C {lab_pin.sym} 540 1430 0 0 {name=l230 lab=trimb1}
C {lab_pin.sym} 500 1400 0 0 {name=l231 lab=dn}
C {lab_pin.sym} 540 1400 0 0 {name=l232 lab=vss}
T {2 units, 0.5 mV each at tt} 560 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 800 1430 0 0 {name=l234 lab=trimb0}
C {lab_pin.sym} 760 1400 0 0 {name=l235 lab=trim0}
C {lab_pin.sym} 800 1400 0 0 {name=l236 lab=vdd}
T {drive scales with weight} 820 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l237 lab=trimb0}
C {lab_pin.sym} 1060 1430 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l239 lab=trim0}
C {lab_pin.sym} 1060 1400 0 0 {name=l240 lab=vss}
T {drive scales with weight} 1080 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1320 1430 0 0 {name=l242 lab=trimd0}
C {lab_pin.sym} 1280 1400 0 0 {name=l243 lab=trimb0}
C {lab_pin.sym} 1320 1400 0 0 {name=l244 lab=vdd}
T {drive scales with weight} 1340 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l245 lab=trimd0}
C {lab_pin.sym} 1580 1430 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1540 1400 0 0 {name=l247 lab=trimb0}
C {lab_pin.sym} 1580 1400 0 0 {name=l248 lab=vss}
T {drive scales with weight} 1600 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=M62 l=0.13u w=0.218u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l249 lab=trimd0}
C {lab_pin.sym} 1840 1430 0 0 {name=l250 lab=trimd0}
C {lab_pin.sym} 1800 1400 0 0 {name=l251 lab=dp}
C {lab_pin.sym} 1840 1400 0 0 {name=l252 lab=vss}
T {1 units, 0.5 mV each at tt} 1860 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M63 l=0.13u w=0.218u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l253 lab=trimb0}
C {lab_pin.sym} 20 1630 0 0 {name=l254 lab=trimb0}
C {lab_pin.sym} -20 1600 0 0 {name=l255 lab=dn}
C {lab_pin.sym} 20 1600 0 0 {name=l256 lab=vss}
T {1 units, 0.5 mV each at tt} 40 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=M64 l=0.13u w=0.218u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l257 lab=tm}
C {lab_pin.sym} 280 1630 0 0 {name=l258 lab=tm}
C {lab_pin.sym} 240 1600 0 0 {name=l259 lab=dp}
C {lab_pin.sym} 280 1600 0 0 {name=l260 lab=vss}
T {half step in test mode} 300 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M65 l=0.13u w=0.218u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 540 1630 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l263 lab=dn}
C {lab_pin.sym} 540 1600 0 0 {name=l264 lab=vss}
T {balances half step off state} 560 1550 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=start}
C {ipin.sym} -400 120 0 0 {name=p4 lab=stop}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tm}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
