v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=rst}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=short}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=q}
C {opin.sym} -580 -620 0 0 {name=p7 lab=p1}
C {opin.sym} -580 -590 0 0 {name=p8 lab=p1b}
C {opin.sym} -580 -560 0 0 {name=p9 lab=p1e}
C {opin.sym} -580 -530 0 0 {name=p10 lab=p2}
C {opin.sym} -580 -500 0 0 {name=p11 lab=p2b}
C {opin.sym} -580 -470 0 0 {name=p12 lab=p2e}
C {opin.sym} -580 -440 0 0 {name=p13 lab=p1i}
C {opin.sym} -580 -410 0 0 {name=p14 lab=p1ib}
C {opin.sym} -580 -380 0 0 {name=p15 lab=dp}
C {opin.sym} -580 -350 0 0 {name=p16 lab=dpb}
C {opin.sym} -580 -320 0 0 {name=p17 lab=dn}
C {opin.sym} -580 -290 0 0 {name=p18 lab=dnb}
C {opin.sym} -580 -260 0 0 {name=p19 lab=dps}
C {opin.sym} -580 -230 0 0 {name=p20 lab=dpsb}
C {opin.sym} -580 -200 0 0 {name=p21 lab=dns}
C {opin.sym} -580 -170 0 0 {name=p22 lab=dnsb}
C {opin.sym} -580 -140 0 0 {name=p23 lab=rsti}
C {opin.sym} -580 -110 0 0 {name=p24 lab=rstb}
C {opin.sym} -580 -80 0 0 {name=p25 lab=rstc}
T {phases} -400 -40 0 0 0.3 0.3 {}
T {each phase starts only once the other has fallen, and the capacitor on its delay node sets the gap} -400 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 60 0 0 {name=xclkb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 60 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -360 60 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -200 60 0 0 {name=xp1e VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -260 40 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -260 80 0 0 {name=l4 sig_type=std_logic lab=p2}
C {lab_pin.sym} -140 60 0 1 {name=l5 sig_type=std_logic lab=p1e}
T {early phase 1, falls one gate after the clock} -120 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 60 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 40 0 0 {name=l6 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 0 80 0 0 {name=l7 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 120 60 0 1 {name=l8 sig_type=std_logic lab=delay1}
T {inputs tied, so the two series nmos discharge C1 slowly (gap) and the two parallel pmos} 140 10 0 0 0.2 0.2 {}
T {charge it fast (lead of p1e, 1.1 ns at fast_hot), which keeps the latency short} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 160 0 0 {name=C1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 60 130 0 0 {name=l9 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 60 190 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.87 pF, 10% low at fast_hot, where it still gives a gap of 2.9 ns} 100 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 60 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 60 0 0 {name=l11 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 340 60 0 1 {name=l12 sig_type=std_logic lab=p1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 460 60 0 0 {name=xp1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 420 60 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 500 60 0 1 {name=l14 sig_type=std_logic lab=p1b}
T {drives 4 and 2 for the gates of eight switch_tg of int2 and both cmfb} 520 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -200 300 0 0 {name=xp2e VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -260 280 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} -260 320 0 0 {name=l16 sig_type=std_logic lab=p1}
C {lab_pin.sym} -140 300 0 1 {name=l17 sig_type=std_logic lab=p2e}
T {early phase 2, falls one gate after the clock} -120 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 300 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 280 0 0 {name=l18 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 0 320 0 0 {name=l19 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=delay2}
C {sg13g2_pr/cap_cmim.sym} 60 400 0 0 {name=C2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 60 370 0 0 {name=l21 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 60 430 0 0 {name=l22 sig_type=std_logic lab=vss}
T {same as C1, so both gaps match} 100 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 300 0 0 {name=xp2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 300 0 0 {name=l23 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 340 300 0 1 {name=l24 sig_type=std_logic lab=p2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 460 300 0 0 {name=xp2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 420 300 0 0 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 500 300 0 1 {name=l26 sig_type=std_logic lab=p2b}
T {four switch_tg of int2, both cmfb and the dac selects} 520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 520 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 490 0 0 {name=l27 sig_type=std_logic lab=p1}
C {lab_pin.sym} -300 550 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 520 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 490 0 0 {name=l29 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -200 550 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 520 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 490 0 0 {name=l31 sig_type=std_logic lab=p2}
C {lab_pin.sym} -100 550 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l33 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 0 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load estimates, the phases run to both integrators and the comparator} -300 580 0 0 0.2 0.2 {}
T {input sampling} 900 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 60 0 0 {name=xp1i VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 40 0 0 {name=l35 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 840 80 0 0 {name=l36 sig_type=std_logic lab=short}
C {lab_pin.sym} 960 60 0 1 {name=l37 sig_type=std_logic lab=p1i}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 60 0 0 {name=xp1ib VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 60 0 0 {name=l38 sig_type=std_logic lab=p1i}
C {lab_pin.sym} 1140 60 0 1 {name=l39 sig_type=std_logic lab=p1ib}
T {short opens the input switches, drive 2 for the pmos of four switch_tg} 1160 30 0 0 0.2 0.2 {}
T {dac selects} 900 160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 240 0 0 {name=xdpb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 220 0 0 {name=l40 sig_type=std_logic lab=p2}
C {lab_pin.sym} 840 260 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 240 0 1 {name=l42 sig_type=std_logic lab=dpb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 240 0 0 {name=xdp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 240 0 0 {name=l43 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1140 240 0 1 {name=l44 sig_type=std_logic lab=dp}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 900 360 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 340 0 0 {name=l45 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 840 380 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 360 0 1 {name=l47 sig_type=std_logic lab=dn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 360 0 0 {name=xdnb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 360 0 0 {name=l48 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1140 360 0 1 {name=l49 sig_type=std_logic lab=dnb}
T {dp takes q and dn takes the inverse of q inside the nor, so one net decides both and they are never} 1160 220 0 0 0.2 0.2 {}
T {high together; between the nand and nor thresholds both stay low} 1160 240 0 0 0.2 0.2 {}
T {drive 2, six switch_tg on each select} 1160 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 500 0 0 {name=xdpsb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 820 460 0 0 {name=l50 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 500 0 0 {name=l51 sig_type=std_logic lab=short}
C {lab_pin.sym} 820 540 0 0 {name=l52 sig_type=std_logic lab=dp}
C {lab_pin.sym} 980 500 0 1 {name=l53 sig_type=std_logic lab=dpsb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 500 0 0 {name=xdps VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 500 0 0 {name=l54 sig_type=std_logic lab=dpsb}
C {lab_pin.sym} 1140 500 0 1 {name=l55 sig_type=std_logic lab=dps}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 640 0 0 {name=xdnsb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 820 600 0 0 {name=l56 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 640 0 0 {name=l57 sig_type=std_logic lab=short}
C {lab_pin.sym} 820 680 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 640 0 1 {name=l59 sig_type=std_logic lab=dnsb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 640 0 0 {name=xdns VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 640 0 0 {name=l60 sig_type=std_logic lab=dnsb}
C {lab_pin.sym} 1140 640 0 1 {name=l61 sig_type=std_logic lab=dns}
T {with short, phase 1 takes one half of each side to refp and the other to refn; two switch_tg each} 1160 490 0 0 0.2 0.2 {}
T {reset} 900 760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 840 0 0 {name=xrstb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 840 0 0 {name=l62 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 840 0 1 {name=l63 sig_type=std_logic lab=rstb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 840 0 0 {name=xrsti VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 840 0 0 {name=l64 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1140 840 0 1 {name=l65 sig_type=std_logic lab=rsti}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 960 0 0 {name=xrstc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 940 0 0 {name=l66 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 840 980 0 0 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 960 960 0 1 {name=l68 sig_type=std_logic lab=rstc}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 1080 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 1060 0 0 {name=l69 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 840 1100 0 0 {name=l70 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 960 1080 0 1 {name=l71 sig_type=std_logic lab=hold}
T {drive 1, reset moves once} 1160 830 0 0 0.2 0.2 {}
T {sr latch: rst sets rstc and the next phase 2 clears it, so the first decision after reset} 1000 940 0 0 0.2 0.2 {}
T {follows one integration step; rst must fall outside phase 2, as every bench releases it in phase 1} 1000 960 0 0 0.2 0.2 {}
