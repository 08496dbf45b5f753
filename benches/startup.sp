Igula start-up from zero: bias copies at fast and slow ramps, whole column in both supply orders

* Bias copies, each with the next-stage diodes. Fast copies ramp in 20 ns, 1 us apart, so the start-up
* circuit itself sets the time; slow copies ramp in 200 us, one after the other, where the capacitor-coupled
* start-up gets almost no kick. a and c: vdd first; b and d: vddhv first.
vdda vdd_a 0 pwl(0 0 20n {vdd})
vhva vddhv_a 0 pwl(0 0 1u 0 1.02u {vddhv})
vddb vdd_b 0 pwl(0 0 1u 0 1.02u {vdd})
vhvb vddhv_b 0 pwl(0 0 20n {vddhv})
vddc vdd_c 0 pwl(0 0 200u {vdd})
vhvc vddhv_c 0 pwl(0 0 200u 0 400u {vddhv})
vddd vdd_d 0 pwl(0 0 200u 0 400u {vdd})
vhvd vddhv_d 0 pwl(0 0 200u {vddhv})

* next stages: OTA current-source diode, CDS amplifier diode (drain near 2.5 V), column-load diode
.subckt loads ib_ota ib_cds ib_col vdd vddhv vss
xota ib_ota ib_ota vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcds ib_cds ib_cds vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcol ib_col ib_col vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends loads

xa ota_a cds_a col_a vdd_a vddhv_a 0 bias
xb ota_b cds_b col_b vdd_b vddhv_b 0 bias
xc ota_c cds_c col_c vdd_c vddhv_c 0 bias
xd ota_d cds_d col_d vdd_d vddhv_d 0 bias
va1 ota_a lota_a 0
va2 lcds_a cds_a 0
va3 col_a lcol_a 0
vb1 ota_b lota_b 0
vb2 lcds_b cds_b 0
vb3 col_b lcol_b 0
vc1 ota_c lota_c 0
vc2 lcds_c cds_c 0
vc3 col_c lcol_c 0
vd1 ota_d lota_d 0
vd2 lcds_d cds_d 0
vd3 col_d lcol_d 0
xla lota_a lcds_a lcol_a vdd_a vddhv_a 0 loads
xlb lota_b lcds_b lcol_b vdd_b vddhv_b 0 loads
xlc lota_c lcds_c lcol_c vdd_c vddhv_c 0 loads
xld lota_d lcds_d lcol_d vdd_d vddhv_d 0 loads

.include ../ip/column.sp

* Whole columns with 1 us ramps, e: vdd first, f: vddhv first. The controller is held in reset, which drives s1
* high and every converter control pin low, and no clock runs: until the power-good lets S1 close, the CDS
* amplifier has no feedback, and only the power-good and the clamp keep V_O off the 1.2 V switches. No pixel row is
* selected, so only the column load holds the line.
vdde vdd_e 0 pwl(0 0 1u {vdd})
vhve vddhv_e 0 pwl(0 0 1u 0 2u {vddhv})
vddf vdd_f 0 pwl(0 0 1u 0 2u {vdd})
vhvf vddhv_f 0 pwl(0 0 1u {vddhv})
.subckt references vrp vrn vcm vrefa vrefc vcal
vrp_source vrp_s 0 pwl(0 0 1u 0.8)
vrn_source vrn_s 0 pwl(0 0 1u 0.4)
vcm_source vcm_s 0 pwl(0 0 1u 0.6)
vrefa_source vrefa_s 0 pwl(0 0 1u 0.4)
vrefc_source vrefc_s 0 pwl(0 0 1u 0.4125)
vcal_source vcal_s 0 pwl(0 0 1u 0.9)
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vrefa vrefa_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vrefc vrefc_s vrefc 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0
.ends references

xrefe vrp_e vrn_e vcm_e vrefa_e vrefc_e vcal_e references
xreff vrp_f vrn_f vcm_f vrefa_f vrefc_f vcal_f references
xcole col_e vrefc_e vrefa_e vcal_e vrp_e vrn_e vcm_e 0 0 0 vdd_e 0 0 0 0 0 d_hi_e d_lo_e vdd_e vddhv_e 0 column
xcolf col_f vrefc_f vrefa_f vcal_f vrp_f vrn_f vcm_f 0 0 0 vdd_f 0 0 0 0 0 d_hi_f d_lo_f vdd_f vddhv_f 0 column

.save i(va1) i(va2) i(va3) i(vb1) i(vb2) i(vb3) i(vc1) i(vc2) i(vc3) i(vd1) i(vd2) i(vd3) i(vdda) i(vhva)
+ v(vdd_a) v(vddhv_a) v(vdd_b) v(vdd_c) v(vddhv_c) v(vdd_d) v(vdd_e) v(vdd_f)
+ v(xa.ngate) v(xb.ngate) v(xc.ngate) v(xd.ngate)
+ v(xa.cds_low) v(xb.cds_low) v(xc.cds_low) v(xd.cds_low)
+ v(xa.col_low) v(xb.col_low) v(xc.col_low) v(xd.col_low)
+ v(xcole.vo) v(xcolf.vo) v(xcole.xbias.cds_low) v(xcolf.xbias.cds_low) v(xcole.xbias.col_low)
+ v(xcolf.xbias.col_low) v(xcole.xbias.ngate) v(xcolf.xbias.ngate)

