Residue settling of mdac and ota in the cycle-1 amplifying clock

* The converter with its own bias block, phase generator, comparators and the column's wire loads
* runs four cases one after the other: dark at both gains, full scale at gain one, and at gain two
* the largest step that stays in range (V_O = 0.8 V, x = 0.4 V, r1 near +0.4 V). Each run opens in
* the last amplifying clock of a conversion, then gives cycle 1 a 50 ns sampling clock and a 200 ns
* amplifying clock, so the final value is the value just before the closing strobe. The cases run
* apart because four copies in one deck found no operating point at ff_hot and -20 C, where each
* copy alone converges at once.

.include ../ip/bias.sp
.include ../ip/phase_gen.sp
.include ../ip/ota.sp
.include ../ip/mdac.sp
.include ../ip/strongarm.sp

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* clock and controller outputs, the latter 0.5 ns after each rising clk edge
vclk clk_s 0 pwl(0 0 2n 0 2.2n {vdd} 27n {vdd} 27.2n 0 52n 0 52.2n {vdd} 77n {vdd} 77.2n 0
+ 252n 0 252.2n {vdd})
vamp amp_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0 52.5n 0 52.7n {vdd} 252.5n {vdd} 252.7n 0)
vfirst first_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 252.5n {vdd} 252.7n 0)
vgain eg_s 0 {eg_on * vdd}
vlow low_s 0 0

* references and inputs
vvrp vrp_s 0 0.8
vvrn vrn_s 0 0.4
vvcm vcm_s 0 0.6
vvra vra_s 0 0.4
vvcal vcal_s 0 0.9
vinput vin_s 0 {vin_level}
.param vin_level=0.4125 eg_on=0

.subckt copy vin_s eg_s clk_s amp_s first_s low_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv
+ outp outn ota_inp ota_inn pha
xr_clk clk_s clk 0 rsil w=0.5u l=14.3u b=0
xr_amp amp_s amp 0 rsil w=0.5u l=14.3u b=0
xr_first first_s first 0 rsil w=0.5u l=14.3u b=0
xr_eg eg_s eg 0 rsil w=0.5u l=14.3u b=0
xr_low low_s low 0 rsil w=0.5u l=14.3u b=0
xr_vo vin_s vo 0 rsil w=0.5u l=14.3u b=0
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vra vra_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0

* bias, with the CDS amplifier's and column load's input diodes on its other outputs
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xl_cds ib_cds ib_cds vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col ib_col ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xphases clk amp first rst smp az ser tie phx phs t1x pha pa1 strobe vdd 0 phase_gen
xmdac vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn rst smp az ser tie phx phs t1x pha pa1
+ eg low low low q_hi q_lo d_hi d_lo vdd 0 mdac
xota ota_inp ota_inn outp outn vcm ib_ota phx pha vdd 0 ota
xcompare_hi outp outn strobe q_hi q_hi_b vdd 0 strongarm
xcompare_lo outn outp strobe q_lo q_lo_b vdd 0 strongarm

* wire loads as in the column
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f
xwire_strobe strobe 0 cparasitic c=8f
xwire_rst rst 0 cparasitic c=6f
xwire_smp smp 0 cparasitic c=6f
xwire_az az 0 cparasitic c=6f
xwire_ser ser 0 cparasitic c=6f
xwire_tie tie 0 cparasitic c=6f
xwire_phx phx 0 cparasitic c=8f
xwire_phs phs 0 cparasitic c=6f
xwire_t1x t1x 0 cparasitic c=6f
xwire_pha pha 0 cparasitic c=8f
xwire_pa1 pa1 0 cparasitic c=6f
xwire_q_hi q_hi 0 cparasitic c=3f
xwire_q_lo q_lo 0 cparasitic c=3f
xwire_ib_ota ib_ota 0 cparasitic c=10f

