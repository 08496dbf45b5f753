* Phase generator timing over two conversions

.include ../ip/phase_gen.sp

* supply ramps from zero, so the latches start from a defined state
vdd vdd 0 pwl(0 0 20n {vdd})

* 20 MHz clock, rising edges at multiples of 50 ns
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xrclk clk_src clk 0 rsil w=0.5u l=14.3u b=0

* controller outputs, 0.5 ns after the rising clk edge
* A conversion is 20 clocks from 100 ns on: first in clocks 0 and 1, amp in odd clocks.
vamp amp_src 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 49.8n 100n)
vfirst first_src 0 pulse(0 {vdd} 100.5n 0.2n 0.2n 99.8n 1u)
xramp amp_src amp 0 rsil w=0.5u l=14.3u b=0
xrfirst first_src first 0 rsil w=0.5u l=14.3u b=0

xdut clk amp first rst smp az ser tie phx phs t1x pha pa1 strobe vdd 0 phase_gen

* estimated gate loads of mdac, ota and the two comparators
xcrst rst 0 cparasitic c=110f
xcsmp smp 0 cparasitic c=60f
xcaz az 0 cparasitic c=105f
xcser ser 0 cparasitic c=80f
xctie tie 0 cparasitic c=75f
xcphx phx 0 cparasitic c=80f
xcphs phs 0 cparasitic c=80f
xct1x t1x 0 cparasitic c=60f
xcpha pha 0 cparasitic c=100f
xcpa1 pa1 0 cparasitic c=30f
xcstrobe strobe 0 cparasitic c=20f

.save v(vdd) v(clk) v(rst) v(smp) v(az) v(ser) v(tie) v(phx) v(phs) v(t1x) v(pha) v(pa1) v(strobe) i(vdd)

.tran 0.05n 2.15u uic

.control
set num_threads=1
run

* second conversion only, 1.095 us to 2.095 us
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let start = 1.095u
let stop = 2.095u

* sampling group and amplifying group, each as the pointwise maximum of its phases
let sampling = v(phx)
foreach name tie phs az rst smp
  let sampling = (sampling + v($name) + abs(sampling - v($name))) / 2
end
let amplifying = (v(pha) + v(pa1) + abs(v(pha) - v(pa1))) / 2

* least non-overlap between the groups, both edges of every clock
let nonoverlap = 1
let tie_least = 1
let tie_most = 0
let strobe_least = 1
let cycle = 1
while cycle le 10
  meas tran t_s_fall when sampling=$&half fall=$&cycle from=$&start
  meas tran t_a_rise when amplifying=$&half rise=$&cycle from=$&start
  meas tran t_a_fall when amplifying=$&half fall=$&cycle from=$&start
  meas tran t_s_rise when sampling=$&half rise=$&cycle from=$&start
  meas tran t_x_fall when v(phx)=$&half fall=$&cycle from=$&start
  meas tran t_t_fall when v(tie)=$&half fall=$&cycle from=$&start
  meas tran t_st_rise when v(strobe)=$&half rise=$&cycle from=$&start
  meas tran t_p_fall when v(pha)=$&half fall=$&cycle from=$&start
  let gap = t_a_rise - t_s_fall
  if gap lt nonoverlap
    let nonoverlap = gap
  end
  let gap = t_s_rise - t_a_fall
  if gap lt nonoverlap
    let nonoverlap = gap
  end
  let lead = t_x_fall - t_t_fall
  if lead lt tie_least
    let tie_least = lead
  end
  if lead gt tie_most
    let tie_most = lead
  end
  let lead = t_p_fall - t_st_rise
  if lead lt strobe_least
    let strobe_least = lead
  end
  let cycle = cycle + 1
end

* complements: t1x against phs, ser against az
let complement = 1
let cycle = 1
while cycle le 9
  meas tran t_phs_rise when v(phs)=$&half rise=$&cycle from=$&start
  meas tran t_phs_fall when v(phs)=$&half fall=$&cycle from=$&start
  meas tran t_t1x_fall when v(t1x)=$&half fall=$&cycle from=$&start
  meas tran t_t1x_rise when v(t1x)=$&half rise=$&cycle from=$&start
  let gap = t_phs_rise - t_t1x_fall
  if gap lt complement
    let complement = gap
  end
  let gap = t_t1x_rise - t_phs_fall
  if gap lt complement
    let complement = gap
  end
  let cycle = cycle + 1
end
meas tran t_az_rise when v(az)=$&half rise=1 from=$&start
meas tran t_az_fall when v(az)=$&half fall=1 from=$&start
meas tran t_ser_fall when v(ser)=$&half fall=1 from=$&start
meas tran t_ser_rise when v(ser)=$&half rise=1 from=$&start
let gap = t_az_rise - t_ser_fall
if gap lt complement
  let complement = gap
end
let gap = t_ser_rise - t_az_fall
if gap lt complement
  let complement = gap
end

* rst width
meas tran t_r_rise when v(rst)=$&half rise=1 from=$&start
meas tran t_r_fall when v(rst)=$&half fall=1 from=$&start
let rst_ns = (t_r_fall - t_r_rise) * 1e9

* glitches
* Every phase must rise exactly as often as expected, counted at 20% and at 80% of vdd.
compose expected values 10 10 9 9 1 1 1 1 10 1 10
let window = (time ge start) * (time le stop)
let points = length(time)
let window = window[1,points-1]
let glitches = 0
let index = 0
foreach name phx tie phs t1x az ser rst smp pha pa1 strobe
  let above = v($name) gt 0.2 * supply
  let rises = above[1,points-1] - above[0,points-2]
  let count_low = mean((rises gt 0.5) * window) * (points - 1)
  let above = v($name) gt 0.8 * supply
  let rises = above[1,points-1] - above[0,points-2]
  let count_high = mean((rises gt 0.5) * window) * (points - 1)
  let glitches = glitches + abs(count_low - expected[index]) + abs(count_high - expected[index])
  let index = index + 1
end
let glitches = floor(glitches + 0.5)

let nonoverlap_ns = nonoverlap * 1e9
let tie_lead_ns = tie_least * 1e9
let tie_lead_max_ns = tie_most * 1e9
let strobe_lead_ns = strobe_least * 1e9
let complement_ns = complement * 1e9
meas tran idd_avg avg i(vdd) from=$&start to=$&stop
let clock_uw = -idd_avg * supply * 1e6
print nonoverlap_ns complement_ns tie_lead_ns tie_lead_max_ns strobe_lead_ns rst_ns glitches clock_uw
.endc

.end