* The column copies stop with a time step too small at ss_cold -20 C with reltol 1e-3, while vddhv rises, and
* at tt and ss_cold -20 C with 1e-4 alone, on nodes that see only gates and capacitors early in the ramps
* (col_b, vrp_f). 1e12 ohm on every node, a picoampere a volt, lets them through. With the column load's gate on
* its 8 pF hold capacitor they stopped again near the power-good's release (vrp_f, vrefc_e) at one corner or
* another, and a charge tolerance of 1e-16 C lets every corner through.
.options reltol=1e-4 rshunt=1e12 chgtol=1e-16
.tran 5n 420u 0 2u

.control
set num_threads=1
run

* start-up time: from the later supply reaching its lowest operating value (1.14 V and 3.0 V) to the last
* moment that any output current of the copy is more than 10% off its final value
meas tran ready_a when v(vddhv_a)=2.999 rise=1
meas tran ready_b when v(vdd_b)=1.139 rise=1
meas tran ready_c when v(vddhv_c)=2.999 rise=1
meas tran ready_d when v(vdd_d)=1.139 rise=1
let tfin = length(time) - 1
let ready = vector(12)
let ready[0] = ready_a
let ready[1] = ready_a
let ready[2] = ready_a
let ready[3] = ready_b
let ready[4] = ready_b
let ready[5] = ready_b
let ready[6] = ready_c
let ready[7] = ready_c
let ready[8] = ready_c
let ready[9] = ready_d
let ready[10] = ready_d
let ready[11] = ready_d
let worst = -1
let n = 0
foreach name va1 va2 va3 vb1 vb2 vb3 vc1 vc2 vc3 vd1 vd2 vd3
  let cur = abs(i($name))
  let err = abs(cur / cur[tfin] - 1)
  let late = vecmax(time * (err gt 0.1)) - ready[n]
  if late gt worst
    let worst = late
  end
  let n = n + 1
end
let start_us = worst * 1e6
print start_us

* thin-oxide stress
* Every thin-oxide device of the column sits between vss and vdd except where the 3.3 V domain meets it: the
* bias block's hv outputs (cds_low and col_low behind their cascodes) and V_O at the converter's input switch,
* whose transmission gate sees V_O against both vss and vdd.
let peak = 0
foreach node vdd_a vdd_b vdd_c vdd_d vdd_e vdd_f xcole.vo xcolf.vo
  let stress = vecmax(abs(v($node)))
  if stress gt peak
    let peak = stress
  end
end
foreach node xa.cds_low xa.col_low xb.cds_low xb.col_low xc.cds_low xc.col_low xd.cds_low xd.col_low
  let stress = vecmax(abs(v($node)))
  if stress gt peak
    let peak = stress
  end
end
foreach node xcole.xbias.cds_low xcole.xbias.col_low xcolf.xbias.cds_low xcolf.xbias.col_low
  let stress = vecmax(abs(v($node)))
  if stress gt peak
    let peak = stress
  end
end
let gate_a = vecmax(abs(v(xa.cds_low) - v(xa.ngate)))
let gate_b = vecmax(abs(v(xb.cds_low) - v(xb.ngate)))
let gate_c = vecmax(abs(v(xc.cds_low) - v(xc.ngate)))
let gate_d = vecmax(abs(v(xd.cds_low) - v(xd.ngate)))
let gate_e = vecmax(abs(v(xcole.xbias.cds_low) - v(xcole.xbias.ngate)))
let gate_f = vecmax(abs(v(xcolf.xbias.cds_low) - v(xcolf.xbias.ngate)))
let switch_e = vecmax(abs(v(xcole.vo) - v(vdd_e)))
let switch_f = vecmax(abs(v(xcolf.vo) - v(vdd_f)))
foreach name gate_a gate_b gate_c gate_d gate_e gate_f switch_e switch_f
  if $name gt peak
    let peak = $name
  end
end
let lv_peak_v = peak
print lv_peak_v
let vo_peak_v = vecmax(v(xcole.vo))
if vecmax(v(xcolf.vo)) gt vo_peak_v
  let vo_peak_v = vecmax(v(xcolf.vo))
end
print vo_peak_v

* currents and bias power of the first copy at the end of the run
let ota_ua = abs(i(va1)[tfin]) * 1e6
let cds_ua = abs(i(va2)[tfin]) * 1e6
let col_ua = abs(i(va3)[tfin]) * 1e6
print ota_ua cds_ua col_ua
let core_ua = abs(i(vdda)[tfin]) * 1e6 - ota_ua
let hv_ua = abs(i(vhva)[tfin]) * 1e6 - cds_ua - col_ua
let bias_uw = v(vdd_a)[tfin] * core_ua + v(vddhv_a)[tfin] * hv_ua
print bias_uw
.endc

.end
