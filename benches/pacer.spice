* short time steps after clock and control edges
*
* The kit's MOS model is compiled Verilog-A without Newton limiting, so a step of half a nanosecond or
* more across a logic edge can diverge, and ngspice then retries every shorter step from the diverged
* guess. A pacer drives two 1 pF capacitors with a sine and a cosine of period cycle during a window.
* Their truncation error holds the step near cycle/40 there with trtol=1 and chgtol=1e-12 (near
* cycle/21 with the default trtol of 7), and the step grows freely elsewhere. Corners of a source would
* do the same but cost about five time points each, because ngspice restarts at a tenth of the gap
* after every breakpoint. The clock pacer opens 2 ns ahead of each clock edge.

.subckt pacer_clock params: delay=0 period=3.90625u window=25n cycle=8n
vgate gate 0 pulse(0 1 {delay-2n} 1n 1n {window} {period/2})
bsine sine 0 v=v(gate)*sin(2*pi*time/{cycle})
bcosine cosine 0 v=v(gate)*cos(2*pi*time/{cycle})
csine sine 0 1p
ccosine cosine 0 1p
.ends pacer_clock

.subckt pacer_edge params: at=0 window=25n cycle=8n
vgate gate 0 pwl(0 0 {at} 0 {at+1n} 1 {at+window} 1 {at+window+1n} 0)
bsine sine 0 v=v(gate)*sin(2*pi*time/{cycle})
bcosine cosine 0 v=v(gate)*cos(2*pi*time/{cycle})
csine sine 0 1p
ccosine cosine 0 1p
.ends pacer_edge

* The StrongARM latch regenerates with a time constant of a few tens of picoseconds, too fast for the
* clock pacer's steps. This pacer runs a faster sine from the rise of the latch's clock until its two
* outputs are 80 % of the supply apart, however long the decision takes. In the middle of the supply
* ramp the latch's clock floats near 0.15 V while its outputs sit together, which held the pacer open for
* 1.5 us of 0.08 ns steps at slow_cold. The comparator cannot decide before rst falls, so the pacer stays
* shut until awake, the end of the ramp.
.subckt pacer_latch clock outp outn params: cycle=3n awake=0
bgate gate 0 v=min(max((time-{awake})/1n,0),1)*0.25*(1+tanh(200*(v(clock)/{vdd}-0.1)))*(1-tanh(200*(abs(v(outp)-v(outn))/{vdd}-0.8)))
bsine sine 0 v=v(gate)*sin(2*pi*time/{cycle})
bcosine cosine 0 v=v(gate)*cos(2*pi*time/{cycle})
csine sine 0 1p
ccosine cosine 0 1p
.ends pacer_latch
