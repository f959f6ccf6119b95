v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 120 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 160 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vctl}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vref}
C {iopin.sym} -300 280 0 0 {name=p7 lab=p1}
C {iopin.sym} -300 320 0 0 {name=p8 lab=p1b}
C {iopin.sym} -300 360 0 0 {name=p9 lab=p2}
C {iopin.sym} -300 400 0 0 {name=p10 lab=p2b}
C {iopin.sym} -300 440 0 0 {name=p11 lab=refp}
C {iopin.sym} -300 480 0 0 {name=p12 lab=refn}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSP model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=vctl}
T {sense, about 50 fF} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CSN model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=vctl}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CAp model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=rp}
T {refresh half at refp} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=CBp model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l7 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1160 30 0 0 {name=l8 sig_type=std_logic lab=rp}
T {refresh half at refn} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MNAp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1460 0 0 0 {name=l10 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1500 30 0 0 {name=l11 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {refresh in phase 2} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPAp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNBp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=refn}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {refn is low, NMOS alone passes it} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNRp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l21 sig_type=std_logic lab=rp}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 540 230 0 0 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 540 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MNAp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l25 sig_type=std_logic lab=ap}
C {lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 230 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {transfer in phase 1, when ota2 only holds} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MPAp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1140 200 0 0 {name=l30 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1180 170 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MNBp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l33 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1460 200 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1500 230 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPBp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l37 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1780 200 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1820 170 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNRp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l41 sig_type=std_logic lab=rp}
C {lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 430 0 0 {name=l43 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 220 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CAn model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l45 sig_type=std_logic lab=an}
C {lab_pin.sym} 520 430 0 0 {name=l46 sig_type=std_logic lab=rn}
T {refresh half at refp} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CBn model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l47 sig_type=std_logic lab=bn}
C {lab_pin.sym} 840 430 0 0 {name=l48 sig_type=std_logic lab=rn}
T {refresh half at refn} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MNAn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l49 sig_type=std_logic lab=an}
C {lab_pin.sym} 1140 400 0 0 {name=l50 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1180 430 0 0 {name=l51 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1180 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {refresh in phase 2} 1200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MPAn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l53 sig_type=std_logic lab=an}
C {lab_pin.sym} 1460 400 0 0 {name=l54 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1500 370 0 0 {name=l55 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1500 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNBn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l57 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1780 400 0 0 {name=l58 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 430 0 0 {name=l59 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {refn is low, NMOS alone passes it} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNRn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l61 sig_type=std_logic lab=rn}
C {lab_pin.sym} 180 600 0 0 {name=l62 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 630 0 0 {name=l63 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNAn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l65 sig_type=std_logic lab=an}
C {lab_pin.sym} 500 600 0 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 630 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {transfer in phase 1, when ota2 only holds} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPAn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l69 sig_type=std_logic lab=an}
C {lab_pin.sym} 820 600 0 0 {name=l70 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 860 570 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=MNBn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l73 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1140 600 0 0 {name=l74 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1180 630 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 0 {name=MPBn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l77 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1460 600 0 0 {name=l78 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1500 570 0 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNRn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l81 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1780 600 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 630 0 0 {name=l83 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1820 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l85 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 200 830 0 0 {name=l86 sig_type=std_logic lab=vss}
