* read bench figures: cycle 3 reads ffff after 0000, cycle 4 reads 0000 after ffff
* A measure that fails keeps the value set just before it, so each is primed with a value that
* fails the figure it feeds.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd
let c3 = t0 + 3*tc
let c4 = t0 + 4*tc
let c5 = t0 + 5*tc
let c3m = c3 - 0.5n
let c4m = c4 - 0.5n
let e2 = c3 - 0.15n
let e3 = c4 - 0.15n
let e4 = c5 - 0.15n
let k3 = -1
let k4 = -1
meas tran k3 when v(clk)=$&half rise=1 from=$&c3m to=$&c4
meas tran k4 when v(clk)=$&half rise=1 from=$&c4m to=$&c5

* the slower bit of each edge, and the values just before each next rising edge
let rise_ns = 0
let fall_ns = 0
let read_errors = 0
let missing_so = k4 lt 0
let slowest_so = k4
let b = 0
while b lt 16
  let up = -1
  let down = -1
  let so = -1
  if k3 ge 0
    meas tran up when v(dout$&b)=$&half rise=1 from=$&k3 to=$&c4
  end
  if k4 ge 0
    meas tran down when v(dout$&b)=$&half fall=1 from=$&k4 to=$&c5
    meas tran so when v(xmac.so$&b)=$&half rise=1 from=$&k4 to=$&c5
  end
  let bit_rise = 1000
  let bit_fall = 1000
  if up ge 0
    let bit_rise = (up - k3)*1e9
  end
  if down ge 0
    let bit_fall = (down - k4)*1e9
  end
  let rise_ns = max(rise_ns, bit_rise)
  let fall_ns = max(fall_ns, bit_fall)
  if so lt 0
    let missing_so = 1
  end
  let slowest_so = max(slowest_so, so)

  let s2 = vd
  let s3 = 0
  let s4 = vd
  meas tran s2 find v(dout$&b) at=$&e2
  meas tran s3 find v(dout$&b) at=$&e3
  meas tran s4 find v(dout$&b) at=$&e4
  let read_errors = read_errors + (s2 gt half) + (s3 lt half) + (s4 gt half)
  let b = b + 1
end
let access = max(rise_ns, fall_ns)

* LEN must open after the slowest sense output of a read of 0
let lenon = -1
if k4 ge 0
  meas tran lenon when v(xmac.len)=$&half rise=1 from=$&k4 to=$&c5
end
let len_margin = (lenon - slowest_so)*1e9
if missing_so or lenon lt 0
  let len_margin = -1000
end

echo "access_ns = $&access"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "read_errors = $&read_errors"
echo "len_margin_ns = $&len_margin"
