* Phase needs of the write bench, included at the end of its control section: the shortest
* CLK high phase and the shortest period that the writes of cycle 0 (a 1) and cycle 1 (a 0) need.
* A measure that fails keeps the value set just before it, so each is primed with a value that
* fails the figure it feeds.
*
* A high phase needs the collapse to last until the row's last cell has flipped: its Q above its
* QB in a write of 1, or its Q under 10% of VDDC in a write of 0, after which the restore of VDDC
* completes the write. When CLK falls early, WR_I follows it, ends CLP and so starts the
* restore, so the need is the flip less that chain: CLK to WR_I falling, WR_I to CLP (taken as
* CLP's rise after WR_I's) and CLP to VDDC halfway back from VDDL. A period needs the array free
* (WL down and every bitline back above 90% of VDD) by the time the next cycle's precharge ends
* (PRE_N rising after CLK, taken at the start of cycle 1).

meas tran wph_tc find v(kclk) at=1n
meas tran wph_t0 find v(kstart) at=1n
meas tran wph_vd find v(kvdd) at=1n
meas tran wph_vl find v(kvddl) at=1n
let wph_half = 0.5*wph_vd
let wph_mid = 0.5*(wph_vd + wph_vl)
let wph_up = 0.9*wph_vd
let wph_fail = 1000

* the row's 16 cells, column 0's first, and their bitlines
let wph_q0 = v(xcol.xcell5.q) - v(xcol.xcell5.qb)
let wph_q1 = v(xrow5c1.q) - v(xrow5c1.qb)
let wph_q2 = v(xrow5c2.q) - v(xrow5c2.qb)
let wph_q3 = v(xrow5c3.q) - v(xrow5c3.qb)
let wph_q4 = v(xrow5c4.q) - v(xrow5c4.qb)
let wph_q5 = v(xrow5c5.q) - v(xrow5c5.qb)
let wph_q6 = v(xrow5c6.q) - v(xrow5c6.qb)
let wph_q7 = v(xrow5c7.q) - v(xrow5c7.qb)
let wph_q8 = v(xrow5c8.q) - v(xrow5c8.qb)
let wph_q9 = v(xrow5c9.q) - v(xrow5c9.qb)
let wph_q10 = v(xrow5c10.q) - v(xrow5c10.qb)
let wph_q11 = v(xrow5c11.q) - v(xrow5c11.qb)
let wph_q12 = v(xrow5c12.q) - v(xrow5c12.qb)
let wph_q13 = v(xrow5c13.q) - v(xrow5c13.qb)
let wph_q14 = v(xrow5c14.q) - v(xrow5c14.qb)
let wph_q15 = v(xrow5c15.q) - v(xrow5c15.qb)
let wph_z0 = v(xcol.xcell5.q) - 0.1*v(vddc5)
let wph_z1 = v(xrow5c1.q) - 0.1*v(vddc5)
let wph_z2 = v(xrow5c2.q) - 0.1*v(vddc5)
let wph_z3 = v(xrow5c3.q) - 0.1*v(vddc5)
let wph_z4 = v(xrow5c4.q) - 0.1*v(vddc5)
let wph_z5 = v(xrow5c5.q) - 0.1*v(vddc5)
let wph_z6 = v(xrow5c6.q) - 0.1*v(vddc5)
let wph_z7 = v(xrow5c7.q) - 0.1*v(vddc5)
let wph_z8 = v(xrow5c8.q) - 0.1*v(vddc5)
let wph_z9 = v(xrow5c9.q) - 0.1*v(vddc5)
let wph_z10 = v(xrow5c10.q) - 0.1*v(vddc5)
let wph_z11 = v(xrow5c11.q) - 0.1*v(vddc5)
let wph_z12 = v(xrow5c12.q) - 0.1*v(vddc5)
let wph_z13 = v(xrow5c13.q) - 0.1*v(vddc5)
let wph_z14 = v(xrow5c14.q) - 0.1*v(vddc5)
let wph_z15 = v(xrow5c15.q) - 0.1*v(vddc5)
let wph_bl0 = v(xcol.bl)
let wph_bl1 = v(bl1)
let wph_bl2 = v(bl2)
let wph_bl3 = v(bl3)
let wph_bl4 = v(bl4)
let wph_bl5 = v(bl5)
let wph_bl6 = v(bl6)
let wph_bl7 = v(bl7)
let wph_bl8 = v(bl8)
let wph_bl9 = v(bl9)
let wph_bl10 = v(bl10)
let wph_bl11 = v(bl11)
let wph_bl12 = v(bl12)
let wph_bl13 = v(bl13)
let wph_bl14 = v(bl14)
let wph_bl15 = v(bl15)

