v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ctrl}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bias}
C {ipin.sym} -400 240 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=p2b}
C {ipin.sym} -400 400 0 0 {name=p11 lab=refp}
C {ipin.sym} -400 440 0 0 {name=p12 lab=refn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ctrl}
T {sense pair, about 0.3 pF} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=ctrl}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=tpa}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=bottom}
T {refresh half at refp} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 1080 30 0 0 {name=l8 sig_type=std_logic lab=bottom}
T {refresh half at refn} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l9 sig_type=std_logic lab=tna}
C {lab_pin.sym} 1440 30 0 0 {name=l10 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l11 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1800 30 0 0 {name=l12 sig_type=std_logic lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l13 sig_type=std_logic lab=tpa}
C {lab_pin.sym} -20 320 0 0 {name=l14 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 350 0 1 {name=l15 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 320 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum size: charge injection} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l17 sig_type=std_logic lab=refp}
C {lab_pin.sym} 340 320 0 0 {name=l18 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 380 290 0 1 {name=l19 sig_type=std_logic lab=tpa}
C {lab_pin.sym} 380 320 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l21 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 700 320 0 0 {name=l22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 740 350 0 1 {name=l23 sig_type=std_logic lab=refn}
C {lab_pin.sym} 740 320 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l25 sig_type=std_logic lab=tna}
C {lab_pin.sym} 1060 320 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1100 350 0 1 {name=l27 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1100 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 350 0 1 {name=l29 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1420 320 0 0 {name=l30 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1460 290 0 1 {name=l31 sig_type=std_logic lab=tna}
C {lab_pin.sym} 1460 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l33 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1780 320 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 350 0 1 {name=l35 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1820 320 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l37 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 640 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 640 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} 340 640 0 0 {name=l42 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 380 610 0 1 {name=l43 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 380 640 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l45 sig_type=std_logic lab=tpa}
C {lab_pin.sym} 700 640 0 0 {name=l46 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 670 0 1 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 740 640 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 640 0 0 {name=l50 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1100 610 0 1 {name=l51 sig_type=std_logic lab=tpa}
C {lab_pin.sym} 1100 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l53 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 1420 640 0 0 {name=l54 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1460 670 0 1 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 640 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 640 0 0 {name=l58 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1820 610 0 1 {name=l59 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 1820 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l61 sig_type=std_logic lab=tna}
C {lab_pin.sym} -20 960 0 0 {name=l62 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 990 0 1 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 960 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 960 0 0 {name=l66 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 380 930 0 1 {name=l67 sig_type=std_logic lab=tna}
C {lab_pin.sym} 380 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l69 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 700 960 0 0 {name=l70 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 990 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 960 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 960 0 0 {name=l74 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1100 930 0 1 {name=l75 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1100 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l77 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1420 960 0 0 {name=l78 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1460 990 0 1 {name=l79 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1460 960 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l81 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1780 960 0 0 {name=l82 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1820 930 0 1 {name=l83 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1820 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
