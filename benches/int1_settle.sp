* first integrator settling from the worst state
.include ../spice/int1.spice
.include ../spice/int2.spice
.param vdd=1.2 period=3.90625u pump_end={9.7*period} release={7.875*period} flip={10.25*period} held={10.5*period}

* supply and references
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vrefp refp_source 0 pwl(0 0 10u 0.8)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 10u 0.3)
rrefn refn_source refn 100

* 0.175 V differential for two pumping cycles, then -0.25 V, so each Cs1 takes a 0.375 V step in the last phase 2
vinp inp_source 0 pwl(0 0 10u 0.6375 {pump_end} 0.6375 {pump_end+5n} 0.425)
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0 10u 0.4625 {pump_end} 0.4625 {pump_end+5n} 0.675)
rinn inn_source inn 1k

* clock from the third period, eight cycles, ending low so that the last phase 2 is held to the end of the run
* rst falls in phase 2 of the fifth cycle and the decision turns positive in phase 1 of the eighth
vclk clk_source 0 pulse(0 {vdd} {3*period} 5n 5n {period/2-5n} {period} 8)
rclk clk_source clk 100
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 10u {vdd} {release} {vdd} {release+5n} 0)
rrst rst_source rst 1k
vdecision decision_source 0 pwl(0 0 {flip} 0 {flip+5n} {vdd})
rdecision decision_source decision 1k

* short steps through the supply ramp and after every edge
.include pacer.spice
xpace_ramp pacer_edge at=1n window=10u cycle=0.2u
xpace_clock pacer_clock delay={3*period}
xpace_release pacer_edge at={release}
xpace_flip pacer_edge at={flip}

* Steps near 2 ns for 3 us (twice the row's limit) from the start of the held phase 2, where the exit
* from the band is read. Elsewhere reltol holds the step to a few nanoseconds, so .tran allows 50 ns.
xpace_settle pacer_edge at={held} window=3u cycle=80n

* trim at mid code, short low
rshort short 0 1k
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xbias vdd 0 ib_ota1 ib_ota2 ib_trim bias
xclk vdd 0 clk rst short decision p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb rstc clkgen
xint1 vdd 0 inp inn refp refn s1p s1n ib_ota1 foldp foldn
+ p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb vg1p vg1n int1
xtrim vdd 0 ib_trim trim4 trim3 trim2 trim1 trim0 foldn foldp trimdac
xint2 vdd 0 s1p s1n refp refn s2p s2n ib_ota2
+ p1 p1b p1e p2 p2b p2e dp dpb dn dnb rsti rstb vg2p vg2n int2

* the 75 uV band needs node errors of a few microvolts
.option reltol=1e-5

.control
save v(s1p) v(s1n) v(p2) v(clk) v(vdd)
let period = 1/256e3
* phase 2 is held for 40 us, so that the final value includes the doublet tail of the boosted cascodes
let hold = 40e-6
let stop = 10.5*period + hold
tran 2n $&stop 0 50n
let s1 = v(s1p) - v(s1n)
* waveform for the datasheet's settling plot
wrdata int1_settle_waves.txt s1 v(p2)

.include settle_band.spice

* the state that the pumping cycles must leave
if abs(start_s1_v - 0.27) > 0.01
  echo Error: the pumping cycles left int1 away from 0.27 V differential
end
if abs(step_v + 0.15) > 0.01
  echo Error: the last phase 2 did not move int1 by -0.15 V
end
.endc
.end
