v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 120 0 0 {name=p3 lab=iota1}
C {iopin.sym} -300 160 0 0 {name=p4 lab=iota2}
C {iopin.sym} -300 200 0 0 {name=p5 lab=itrim}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {long L: mirror match at unequal drain voltage} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 sig_type=std_logic lab=ng}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion unit} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MC0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 30 0 0 {name=l15 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode: fixes the MN2 drain, so the core ignores vdd} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1500 30 0 0 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {K = 8 units} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=0.5u l=251u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l21 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1800 30 0 0 {name=l22 sig_type=std_logic lab=vss}
T {rppd: small tempco and 10 percent corners, sets 0.5 uA} 1820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 200 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {cascode bias branch} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l27 sig_type=std_logic lab=vc}
C {lab_pin.sym} 500 200 0 0 {name=l28 sig_type=std_logic lab=vc}
C {lab_pin.sym} 540 230 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {copy of MN1, so the sinks see its drain voltage} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MO1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 200 0 0 {name=l36 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1180 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {2 units: 1.0 uA} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MC1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l39 sig_type=std_logic lab=iota1}
C {lab_pin.sym} 1460 200 0 0 {name=l40 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1500 230 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1500 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cascode: in weak inversion the kit NMOS gains 8 percent from 0.2 to 0.6 V even at L = 20 um} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MO2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l43 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1780 200 0 0 {name=l44 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1820 230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1 unit: 0.5 uA} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l47 sig_type=std_logic lab=iota2}
C {lab_pin.sym} 180 400 0 0 {name=l48 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 400 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MO3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l51 sig_type=std_logic lab=d3}
C {lab_pin.sym} 500 400 0 0 {name=l52 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=vss}
T {1 unit: 0.5 uA} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MC3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l55 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 820 400 0 0 {name=l56 sig_type=std_logic lab=vc}
C {lab_pin.sym} 860 430 0 0 {name=l57 sig_type=std_logic lab=d3}
C {lab_pin.sym} 860 400 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MS1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l59 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1140 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 370 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {always-on pull-up, four long devices hold it near 30 nA} 1200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MS2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l63 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1460 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 370 0 0 {name=l65 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1500 400 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MS3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l67 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1780 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 370 0 0 {name=l69 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 400 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MS4 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l71 sig_type=std_logic lab=st}
C {lab_pin.sym} 180 600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 570 0 0 {name=l73 sig_type=std_logic lab=sc}
C {lab_pin.sym} 220 600 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MS5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l75 sig_type=std_logic lab=st}
C {lab_pin.sym} 500 600 0 0 {name=l76 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 630 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {pulls st low once the core conducts} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 600 0 0 {name=l80 sig_type=std_logic lab=st}
C {lab_pin.sym} 860 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pulls the PMOS gate down in the zero-current state} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 600 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1160 630 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 600 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l85 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1480 630 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l87 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1800 630 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l89 sig_type=std_logic lab=vc}
C {lab_pin.sym} 200 830 0 0 {name=l90 sig_type=std_logic lab=vss}
