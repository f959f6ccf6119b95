* ota1 extraction typed for this test: foldp carries 0.4 fF more than foldn and ctrl leans 0.9 fF to foldp
.subckt ota1 vdd vss inp inn outp outn ibias foldp foldn p1 p1b p2 p2b
+ gnp gnn gpp gpn ctrl
Cw0 foldp vss 10f
Cw1 foldn vss 1.05e-14
Cw2 ctrl foldp 1.1f
Cw3 ctrl foldn 0.0002p
Cw4 ctrl vss 2f
Cw5 outp vss 5f
Cw6 outn vss 5e-15
Cw7 sp vss 5f
Cw8 sn vss 5e-15
Cw9 gnp vss 5f
Cw10 gnn vss 5e-15
Cw11 gpp vss 5f
Cw12 gpn vss 5e-15
Cw13 gnp_b vss 5f
Cw14 gnn_b vss 5e-15
Cw15 gpp_b vss 5f
Cw16 gpn_b vss 5e-15
Cw17 x1_tail vss 5f
Cw18 x2_tail vss 5e-15
Cw19 x1_mirror vss 5f
Cw20 x2_mirror vss 5e-15
Cw21 x3_tail vss 5f
Cw22 x4_tail vss 5e-15
Cw23 x3_mirror vss 5f
Cw24 x4_mirror vss 5e-15
Cw25 x5_tpa vss 2f
Cw26 x5_tna vss 2f
Cw27 x5_tpb vss 1f
Cw28 x5_tnb vss 1f
Cw29 inp vss 5f
Cw30 inn vss 5e-15
Cw31 outp outn 1.5f
Cw32 ibias vss 3f
Cw33 nbias vss 3f
Cw34 vrn vss 3f
Cw35 vrp vss 3f
Cw36 tail vss 3f
Cw37 p1 vss 3f
Cw38 p1b vss 3f
Cw39 p2 vss 3f
Cw40 p2b vss 3f
Cw41 tail inp 0.5f
Cw42 tail inn 0.5f
.ends ota1
