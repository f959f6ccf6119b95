* first integrator

.subckt int1 vdd vss inp inn refp refn outp outn ibias foldp foldn
+ p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb vgp vgn

* gain-boosted ota, inverting input on the positive sampling side
xota vdd vss vgn_ota vgp_ota outp outn ibias foldp foldn p1 p1b p2 p2b refp refn
+ gnp gnp_b gnn gnn_b gpp gpp_b gpn gpn_b ctrl ctrl_b ota1
* n-well junctions of the drawn ota1, which its extraction leaves out (make layout)
.include ../build/layout/ota1_wells.spice

* loop-break probes for the stability bench, 0 V in normal operation
vprobep vgp vgp_ota 0
vproben vgn vgn_ota 0
vprobe_bn1 gnp_b gnp 0
vprobe_bn2 gnn_b gnn 0
vprobe_bp1 gpp_b gpp 0
vprobe_bp2 gpn_b gpn 0
vprobe_cm ctrl_b ctrl 0

* sampling capacitor halves, 0.75 pF each (22.31 um square)
xcpa vgp_s lpa cap_cmim w=22.31u l=22.31u
xcpb vgp_s lpb cap_cmim w=22.31u l=22.31u
xcna vgn_s lna cap_cmim w=22.31u l=22.31u
xcnb vgn_s lnb cap_cmim w=22.31u l=22.31u

* output load, 2 pF each (36.5 um square), which narrows the band of the sampled ota noise
xclp outp vss cap_cmim w=36.5u l=36.5u
xcln outn vss cap_cmim w=36.5u l=36.5u

* integrating capacitors, 7.5 pF each (70.66 um square)
xcip vgp outp cap_cmim w=70.66u l=70.66u
xcin vgn outn cap_cmim w=70.66u l=70.66u

* input sampling, opened by short
xsipa inp lpa p1i p1ib vdd vss switch_tg
xsipb inp lpb p1i p1ib vdd vss switch_tg
xsina inn lna p1i p1ib vdd vss switch_tg
xsinb inn lnb p1i p1ib vdd vss switch_tg

* feedback dac; with short, half of each side goes to refp and half to refn in phase 1
xrpa_p lpa refp dps dpsb vdd vss switch_tg
xrpa_n lpa refn dn dnb vdd vss switch_tg
xrpb_p lpb refp dp dpb vdd vss switch_tg
xrpb_n lpb refn dns dnsb vdd vss switch_tg
xrna_p lna refp dns dnsb vdd vss switch_tg
xrna_n lna refn dp dpb vdd vss switch_tg
xrnb_p lnb refp dn dnb vdd vss switch_tg
xrnb_n lnb refn dps dpsb vdd vss switch_tg

* right plates, opened early
xbp1 vgp_s refn p1e vss switch_n
xbn1 vgn_s refn p1e vss switch_n
xbp2 vgp_s vgp p2e vss switch_n
xbn2 vgn_s vgn p2e vss switch_n

* reset
xrstp vgp refn rsti vss switch_n
xrstn vgn refn rsti vss switch_n
xrsto outp outn rsti rstb vdd vss switch_tg

* wire loads, estimated
xwvgp vgp vss cparasitic c=30f
xwvgn vgn vss cparasitic c=30f
xwsp vgp_s vss cparasitic c=20f
xwsn vgn_s vss cparasitic c=20f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwlpa lpa vss cparasitic c=10f
xwlpb lpb vss cparasitic c=10f
xwlna lna vss cparasitic c=10f
xwlnb lnb vss cparasitic c=10f

.ends int1
