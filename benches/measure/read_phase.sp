* Phase needs of the read slice, included at the end of its control section: the shortest CLK
* high phase that the reads of cycle 0 (a 1 from row 12) and cycle 1 (a 0 from row 3) need, and
* the shortest CLK low phase after the read of 0. A measure that fails keeps the value set just
* before it, so each is primed with a value that fails the figure it feeds.
*
* A high phase needs LEN open until the last DOUT bit has crossed 50%. When CLK falls early,
* RD_I follows it and closes LEN, so the need is that crossing less the chain from CLK to RD_I
* falling and from RD_I to LEN (taken as LEN's rise after RSO's, through the same gate). In the
* read of 1 only the bits that start low are timed, since a latch that already holds a 1 does not
* move. A low phase needs every bitline back above 90% of VDD by the time the next cycle's
* precharge ends (PRE_N rising after CLK, taken at the start of cycle 1).

meas tran rph_tc find v(kclk) at=1n
meas tran rph_t0 find v(kstart) at=1n
meas tran rph_vd find v(kvdd) at=1n
let rph_half = 0.5*rph_vd
let rph_up = 0.9*rph_vd
let rph_fail = 1000

* the 16 bitlines, column 0's first
let rph_bl0 = v(xcol.bl)
let rph_bl1 = v(bl1)
let rph_bl2 = v(bl2)
let rph_bl3 = v(bl3)
let rph_bl4 = v(bl4)
let rph_bl5 = v(bl5)
let rph_bl6 = v(bl6)
let rph_bl7 = v(bl7)
let rph_bl8 = v(bl8)
let rph_bl9 = v(bl9)
let rph_bl10 = v(bl10)
let rph_bl11 = v(bl11)
let rph_bl12 = v(bl12)
let rph_bl13 = v(bl13)
let rph_bl14 = v(bl14)
let rph_bl15 = v(bl15)

let rph_high = 0
let rph_low = rph_fail
let rph_n = 0
while rph_n lt 2
  let rph_c = rph_t0 + rph_n*rph_tc
  let rph_cm = rph_c - 0.5n
  let rph_next = rph_c + rph_tc

  * CLK, RD_I, RSO, LEN and PRE_N edges
  let rph_r = -1
  let rph_f = -1
  let rph_rd0 = -1
  let rph_rso = -1
  let rph_len = -1
  let rph_pre = -1
  meas tran rph_r when v(clk)=$&rph_half rise=1 from=$&rph_cm to=$&rph_next
  if rph_r ge 0
    meas tran rph_f when v(clk)=$&rph_half fall=1 from=$&rph_r to=$&rph_next
    meas tran rph_rso when v(rso)=$&rph_half rise=1 from=$&rph_r to=$&rph_next
    meas tran rph_len when v(len)=$&rph_half rise=1 from=$&rph_r to=$&rph_next
    meas tran rph_pre when v(pre_n)=$&rph_half rise=1 from=$&rph_r to=$&rph_next
  end
  if rph_f ge 0
    meas tran rph_rd0 when v(rd_i)=$&rph_half fall=1 from=$&rph_f to=$&rph_next
  end

  * the last DOUT bit to cross
  let rph_last = rph_r
  let rph_b = 0
  while rph_b lt 16
    if rph_r ge 0
      let rph_x = -1
      if rph_n eq 0
        let rph_start = rph_half
        meas tran rph_start find v(dout$&rph_b) at=$&rph_r
        if rph_start lt rph_half
          meas tran rph_x when v(dout$&rph_b)=$&rph_half rise=1 from=$&rph_r to=$&rph_next
          if rph_x lt 0
            let rph_last = rph_fail
          end
        end
      else
        meas tran rph_x when v(dout$&rph_b)=$&rph_half fall=1 from=$&rph_r to=$&rph_next
        if rph_x lt 0
          let rph_last = rph_fail
        end
      end
      let rph_last = max(rph_last, rph_x)
    end
    let rph_b = rph_b + 1
  end

  let rph_need = rph_fail
  if rph_r ge 0 and rph_f ge 0 and rph_rd0 ge 0 and rph_rso ge 0 and rph_len ge 0 and rph_last lt rph_fail
    let rph_need = ((rph_last - rph_r) - (rph_rd0 - rph_f) - (rph_len - rph_rso))*1e9
  end
  let rph_high = max(rph_high, rph_need)

  * after the read of 0, the last bitline back up, against cycle 1's precharge
  if rph_n eq 1 and rph_f ge 0 and rph_pre ge 0
    let rph_free = rph_f
    let rph_k = 0
    while rph_k lt 16
      let rph_back = -1
      meas tran rph_back when rph_bl$&rph_k=$&rph_up rise=1 from=$&rph_f to=$&rph_next
      if rph_back lt 0
        let rph_free = rph_fail
      end
      let rph_free = max(rph_free, rph_back)
      let rph_k = rph_k + 1
    end
    if rph_free lt rph_fail
      let rph_low = ((rph_free - rph_f) - (rph_pre - rph_r))*1e9
    end
  end
  let rph_n = rph_n + 1
end

echo "read_high_need_ns = $&rph_high"
echo "read_low_need_ns = $&rph_low"
