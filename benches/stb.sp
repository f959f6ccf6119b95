* loop gain of every feedback loop around the settled modulator, clock held in phase 2 and then in phase 1
.include ../spice/modulator.spice
.param vdd=1.2 period=3.90625u

* rst falls in phase 1 of the second clock period and the modulator runs three more periods.
* Phase 2 is then held for two and a half periods, and phase 1 from the next rising edge to the end.
.param clock_start={3*period}
.param release={clock_start+period+period/4}
.param hold2={clock_start+4*period+3*period/4}
.param run1={clock_start+6*period+3*period/4}
.param hold1={clock_start+7*period+period/4}
.param stop={clock_start+9*period}
.param capture2={clock_start+7*period-0.1u}
.param capture1={stop-0.1u}

* supply, references and input ramp together, since a pin above the supply forward-biases the switch wells
* the dc values are the levels that the operating point of each .ac uses
vvdd vdd_source 0 dc {vdd} pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vrefp refp_source 0 dc 0.8 pwl(0 0 10u 0.8)
rrefp refp_source refp 100
vrefn refn_source 0 dc 0.3 pwl(0 0 10u 0.3)
rrefn refn_source refn 100
vinp inp_source 0 dc 0.55 pwl(0 0 10u 0.55)
rinp inp_source inp 1k
vinn inn_source 0 dc 0.55 pwl(0 0 10u 0.55)
rinn inn_source inn 1k

* running clock from the third period, with short steps through the supply ramp and after every edge
vclk clk_run 0 pulse(0 {vdd} {clock_start} 5n 5n {period/2-5n} {period})
.include pacer.spice
xpace_ramp pacer_edge at=1n window=10u cycle=0.2u
xpace_clock pacer_clock delay={clock_start}
xpace_release pacer_edge at={release}
xpace_latch xdut.xcmp.clke xdut.xcmp.op xdut.xcmp.on pacer_latch awake=10u

* phase holds
* The running clock passes while gate is 1, and level takes over while gate is 0. Both switch only
* where the two agree, so every edge that reaches clk is one of the running clock's.
vgate gate 0 dc 0 pwl(0 1 {hold2} 1 {hold2+1n} 0 {run1} 0 {run1+1n} 1 {hold1} 1 {hold1+1n} 0)
vlevel level 0 dc 0 pwl(0 0 {hold1} 0 {hold1+1n} {vdd})
bclk clk_source 0 v=v(clk_run)*v(gate)+v(level)
rclk clk_source clk 100
cclk clk 0 10f
vrst rst_source 0 dc 0 pwl(0 0 10u {vdd} {release} {vdd} {release+5n} 0)
rrst rst_source rst 1k

* trim code 10000, short low
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rshort short 0 1k
cbs bs 0 10f

xdut vdd vdd vdd vdd vdd 0 inp inn refp refn clk rst trim4 trim3 trim2 trim1 trim0 short bs
+ vg1p vg1n vg2p vg2n modulator_core

* operating-point holds
* A held switched-capacitor circuit has no dc solution of its own, because the virtual grounds and the
* common-mode control nodes float, the outputs sit behind open-loop gain and the latches could settle
* either way. Before each .ac the control block ties every held node to its transient value through
* 1e12 H, which is open at every analysed frequency. During the transient the hold sees 1e15 Ohm.
.subckt stb_hold node
vset set 0 0
lset set mid 1p
rset mid node 1e15
etrack track 0 node 0 1
.ends stb_hold

xhold0 vg1p stb_hold
xhold1 vg1n stb_hold
xhold2 vg2p stb_hold
xhold3 vg2n stb_hold
xhold4 xdut.s1p stb_hold
xhold5 xdut.s1n stb_hold
xhold6 xdut.s2p stb_hold
xhold7 xdut.s2n stb_hold
xhold8 xdut.xint1.ctrl stb_hold
xhold9 xdut.xint2.xota.vctl stb_hold
xhold10 bs stb_hold
xhold11 xdut.bsb stb_hold
xhold12 xdut.xcmp.op stb_hold
xhold13 xdut.xcmp.on stb_hold
* the rstc latch
xhold14 xdut.xclk.hold stb_hold
.csparam holds=15

* nodes left free, whose .ac operating point must equal the transient's
.subckt stb_watch node
etrack track 0 node 0 1
.ends stb_watch

