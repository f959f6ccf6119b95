* clkgen with its loads in the modulator, from reset through five clock cycles
.param period=3.90625u start=100n
.param release={start + 1.25*period} short_on={start + 4.75*period}

* supply and switch levels
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
csupply vdd 0 100p
vrefp refp_source 0 0.8
rrefp refp_source refp 100
vrefn refn_source 0 0.3
rrefn refn_source refn 100
vcm cm_source 0 0.55
rcm cm_source cm 100

* clock, reset and short, each through its source impedance
vclk clk_source 0 pulse(0 {vdd} {start} 5n 5n {period/2 - 5n} {period})
rclk clk_source clk 100
cclk clk 0 10f
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release + 5n} 0)
rrst rst_source rst 1k
vshort short_source 0 pwl(0 0 {short_on} 0 {short_on + 5n} {vdd})
rshort short_source short 1k

* comparator input changes sign in every phase 2, so q and the dac selects alternate
vinp inp_source 0 pulse(0.54 0.56 {start + 0.75*period} 5n 5n {period - 5n} {2*period})
rinp inp_source inp 1k
vinn inn_source 0 pulse(0.56 0.54 {start + 0.75*period} 5n 5n {period - 5n} {2*period})
rinn inn_source inn 1k

* short steps after every edge
.include pacer.spice
xpace_clock pacer_clock delay={start}
xpace_release pacer_edge at={release}
xpace_short pacer_edge at={short_on}

xdut vdd 0 clk rst short q p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb rstc clkgen
xcmp vdd 0 inp inn p1 rstc q qb comparator
cbs q 0 10f

* int1 switches, each channel held at the level it sees in the modulator
xsipa cm cm p1i p1ib vdd 0 switch_tg
xsipb cm cm p1i p1ib vdd 0 switch_tg
xsina cm cm p1i p1ib vdd 0 switch_tg
xsinb cm cm p1i p1ib vdd 0 switch_tg
xrpa_p refp refp dps dpsb vdd 0 switch_tg
xrpa_n refn refn dn dnb vdd 0 switch_tg
xrpb_p refp refp dp dpb vdd 0 switch_tg
xrpb_n refn refn dns dnsb vdd 0 switch_tg
xrna_p refp refp dns dnsb vdd 0 switch_tg
xrna_n refn refn dp dpb vdd 0 switch_tg
xrnb_p refp refp dn dnb vdd 0 switch_tg
xrnb_n refn refn dps dpsb vdd 0 switch_tg
xbp1 refn refn p1e 0 switch_n
xbn1 refn refn p1e 0 switch_n
xbp2 refn refn p2e 0 switch_n
xbn2 refn refn p2e 0 switch_n
xrstp refn refn rsti 0 switch_n
xrstn refn refn rsti 0 switch_n
xrsto cm cm rsti rstb vdd 0 switch_tg

* int2 switches
xsipa2 cm cm p1 p1b vdd 0 switch_tg
xsipb2 cm cm p1 p1b vdd 0 switch_tg
xsina2 cm cm p1 p1b vdd 0 switch_tg
xsinb2 cm cm p1 p1b vdd 0 switch_tg
xrpa2 refp refp p2 p2b vdd 0 switch_tg
xrpb2 refn refn p2 p2b vdd 0 switch_tg
xrna2 refp refp p2 p2b vdd 0 switch_tg
xrnb2 refn refn p2 p2b vdd 0 switch_tg
xdpa_1 refp refp p1 p1b vdd 0 switch_tg
xdpb_1 refn refn p1 p1b vdd 0 switch_tg
xdna_1 refp refp p1 p1b vdd 0 switch_tg
xdnb_1 refn refn p1 p1b vdd 0 switch_tg
xdpa_p refp refp dp dpb vdd 0 switch_tg
xdpa_n refn refn dn dnb vdd 0 switch_tg
xdpb_p refp refp dp dpb vdd 0 switch_tg
xdpb_n refn refn dn dnb vdd 0 switch_tg
xdna_p refp refp dn dnb vdd 0 switch_tg
xdna_n refn refn dp dpb vdd 0 switch_tg
xdnb_p refp refp dn dnb vdd 0 switch_tg
xdnb_n refn refn dp dpb vdd 0 switch_tg
xbp1_2 refn refn p1e 0 switch_n
xbn1_2 refn refn p1e 0 switch_n
xbp2_2 refn refn p2e 0 switch_n
xbn2_2 refn refn p2e 0 switch_n
xrstp2 refn refn rsti 0 switch_n
xrstn2 refn refn rsti 0 switch_n
xrsto2 cm cm rsti rstb vdd 0 switch_tg

