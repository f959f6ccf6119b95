v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 120 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 160 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 200 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 240 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 280 0 0 {name=p7 lab=ibias}
C {iopin.sym} -300 320 0 0 {name=p8 lab=p1}
C {iopin.sym} -300 360 0 0 {name=p9 lab=p1b}
C {iopin.sym} -300 400 0 0 {name=p10 lab=p2}
C {iopin.sym} -300 440 0 0 {name=p11 lab=p2b}
C {iopin.sym} -300 480 0 0 {name=p12 lab=refp}
C {iopin.sym} -300 520 0 0 {name=p13 lab=refn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB0 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the 0.5 uA from bias, unit 0.25 uA} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 1.5 uA, L = 4 um on every source and sink for gain} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=fn}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {weak inversion, body at source for headroom} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MSP l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {folding sink, 4 of 6 units fixed} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSN l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSPC l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=fp}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 of 6 units under cmfb2} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MSNC l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=fn}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MCP l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 230 0 0 {name=l35 sig_type=std_logic lab=fp}
C {lab_pin.sym} 860 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {NMOS cascode, 0.75 uA, L = 2 um for gain} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MCN l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 200 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 230 0 0 {name=l39 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1180 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=MTP l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1460 200 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {top source 0.75 uA} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MTN l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1780 200 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MQP l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=tp}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {PMOS cascode} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MQN l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 400 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 370 0 0 {name=l55 sig_type=std_logic lab=tn}
C {lab_pin.sym} 540 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 400 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {sink bias} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1140 400 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1460 400 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {NMOS cascode bias} 1520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MB4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {narrow diode: its extra overdrive leaves the sinks about 0.2 V} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {PMOS cascode bias} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MB7 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 500 600 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 570 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {narrow diode: leaves the top sources about 0.2 V} 560 640 0 0 0.2 0.2 {}
C {cmfb2.sym} 840 600 0 0 {name=XCM}
C {lab_pin.sym} 740 490 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 510 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 530 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 740 550 0 0 {name=l84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 570 0 0 {name=l85 sig_type=std_logic lab=vctl_b}
C {lab_pin.sym} 740 590 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 610 0 0 {name=l87 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 630 0 0 {name=l88 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 740 650 0 0 {name=l89 sig_type=std_logic lab=p2}
C {lab_pin.sym} 740 670 0 0 {name=l90 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 740 690 0 0 {name=l91 sig_type=std_logic lab=refp}
C {lab_pin.sym} 740 710 0 0 {name=l92 sig_type=std_logic lab=refn}
C {vsource.sym} 1160 600 0 0 {name=vprobe_cm value=0 savecurrent=false}
C {lab_pin.sym} 1160 570 0 0 {name=l93 sig_type=std_logic lab=vctl_b}
C {lab_pin.sym} 1160 630 0 0 {name=l94 sig_type=std_logic lab=vctl}
T {stability bench probe, 0 V in normal use} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 600 0 0 {name=CPfp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l95 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1480 630 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CPfn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l97 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1800 630 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CPtail model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l99 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 830 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CPtp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l101 sig_type=std_logic lab=tp}
C {lab_pin.sym} 520 830 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 800 0 0 {name=CPtn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l103 sig_type=std_logic lab=tn}
C {lab_pin.sym} 840 830 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 800 0 0 {name=CPoutp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 770 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 830 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 800 0 0 {name=CPoutn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 770 0 0 {name=l107 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 830 0 0 {name=l108 sig_type=std_logic lab=vss}
