LAGRIM buffer unit bench
.param amp=0.45 cm=0.55 freq=2.4g settle=5n enable=1
.csparam freq={freq}
.csparam settle={settle}

* supply
vdd vdd 0 {vdd}

* tank nodes, 180 ohm each
vtankp tank_p 0 sin({cm} {amp} {freq} 0 0 0)
vtankn tank_n 0 sin({cm} {amp} {freq} 0 0 180)
rtankp tank_p inp 180
rtankn tank_n inn 180

* bias, one diode-connected mirror unit on its own supply
vbias bias_supply 0 {vdd}
ibias bias_supply nbuf 100u
rbias bias_supply nbuf 1meg
xmbias nbuf nbuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* enable
ven enable_source 0 {enable*vdd}
ren enable_source en 1k

* buffer and its specified load
xbuf inp inn out nbuf en vdd 0 lagrim_buf
cload out 0 20f

.control
* run ten measured cycles after the settling time
let period = 1/freq
let cycles = 10
let stop_time = settle + (cycles + 2)*period
tran 0.5p $&stop_time
let half = v(vdd)[0]/2
let fail = 0

* find the mean of inp
let window_end = settle + cycles*period
meas tran inp_mean avg v(inp) from=$&settle to=$&window_end

* measure each cycle
let search_from = settle
let delay_sum = 0
let duty_sum = 0
let low_worst = -1
let high_worst = 10
let k = 0
while k < cycles
  let input_rise = 0
  meas tran input_rise when v(inp)=$&inp_mean rise=1 from=$&search_from
  let output_rise = 0
  meas tran output_rise when v(out)=$&half rise=1 from=$&input_rise
  let output_fall = 0
  meas tran output_fall when v(out)=$&half fall=1 from=$&output_rise
  let next_rise = 0
  meas tran next_rise when v(out)=$&half rise=1 from=$&output_fall
  let cycle_end = input_rise + period
  let low = 10
  meas tran low min v(out) from=$&input_rise to=$&cycle_end
  let high = -1
  meas tran high max v(out) from=$&input_rise to=$&cycle_end
  if input_rise le search_from
    let fail = 1
  end
  if output_rise le input_rise
    let fail = 1
  end
  if output_rise - input_rise ge period
    let fail = 1
  end
  if output_fall le output_rise
    let fail = 1
  end
  if next_rise le output_fall
    let fail = 1
  end
  if low ge 10
    let fail = 1
  end
  if high le -1
    let fail = 1
  end
  let delay_sum = delay_sum + output_rise - input_rise
  let duty_sum = duty_sum + (output_fall - output_rise)/(next_rise - output_rise)
  if low gt low_worst
    let low_worst = low
  end
  if high lt high_worst
    let high_worst = high
  end
  let search_from = input_rise + period/2
  let k = k + 1
end

* average supply current over the same cycles
meas tran supply_avg avg i(vdd) from=$&settle to=$&window_end

* print figures only from complete cycles
if fail eq 0
  let duty_pct = 100*duty_sum/cycles
  let delay_ps = 1e12*delay_sum/cycles
  let ibuf_ma = -1e3*supply_avg
  echo "duty_pct = $&duty_pct"
  echo "delay_ps = $&delay_ps"
  echo "ibuf_ma = $&ibuf_ma"
  echo "vout_min_v = $&low_worst"
  echo "vout_max_v = $&high_worst"
else
  echo "buf: a cycle lacks a crossing, no figures"
end

* check the disabled state at its operating point
alterparam enable=0
reset
op
let ioff_ua = -1e6*i(vdd)
let vout_off_v = v(out)
echo "ioff_ua = $&ioff_ua"
echo "vout_off_v = $&vout_off_v"
.endc
.end