* cmfb1 and cmfb2 switches, lumped by phase (0.15 and 0.3 um devices)
xcmfb_p1 cm p1 cm 0 sg13_lv_nmos w=2.55u l=0.13u ng=11
xcmfb_p1b cm p1b cm vdd sg13_lv_pmos w=2.7u l=0.13u ng=9
xcmfb_p2 cm p2 cm 0 sg13_lv_nmos w=2.55u l=0.13u ng=11
xcmfb_p2b cm p2b cm vdd sg13_lv_pmos w=1.5u l=0.13u ng=5

.control
set num_threads=1
let period = 3.90625e-6
let start = 100e-9
let cycles = 5
let stop = start + (cycles + 0.75)*period
let release = start + 1.25*period
let short_on = start + 4.75*period
save v(vdd) v(clk) v(rst) v(short) v(q) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(p1i) v(p1ib) v(dp) v(dpb) v(dn) v(dnb) v(dps) v(dpsb) v(dns) v(dnsb) v(rsti) v(rstb) v(rstc)

tran 0.1n $&stop 0 10n
rusage traniter trantime
let h = @vsupply[dc]/2
let failures = 0

* crossing of every output after each clock edge; a selected output may stay put
let gap = 1
let select_gap = 1
let lead = 1
let latency = 0
let edge_index = 0
while edge_index < 2*cycles
  let edge = start + edge_index*period/2
  let window_end = edge + 100e-9
  foreach node p1 p1b p2 p2b p1e p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb
    let t_$node = -1
    meas tran t_$node when v($node)=$&h cross=1 td=$&edge
    if t_$node > window_end
      let t_$node = -1
    end
  end
  foreach node p1 p1b p2 p2b p1e p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb
    if t_$node - edge > latency
      let latency = t_$node - edge
    end
  end
  foreach node p1 p1b p2 p2b p1e p2e
    if t_$node < 0
      echo Error: $node did not switch within 100 ns of the clock edge at $&edge
      let failures = failures + 1
    end
  end

* phase 1 starts at even edges, phase 2 at odd ones
  if edge_index - 2*floor(edge_index/2) eq 0
    let off = (t_p2 + t_p2b + abs(t_p2 - t_p2b))/2
    let on = (t_p1 + t_p1b - abs(t_p1 - t_p1b))/2
    let early = t_p2e
    set late = ( p2 p2b dp dpb dn dnb dps dpsb dns dnsb )
    set opening = ( dp dpb dn dnb dps dpsb dns dnsb )
    set closing = ( p1i p1ib )
  else
    let off = (t_p1 + t_p1b + abs(t_p1 - t_p1b))/2
    let on = (t_p2 + t_p2b - abs(t_p2 - t_p2b))/2
    let early = t_p1e
    set late = ( p1 p1b p1i p1ib )
    set opening = ( p1i p1ib )
    set closing = ( dp dpb dn dnb dps dpsb dns dnsb )
  end
  if on - off < gap
    let gap = on - off
  end
  foreach node $late
    if t_$node >= 0 and t_$node - early < lead
      let lead = t_$node - early
    end
  end

* int1 switches, while short leaves them to the phases
  if edge < short_on
    let select_off = 0
    let select_on = 1
    foreach node $opening
      if t_$node >= 0 and t_$node > select_off
        let select_off = t_$node
      end
    end
    foreach node $closing
      if t_$node >= 0 and t_$node < select_on
        let select_on = t_$node
      end
    end
    if select_off > 0 and select_on < 1 and select_on - select_off < select_gap
      let select_gap = select_on - select_off
    end
  end
  let edge_index = edge_index + 1
