* ota1 dc gain over the differential output range
.include ../build/cells/ota1.spice
.include ../build/cells/bias.spice
.include ../build/cells/trimdac.spice
.option reltol=1e-4 method=gear

.param per=3.90625u
.param gap=10n
.param edge=5n
.param hold=15u
.param start=75u
.csparam start={start}
.csparam hold={hold}

* supply, references, reset and the input drive ramp up from zero, so the run starts from a solved all-zero state
vdd vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_trim bias

* ota2 bias into a diode load
xload2 ibias_ota2 ibias_ota2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* trim dac at mid code, wired as in the integrator
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xtrim vdd 0 ibias_trim trim4 trim3 trim2 trim1 trim0 foldn foldp trimdac

* references
vrefp refp_s 0 pwl(0 0 10u 0.8)
rrefp refp_s refp 100
vrefn refn_s 0 pwl(0 0 10u 0.3)
rrefn refn_s refn 100

* nonoverlapping clocks, 256 kHz
vp1 p1_s 0 pulse(0 {vdd} {gap} {edge} {edge} {per/2-2*gap-edge} {per})
vp1b p1b_s 0 pulse({vdd} 0 {gap} {edge} {edge} {per/2-2*gap-edge} {per})
vp2 p2_s 0 pulse(0 {vdd} {per/2+gap} {edge} {edge} {per/2-2*gap-edge} {per})
vp2b p2b_s 0 pulse({vdd} 0 {per/2+gap} {edge} {edge} {per/2-2*gap-edge} {per})
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100

xota vdd 0 inp inn outp outn ibias_ota1 foldp foldn p1 p1b p2 p2b refp refn
+ gnp gnp gnn gnn gpp gpp gpn gpn ctrl ctrl ota1
* n-well junctions of the drawn ota1, which its extraction leaves out (make layout)
.include ../build/layout/ota1_wells.spice

* capacitive feedback sets the output level, the input error gives the gain
cs1 srcp inp 2p
cs2 srcn inn 2p
cf1 outn inp 2p
cf2 outp inn 2p
cl1 outp 0 0.5p
cl2 outn 0 0.5p
rsp drvp srcp 1k
rsn drvn srcn 1k

* differential staircase from -0.3 V to +0.3 V in 0.1 V steps
vdp drvp 0 pwl(0 0 10u 0.55 {start} 0.55 {start+5u} 0.40
+ {start+hold} 0.40 {start+hold+1u} 0.45 {start+2*hold} 0.45 {start+2*hold+1u} 0.50
+ {start+3*hold} 0.50 {start+3*hold+1u} 0.55 {start+4*hold} 0.55 {start+4*hold+1u} 0.60
+ {start+5*hold} 0.60 {start+5*hold+1u} 0.65 {start+6*hold} 0.65 {start+6*hold+1u} 0.70)
vdn drvn 0 pwl(0 0 10u 0.55 {start} 0.55 {start+5u} 0.70
+ {start+hold} 0.70 {start+hold+1u} 0.65 {start+2*hold} 0.65 {start+2*hold+1u} 0.60
+ {start+3*hold} 0.60 {start+3*hold+1u} 0.55 {start+4*hold} 0.55 {start+4*hold+1u} 0.50
+ {start+5*hold} 0.50 {start+5*hold+1u} 0.45 {start+6*hold} 0.45 {start+6*hold+1u} 0.40)

* reset: virtual grounds to refn, outputs shorted
vrst rst_s 0 pwl(0 0 10u {vdd} 20u {vdd} {20u+edge} 0)
vrstb rstb_s 0 pwl(0 0 20u 0 {20u+edge} {vdd})
rrst rst_s rst 100
rrstb rstb_s rstb 100
xr1 inp rst refn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xr2 inn rst refn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xr3 outp rst outn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xr4 outp rstb outn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.control
* devices of the saturation check
* source makes the vector list a circuit of its own, so remcirc returns to this one before the run
shell python3 $ROOT/benches/saturation.py names cells.spice xota .
source saturation.cir
remcirc
save $saturation_vectors

save v(outp) v(outn) v(inp) v(inn)
let stop = start + 7*hold + 2u
* every source is zero at time zero, so the run starts from that state; an operating point of the
* floating gates converged only through ngspice's transient fallback
tran 10n $&stop uic
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let voc = (v(outp) + v(outn))/2

* sample the settled end of phase 2, after the refresh capacitors have left the outputs
let level = 0
let gains = vector(6)
let vo0 = 0
let vi0 = 0
let worst_drift = 0
while level < 7
  let tlevel = start + (level + 1)*hold
  let tend = 3.90625u*floor(tlevel/3.90625u) - 50n
  let tbeg = tend - 0.5u
  let tbeg_prev = tbeg - 3.90625u
  let tend_prev = tend - 3.90625u
  meas tran vo avg vod from=$&tbeg to=$&tend
  meas tran vi avg vid from=$&tbeg to=$&tend
  meas tran vi_prev avg vid from=$&tbeg_prev to=$&tend_prev
  meas tran vc avg voc from=$&tbeg to=$&tend
  echo level $&level vod $&vo vid $&vi vcm $&vc
  if level = 0
    let vo_low = vo
    let tend_low = tend
  end
  if level > 0
    let gains[level - 1] = (vo - vo0)/(vi - vi0)
    let step_db = db(gains[level - 1])
    let drift = abs((vi - vi_prev)/(vi - vi0))
    if drift > worst_drift
      let worst_drift = drift
    end
    echo step $&level gain $&step_db dB drift $&drift
  end
  let vo0 = vo
  let vi0 = vi
  let level = level + 1
end
let gain_min_db = db(vecmin(gains))
echo gain_min_db = $&gain_min_db
echo input_drift_max = $&worst_drift

* a step against the output, a level that is still moving or a short range voids the figure
if vecmin(gains) <= 0
  echo Error: a step of the input error moved against the output
end
if worst_drift > 0.05
  echo Error: the input error still moves at the end of a level
end
if vo_low > -0.29 or vo < 0.29
  echo Error: the staircase does not cover -0.3 V to +0.3 V at the output
end

* saturation at both ends of the swing, margins in the post
foreach saturation_vector $saturation_vectors
  meas tran saturation_value find $saturation_vector at=$&tend_low
  echo saturation low $saturation_vector $&saturation_value
  meas tran saturation_value find $saturation_vector at=$&tend
  echo saturation high $saturation_vector $&saturation_value
end
.endc
.end
