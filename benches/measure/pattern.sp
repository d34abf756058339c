* pattern bench figures: DOUT against the written pattern, glitches and unselected wordlines
* A find that fails keeps the value -1 set just before it, which counts as a wrong bit.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd

* the 64 read cycles: checkerboard, inverse and walking ones twice; cycles 32 to 47 and 64 to
* 79 write
let reads = vector(64)
let pass = floor(reads/16)
let cycles = 16 + reads + 16*(pass ge 1) + 16*(pass ge 2)
let phase = floor(cycles/16)
let word = cycles - 16*phase
let times = t0 + (cycles + 1)*tc - 0.15n

* read checks: DOUT just before the next rising edge, against the written pattern; glitches:
* DOUT crossings beyond one a changed read, from the first read to the end
let tstop = t0 + 112*tc
let window = (time gt t0 + 16*tc) * (time lt tstop)
let errors = 0
let checked = 0
let glitches = 0
let b = 0
while b lt 16
  let cb = (word + b) - 2*floor((word + b)/2)
  let expect = (phase lt 2)*cb + (phase eq 3)*(1 - cb) + (phase gt 4)*(abs(word - b) lt 0.5)
  let got = vector(64)
  let k = 0
  while k lt 64
    let t = times[k]
    let sample = -1
    meas tran sample find v(dout$&b) at=$&t
    let got[k] = sample gt half
    if sample lt -0.5
      let got[k] = 1 - expect[k]
    end
    let k = k + 1
  end
  let errors = errors + mean(got ne expect)*64
  let checked = checked + 64

  let level = (v(dout$&b) gt half) * 1
  let last = length(level) - 1
  let steps = abs(level[1,last] - level[0,last - 1]) * window[1,last]
  let crossings = floor(mean(steps)*length(steps) + 0.5)
  let before = t0 + 16*tc + 0.5n
  let sample = -1
  meas tran sample find v(dout$&b) at=$&before
  let seen = ((sample gt half) ne got[0]) + mean(got[1,63] ne got[0,62])*63
  let glitches = glitches + crossings - floor(seen + 0.5)
  let b = b + 1
end
let errors = floor(errors + 0.5)

* highest voltage on a wordline whose row is not addressed in that cycle
let cycle = floor((time - t0)/tc)
let addressed = cycle - 16*floor(cycle/16)
let unselected_wl_max = 0
let r = 0
while r lt 16
  let other = (addressed ne r) * (time gt t0)
  let peak = vecmax(v(xmac.wl$&r) * other)
  let unselected_wl_max = max(unselected_wl_max, peak)
  let r = r + 1
end

echo "errors = $&errors"
echo "bits_checked = $&checked"
echo "glitches = $&glitches"
echo "unselected_wl_max_v = $&unselected_wl_max"
