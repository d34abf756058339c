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

* the row's 16 cells and their bitlines
let wph_q0 = v(xcol0.xcell5.q) - v(xcol0.xcell5.qb)
let wph_q1 = v(xcol1.xcell5.q) - v(xcol1.xcell5.qb)
let wph_q2 = v(xcol2.xcell5.q) - v(xcol2.xcell5.qb)
let wph_q3 = v(xcol3.xcell5.q) - v(xcol3.xcell5.qb)
let wph_q4 = v(xcol4.xcell5.q) - v(xcol4.xcell5.qb)
let wph_q5 = v(xcol5.xcell5.q) - v(xcol5.xcell5.qb)
let wph_q6 = v(xcol6.xcell5.q) - v(xcol6.xcell5.qb)
let wph_q7 = v(xcol7.xcell5.q) - v(xcol7.xcell5.qb)
let wph_q8 = v(xcol8.xcell5.q) - v(xcol8.xcell5.qb)
let wph_q9 = v(xcol9.xcell5.q) - v(xcol9.xcell5.qb)
let wph_q10 = v(xcol10.xcell5.q) - v(xcol10.xcell5.qb)
let wph_q11 = v(xcol11.xcell5.q) - v(xcol11.xcell5.qb)
let wph_q12 = v(xcol12.xcell5.q) - v(xcol12.xcell5.qb)
let wph_q13 = v(xcol13.xcell5.q) - v(xcol13.xcell5.qb)
let wph_q14 = v(xcol14.xcell5.q) - v(xcol14.xcell5.qb)
let wph_q15 = v(xcol15.xcell5.q) - v(xcol15.xcell5.qb)
let wph_z0 = v(xcol0.xcell5.q) - 0.1*v(vddc5)
let wph_z1 = v(xcol1.xcell5.q) - 0.1*v(vddc5)
let wph_z2 = v(xcol2.xcell5.q) - 0.1*v(vddc5)
let wph_z3 = v(xcol3.xcell5.q) - 0.1*v(vddc5)
let wph_z4 = v(xcol4.xcell5.q) - 0.1*v(vddc5)
let wph_z5 = v(xcol5.xcell5.q) - 0.1*v(vddc5)
let wph_z6 = v(xcol6.xcell5.q) - 0.1*v(vddc5)
let wph_z7 = v(xcol7.xcell5.q) - 0.1*v(vddc5)
let wph_z8 = v(xcol8.xcell5.q) - 0.1*v(vddc5)
let wph_z9 = v(xcol9.xcell5.q) - 0.1*v(vddc5)
let wph_z10 = v(xcol10.xcell5.q) - 0.1*v(vddc5)
let wph_z11 = v(xcol11.xcell5.q) - 0.1*v(vddc5)
let wph_z12 = v(xcol12.xcell5.q) - 0.1*v(vddc5)
let wph_z13 = v(xcol13.xcell5.q) - 0.1*v(vddc5)
let wph_z14 = v(xcol14.xcell5.q) - 0.1*v(vddc5)
let wph_z15 = v(xcol15.xcell5.q) - 0.1*v(vddc5)
let wph_bl0 = v(xcol0.bl)
let wph_bl1 = v(xcol1.bl)
let wph_bl2 = v(xcol2.bl)
let wph_bl3 = v(xcol3.bl)
let wph_bl4 = v(xcol4.bl)
let wph_bl5 = v(xcol5.bl)
let wph_bl6 = v(xcol6.bl)
let wph_bl7 = v(xcol7.bl)
let wph_bl8 = v(xcol8.bl)
let wph_bl9 = v(xcol9.bl)
let wph_bl10 = v(xcol10.bl)
let wph_bl11 = v(xcol11.bl)
let wph_bl12 = v(xcol12.bl)
let wph_bl13 = v(xcol13.bl)
let wph_bl14 = v(xcol14.bl)
let wph_bl15 = v(xcol15.bl)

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
