v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/trimdac.py, edit the script and rerun it} -300 -80 0 0 0.25 0.25 {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 120 0 0 {name=p3 lab=ibias}
C {iopin.sym} -300 160 0 0 {name=p4 lab=trim4}
C {iopin.sym} -300 200 0 0 {name=p5 lab=trim3}
C {iopin.sym} -300 240 0 0 {name=p6 lab=trim2}
C {iopin.sym} -300 280 0 0 {name=p7 lab=trim1}
C {iopin.sym} -300 320 0 0 {name=p8 lab=trim0}
C {iopin.sym} -300 360 0 0 {name=p9 lab=outp}
C {iopin.sym} -300 400 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD l=10u w=8.5u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {17 unit fingers, so the LSB (2 units) is 2/17 of ibias, about 1.7 mV at 0 C, so that mismatch leaves 23 mV of range each way} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MU0 l=10u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 sig_type=std_logic lab=s0}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit finger 0.5u x 10u, long and narrow: low gm/I for matching and flicker} 560 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 0 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 800 0 0 0 {name=l9 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=trim0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {to outp when the bit is 1} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1500 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {L = 0.5 um keeps the off switch leakage far below 0.3 LSB} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CP0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1800 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MU1 l=10u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 170 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {4 units} 240 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 200 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 200 0 0 {name=l25 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 560 200 0 0 {name=l26 sig_type=std_logic lab=trim1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 200 0 0 {name=l28 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 860 170 0 0 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 860 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 200 0 0 {name=l32 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1180 170 0 0 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1480 200 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1480 230 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MU2 l=10u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l37 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 200 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {8 units} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 400 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 400 0 0 {name=l41 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 240 400 0 0 {name=l42 sig_type=std_logic lab=trim2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 400 0 0 {name=l44 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 540 370 0 0 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 400 0 0 {name=l48 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 860 370 0 0 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1160 400 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1160 430 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MU3 l=10u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l53 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1460 400 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 370 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {16 units} 1520 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 400 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 400 0 0 {name=l57 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1840 400 0 0 {name=l58 sig_type=std_logic lab=trim3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 600 0 0 {name=l60 sig_type=std_logic lab=trim3b}
C {lab_pin.sym} 220 570 0 0 {name=l61 sig_type=std_logic lab=s3}
C {lab_pin.sym} 220 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 600 0 0 {name=l64 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 540 570 0 0 {name=l65 sig_type=std_logic lab=s3}
C {lab_pin.sym} 540 600 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l67 sig_type=std_logic lab=s3}
C {lab_pin.sym} 840 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=MU4 l=10u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l69 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1140 600 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1180 570 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {32 units} 1200 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1480 600 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 600 0 0 {name=l73 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1520 600 0 0 {name=l74 sig_type=std_logic lab=trim4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 600 0 0 {name=l76 sig_type=std_logic lab=trim4b}
C {lab_pin.sym} 1820 570 0 0 {name=l77 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 600 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 800 0 0 {name=l80 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 220 770 0 0 {name=l81 sig_type=std_logic lab=s4}
C {lab_pin.sym} 220 800 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l83 sig_type=std_logic lab=s4}
C {lab_pin.sym} 520 830 0 0 {name=l84 sig_type=std_logic lab=vss}
