LAGRIM buffer unit bench
.param amp=0.45 freq=2.4g cm_on=0.8 cm_off=0.8 enable=1 sequence=0
.param t_rise=1n t_fall=22n t_again=23n
.param sequences=1
.csparam vsupply={vdd}
.csparam sequences={sequences}

* supply the buffer alone
vdd vdd 0 {vdd}

* build each tank node from a common mode, an envelope and a sine
* In steady state the envelope stays at 1 and the common mode at cm_on. In a
* sequence the common mode sits at cm_off while en is low and moves 1.1 V in
* 1.5 ns once the tails switch.
vcommon common 0 pwl(0 {sequence ? cm_off : cm_on}
+ {t_rise+0.5n} {sequence ? cm_off : cm_on} {t_rise+2n} {cm_on}
+ {t_fall+0.3n} {cm_on} {t_fall+1.8n} {sequence ? cm_off : cm_on}
+ {t_again+0.9n} {sequence ? (cm_on + 0.75*(cm_off - cm_on)) : cm_on}
+ {t_again+2.4n} {cm_on})
venvelope envelope 0 pwl(0 {sequence ? 0 : 1} {t_rise+2n} {sequence ? 0 : 1} {t_rise+5n} 1
+ {t_fall} 1 {t_fall+1n} {sequence ? 0 : 1} {t_again+2.4n} {sequence ? 0 : 1} {t_again+5.4n} 1)
btankp tank_source 0 v = v(common) + amp*v(envelope)*sin(2*pi*freq*time)
btankn tank_n_source 0 v = v(common) - amp*v(envelope)*sin(2*pi*freq*time)
vprobe tank_p tank_source dc 0 ac 1
vprobe_n tank_n tank_n_source dc 0 ac 1 180
rtankp tank_p inp 180
rtankn tank_n inn 180

* bias one mirror unit from its own supply
vbias bias_supply 0 {vdd}
ibias bias_supply nbuf 100u
rbias bias_supply nbuf 1meg
xmirror_unit nbuf nbuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* enable through 1 kohm with a 0.1 ns edge
ven enable_source 0 pwl(0 {(1 - sequence)*enable*vdd} {t_rise} {(1 - sequence)*enable*vdd}
+ {t_rise+0.1n} {enable*vdd} {t_fall} {enable*vdd} {t_fall+0.1n} {(1 - sequence)*enable*vdd}
+ {t_again} {(1 - sequence)*enable*vdd} {t_again+0.1n} {enable*vdd})
ren enable_source en 1k

* load the buffer with 20 fF
xbuf inp inn out nbuf en vdd 0 lagrim_buf
cload out 0 20f

.control
set wr_singlescale
setplot const
let tenth = vsupply/10
let half = vsupply/2

* measure the input load at 2.4 GHz, driven as the tanks drive it
op
ac lin 1 2.4g 2.4g
let admittance = (v(tank_p) - v(inp))/(180*v(inp))
let cin_ff = 1e15*imag(admittance)/(2*pi*2.4e9)
let rin_kohm = 1e-3/real(admittance)
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
destroy all

* run each steady case: amplitude 0.16 and 0.65 V at 2.15 and 2.70 GHz, and the
* typical 0.42 V at 2.37 GHz of the run bench
let fail_any = 0
let duty_low = 100
let duty_high = 0
let delay_high = 0
let current_high = 0
let swing_low = 10
let out_low_worst = -1
let out_high_worst = 10
let settle = 8n
let cycles = 10
foreach index 1 2 3 4 5
  if $index = 5
    set case = typical
    let a = 0.42
    let f = 2.37e9
  end
  if $index = 1
    set case = small_slow
    let a = 0.16
    let f = 2.15e9
  end
  if $index = 2
    set case = small_fast
    let a = 0.16
    let f = 2.7e9
  end
  if $index = 3
    set case = large_slow
    let a = 0.65
    let f = 2.15e9
  end
  if $index = 4
    set case = large_fast
    let a = 0.65
    let f = 2.7e9
  end
  alterparam amp = $&a
  alterparam freq = $&f
  reset
  let period = 1/f
  let stop_time = settle + (cycles + 2)*period
  let window_end = settle + cycles*period
  save all
  let keep_from = settle - 1n
  tran 0.5p $&stop_time $&keep_from
  let fail = 0

  * find the mean of inp
  meas tran inp_mean avg v(inp) from=$&settle to=$&window_end

  * measure each cycle
  let search_from = settle
  let delay_sum = 0
  let duty_sum = 0
  let low_worst = -1
  let high_worst = 10
  let cml_worst = 10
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
    let cml_low = 10
    meas tran cml_low min v(xbuf.cml_n) from=$&input_rise to=$&cycle_end
    let cml_high = -1
    meas tran cml_high max v(xbuf.cml_n) from=$&input_rise to=$&cycle_end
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
    if cml_high - cml_low lt cml_worst
      let cml_worst = cml_high - cml_low
    end
    let search_from = input_rise + period/2
    let k = k + 1
  end

  * average the supply current over the same cycles
  meas tran supply_avg avg i(vdd) from=$&settle to=$&window_end

  * print this case's figures
  if fail eq 0
    let duty_pct = 100*duty_sum/cycles
    let delay_ps = 1e12*delay_sum/cycles
    let ibuf_ma = -1e3*supply_avg
    let full = 0
    if low_worst lt tenth
      if high_worst gt vsupply - tenth
        let full = 1
      end
    end
    echo "duty_{$case}_pct = $&duty_pct"
    echo "delay_{$case}_ps = $&delay_ps"
    echo "ibuf_{$case}_ma = $&ibuf_ma"
    echo "cml_swing_{$case}_v = $&cml_worst"
    echo "full_swing_{$case} = $&full"
    if full eq 0
      let fail_any = 1
    end
    if duty_pct lt duty_low
      let duty_low = duty_pct
    end
    if duty_pct gt duty_high
      let duty_high = duty_pct
    end
    if delay_ps gt delay_high
      let delay_high = delay_ps
    end
    if ibuf_ma gt current_high
      let current_high = ibuf_ma
    end
    if cml_worst lt swing_low
      let swing_low = cml_worst
    end
    if low_worst gt out_low_worst
      let out_low_worst = low_worst
    end
    if high_worst lt out_high_worst
      let out_high_worst = high_worst
    end
  else
    echo "buf: $case lacks a crossing in some cycle"
    let fail_any = 1
  end

  * keep the large cases for the steady-state stress
  if a gt 0.5
    write steady_{$case}.raw
  end
  destroy all