xwatch0 xdut.foldp stb_watch
xwatch1 xdut.foldn stb_watch
xwatch2 xdut.xint1.xota.sp stb_watch
xwatch3 xdut.xint1.xota.sn stb_watch
xwatch4 xdut.xint1.gnp stb_watch
xwatch5 xdut.xint1.gnn stb_watch
xwatch6 xdut.xint1.gpp stb_watch
xwatch7 xdut.xint1.gpn stb_watch
xwatch8 xdut.xint1.xota.tail stb_watch
xwatch9 xdut.xint1.xota.nbias stb_watch
xwatch10 xdut.xint1.xota.vrn stb_watch
xwatch11 xdut.xint1.xota.vrp stb_watch
xwatch12 xdut.xint2.xota.fp stb_watch
xwatch13 xdut.xint2.xota.fn stb_watch
xwatch14 xdut.xint2.xota.tail stb_watch
xwatch15 xdut.xint2.xota.vbn stb_watch
xwatch16 xdut.xint2.xota.vcn stb_watch
xwatch17 xdut.xint2.xota.vcp stb_watch
xwatch18 xdut.ib_ota1 stb_watch
xwatch19 xdut.ib_ota2 stb_watch
xwatch20 xdut.ib_trim stb_watch
xwatch21 xdut.xbias.pg stb_watch
xwatch22 xdut.xbias.vc stb_watch
xwatch23 xdut.xint1.vgp_s stb_watch
xwatch24 xdut.xint2.vgp_s stb_watch
xwatch25 xdut.p1 stb_watch
xwatch26 xdut.p2 stb_watch
xwatch27 xdut.rstc stb_watch
.csparam watches=28

* current injections on the return side of each probe
iinj_int1p 0 vg1p dc 0 ac 0
iinj_int1n 0 vg1n dc 0 ac 0
iinj_int2p 0 vg2p dc 0 ac 0
iinj_int2n 0 vg2n dc 0 ac 0
iinj_boost_n1 0 xdut.xint1.gnp_b dc 0 ac 0
iinj_boost_n2 0 xdut.xint1.gnn_b dc 0 ac 0
iinj_boost_p1 0 xdut.xint1.gpp_b dc 0 ac 0
iinj_boost_p2 0 xdut.xint1.gpn_b dc 0 ac 0
iinj_cmfb1 0 xdut.xint1.ctrl_b dc 0 ac 0
iinj_cmfb2 0 xdut.xint2.xota.vctl_b dc 0 ac 0

.csparam clock_high={vdd}
.csparam capture2={capture2}
.csparam capture1={capture1}
.tran 10n {stop}

.control
set wr_singlescale
set wr_vecnames
set sweep = ( dec 20 1k 1g )
set track = .track
set vset = .vset[dc]
set rset = .rset[resistance]
set lset = .lset[inductance]

* saved: holds, watches, loop nodes and probe currents
let k = 0
while k < holds
  save xhold$&k$track
  let k = k + 1
end
let k = 0
while k < watches
  save xwatch$&k$track
  let k = k + 1
end
save vg1p vg1n vg2p vg2n xdut.xint1.gnp_b xdut.xint1.gnn_b xdut.xint1.gpp_b xdut.xint1.gpn_b
save xdut.xint1.ctrl_b xdut.xint2.xota.vctl_b
save i(v.xdut.xint1.vprobep) i(v.xdut.xint1.vproben) i(v.xdut.xint2.vprobep) i(v.xdut.xint2.vproben)
save i(v.xdut.xint1.vprobe_bn1) i(v.xdut.xint1.vprobe_bn2) i(v.xdut.xint1.vprobe_bp1)
save i(v.xdut.xint1.vprobe_bp2) i(v.xdut.xint1.vprobe_cm) i(v.xdut.xint2.xota.vprobe_cm)

run
rusage traniter
set tran = $curplot