* precharge off after CLK in cycle 1
let wph_c1 = wph_t0 + wph_tc
let wph_c1m = wph_c1 - 0.5n
let wph_c2 = wph_c1 + wph_tc
let wph_r1 = -1
let wph_pre = -1
meas tran wph_r1 when v(clk)=$&wph_half rise=1 from=$&wph_c1m to=$&wph_c2
if wph_r1 ge 0
  meas tran wph_pre when v(pre_n)=$&wph_half rise=1 from=$&wph_r1 to=$&wph_c2
end
let wph_dpre = wph_fail
if wph_pre ge 0
  let wph_dpre = wph_pre - wph_r1
end

let wph_high = 0
let wph_cycle = 0
let wph_n = 0
while wph_n lt 2
  let wph_c = wph_t0 + wph_n*wph_tc
  let wph_cm = wph_c - 0.5n
  let wph_next = wph_c + wph_tc

  * CLK, WR_I, CLP and VDDC edges
  let wph_r = -1
  let wph_f = -1
  let wph_wr1 = -1
  let wph_wr0 = -1
  let wph_clp1 = -1
  let wph_clp0 = -1
  let wph_rest = -1
  let wph_wl0 = -1
  meas tran wph_r when v(clk)=$&wph_half rise=1 from=$&wph_cm to=$&wph_next
  if wph_r ge 0
    meas tran wph_f when v(clk)=$&wph_half fall=1 from=$&wph_r to=$&wph_next
    meas tran wph_wr1 when v(wr_i)=$&wph_half rise=1 from=$&wph_r to=$&wph_next
    meas tran wph_clp1 when v(clp)=$&wph_half rise=1 from=$&wph_r to=$&wph_next
    meas tran wph_wl0 when v(wl5)=$&wph_half fall=1 from=$&wph_r to=$&wph_next
  end
  if wph_wr1 ge 0
    meas tran wph_wr0 when v(wr_i)=$&wph_half fall=1 from=$&wph_wr1 to=$&wph_next
  end
  if wph_clp1 ge 0
    meas tran wph_clp0 when v(clp)=$&wph_half fall=1 from=$&wph_clp1 to=$&wph_next
  end
  if wph_clp0 ge 0
    meas tran wph_rest when v(vddc5)=$&wph_mid rise=1 from=$&wph_clp0 to=$&wph_next
  end

  * the flip, the last of the 16 cells, and the last bitline back up once WL is down
  let wph_flip = 0
  let wph_free = wph_wl0
  let wph_k = 0
  while wph_k lt 16
    let wph_x = -1
    if wph_r ge 0
      if wph_n eq 0
        meas tran wph_x when wph_q$&wph_k=0 rise=1 from=$&wph_r to=$&wph_next
      else
        meas tran wph_x when wph_z$&wph_k=0 fall=1 from=$&wph_r to=$&wph_next
      end
    end
    if wph_x lt 0
      let wph_flip = wph_fail
    end
    let wph_flip = max(wph_flip, wph_x)
    if wph_wl0 ge 0
      let wph_low = wph_up
      meas tran wph_low find wph_bl$&wph_k at=$&wph_wl0
      if wph_low lt wph_up
        let wph_back = -1
        meas tran wph_back when wph_bl$&wph_k=$&wph_up rise=1 from=$&wph_wl0 to=$&wph_next
        if wph_back lt 0
          let wph_free = wph_fail
        end
        let wph_free = max(wph_free, wph_back)
      end
    end
    let wph_k = wph_k + 1
  end

  let wph_need = wph_fail
  if wph_f ge 0 and wph_wr0 ge 0 and wph_rest ge 0 and wph_flip lt wph_fail
    let wph_need = ((wph_flip - wph_r) - (wph_wr0 - wph_f) - (wph_clp1 - wph_wr1) - (wph_rest - wph_clp0))*1e9
  end
  let wph_high = max(wph_high, wph_need)
  let wph_free_need = wph_fail
  if wph_wl0 ge 0 and wph_free lt wph_fail and wph_dpre lt wph_fail
    let wph_free_need = (wph_free - wph_r - wph_dpre)*1e9
  end
  let wph_cycle = max(wph_cycle, wph_free_need)
  let wph_n = wph_n + 1
end

echo "write_high_need_ns = $&wph_high"
echo "write_cycle_need_ns = $&wph_cycle"
