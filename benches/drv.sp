Velsel gate driver bench

* Drive end from an inverter for a real edge
vdd vdd 0 {vdd}
vpulse in 0 pulse(0 {vdd} 20n 0.2n 0.2n 100n 200n)
xinv in end vdd 0 velsel_inv
xdut end gn gp vdd 0 velsel_drv

* Load the driver with one switch on the loaded bus
vsrc src 0 dc 1.65
rsrc src a 1k
xtg a y gn gp vdd 0 velsel_tg
rload y 0 10k
cload y 0 5p

.control
save end gn gp vdd
let open_worst = 0
let close_worst = 0
let skew_worst = 0

* Repeat at both ends and the middle of the input range
foreach level 0.2 1.65 3.1
  alter vsrc dc = $level
  tran 10p 220n
  let supply = v(vdd)[0]
  let mid = supply / 2
  let low = 0.1 * supply
  let high = 0.9 * supply

  * Time the opening edge, end falling at about 20 ns
  meas tran end_fall when v(end)=$&mid fall=1
  meas tran gn_off when v(gn)=$&low fall=1
  meas tran gp_off when v(gp)=$&high rise=1
  meas tran gn_fall when v(gn)=$&mid fall=1
  meas tran gp_rise when v(gp)=$&mid rise=1

  * Time the closing edge, end rising at about 120 ns
  meas tran end_rise when v(end)=$&mid rise=1
  meas tran gn_on when v(gn)=$&high rise=1
  meas tran gp_on when v(gp)=$&low fall=1
  meas tran gn_rise when v(gn)=$&mid rise=1
  meas tran gp_fall when v(gp)=$&mid fall=1

  * Keep the later gate of each edge and the worst input level
  let open_time = (gn_off - end_fall) * 1e9
  if gp_off > gn_off
    let open_time = (gp_off - end_fall) * 1e9
  end
  let close_time = (gn_on - end_rise) * 1e9
  if gp_on > gn_on
    let close_time = (gp_on - end_rise) * 1e9
  end
  let skew_open = abs(gn_fall - gp_rise) * 1e9
  let skew_close = abs(gn_rise - gp_fall) * 1e9
  echo "input $level V: open $&open_time ns, close $&close_time ns, skew $&skew_open / $&skew_close ns"

  if open_time > open_worst
    let open_worst = open_time
  end
  if close_time > close_worst
    let close_worst = close_time
  end
  if skew_open > skew_worst
    let skew_worst = skew_open
  end
  if skew_close > skew_worst
    let skew_worst = skew_close
  end
  destroy all
end

let t_open_ns = open_worst
let t_close_ns = close_worst
let skew_ns = skew_worst
print t_open_ns t_close_ns skew_ns
.endc