end

* summarise the steady cases
if fail_any eq 0
  echo "full_swing = 1"
  echo "duty_min_pct = $&duty_low"
  echo "duty_max_pct = $&duty_high"
  echo "delay_max_ps = $&delay_high"
  echo "ibuf_ma = $&current_high"
  echo "cml_swing_min_v = $&swing_low"
  echo "vout_low_worst_v = $&out_low_worst"
  echo "vout_high_worst_v = $&out_high_worst"
else
  echo "full_swing = 0"
end

* run enable, disable and a second enable 1 ns later
* down: the tanks wait at vdd and fall 1.1 V; up: they wait low and rise 1.1 V
* A mismatch sweep sets sequences=0 and keeps the steady cases alone.
let runs = 2*sequences
foreach index 1 2
  if $index gt runs
    break
  end
  if $index = 1
    set direction = down
    let off_level = vsupply
    let on_level = vsupply - 1.1
  else
    set direction = up
    let off_level = 0
    let on_level = 1.1
  end
  alterparam sequence = 1
  alterparam amp = 0.65
  alterparam freq = 2.7e9
  alterparam cm_off = $&off_level
  alterparam cm_on = $&on_level
  reset
  save all
  tran 2p 45n

  * time the holds
  meas tran en_up when v(en)=$&half rise=1
  meas tran release_first when v(xbuf.done)=$&half rise=1
  meas tran en_down when v(en)=$&half fall=1
  * a hold conducts once its PMOS gate is below a fifth of vdd
  let hold_level = 0.2*vsupply
  meas tran engage_gates when v(xbuf.enable)=$&hold_level fall=1 from=$&en_down
  meas tran engage_senses when v(xbuf.disable)=$&half rise=1 from=$&en_down
  meas tran en_again when v(en)=$&half rise=2
  meas tran release_again when v(xbuf.done)=$&half rise=2
  let hold_ns = 1e9*(release_first - en_up)
  let hold_again_ns = 1e9*(release_again - en_again)
  let engage = engage_gates
  if engage_senses gt engage
    let engage = engage_senses
  end
  let engage_ns = 1e9*(engage - en_down)

  * find the coupled gates' extremes and the dip of nbuf at enable
  meas tran gate_p_max max v(xbuf.gate_p)
  meas tran gate_p_min min v(xbuf.gate_p)
  meas tran gate_n_max max v(xbuf.gate_n)
  meas tran gate_n_min min v(xbuf.gate_n)
  meas tran sense_n_max max v(xbuf.sense_n)
  meas tran sense_n_min min v(xbuf.sense_n)
  meas tran sense_p_max max v(xbuf.sense_p)
  meas tran sense_p_min min v(xbuf.sense_p)
  meas tran nbuf_rest avg v(nbuf) from=0 to=$&en_up
  let dip_end = en_up + 3n
  meas tran nbuf_low min v(nbuf) from=$&en_up to=$&dip_end
  meas tran nbuf_high max v(nbuf) from=$&en_up to=$&dip_end
  let gate_max = gate_p_max
  if gate_n_max gt gate_max
    let gate_max = gate_n_max
  end
  let gate_min = gate_p_min
  if gate_n_min lt gate_min
    let gate_min = gate_n_min
  end
  let sense_max = sense_n_max
  if sense_p_max gt sense_max
    let sense_max = sense_p_max
  end
  let sense_min = sense_n_min
  if sense_p_min lt sense_min
    let sense_min = sense_p_min
  end
  let nbuf_dip_mv = 1e3*(nbuf_rest - nbuf_low)
  let nbuf_rise_mv = 1e3*(nbuf_high - nbuf_rest)
  echo "hold_{$direction}_ns = $&hold_ns"
  echo "hold_again_{$direction}_ns = $&hold_again_ns"
  echo "engage_{$direction}_ns = $&engage_ns"
  echo "gate_max_{$direction}_v = $&gate_max"
  echo "gate_min_{$direction}_v = $&gate_min"
  echo "sense_max_{$direction}_v = $&sense_max"
  echo "sense_min_{$direction}_v = $&sense_min"
  echo "nbuf_dip_{$direction}_mv = $&nbuf_dip_mv"
  echo "nbuf_rise_{$direction}_mv = $&nbuf_rise_mv"
  write enable_{$direction}.raw
  destroy all
end

* check the disabled state at its operating point
alterparam sequence = 0
alterparam enable = 0
reset
op
let ioff_ua = -1e6*i(vdd)
let vout_off_v = v(out)
echo "ioff_ua = $&ioff_ua"
echo "vout_off_v = $&vout_off_v"
.endc
.end