foreach phase 2 1
  setplot $tran
  let capture = capture{$phase}
  let late = floor(mean(time le capture)*length(time) - 0.5)
  let early = floor(mean(time le (capture - 1u))*length(time) - 0.5)

  * holds at the transient's values, then the free nodes
  let held_values = vector(holds)
  let held_drift = vector(holds)
  let k = 0
  while k < holds
    let value = v(xhold$&k$track)[late]
    let held_values[k] = value
    let held_drift[k] = value - v(xhold$&k$track)[early]
    alter @v.xhold$&k$vset = $&value
    alter @r.xhold$&k$rset = 1m
    alter @l.xhold$&k$lset = 1e12
    let k = k + 1
  end
  let free_values = vector(watches)
  let free_drift = vector(watches)
  let k = 0
  while k < watches
    let free_values[k] = v(xwatch$&k$track)[late]
    let free_drift[k] = free_values[k] - v(xwatch$&k$track)[early]
    let k = k + 1
  end
  if $phase = 1
    alter vlevel dc = $&clock_high
  end

  * operating point against the transient, and each node's drift over the last microsecond
  op
  set op = $curplot
  echo > stb_op_p{$phase}.txt
  let k = 0
  while k < holds
    let value = v(xhold$&k$track)
    let was = {$tran}.held_values[k]
    let moved = {$tran}.held_drift[k]
    echo hold $&k $&was $&value $&moved >> stb_op_p{$phase}.txt
    let k = k + 1
  end
  let k = 0
  while k < watches
    let value = v(xwatch$&k$track)
    let was = {$tran}.free_values[k]
    let moved = {$tran}.free_drift[k]
    echo watch $&k $&was $&value $&moved >> stb_op_p{$phase}.txt
    let k = k + 1
  end
  destroy $op

  unset appendwrite

  * first integrator, differential, so every ratio is taken per side
  alter @v.xdut.xint1.vprobep[acmag] = 1
  alter @v.xdut.xint1.vproben[acmag] = -1
  ac $sweep
  let int1_v_node = (v(vg1p) - v(vg1n))/2
  let int1_v_probe = (i(v.xdut.xint1.vprobep) - i(v.xdut.xint1.vproben))/2
  wrdata stb_loops_p{$phase}.txt int1_v_node int1_v_probe
  set appendwrite
  alter @v.xdut.xint1.vprobep[acmag] = 0
  alter @v.xdut.xint1.vproben[acmag] = 0
  alter @iinj_int1p[acmag] = 1
  alter @iinj_int1n[acmag] = -1
  ac $sweep
  let int1_i_node = (v(vg1p) - v(vg1n))/2
  let int1_i_probe = (i(v.xdut.xint1.vprobep) - i(v.xdut.xint1.vproben))/2
  wrdata stb_loops_p{$phase}.txt int1_i_node int1_i_probe
  alter @iinj_int1p[acmag] = 0
  alter @iinj_int1n[acmag] = 0

  * second integrator
  alter @v.xdut.xint2.vprobep[acmag] = 1
  alter @v.xdut.xint2.vproben[acmag] = -1
  ac $sweep
  let int2_v_node = (v(vg2p) - v(vg2n))/2
  let int2_v_probe = (i(v.xdut.xint2.vprobep) - i(v.xdut.xint2.vproben))/2
  wrdata stb_loops_p{$phase}.txt int2_v_node int2_v_probe
  alter @v.xdut.xint2.vprobep[acmag] = 0
  alter @v.xdut.xint2.vproben[acmag] = 0
  alter @iinj_int2p[acmag] = 1
  alter @iinj_int2n[acmag] = -1
  ac $sweep
  let int2_i_node = (v(vg2p) - v(vg2n))/2
  let int2_i_probe = (i(v.xdut.xint2.vprobep) - i(v.xdut.xint2.vproben))/2
  wrdata stb_loops_p{$phase}.txt int2_i_node int2_i_probe
  alter @iinj_int2p[acmag] = 0
  alter @iinj_int2n[acmag] = 0

  * boosters of the first OTA
  alter @v.xdut.xint1.vprobe_bn1[acmag] = 1
  ac $sweep
  let boost_n1_v_node = v(xdut.xint1.gnp_b)
  let boost_n1_v_probe = i(v.xdut.xint1.vprobe_bn1)
  wrdata stb_loops_p{$phase}.txt boost_n1_v_node boost_n1_v_probe
  alter @v.xdut.xint1.vprobe_bn1[acmag] = 0
  alter @iinj_boost_n1[acmag] = 1
  ac $sweep
  let boost_n1_i_node = v(xdut.xint1.gnp_b)
  let boost_n1_i_probe = i(v.xdut.xint1.vprobe_bn1)
  wrdata stb_loops_p{$phase}.txt boost_n1_i_node boost_n1_i_probe
  alter @iinj_boost_n1[acmag] = 0

  alter @v.xdut.xint1.vprobe_bn2[acmag] = 1
  ac $sweep
  let boost_n2_v_node = v(xdut.xint1.gnn_b)
  let boost_n2_v_probe = i(v.xdut.xint1.vprobe_bn2)
  wrdata stb_loops_p{$phase}.txt boost_n2_v_node boost_n2_v_probe
  alter @v.xdut.xint1.vprobe_bn2[acmag] = 0
  alter @iinj_boost_n2[acmag] = 1
  ac $sweep
  let boost_n2_i_node = v(xdut.xint1.gnn_b)
  let boost_n2_i_probe = i(v.xdut.xint1.vprobe_bn2)
  wrdata stb_loops_p{$phase}.txt boost_n2_i_node boost_n2_i_probe
  alter @iinj_boost_n2[acmag] = 0

  alter @v.xdut.xint1.vprobe_bp1[acmag] = 1
  ac $sweep
  let boost_p1_v_node = v(xdut.xint1.gpp_b)
  let boost_p1_v_probe = i(v.xdut.xint1.vprobe_bp1)
  wrdata stb_loops_p{$phase}.txt boost_p1_v_node boost_p1_v_probe
  alter @v.xdut.xint1.vprobe_bp1[acmag] = 0
  alter @iinj_boost_p1[acmag] = 1
  ac $sweep
  let boost_p1_i_node = v(xdut.xint1.gpp_b)
  let boost_p1_i_probe = i(v.xdut.xint1.vprobe_bp1)
  wrdata stb_loops_p{$phase}.txt boost_p1_i_node boost_p1_i_probe
  alter @iinj_boost_p1[acmag] = 0

  alter @v.xdut.xint1.vprobe_bp2[acmag] = 1
  ac $sweep
  let boost_p2_v_node = v(xdut.xint1.gpn_b)
  let boost_p2_v_probe = i(v.xdut.xint1.vprobe_bp2)
  wrdata stb_loops_p{$phase}.txt boost_p2_v_node boost_p2_v_probe
  alter @v.xdut.xint1.vprobe_bp2[acmag] = 0
  alter @iinj_boost_p2[acmag] = 1
  ac $sweep
  let boost_p2_i_node = v(xdut.xint1.gpn_b)
  let boost_p2_i_probe = i(v.xdut.xint1.vprobe_bp2)
  wrdata stb_loops_p{$phase}.txt boost_p2_i_node boost_p2_i_probe
  alter @iinj_boost_p2[acmag] = 0

  * common-mode loops
  alter @v.xdut.xint1.vprobe_cm[acmag] = 1
  ac $sweep
  let cmfb1_v_node = v(xdut.xint1.ctrl_b)
  let cmfb1_v_probe = i(v.xdut.xint1.vprobe_cm)
  wrdata stb_loops_p{$phase}.txt cmfb1_v_node cmfb1_v_probe
  alter @v.xdut.xint1.vprobe_cm[acmag] = 0
  alter @iinj_cmfb1[acmag] = 1
  ac $sweep
  let cmfb1_i_node = v(xdut.xint1.ctrl_b)
  let cmfb1_i_probe = i(v.xdut.xint1.vprobe_cm)
  wrdata stb_loops_p{$phase}.txt cmfb1_i_node cmfb1_i_probe
  alter @iinj_cmfb1[acmag] = 0

  alter @v.xdut.xint2.xota.vprobe_cm[acmag] = 1
  ac $sweep
  let cmfb2_v_node = v(xdut.xint2.xota.vctl_b)
  let cmfb2_v_probe = i(v.xdut.xint2.xota.vprobe_cm)
  wrdata stb_loops_p{$phase}.txt cmfb2_v_node cmfb2_v_probe
  alter @v.xdut.xint2.xota.vprobe_cm[acmag] = 0
  alter @iinj_cmfb2[acmag] = 1
  ac $sweep
  let cmfb2_i_node = v(xdut.xint2.xota.vctl_b)
  let cmfb2_i_probe = i(v.xdut.xint2.xota.vprobe_cm)
  wrdata stb_loops_p{$phase}.txt cmfb2_i_node cmfb2_i_probe
  alter @iinj_cmfb2[acmag] = 0
end
rusage totaltime
.endc
.end
