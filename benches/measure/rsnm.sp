* read margin figures of the 5T and the 6T, from the forced halves along Q - QB = c
let cc = v(c)
let n = length(cc)
let c0 = cc[0,n-2]

* square side along each 45-degree line, 5T then 6T
let side5 = ((v(x52.q) + v(x52.qb)) - (v(x51.q) + v(x51.qb))) / 2
let side6 = ((v(x62.q) + v(x62.qb)) - (v(x61.q) + v(x61.qb))) / 2
let margin = vector(2)
let k = 0
while k lt 2
  let side = side5
  if k eq 1
    let side = side6
  end
  let s0 = side[0,n-2]
  let s1 = side[1,n-1]

  * metastable point
  * The curves meet again near the rails, where rounding can flip the sign of the
  * difference, so only crossings in the middle half of the sweep count.
  let fall = (s0 gt 0) and (s1 le 0) and (abs(c0) lt 0.5 * vecmax(cc))
  let nfall = mean(fall) * length(fall)

  * smaller lobe; a cell left with one stable state reads 0
  let margin[k] = 0
  if nfall gt 0
    let cmeta = mean(fall * c0) * length(fall) / nfall
    let low = cc lt cmeta
    let lobe_q0 = 1000 * vecmax(side * low - 10 * (1 - low))
    let lobe_q1 = 1000 * vecmax(-side * (1 - low) - 10 * low)
    let margin[k] = min(lobe_q0, lobe_q1)
  end
  let k = k + 1
end
let rsnm = margin[0]
let rsnm6t = margin[1]
let advantage = rsnm - rsnm6t
echo "rsnm_mv = $&rsnm"
echo "rsnm6t_mv = $&rsnm6t"
echo "advantage_mv = $&advantage"
