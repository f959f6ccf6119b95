* start-up from a 10 us supply ramp with rst held
.include ../spice/modulator.spice
.param vdd=1.2 period=3.90625u

* rst falls in phase 1, 15 ns after a rising clock edge
.param release={17*period+15n} stop={28*period}

* supply, one ammeter for each block
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vbias vdd vdd_bias 0
vint1 vdd vdd_int1 0
vint2 vdd vdd_int2 0
vtrim vdd vdd_trim 0
vlogic vdd vdd_logic 0

* references and a zero input
vrefp refp_source 0 pwl(0 0 10u 0.8)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 10u 0.3)
rrefn refn_source refn 100
vin in_source 0 pwl(0 0 10u 0.55)
rinp in_source inp 1k
rinn in_source inn 1k

* clock from the third period
vclk clk_source 0 pulse(0 {vdd} {3*period} 5n 5n {period/2-5n} {period})
rclk clk_source clk 100
cclk clk 0 10f

* control
vrst rst_source 0 pwl(0 0 10u {vdd} {release} {vdd} {release+5n} 0)
rrst rst_source rst 1k
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rshort short 0 1k
cbs bs 0 10f

* short steps through the supply ramp and after every edge; the clock pacer's sine of 4 ns (steps near
* 0.1 ns) carries ff devices at 1.32 V and 70 C with wcs passives, where the default 8 ns stopped 8 ns
* after a falling edge (doc/crossings.rst)
.include pacer.spice
xpace_ramp pacer_edge at=1n window=10u cycle=0.2u
xpace_clock pacer_clock delay={3*period} cycle=4n
xpace_release pacer_edge at={release}
xpace_latch xdut.xcmp.clke xdut.xcmp.op xdut.xcmp.on pacer_latch awake=10u

xdut vdd_bias vdd_int1 vdd_int2 vdd_trim vdd_logic 0 inp inn refp refn clk rst trim4 trim3 trim2 trim1 trim0 short bs
+ vg1p vg1n vg2p vg2n modulator_core

.tran 10n {stop}
.control
set wr_singlescale
set wr_vecnames
save i(vbias) i(vint1) i(vint2) i(vtrim) i(vlogic) @n.xdut.xbias.xmc1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmc2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmc3.nsg13_lv_nmos[ids] v(vg1p) v(vg1n) v(vg2p) v(vg2n)
run
wrdata startup.txt i(vbias) i(vint1) i(vint2) i(vtrim) i(vlogic) @n.xdut.xbias.xmc1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmc2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmc3.nsg13_lv_nmos[ids] v(vg1p) v(vg1n) v(vg2p) v(vg2n)
.endc
.end
