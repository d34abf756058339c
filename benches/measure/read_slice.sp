* read slice figures: cycle 0 reads 1 from row 12, cycle 1 reads 0 from row 3
* A measure that fails keeps the value set just before it, so each is primed with a value that
* fails the figure it feeds.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd
let c1 = t0 + tc
let c2 = t0 + 2*tc
let c1m = c1 - 0.5n
let e0 = c1 - 0.15n
let e1 = c2 - 0.15n
let k1 = -1
meas tran k1 when v(clk)=$&half rise=1 from=$&c1m to=$&c2

* DOUT just before the next rising edge, and the slowest sense output of the read of 0
let errors = 0
let missing = k1 lt 0
let slowest = k1
let b = 0
while b lt 16
  let s0 = 0
  let s1 = vd
  meas tran s0 find v(dout$&b) at=$&e0
  meas tran s1 find v(dout$&b) at=$&e1
  let errors = errors + (s0 lt half) + (s1 gt half)
  let so = -1
  if k1 ge 0
    meas tran so when v(so$&b)=$&half rise=1 from=$&k1 to=$&c2
  end
  if so lt 0
    let missing = 1
  end
  let slowest = max(slowest, so)
  let b = b + 1
end

* LEN must open after the slowest sense output
let lenon = -1
if k1 ge 0
  meas tran lenon when v(len)=$&half rise=1 from=$&k1 to=$&c2
end
let margin = (lenon - slowest)*1e9
if missing or lenon lt 0
  let margin = -1000
end

echo "errors = $&errors"
echo "len_margin_ns = $&margin"