end

* each plate's two reference switches, nmos and pmos side
let pair1 = (v(dp) + v(dn) - abs(v(dp) - v(dn)))/2
let pair2 = (v(dps) + v(dn) - abs(v(dps) - v(dn)))/2
let pair3 = (v(dp) + v(dns) - abs(v(dp) - v(dns)))/2
let pair4 = v(vdd) - (v(dpb) + v(dnb) + abs(v(dpb) - v(dnb)))/2
let pair5 = v(vdd) - (v(dpsb) + v(dnb) + abs(v(dpsb) - v(dnb)))/2
let pair6 = v(vdd) - (v(dpb) + v(dnsb) + abs(v(dpb) - v(dnsb)))/2
let highest = vecmax(pair1)
foreach pair pair2 pair3 pair4 pair5 pair6
  if vecmax($pair) > highest
    let highest = vecmax($pair)
  end
end
let dac_overlap_v = highest

* rstc stays high through rst and falls while p1 is low in the first phase 2 after it
let rstc_at_release = -1
meas tran rstc_at_release find v(rstc) at=$&release
let p1_fall = -1
meas tran p1_fall when v(p1)=$&h fall=1 td=$&release
let p1_rise = -1
meas tran p1_rise when v(p1)=$&h rise=1 td=$&release
let rstc_fall = -1
meas tran rstc_fall when v(rstc)=$&h fall=1
if rstc_at_release < h or p1_fall < 0 or p1_rise < 0 or rstc_fall < 0
  echo Error: rstc was low in reset or never fell
  let failures = failures + 1
end
let after_p1 = rstc_fall - p1_fall
let before_p1 = p1_rise - rstc_fall
let rstc_margin_ns = (after_p1 + before_p1 - abs(after_p1 - before_p1))/2*1e9

* logic of every output, away from the clock, rst, short and rstc edges
let now = time
let phase_time = now - start - period*floor((now - start)/period)
let settled = (phase_time gt 100e-9)*(phase_time lt period/2) + (phase_time gt period/2 + 100e-9)
let settled = settled*(abs(now - release) gt 100e-9)*(abs(now - short_on) gt 100e-9)
let settled = settled*(abs(now - start - 1.5*period) gt 100e-9)
let clock = v(clk) gt h
let reset = v(rst) gt h
let shorted = v(short) gt h
let decision = v(q) gt h
let e_p1 = clock
let e_p1b = 1 - clock
let e_p1e = clock
let e_p2 = 1 - clock
let e_p2b = clock
let e_p2e = 1 - clock
let e_p1i = clock*(1 - shorted)
let e_p1ib = 1 - e_p1i
let e_dp = (1 - clock)*decision
let e_dpb = 1 - e_dp
let e_dn = (1 - clock)*(1 - decision)
let e_dnb = 1 - e_dn
let e_dps = e_dp + clock*shorted
let e_dpsb = 1 - e_dps
let e_dns = e_dn + clock*shorted
let e_dnsb = 1 - e_dns
let e_rsti = reset
let e_rstb = 1 - reset
let e_rstc = now lt start + 1.5*period
let logic_errors = 0
foreach node p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb rstc
  if vecmax(settled*abs((v($node) gt h) - e_$node)) > 0
    echo $node differs from its logic function
    let logic_errors = logic_errors + 1
  end
end
* the run must see both decisions and both levels of short while settled
if vecmax(settled*decision) < 1 or vecmax(settled*(1 - decision)) < 1 or vecmax(settled*shorted) < 1
  echo Error: the run did not cover both decisions and short
  let failures = failures + 1
end

let gap_ns = gap*1e9
let select_gap_ns = select_gap*1e9
let lead_ns = lead*1e9
let latency_ns = latency*1e9
if failures > 0 or select_gap = 1
  echo Error: $&failures edges failed to measure
else
  print gap_ns select_gap_ns lead_ns dac_overlap_v rstc_margin_ns logic_errors latency_ns
end
.endc
.end
