* read hold figures: DOUT must rise once in the read of 1 and then stay at 1 until CLK falls
* A find that fails keeps the value set just before it, which counts as a wrong bit.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
meas tran th find v(khold) at=1n
let half = 0.5*vd

let tread = t0 + 16*tc
let settled = tread + 0.5*tc
let tend = tread + th
let window = (time gt settled) * (time lt tend)
let errors = 0
let b = 0
while b lt 16
  let level = (v(dout$&b) gt half) * 1
  let last = length(level) - 1
  let steps = abs(level[1,last] - level[0,last - 1]) * window[1,last]
  let errors = errors + floor(mean(steps)*length(steps) + 0.5)
  let final = -1
  meas tran final find v(dout$&b) at=$&tend
  let errors = errors + (final lt half)
  let b = b + 1
end
let blend = -1
meas tran blend find v(xmac.xcol0.bl) at=$&tend

echo "errors = $&errors"
echo "bitline_end_v = $&blend"
