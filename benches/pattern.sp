seastore pattern: checkerboard, inverse and walking ones written and read back
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* inputs of cycle n change tskew after CLK rise n-1, and are taken at rise n
.include $ROOT/benches/pattern_stimulus.sp

* clock, starting low
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7)
.save v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15)

* Bypass skips the idle cells' model evaluation once their terminals have settled.
.options bypass=1
.tran 50p {tstart + 112*tclk + 1n} 0 0.5n

.control
* ngspice drops trtol to 1 when a deck holds XSPICE devices (the sequencer), which more than
* doubles this run. We keep the analog default of 7, which moves the read edges by about 3%.
set xtrtol=7
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n

* read checks: DOUT just before the next rising edge, against the written pattern
let errors = 0
let checked = 0
let changes = 0
let n = 16
while n lt 112
  let p = floor(n/16)
  let w = n - 16*p
  if p ne 2 and p ne 4
    let t = t0 + (n + 1)*tc - 0.15n
    let b = 0
    while b lt 16
      meas tran sample find v(dout$&b) at=$&t
      let got = sample gt 0.5*vd
      let cb = (w + b) - 2*floor((w + b)/2)
      let expect = (p lt 2)*cb + (p eq 3)*(1 - cb) + (p gt 4)*(abs(w - b) lt 0.5)
      let errors = errors + (got ne expect)
      let checked = checked + 1
      let b = b + 1
    end
  end
  let n = n + 1
end

* glitches: DOUT crossings beyond one a changed read, from the first read to the end
let tstop = t0 + 112*tc
let window = (time gt t0 + 16*tc) * (time lt tstop)
let glitches = 0
let b = 0
while b lt 16
  let level = (v(dout$&b) gt 0.5*vd) * 1
  let last = length(level) - 1
  let steps = abs(level[1,last] - level[0,last - 1]) * window[1,last]
  let crossings = floor(mean(steps)*length(steps) + 0.5)
  let before = t0 + 16*tc + 0.5n
  meas tran sample find v(dout$&b) at=$&before
  let previous = sample gt 0.5*vd
  let seen = 0
  let n = 16
  while n lt 112
    let p = floor(n/16)
    if p ne 2 and p ne 4
      let t = t0 + (n + 1)*tc - 0.15n
      meas tran sample find v(dout$&b) at=$&t
      let now = sample gt 0.5*vd
      let seen = seen + (now ne previous)
      let previous = now
    end
    let n = n + 1
  end
  let glitches = glitches + crossings - seen
  let b = b + 1
end

* highest voltage on a wordline whose row is not addressed in that cycle
let cycle = floor((time - t0)/tc)
let addressed = cycle - 16*floor(cycle/16)
let unselected_wl_max = 0
let r = 0
while r lt 16
  let other = (addressed ne r) * (time gt t0)
  let peak = vecmax(v(xmac.wl$&r) * other)
  if peak gt unselected_wl_max
    let unselected_wl_max = peak
  end
  let r = r + 1
end

echo "errors = $&errors"
echo "bits_checked = $&checked"
echo "glitches = $&glitches"
echo "unselected_wl_max_v = $&unselected_wl_max"
.endc
.end