* The run opens in an amplifying clock, where the summing nodes, the OTA inputs and the CMFB control
* node see only capacitors. With hints = 1, 1 G resistors give them the operating point of a conversion.
* The transient runs with hints = 0 and holds those nodes and the OTA outputs at that point through .ic,
* so nothing but the circuit acts on them in the run. Left in, the hints from the OTA inputs to the outputs
* took 0.31 to 0.40 mV off every residue in the 200 ns clock.
.if (hints == 1)
rxp xmdac.xp vcm 1g
rxn xmdac.xn vcm 1g
rinn ota_inn outp 1g
rinp ota_inp outn 1g
bcm cmset 0 v = v(xota.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcm cmset xota.cmctl 1g
.endif
.ends copy

x1 vin_s eg_s clk_s amp_s first_s low_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv op on ip in pha copy

* start of the floating nodes
* Each value is split into whole millivolts and a remainder in microvolts, so it keeps its digits at
* ngspice's default of six. The outputs are held too: with cmctl held alone, 25 uV on it moved their
* common mode by 130 mV (ff_hot, 85 C).
.param hints=1
+ coarse1=0.6 fine1=0 coarse2=0.6 fine2=0 coarse3=0.6 fine3=0 coarse4=0.6 fine4=0
+ coarse5=0.4 fine5=0 coarse6=0.6 fine6=0 coarse7=0.6 fine7=0
.if (hints == 0)
.ic v(x1.xmdac.xp)={coarse1 + fine1 * 1e-6} v(x1.xmdac.xn)={coarse2 + fine2 * 1e-6}
+ v(in)={coarse3 + fine3 * 1e-6} v(ip)={coarse4 + fine4 * 1e-6} v(x1.xota.cmctl)={coarse5 + fine5 * 1e-6}
+ v(op)={coarse6 + fine6 * 1e-6} v(on)={coarse7 + fine7 * 1e-6}
.endif

* Without a path to ground on the capacitor-only nodes the operating point fails at some corners.
* 1e12 ohm on every node moves a summing node by under a microvolt in the run. It also sits on every inner node
* of every device, so on an extracted block with one device a finger it loads the 1 G hints above: 1e11 pulled
* the extracted OTA's cmctl 0.11 V off its operating point.
.option rshunt=1e12

* The latches (comparator SR latches, decision and force hold latches, the cycle-1 flag, the bias
* start-up latch) take their states from the operating point. With hints or .ic for them it failed at
* ff_hot and -20 C.

.save v(op) v(on) v(ip) v(in) v(pha) v(vin_s) v(eg_s) v(vra_s) v(vrp_s) v(vrn_s) v(vdd)
+ v(x1.xmdac.xp) v(x1.xmdac.xn) v(x1.xota.cmctl)

.control
set num_threads=1

* cases: input level and gain
set levels = ( 0.4125 1.1875 0.4125 0.8 )
set gains = ( 0 0 1 1 )
set worst = 0
set errmax = 0
set cmdev = 0
set cmworst = 0
set fs_err = 0
set floating = ( x1.xmdac.xp x1.xmdac.xn in ip x1.xota.cmctl op on )

foreach k 1 2 3 4
  alterparam vin_level = $levels[$k]
  alterparam eg_on = $gains[$k]

* operating point with the hints
  alterparam hints = 1
  reset
  op
  foreach j 1 2 3 4 5 6 7
    let start = v($floating[$j])
    let coarse = floor(start * 1000) / 1000
    let fine = (start - coarse) * 1e6
    alterparam coarse$j = $&coarse
    alterparam fine$j = $&fine
  end

* run without them
  alterparam hints = 0
  reset
  tran 0.05n 252n

* Ideal residue with the nominal b = 1: x = vin - vrefa and VR = vrp - vrn, so
* r1 = x - VR at gain one and r1 = 2 x - VR at gain two.
  let vr = v(vrp_s) - v(vrn_s)
  let gain = 1 + v(eg_s) / v(vdd)
  let ideal_all = gain * (v(vin_s) - v(vra_s)) - vr
  let ideal = ideal_all[0]

  let phase = v(pha) / v(vdd)
  meas tran tpha when phase=0.5 rise=1 from=20n
  let vod = v(op) - v(on)
  meas tran final find vod at=251.5n
  let err = abs(vod - final)
  let ts = 0
  let tlast = 0
  meas tran tlast when err=0.5m cross=last from=$&tpha
  if tlast > 0
    let ts = tlast - tpha
  end
  let cm = (v(ip) + v(in)) / 2
  let tcm = tpha + 40n
  meas tran cm40 find cm at=$&tcm
  let dev = abs(cm40 - 0.6) * 1000
  let err_mv = abs(final - ideal) * 1000
  let tsn = ts * 1e9
  echo "case $k: vod_final = $&final ideal = $&ideal settle = $&tsn ns ota_cm = $&cm40 v"

  if err_mv > $errmax
    set errmax = "$&err_mv"
  end
  if $k = 2
    set fs_err = "$&err_mv"
  end
  if tsn > $worst
    set worst = "$&tsn"
  end
  if dev > $cmdev
    set cmdev = "$&dev"
    set cmworst = "$&cm40"
  end
end

let settle_ns = $worst
let final_err_mv = $errmax
let fs_residue_mv = $fs_err
let ota_cm_v = $cmworst
let ota_cm_dev_mv = $cmdev
print settle_ns final_err_mv fs_residue_mv ota_cm_v ota_cm_dev_mv
.endc
.end
