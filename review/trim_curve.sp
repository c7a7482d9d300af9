* trim_curve: thresholds of both comparators at six trim codes

vdd vdd 0 {vdd}
.include benches/lib/front_end.spice
.include benches/lib/reference.spice
.include benches/lib/slot_lines.spice

.control
let codes = vector(6)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let codes[3] = 128
let codes[4] = 192
let codes[5] = 255
let th_center = vector(4) * 0
let th_span = 0.2
let th_steps = 13
let th_warmup = 4
let index = 0
let code = 0
while index < 6
  let code = codes[index]
  alterparam codea = $&code
  alterparam codeb = $&code
  source benches/lib/threshold.ngs
  let threshold_a = 500 * (th_result0 + th_result1)
  let threshold_b = 500 * (th_result2 + th_result3)
  if index = 0
    echo "threshold_a_0_mv = $&threshold_a"
    echo "threshold_b_0_mv = $&threshold_b"
  end
  if index = 1
    echo "threshold_a_64_mv = $&threshold_a"
    echo "threshold_b_64_mv = $&threshold_b"
  end
  if index = 2
    echo "threshold_a_127_mv = $&threshold_a"
    echo "threshold_b_127_mv = $&threshold_b"
  end
  if index = 3
    echo "threshold_a_128_mv = $&threshold_a"
    echo "threshold_b_128_mv = $&threshold_b"
  end
  if index = 4
    echo "threshold_a_192_mv = $&threshold_a"
    echo "threshold_b_192_mv = $&threshold_b"
  end
  if index = 5
    echo "threshold_a_255_mv = $&threshold_a"
    echo "threshold_b_255_mv = $&threshold_b"
  end
  let index = index + 1
end
.endc
.end
