* read slice figures: cycle 2 reads 1 from row 12, cycle 3 reads 0 from row 3
* A measure that fails keeps the value set just before it, so each is primed with a value that
* fails the figure it feeds.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd
let c3 = t0 + 3*tc
let c4 = t0 + 4*tc
let c3m = c3 - 0.5n
let e2 = c3 - 0.15n
let e3 = c4 - 0.15n
let k3 = -1
meas tran k3 when v(clk)=$&half rise=1 from=$&c3m to=$&c4

* DOUT just before the next rising edge, and the slowest sense output of the read of 0
let errors = 0
let missing = k3 lt 0
let slowest = k3
let b = 0
while b lt 16
  let s2 = 0
  let s3 = vd
  meas tran s2 find v(dout$&b) at=$&e2
  meas tran s3 find v(dout$&b) at=$&e3
  let errors = errors + (s2 lt half) + (s3 gt half)
  let so = -1
  if k3 ge 0
    meas tran so when v(so$&b)=$&half rise=1 from=$&k3 to=$&c4
  end
  if so lt 0
    let missing = 1
  end
  let slowest = max(slowest, so)
  let b = b + 1
end

* LEN must open after the slowest sense output
let lenon = -1
if k3 ge 0
  meas tran lenon when v(len)=$&half rise=1 from=$&k3 to=$&c4
end
let margin = (lenon - slowest)*1e9
if missing or lenon lt 0
  let margin = -1000
end

echo "errors = $&errors"
echo "len_margin_ns = $&margin"
