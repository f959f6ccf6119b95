v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 280 0 0 {name=p8 lab=foldp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=foldn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=p1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=p1b}
C {ipin.sym} -400 440 0 0 {name=p12 lab=p2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=p2b}
C {ipin.sym} -400 520 0 0 {name=p14 lab=refp}
C {ipin.sym} -400 560 0 0 {name=p15 lab=refn}
C {iopin.sym} -400 600 0 0 {name=p16 lab=gnp}
C {iopin.sym} -400 640 0 0 {name=p17 lab=gnp_b}
C {iopin.sym} -400 680 0 0 {name=p18 lab=gnn}
C {iopin.sym} -400 720 0 0 {name=p19 lab=gnn_b}
C {iopin.sym} -400 760 0 0 {name=p20 lab=gpp}
C {iopin.sym} -400 800 0 0 {name=p21 lab=gpp_b}
C {iopin.sym} -400 840 0 0 {name=p22 lab=gpn}
C {iopin.sym} -400 880 0 0 {name=p23 lab=gpn_b}
C {iopin.sym} -400 920 0 0 {name=p24 lab=ctrl}
C {iopin.sym} -400 960 0 0 {name=p25 lab=ctrl_b}
T {loop-break terminals, joined one level up} -360 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=3u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 uA unit of every PMOS mirror} 60 40 0 0 0.2 0.2 {}
T {18/3 a uA: a low vdsat leaves} 60 60 0 0 0.2 0.2 {}
T {M9 to M12 55 mV at vdd - 0.18 V} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MB2 l=3u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MB3 l=8u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 uA unit of every NMOS mirror} 780 40 0 0 0.2 0.2 {}
T {15/8 a uA: a low vdsat leaves} 780 60 0 0 0.2 0.2 {}
T {M3 and M4 55 mV at 0.2 V} 780 80 0 0 0.2 0.2 {}
T {15 um fingers in every NMOS mirror: the} 780 100 0 0 0.2 0.2 {}
T {model gives 10 um fingers 20 percent less} 780 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MB4 l=3u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=0.5e-6 l=250.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=vrn_bottom}
C {sg13g2_pr/rhigh.sym} 1440 160 0 0 {name=R3 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 130 0 0 {name=l113 sig_type=std_logic lab=vrn_bottom}
C {lab_pin.sym} 1440 190 0 0 {name=l114 sig_type=std_logic lab=vss}
T {rhigh, 0.3 of the reference: its negative} 1500 160 0 0 0.2 0.2 {}
T {tempco makes vrn less PTAT, 0.17 V at} 1500 180 0 0 0.2 0.2 {}
T {slow_cold and 0.20 V at fast_hot, so M3} 1500 200 0 0 0.2 0.2 {}
T {and M5 both keep 55 mV over vdsat} 1500 220 0 0 0.2 0.2 {}
T {booster_n reference with R3} 1500 40 0 0 0.2 0.2 {}
T {rppd like the bias cell, so I R tracks} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB5 l=8u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R2 w=0.5e-6 l=211.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l23 sig_type=std_logic lab=vrp_top}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=R4 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 190 0 0 {name=l116 sig_type=std_logic lab=vrp_top}
T {rhigh as R3, so M9 to M12 keep their} 60 160 0 0 0.2 0.2 {}
T {margin at 0 C and M7, M8 theirs at 70 C} 60 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 350 0 0 {name=l24 sig_type=std_logic lab=vrp}
T {booster_p reference with R4,} 60 360 0 0 0.2 0.2 {}
T {vdd - 0.17 V at 0 C, vdd - 0.2 V at 70 C} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MT l=3u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 320 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 290 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {5 uA tail} 420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M1 l=3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l29 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 700 320 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 290 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 320 0 1 {name=l32 sig_type=std_logic lab=tail}
T {360 um2: flicker} 780 360 0 0 0.2 0.2 {}
T {no wider: its drains load the folding} 780 420 0 0 0.2 0.2 {}
T {node and cut booster_n's margin} 780 440 0 0 0.2 0.2 {}
T {weak inversion for gm/Id} 780 380 0 0 0.2 0.2 {}
T {body on source: tail headroom} 780 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=M2 l=3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 1 {name=l33 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1060 320 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 290 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 320 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=M3 l=8u w=90u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l37 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1420 320 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1460 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {5.9 uA with trim at mid code} 1500 360 0 0 0.2 0.2 {}
T {large area: flicker} 1500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M4 l=8u w=90u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l41 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1780 320 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 640 0 0 {name=l46 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 20 670 0 1 {name=l47 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 640 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wide for a low vdsat: outp at -0.3 V} 60 680 0 0 0.2 0.2 {}
T {leaves it 55 mV over foldp at 70 C,} 60 700 0 0 0.2 0.2 {}
T {and its low VGS leaves booster_n} 60 720 0 0 0.2 0.2 {}
T {output headroom} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 640 0 0 {name=l50 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 380 670 0 1 {name=l51 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 380 640 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=M7 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 640 0 0 {name=l54 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 740 610 0 1 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 740 640 0 1 {name=l56 sig_type=std_logic lab=vrp}
T {wide, body on vrp, where booster_p} 780 680 0 0 0.2 0.2 {}
T {holds the source: low |VGS|, and no} 780 700 0 0 0.2 0.2 {}
T {well on sp or sn. Fingers of 10 um at} 780 720 0 0 0.2 0.2 {}
T {most, wider ones model a higher |VGS|} 780 740 0 0 0.2 0.2 {}
T {80 um for the larger booster_p pair} 780 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=M8 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 640 0 0 {name=l58 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1100 610 0 1 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 640 0 1 {name=l60 sig_type=std_logic lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 640 0 0 {name=M9 l=3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1420 640 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 610 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 640 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {fixed 0.5 uA of about 2.7 uA: with the rest} 1500 680 0 0 0.2 0.2 {}
T {on ctrl, cmfb1 holds the common mode} 1500 700 0 0 0.2 0.2 {}
T {within 0.535 to 0.555 V at every corner} 1500 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=M10 l=4.5u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1780 640 0 0 {name=l66 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1820 610 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 640 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2.2 uA driven by cmfb1, long for flicker} 1860 680 0 0 0.2 0.2 {}
T {width sets ctrl near ibias at fast_hot,} 1860 700 0 0 0.2 0.2 {}
T {where outp at -0.3 V needs the common} 1860 720 0 0 0.2 0.2 {}
T {mode no lower; ctrl must settle within rst} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M11 l=3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 960 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=M12 l=4.5u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l73 sig_type=std_logic lab=sn}
C {lab_pin.sym} 340 960 0 0 {name=l74 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 380 930 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {booster_n.sym} 720 960 0 0 {name=x1}
C {lab_pin.sym} 620 900 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 920 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 940 0 0 {name=l79 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 620 960 0 0 {name=l80 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 620 980 0 0 {name=l81 sig_type=std_logic lab=gnp_b}
C {lab_pin.sym} 620 1000 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {booster_n.sym} 1080 960 0 0 {name=x2}
C {lab_pin.sym} 980 900 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 920 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 940 0 0 {name=l85 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 980 960 0 0 {name=l86 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 980 980 0 0 {name=l87 sig_type=std_logic lab=gnn_b}
C {lab_pin.sym} 980 1000 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {booster_p.sym} 1440 960 0 0 {name=x3}
C {lab_pin.sym} 1340 900 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 920 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 940 0 0 {name=l91 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1340 960 0 0 {name=l92 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1340 980 0 0 {name=l93 sig_type=std_logic lab=gpp_b}
C {lab_pin.sym} 1340 1000 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {booster_p.sym} 1800 960 0 0 {name=x4}
C {lab_pin.sym} 1700 900 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 920 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 940 0 0 {name=l97 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1700 960 0 0 {name=l98 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1700 980 0 0 {name=l99 sig_type=std_logic lab=gpn_b}
C {lab_pin.sym} 1700 1000 0 0 {name=l100 sig_type=std_logic lab=nbias}
C {cmfb1.sym} 0 1280 0 0 {name=x5}
C {lab_pin.sym} -100 1160 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1180 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1200 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 1220 0 0 {name=l104 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100 1240 0 0 {name=l105 sig_type=std_logic lab=ctrl_b}
C {lab_pin.sym} -100 1260 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 1280 0 0 {name=l107 sig_type=std_logic lab=p1}
C {lab_pin.sym} -100 1300 0 0 {name=l108 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -100 1320 0 0 {name=l109 sig_type=std_logic lab=p2}
C {lab_pin.sym} -100 1340 0 0 {name=l110 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -100 1360 0 0 {name=l111 sig_type=std_logic lab=refp}
C {lab_pin.sym} -100 1380 0 0 {name=l112 sig_type=std_logic lab=refn}
