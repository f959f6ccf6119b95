* ota1 as an extraction writes it: renumbered, inner nets unnamed, M3 in two fingers, some channels reversed
.subckt ota1 vdd vss inp inn outp outn ibias foldp foldn p1 p1b p2 p2b refp refn gnp gnp_b gnn gnn_b gpp gpp_b gpn gpn_b ctrl
+ ctrl_b
X0 ibias ibias vdd vdd sg13_lv_pmos w=18u l=3u
X1 vdd ibias net_1 vdd sg13_lv_pmos w=18u l=3u
X2 net_1 net_1 vss vss sg13_lv_nmos w=15u l=8u
X3 net_2 ibias vdd vdd sg13_lv_pmos w=18u l=3u
X4 net_2 net_3 vss rppd w=0.5u l=248u
X5 vss net_3 vss rhigh w=0.5u l=16.6u
X6 net_4 net_1 vss vss sg13_lv_nmos w=15u l=8u
X7 vdd net_4 vss rppd w=0.5u l=192u
X8 well_5 ibias vdd vdd sg13_lv_pmos w=90u l=3u
X9 well_5 inp foldn well_5 sg13_lv_pmos w=120u l=3u
X10 foldp inn well_5 well_5 sg13_lv_pmos w=120u l=3u
X11 vss net_1 foldp vss sg13_lv_nmos w=45u l=8u
X12 foldp net_1 vss vss sg13_lv_nmos w=45u l=8u
X13 foldn net_1 vss vss sg13_lv_nmos w=90u l=8u
X14 foldp gnp outp vss sg13_lv_nmos w=40u l=1u
X15 outn gnn foldn vss sg13_lv_nmos w=40u l=1u
X16 outp gpp net_6 net_4 sg13_lv_pmos w=80u l=0.5u
X17 net_7 gpn outn net_4 sg13_lv_pmos w=80u l=0.5u
X18 net_6 ibias vdd vdd sg13_lv_pmos w=18u l=3u
X19 vdd ctrl net_6 vdd sg13_lv_pmos w=20u l=4.5u
X20 net_7 ibias vdd vdd sg13_lv_pmos w=18u l=3u
X21 net_7 ctrl vdd vdd sg13_lv_pmos w=20u l=4.5u
X22 net_8 ibias vdd vdd sg13_lv_pmos w=10.8u l=3u
X23 net_9 net_2 net_8 vdd sg13_lv_pmos w=2.5u l=1u
X24 net_8 foldp gnp_b vdd sg13_lv_pmos w=2.5u l=1u
X25 net_9 net_9 vss vss sg13_lv_nmos w=1u l=4u
X26 vss net_9 gnp_b vss sg13_lv_nmos w=1u l=4u
X27 vss gnp_b vss vss sg13_lv_nmos w=1.2u l=1.2u
X28 net_10 ibias vdd vdd sg13_lv_pmos w=10.8u l=3u
X29 net_11 net_2 net_10 vdd sg13_lv_pmos w=2.5u l=1u
X30 gnn_b foldn net_10 vdd sg13_lv_pmos w=2.5u l=1u
X31 net_11 net_11 vss vss sg13_lv_nmos w=1u l=4u
X32 gnn_b net_11 vss vss sg13_lv_nmos w=1u l=4u
X33 vss gnn_b vss vss sg13_lv_nmos w=1.2u l=1.2u
X34 net_12 net_1 vss vss sg13_lv_nmos w=18u l=8u
X35 net_13 net_4 net_12 vss sg13_lv_nmos w=0.5u l=0.13u
X36 gpp_b net_6 net_12 vss sg13_lv_nmos w=0.5u l=0.13u
X37 net_13 net_13 vdd vdd sg13_lv_pmos w=4u l=1u
X38 vdd net_13 gpp_b vdd sg13_lv_pmos w=4u l=1u
X39 vss net_1 net_14 vss sg13_lv_nmos w=18u l=8u
X40 net_15 net_4 net_14 vss sg13_lv_nmos w=0.5u l=0.13u
X41 net_14 net_7 gpn_b vss sg13_lv_nmos w=0.5u l=0.13u
X42 net_15 net_15 vdd vdd sg13_lv_pmos w=4u l=1u
X43 gpn_b net_15 vdd vdd sg13_lv_pmos w=4u l=1u
X44 net_16 p1b outp vdd sg13_lv_pmos w=0.3u l=0.13u
X45 outp ctrl cap_cmim w=14u l=14u
.ends
