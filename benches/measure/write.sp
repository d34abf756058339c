* write bench figures: row 5 written with 1 in cycle 0 and with 0 in cycle 1
* A measure that fails keeps the value set just before it, so each is primed with a value that
* fails the figure it feeds.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
meas tran vl find v(kvddl) at=1n
let c0 = t0
let c1 = t0 + tc
let c2 = t0 + 2*tc
let half = 0.5*vd
let e1 = c1 - 0.2n
let e0 = c2 - 0.2n

* wordline edges
let wl1 = -1
let wl0 = -1
meas tran wl1 when v(wl5)=$&half rise=1 from=$&c0 to=$&c1
meas tran wl0 when v(wl5)=$&half rise=1 from=$&c1 to=$&c2

* the row's 16 cells
let qcell0 = v(xcol0.xcell5.q)
let qbcell0 = v(xcol0.xcell5.qb)
let qcell1 = v(xcol1.xcell5.q)
let qbcell1 = v(xcol1.xcell5.qb)
let qcell2 = v(xcol2.xcell5.q)
let qbcell2 = v(xcol2.xcell5.qb)
let qcell3 = v(xcol3.xcell5.q)
let qbcell3 = v(xcol3.xcell5.qb)
let qcell4 = v(xcol4.xcell5.q)
let qbcell4 = v(xcol4.xcell5.qb)
let qcell5 = v(xcol5.xcell5.q)
let qbcell5 = v(xcol5.xcell5.qb)
let qcell6 = v(xcol6.xcell5.q)
let qbcell6 = v(xcol6.xcell5.qb)
let qcell7 = v(xcol7.xcell5.q)
let qbcell7 = v(xcol7.xcell5.qb)
let qcell8 = v(xcol8.xcell5.q)
let qbcell8 = v(xcol8.xcell5.qb)
let qcell9 = v(xcol9.xcell5.q)
let qbcell9 = v(xcol9.xcell5.qb)
let qcell10 = v(xcol10.xcell5.q)
let qbcell10 = v(xcol10.xcell5.qb)
let qcell11 = v(xcol11.xcell5.q)
let qbcell11 = v(xcol11.xcell5.qb)
let qcell12 = v(xcol12.xcell5.q)
let qbcell12 = v(xcol12.xcell5.qb)
let qcell13 = v(xcol13.xcell5.q)
let qbcell13 = v(xcol13.xcell5.qb)
let qcell14 = v(xcol14.xcell5.q)
let qbcell14 = v(xcol14.xcell5.qb)
let qcell15 = v(xcol15.xcell5.q)
let qbcell15 = v(xcol15.xcell5.qb)

* Each cell's storage node against 90% and 10% of its own VDDC. Either write can cross close
* to WL's 50% point (the write of 1 within 70 ps after it at ff), so the last crossing is
* searched from the start of its cycle.
let w1 = 0
let w0 = 0
let held1 = 1
let held0 = 1
let bias = 0
let k = 0
while k lt 16
  let above90 = qcell$&k - 0.9*v(vddc5)
  let above10 = qcell$&k - 0.1*v(vddc5)
  let q1 = -1
  let q0 = -1
  meas tran q1 when above90=0 rise=last from=$&c0 to=$&c1
  meas tran q0 when above10=0 fall=last from=$&c1 to=$&c2
  let cell1 = 1000
  let cell0 = 1000
  if q1 ge 0 and wl1 ge 0
    let cell1 = (q1 - wl1)*1e9
  end
  if q0 ge 0 and wl0 ge 0
    let cell0 = (q0 - wl0)*1e9
  end
  let w1 = max(w1, cell1)
  let w0 = max(w0, cell0)

  * values held once the wordline is down
  let qa = half
  let qba = half
  let qb = half
  let qbb = half
  meas tran qa find qcell$&k at=$&e1
  meas tran qba find qbcell$&k at=$&e1
  meas tran qb find qcell$&k at=$&e0
  meas tran qbb find qbcell$&k at=$&e0
  let held1 = held1 * (qa gt half) * (qba lt half)
  let held0 = held0 * (qb lt half) * (qbb gt half)

  * forward bias of a storage node above the collapsed well
  let bias = max(bias, vecmax(max(qcell$&k, qbcell$&k) - v(vddc5)))
  let k = k + 1
end

* a write that does not hold counts as never done
if held1 eq 0
  let w1 = 1000
end
if held0 eq 0
  let w0 = 1000
end
let write = max(w1, w0)
let row_held = held1 * held0

* collapse and recovery of the row supply in the write of 1
let low = vl + 0.05
let high = 0.95*vd
let clpon = -1
let clpoff = -1
let down = -1
let up = -1
meas tran clpon when v(clp)=$&half rise=1 from=$&c0 to=$&c1
meas tran clpoff when v(clp)=$&half fall=1 from=$&c0 to=$&c1
meas tran down when v(vddc5)=$&low fall=1 from=$&c0 to=$&c1
let collapse = 1000
let recovery = 1000
if clpon ge 0 and down ge 0
  let collapse = (down - clpon)*1e9
end
if clpoff ge 0
  meas tran up when v(vddc5)=$&high rise=1 from=$&clpoff to=$&c1
  if up ge 0
    let recovery = (up - clpoff)*1e9
  end
end

echo "write_ns = $&write"
echo "write1_ns = $&w1"
echo "write0_ns = $&w0"
echo "held1 = $&held1"
echo "held0 = $&held0"
echo "row_held = $&row_held"
echo "collapse_ns = $&collapse"
echo "recovery_ns = $&recovery"
echo "forward_bias_v = $&bias"
