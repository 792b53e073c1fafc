v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -260 0 0 0.5 0.5 {}
T {When start rises, each trim bit steps node xp or xn by vdd through binary MIM units, and each node couples 4 units onto its input.} -400 -200 0 0 0.2 0.2 {}
T {The step is then a capacitor ratio times vdd and does not depend on the input pair. Start falls before the DAC samples, which removes the shift.} -400 -170 0 0 0.2 0.2 {}
T {Groups that step while their bit is 1 take the trim pin's own level through a transmission gate, so a trim pin must sit firmly at vdd or vss through a conversion.} -400 -140 0 0 0.2 0.2 {}
T {The next comparison waits for the outputs' reset and for a poly-resistor timer that the decision starts, so the DAC keeps its settling time at high vdd.} -400 -110 0 0 0.2 0.2 {}
T {Near metastability both latch nodes sit near 0.45 V at ss_cold, where the output PMOS conducts and no NMOS does. Weak keepers on nv hold both outputs low until one rises past nv's threshold.} -400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.45u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W*L 10.8 um2, offset} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1 l=0.45u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {W*L 10.8 um2, offset} 300 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=la}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=vdd}
T {drives 15 fF of wire and pins} 820 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=la}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vss}
T {reset} 1080 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=lb}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vdd}
T {drives 15 fF of wire and pins} 1340 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1580 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=lb}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=vss}
T {reset} 1600 150 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M19 l=0.38u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {fast reset edge} 1600 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1840 430 0 0 {name=l90 lab=nvd}
C {lab_pin.sym} 1800 400 0 0 {name=l91 lab=dly1}
C {lab_pin.sym} 1840 400 0 0 {name=l92 lab=vdd}
T {fast reset edge} 1860 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M22 l=0.38u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l93 lab=nvd}
C {lab_pin.sym} 20 630 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=dly1}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=vss}
T {decision hold, slow fall} 40 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 280 630 0 0 {name=l98 lab=nstop}
C {lab_pin.sym} 240 600 0 0 {name=l99 lab=stop}
C {lab_pin.sym} 280 600 0 0 {name=l100 lab=vdd}
T {minimum, static} 300 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l101 lab=nstop}
C {lab_pin.sym} 540 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l103 lab=stop}
C {lab_pin.sym} 540 600 0 0 {name=l104 lab=vss}
T {minimum, static} 560 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 760 600 0 0 {name=l107 lab=startd}
C {lab_pin.sym} 800 600 0 0 {name=l108 lab=vdd}
T {clock gate} 820 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1060 630 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 1020 600 0 0 {name=l111 lab=nstop}
C {lab_pin.sym} 1060 600 0 0 {name=l112 lab=vdd}
T {clock gate} 1080 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 1280 600 0 0 {name=l115 lab=nvd}
C {lab_pin.sym} 1320 600 0 0 {name=l116 lab=vdd}
T {clock gate} 1340 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 1580 630 0 0 {name=l118 lab=g1}
C {lab_pin.sym} 1540 600 0 0 {name=l119 lab=nvd}
C {lab_pin.sym} 1580 600 0 0 {name=l120 lab=vss}
T {clock gate} 1600 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=M29 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l121 lab=g1}
C {lab_pin.sym} 1840 630 0 0 {name=l122 lab=g2}
C {lab_pin.sym} 1800 600 0 0 {name=l123 lab=nstop}
C {lab_pin.sym} 1840 600 0 0 {name=l124 lab=vss}
T {clock gate} 1860 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l125 lab=g2}
C {lab_pin.sym} 20 830 0 0 {name=l126 lab=g3}
C {lab_pin.sym} -20 800 0 0 {name=l127 lab=startd}
C {lab_pin.sym} 20 800 0 0 {name=l128 lab=vss}
T {clock gate} 40 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l129 lab=g3}
C {lab_pin.sym} 280 830 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l131 lab=ready}
C {lab_pin.sym} 280 800 0 0 {name=l132 lab=vss}
T {re-arm waits for timer} 300 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l133 lab=g3}
C {lab_pin.sym} 540 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l135 lab=ck}
C {lab_pin.sym} 540 800 0 0 {name=l136 lab=vss}
T {holds ck during comparison} 560 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 800 830 0 0 {name=l138 lab=g4}
C {lab_pin.sym} 760 800 0 0 {name=l139 lab=ready}
C {lab_pin.sym} 800 800 0 0 {name=l140 lab=vdd}
T {clock gate} 820 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l141 lab=g4}
C {lab_pin.sym} 1060 830 0 0 {name=l142 lab=ckb}
C {lab_pin.sym} 1020 800 0 0 {name=l143 lab=ck}
C {lab_pin.sym} 1060 800 0 0 {name=l144 lab=vdd}
T {clock gate} 1080 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M35 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1320 830 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 1280 800 0 0 {name=l147 lab=ckb}
C {lab_pin.sym} 1320 800 0 0 {name=l148 lab=vdd}
T {drives tail and resets} 1340 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M36 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l149 lab=ck}
C {lab_pin.sym} 1580 830 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l151 lab=ckb}
C {lab_pin.sym} 1580 800 0 0 {name=l152 lab=vss}
T {drives tail and resets} 1600 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1840 830 0 0 {name=l154 lab=sb}
C {lab_pin.sym} 1800 800 0 0 {name=l155 lab=start}
C {lab_pin.sym} 1840 800 0 0 {name=l156 lab=vdd}
T {trim reset release} 1860 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l157 lab=sb}
C {lab_pin.sym} 20 1030 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l159 lab=start}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=vss}
T {trim reset release} 40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 280 1030 0 0 {name=l162 lab=s1}
C {lab_pin.sym} 240 1000 0 0 {name=l163 lab=sb}
C {lab_pin.sym} 280 1000 0 0 {name=l164 lab=vdd}
T {trim after reset release} 300 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l165 lab=s1}
C {lab_pin.sym} 540 1030 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l167 lab=sb}
C {lab_pin.sym} 540 1000 0 0 {name=l168 lab=vss}
T {trim after reset release} 560 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 800 1030 0 0 {name=l170 lab=s1b}
C {lab_pin.sym} 760 1000 0 0 {name=l171 lab=s1}
C {lab_pin.sym} 800 1000 0 0 {name=l172 lab=vdd}
T {fans out to 11 trim gates} 820 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l173 lab=s1b}
C {lab_pin.sym} 1060 1030 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l175 lab=s1}
C {lab_pin.sym} 1060 1000 0 0 {name=l176 lab=vss}
T {fans out to 11 trim gates} 1080 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1320 1030 0 0 {name=l178 lab=startd}
C {lab_pin.sym} 1280 1000 0 0 {name=l179 lab=s1b}
C {lab_pin.sym} 1320 1000 0 0 {name=l180 lab=vdd}
T {first comparison after trim, drives 5 pass gates} 1340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l181 lab=startd}
C {lab_pin.sym} 1580 1030 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1540 1000 0 0 {name=l183 lab=s1b}
C {lab_pin.sym} 1580 1000 0 0 {name=l184 lab=vss}
T {first comparison after trim, drives 5 pass gates} 1600 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=M45 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1840 1030 0 0 {name=l186 lab=tn0a}
C {lab_pin.sym} 1800 1000 0 0 {name=l187 lab=trim0}
C {lab_pin.sym} 1840 1000 0 0 {name=l188 lab=vdd}
T {drive scales with weight} 1860 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M46 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l189 lab=tn0a}
C {lab_pin.sym} 20 1230 0 0 {name=l190 lab=tn0}
C {lab_pin.sym} -20 1200 0 0 {name=l191 lab=s1b}
C {lab_pin.sym} 20 1200 0 0 {name=l192 lab=vdd}
T {drive scales with weight} 40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=M47 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l193 lab=tn0}
C {lab_pin.sym} 280 1230 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 240 1200 0 0 {name=l195 lab=s1b}
C {lab_pin.sym} 280 1200 0 0 {name=l196 lab=vss}
T {reset} 300 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M48 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l197 lab=tn0}
C {lab_pin.sym} 540 1230 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l199 lab=trim0}
C {lab_pin.sym} 540 1200 0 0 {name=l200 lab=vss}
T {holds the plate at vss} 560 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=M49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 800 1230 0 0 {name=l202 lab=tn1a}
C {lab_pin.sym} 760 1200 0 0 {name=l203 lab=trim1}
C {lab_pin.sym} 800 1200 0 0 {name=l204 lab=vdd}
T {drive scales with weight} 820 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=M50 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l205 lab=tn1a}
C {lab_pin.sym} 1060 1230 0 0 {name=l206 lab=tn1}
C {lab_pin.sym} 1020 1200 0 0 {name=l207 lab=s1b}
C {lab_pin.sym} 1060 1200 0 0 {name=l208 lab=vdd}
T {drive scales with weight} 1080 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M51 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l209 lab=tn1}
C {lab_pin.sym} 1320 1230 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l211 lab=s1b}
C {lab_pin.sym} 1320 1200 0 0 {name=l212 lab=vss}
T {reset} 1340 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=M52 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l213 lab=tn1}
C {lab_pin.sym} 1580 1230 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1540 1200 0 0 {name=l215 lab=trim1}
C {lab_pin.sym} 1580 1200 0 0 {name=l216 lab=vss}
T {holds the plate at vss} 1600 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=M53 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1840 1230 0 0 {name=l218 lab=tn2a}
C {lab_pin.sym} 1800 1200 0 0 {name=l219 lab=trim2}
C {lab_pin.sym} 1840 1200 0 0 {name=l220 lab=vdd}
T {drive scales with weight} 1860 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M54 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l221 lab=tn2a}
C {lab_pin.sym} 20 1430 0 0 {name=l222 lab=tn2}
C {lab_pin.sym} -20 1400 0 0 {name=l223 lab=s1b}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=vdd}
T {drive scales with weight} 40 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=M55 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l225 lab=tn2}
C {lab_pin.sym} 280 1430 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 240 1400 0 0 {name=l227 lab=s1b}
C {lab_pin.sym} 280 1400 0 0 {name=l228 lab=vss}
T {reset} 300 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M56 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l229 lab=tn2}
C {lab_pin.sym} 540 1430 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l231 lab=trim2}
C {lab_pin.sym} 540 1400 0 0 {name=l232 lab=vss}
T {holds the plate at vss} 560 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=M57 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 800 1430 0 0 {name=l234 lab=tn3a}
C {lab_pin.sym} 760 1400 0 0 {name=l235 lab=trim3}
C {lab_pin.sym} 800 1400 0 0 {name=l236 lab=vdd}
T {drive scales with weight} 820 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=M58 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l237 lab=tn3a}
C {lab_pin.sym} 1060 1430 0 0 {name=l238 lab=tn3}
C {lab_pin.sym} 1020 1400 0 0 {name=l239 lab=s1b}
C {lab_pin.sym} 1060 1400 0 0 {name=l240 lab=vdd}
T {drive scales with weight} 1080 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=M59 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l241 lab=tn3}
C {lab_pin.sym} 1320 1430 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1280 1400 0 0 {name=l243 lab=s1b}
C {lab_pin.sym} 1320 1400 0 0 {name=l244 lab=vss}
T {reset} 1340 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=M60 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l245 lab=tn3}
C {lab_pin.sym} 1580 1430 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1540 1400 0 0 {name=l247 lab=trim3}
C {lab_pin.sym} 1580 1400 0 0 {name=l248 lab=vss}
T {holds the plate at vss} 1600 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1400 0 0 {name=M61 l=0.13u w=6.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1840 1430 0 0 {name=l250 lab=tp4a}
C {lab_pin.sym} 1800 1400 0 0 {name=l251 lab=trim4}
C {lab_pin.sym} 1840 1400 0 0 {name=l252 lab=vdd}
T {drive scales with weight} 1860 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M62 l=0.13u w=6.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l253 lab=tp4a}
C {lab_pin.sym} 20 1630 0 0 {name=l254 lab=tp4}
C {lab_pin.sym} -20 1600 0 0 {name=l255 lab=s1b}
C {lab_pin.sym} 20 1600 0 0 {name=l256 lab=vdd}
T {drive scales with weight} 40 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=M63 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l257 lab=tp4}
C {lab_pin.sym} 280 1630 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 240 1600 0 0 {name=l259 lab=s1b}
C {lab_pin.sym} 280 1600 0 0 {name=l260 lab=vss}
T {reset} 300 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M64 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l261 lab=tp4}
C {lab_pin.sym} 540 1630 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 500 1600 0 0 {name=l263 lab=trim4}
C {lab_pin.sym} 540 1600 0 0 {name=l264 lab=vss}
T {holds the plate at vss} 560 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=M65 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 800 1630 0 0 {name=l266 lab=tn5a}
C {lab_pin.sym} 760 1600 0 0 {name=l267 lab=tm}
C {lab_pin.sym} 800 1600 0 0 {name=l268 lab=vdd}
T {drive scales with weight} 820 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=M66 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l269 lab=tn5a}
C {lab_pin.sym} 1060 1630 0 0 {name=l270 lab=tn5}
C {lab_pin.sym} 1020 1600 0 0 {name=l271 lab=s1b}
C {lab_pin.sym} 1060 1600 0 0 {name=l272 lab=vdd}
T {drive scales with weight} 1080 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=M67 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l273 lab=tn5}
C {lab_pin.sym} 1320 1630 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l275 lab=s1b}
C {lab_pin.sym} 1320 1600 0 0 {name=l276 lab=vss}
T {reset} 1340 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=M68 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l277 lab=tn5}
C {lab_pin.sym} 1580 1630 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1540 1600 0 0 {name=l279 lab=tm}
C {lab_pin.sym} 1580 1600 0 0 {name=l280 lab=vss}
T {holds the plate at vss} 1600 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1600 0 0 {name=M69 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l281 lab=trim0}
C {lab_pin.sym} 1840 1630 0 0 {name=l282 lab=tp0}
C {lab_pin.sym} 1800 1600 0 0 {name=l283 lab=s1b}
C {lab_pin.sym} 1840 1600 0 0 {name=l284 lab=vdd}
T {passes vdd, scales with weight} 1860 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l285 lab=tp0}
C {lab_pin.sym} 20 1830 0 0 {name=l286 lab=trim0}
C {lab_pin.sym} -20 1800 0 0 {name=l287 lab=startd}
C {lab_pin.sym} 20 1800 0 0 {name=l288 lab=vss}
T {holds a clear bit at vss, decision needs it stiff} 40 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=M71 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l289 lab=tp0}
C {lab_pin.sym} 280 1830 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 240 1800 0 0 {name=l291 lab=s1b}
C {lab_pin.sym} 280 1800 0 0 {name=l292 lab=vss}
T {reset} 300 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=M72 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l293 lab=trim1}
C {lab_pin.sym} 540 1830 0 0 {name=l294 lab=tp1}
C {lab_pin.sym} 500 1800 0 0 {name=l295 lab=s1b}
C {lab_pin.sym} 540 1800 0 0 {name=l296 lab=vdd}
T {passes vdd, scales with weight} 560 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=M73 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l297 lab=tp1}
C {lab_pin.sym} 800 1830 0 0 {name=l298 lab=trim1}
C {lab_pin.sym} 760 1800 0 0 {name=l299 lab=startd}
C {lab_pin.sym} 800 1800 0 0 {name=l300 lab=vss}
T {holds a clear bit at vss, decision needs it stiff} 820 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=M74 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l301 lab=tp1}
C {lab_pin.sym} 1060 1830 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l303 lab=s1b}
C {lab_pin.sym} 1060 1800 0 0 {name=l304 lab=vss}
T {reset} 1080 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=M75 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l305 lab=trim2}
C {lab_pin.sym} 1320 1830 0 0 {name=l306 lab=tp2}
C {lab_pin.sym} 1280 1800 0 0 {name=l307 lab=s1b}
C {lab_pin.sym} 1320 1800 0 0 {name=l308 lab=vdd}
T {passes vdd, scales with weight} 1340 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=M76 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l309 lab=tp2}
C {lab_pin.sym} 1580 1830 0 0 {name=l310 lab=trim2}
C {lab_pin.sym} 1540 1800 0 0 {name=l311 lab=startd}
C {lab_pin.sym} 1580 1800 0 0 {name=l312 lab=vss}
T {holds a clear bit at vss, decision needs it stiff} 1600 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=M77 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l313 lab=tp2}
C {lab_pin.sym} 1840 1830 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 1800 1800 0 0 {name=l315 lab=s1b}
C {lab_pin.sym} 1840 1800 0 0 {name=l316 lab=vss}
T {reset} 1860 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M78 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l317 lab=trim3}
C {lab_pin.sym} 20 2030 0 0 {name=l318 lab=tp3}
C {lab_pin.sym} -20 2000 0 0 {name=l319 lab=s1b}
C {lab_pin.sym} 20 2000 0 0 {name=l320 lab=vdd}
T {passes vdd, scales with weight} 40 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l321 lab=tp3}
C {lab_pin.sym} 280 2030 0 0 {name=l322 lab=trim3}
C {lab_pin.sym} 240 2000 0 0 {name=l323 lab=startd}
C {lab_pin.sym} 280 2000 0 0 {name=l324 lab=vss}
T {holds a clear bit at vss, decision needs it stiff} 300 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=M80 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l325 lab=tp3}
C {lab_pin.sym} 540 2030 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 500 2000 0 0 {name=l327 lab=s1b}
C {lab_pin.sym} 540 2000 0 0 {name=l328 lab=vss}
T {reset} 560 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=M81 l=0.13u w=6.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l329 lab=trim4}
C {lab_pin.sym} 800 2030 0 0 {name=l330 lab=tn4}
C {lab_pin.sym} 760 2000 0 0 {name=l331 lab=s1b}
C {lab_pin.sym} 800 2000 0 0 {name=l332 lab=vdd}
T {passes vdd, scales with weight} 820 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=M82 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l333 lab=tn4}
C {lab_pin.sym} 1060 2030 0 0 {name=l334 lab=trim4}
C {lab_pin.sym} 1020 2000 0 0 {name=l335 lab=startd}
C {lab_pin.sym} 1060 2000 0 0 {name=l336 lab=vss}
T {holds a clear bit at vss, decision needs it stiff} 1080 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=M83 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l337 lab=tn4}
C {lab_pin.sym} 1320 2030 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 1280 2000 0 0 {name=l339 lab=s1b}
C {lab_pin.sym} 1320 2000 0 0 {name=l340 lab=vss}
T {reset} 1340 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l341 lab=xp}
C {lab_pin.sym} 1580 2030 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 1540 2000 0 0 {name=l343 lab=sb}
C {lab_pin.sym} 1580 2000 0 0 {name=l344 lab=vss}
T {holds trim node at vss} 1600 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2000 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l345 lab=xn}
C {lab_pin.sym} 1840 2030 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 1800 2000 0 0 {name=l347 lab=sb}
C {lab_pin.sym} 1840 2000 0 0 {name=l348 lab=vss}
T {holds trim node at vss} 1860 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Ccp[3:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l349 lab=inp}
C {lab_pin.sym} 0 2230 0 0 {name=l350 lab=xp}
T {4 units, sets the step} 30 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 2200 0 0 {name=Ccn[3:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l351 lab=inn}
C {lab_pin.sym} 260 2230 0 0 {name=l352 lab=xn}
T {4 units, sets the step} 290 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 2200 0 0 {name=Ctp0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l353 lab=xp}
C {lab_pin.sym} 520 2230 0 0 {name=l354 lab=tp0}
T {1 unit} 550 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 2200 0 0 {name=Ctn0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2170 0 0 {name=l355 lab=xn}
C {lab_pin.sym} 780 2230 0 0 {name=l356 lab=tn0}
T {1 unit} 810 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2200 0 0 {name=Ctp1[1:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 0 {name=l357 lab=xp}
C {lab_pin.sym} 1040 2230 0 0 {name=l358 lab=tp1}
T {2 units} 1070 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2200 0 0 {name=Ctn1[1:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l359 lab=xn}
C {lab_pin.sym} 1300 2230 0 0 {name=l360 lab=tn1}
T {2 units} 1330 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2200 0 0 {name=Ctp2[3:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 0 {name=l361 lab=xp}
C {lab_pin.sym} 1560 2230 0 0 {name=l362 lab=tp2}
T {4 units} 1590 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 2200 0 0 {name=Ctn2[3:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l363 lab=xn}
C {lab_pin.sym} 1820 2230 0 0 {name=l364 lab=tn2}
T {4 units} 1850 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Ctp3[7:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l365 lab=xp}
C {lab_pin.sym} 0 2430 0 0 {name=l366 lab=tp3}
T {8 units} 30 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 2400 0 0 {name=Ctn3[7:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2370 0 0 {name=l367 lab=xn}
C {lab_pin.sym} 260 2430 0 0 {name=l368 lab=tn3}
T {8 units} 290 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=Ctp4[15:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l369 lab=xp}
C {lab_pin.sym} 520 2430 0 0 {name=l370 lab=tp4}
T {16 units} 550 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 2400 0 0 {name=Ctn4[15:0] model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 0 {name=l371 lab=xn}
C {lab_pin.sym} 780 2430 0 0 {name=l372 lab=tn4}
T {16 units} 810 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2400 0 0 {name=Ctn5 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l373 lab=xn}
C {lab_pin.sym} 1040 2430 0 0 {name=l374 lab=tn5}
T {1 unit} 1070 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2400 0 0 {name=Ctp5 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l375 lab=xp}
C {lab_pin.sym} 1300 2430 0 0 {name=l376 lab=vss}
T {balances the offset unit} 1330 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1580 2430 0 0 {name=l378 lab=pq1}
C {lab_pin.sym} 1540 2400 0 0 {name=l379 lab=outp}
C {lab_pin.sym} 1580 2400 0 0 {name=l380 lab=vdd}
T {comparison under way} 1600 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2400 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2370 0 0 {name=l381 lab=pq1}
C {lab_pin.sym} 1840 2430 0 0 {name=l382 lab=pq2}
C {lab_pin.sym} 1800 2400 0 0 {name=l383 lab=outn}
C {lab_pin.sym} 1840 2400 0 0 {name=l384 lab=vdd}
T {comparison under way} 1860 2350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l385 lab=pq2}
C {lab_pin.sym} 20 2630 0 0 {name=l386 lab=pre}
C {lab_pin.sym} -20 2600 0 0 {name=l387 lab=ckb}
C {lab_pin.sym} 20 2600 0 0 {name=l388 lab=vdd}
T {comparison under way} 40 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l389 lab=pre}
C {lab_pin.sym} 280 2630 0 0 {name=l390 lab=vss}
C {lab_pin.sym} 240 2600 0 0 {name=l391 lab=outp}
C {lab_pin.sym} 280 2600 0 0 {name=l392 lab=vss}
T {timer starts on decision} 300 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l393 lab=pre}
C {lab_pin.sym} 540 2630 0 0 {name=l394 lab=vss}
C {lab_pin.sym} 500 2600 0 0 {name=l395 lab=outn}
C {lab_pin.sym} 540 2600 0 0 {name=l396 lab=vss}
T {timer starts on decision} 560 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=M91 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l397 lab=pre}
C {lab_pin.sym} 800 2630 0 0 {name=l398 lab=vss}
C {lab_pin.sym} 760 2600 0 0 {name=l399 lab=ckb}
C {lab_pin.sym} 800 2600 0 0 {name=l400 lab=vss}
T {timer runs through reset} 820 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=M92 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1060 2630 0 0 {name=l402 lab=preb}
C {lab_pin.sym} 1020 2600 0 0 {name=l403 lab=pre}
C {lab_pin.sym} 1060 2600 0 0 {name=l404 lab=vdd}
T {drives the timer} 1080 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l405 lab=preb}
C {lab_pin.sym} 1320 2630 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 1280 2600 0 0 {name=l407 lab=pre}
C {lab_pin.sym} 1320 2600 0 0 {name=l408 lab=vss}
T {drives the timer} 1340 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2600 0 0 {name=M94 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1580 2630 0 0 {name=l410 lab=tmr}
C {lab_pin.sym} 1540 2600 0 0 {name=l411 lab=preb}
C {lab_pin.sym} 1580 2600 0 0 {name=l412 lab=vdd}
T {fast precharge} 1600 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=M95 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 0 {name=l413 lab=tmrq}
C {lab_pin.sym} 1840 2630 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 1800 2600 0 0 {name=l415 lab=preb}
C {lab_pin.sym} 1840 2600 0 0 {name=l416 lab=vss}
T {timer discharge} 1860 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R1 w=0.5e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l417 lab=tmr}
C {lab_pin.sym} 0 2830 0 0 {name=l418 lab=tmrq}
T {re-arm 1.71 ns after the decision at ss_cold, DAC settled at 1.32 V} 20 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=M96 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 280 2830 0 0 {name=l420 lab=vss}
C {lab_pin.sym} 240 2800 0 0 {name=l421 lab=tmr}
C {lab_pin.sym} 280 2800 0 0 {name=l422 lab=vss}
T {timer capacitance} 300 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=M97 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 540 2830 0 0 {name=l424 lab=ready}
C {lab_pin.sym} 500 2800 0 0 {name=l425 lab=tmr}
C {lab_pin.sym} 540 2800 0 0 {name=l426 lab=vdd}
T {detector, trips above mid-supply} 560 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2800 0 0 {name=M98 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l427 lab=ready}
C {lab_pin.sym} 800 2830 0 0 {name=l428 lab=vss}
C {lab_pin.sym} 760 2800 0 0 {name=l429 lab=tmr}
C {lab_pin.sym} 800 2800 0 0 {name=l430 lab=vss}
T {detector} 820 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2800 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l431 lab=tmr}
C {lab_pin.sym} 1060 2830 0 0 {name=l432 lab=vss}
C {lab_pin.sym} 1020 2800 0 0 {name=l433 lab=ready}
C {lab_pin.sym} 1060 2800 0 0 {name=l434 lab=vss}
T {regenerative edge, precharge overrides it} 1080 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=M100 l=0.3u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l435 lab=outp}
C {lab_pin.sym} 1320 2830 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 1280 2800 0 0 {name=l437 lab=nv}
C {lab_pin.sym} 1320 2800 0 0 {name=l438 lab=vss}
T {below 0.1 V at a latch node of 0.45 V} 1340 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=M101 l=0.3u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 0 {name=l439 lab=outn}
C {lab_pin.sym} 1580 2830 0 0 {name=l440 lab=vss}
C {lab_pin.sym} 1540 2800 0 0 {name=l441 lab=nv}
C {lab_pin.sym} 1580 2800 0 0 {name=l442 lab=vss}
T {below 0.1 V at a latch node of 0.45 V} 1600 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2800 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 0 {name=l443 lab=outp}
C {lab_pin.sym} 1840 2830 0 0 {name=l444 lab=vss}
C {lab_pin.sym} 1800 2800 0 0 {name=l445 lab=outn}
C {lab_pin.sym} 1840 2800 0 0 {name=l446 lab=vss}
T {the first output holds the other} 1860 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l447 lab=outn}
C {lab_pin.sym} 20 3030 0 0 {name=l448 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l449 lab=outp}
C {lab_pin.sym} 20 3000 0 0 {name=l450 lab=vss}
T {the first output holds the other} 40 2950 0 0 0.15 0.15 {}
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
