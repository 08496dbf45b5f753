Auto-zero memory of the converter: cycle 1 after a residue of +VR/2 and of -VR/2

* Two copies as in the settle bench convert x = 0.6 V and x = 0.2 V at gain one (r1 = +VR/2 and
* -VR/2), then both convert x = 0.4 V in a second cycle 1 with a 200 ns amplifying clock. What the
* auto-zero and the C2 reset keep of the first residue is the difference of the second residues.

.include ../ip/bias.sp
.include ../ip/phase_gen.sp
.include ../ip/ota.sp
.include ../ip/mdac.sp
.include ../ip/strongarm.sp

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* clock and controller outputs, the latter 0.5 ns after each rising clk edge
vclk clk_s 0 pwl(0 0 2n 0 2.2n {vdd} 27n {vdd} 27.2n 0 52n 0 52.2n {vdd} 77n {vdd} 77.2n 0
+ 102n 0 102.2n {vdd} 127n {vdd} 127.2n 0 152n 0 152.2n {vdd} 177n {vdd} 177.2n 0 352n 0 352.2n {vdd})
vamp amp_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0 52.5n 0 52.7n {vdd} 102.5n {vdd} 102.7n 0 152.5n 0
+ 152.7n {vdd} 352.5n {vdd} 352.7n 0)
vfirst first_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 352.5n {vdd} 352.7n 0)
vlow low_s 0 0

* references and inputs, which move to x = 0.4 V in the first amplifying clock
vvrp vrp_s 0 0.8
vvrn vrn_s 0 0.4
vvcm vcm_s 0 0.6
vvra vra_s 0 0.4
vvcal vcal_s 0 0.9
vpos pos_s 0 pwl(0 1.0 70n 1.0 71n 0.8)
vneg neg_s 0 pwl(0 0.6 70n 0.6 71n 0.8)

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
* node see only capacitors. 1 G resistors give them the operating point of a conversion and are
* negligible within the run.
rxp xmdac.xp vcm 1g
rxn xmdac.xn vcm 1g
rinn ota_inn outp 1g
rinp ota_inp outn 1g
bcm cmset 0 v = v(xota.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcm cmset xota.cmctl 1g
.ends copy

x1 pos_s low_s clk_s amp_s first_s low_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv op1 on1 ip1 in1 pha1 copy
x2 neg_s low_s clk_s amp_s first_s low_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv op2 on2 ip2 in2 pha2 copy

* a path to ground for the capacitor-only nodes; with 1e12 the two copies found no operating point at tt
.option rshunt=1e11

* latches at their state after a conversion while the operating point is found, as in the settle bench
.ic v(x1.q_hi)=0 v(x1.q_hi_b)=1 v(x1.q_lo)=0 v(x1.q_lo_b)=1
.ic v(x2.q_hi)=0 v(x2.q_hi_b)=1 v(x2.q_lo)=0 v(x2.q_lo_b)=1
.ic v(x1.xmdac.d_hi_m)=0 v(x1.xmdac.d_hi_mb)=1 v(x1.d_hi)=0 v(x1.xmdac.d_lo_m)=0 v(x1.xmdac.d_lo_mb)=1 v(x1.d_lo)=0
.ic v(x1.xmdac.force_en_m)=0 v(x1.xmdac.force_en_mb)=1 v(x1.xmdac.force_en_h)=0 v(x1.xmdac.force_d_m)=0 v(x1.xmdac.force_d_mb)=1 v(x1.xmdac.force_d_h)=0
.ic v(x1.xphases.cycle_one)=0 v(x1.xphases.cycle_one_n)=1
.ic v(x2.xmdac.d_hi_m)=0 v(x2.xmdac.d_hi_mb)=1 v(x2.d_hi)=0 v(x2.xmdac.d_lo_m)=0 v(x2.xmdac.d_lo_mb)=1 v(x2.d_lo)=0
.ic v(x2.xmdac.force_en_m)=0 v(x2.xmdac.force_en_mb)=1 v(x2.xmdac.force_en_h)=0 v(x2.xmdac.force_d_m)=0 v(x2.xmdac.force_d_mb)=1 v(x2.xmdac.force_d_h)=0
.ic v(x2.xphases.cycle_one)=0 v(x2.xphases.cycle_one_n)=1
.ic v(x1.xbias.sense)=0 v(x1.xbias.enable)=1
.ic v(x2.xbias.sense)=0 v(x2.xbias.enable)=1

.save v(op1) v(on1) v(op2) v(on2) v(x1.xmdac.azp) v(x1.xmdac.azn) v(x2.xmdac.azp) v(x2.xmdac.azn)
+ v(ip1) v(in1) v(ip2) v(in2)

.control
set num_threads=1
tran 0.05n 352n

let vod1 = v(op1) - v(on1)
let vod2 = v(op2) - v(on2)
let caz1 = (v(x1.xmdac.azp) - v(in1)) - (v(x1.xmdac.azn) - v(ip1))
let caz2 = (v(x2.xmdac.azp) - v(in2)) - (v(x2.xmdac.azn) - v(ip2))
meas tran first_pos find vod1 at=99n
meas tran first_neg find vod2 at=99n
meas tran second_pos find vod1 at=351n
meas tran second_neg find vod2 at=351n
meas tran caz_pos find caz1 at=300n
meas tran caz_neg find caz2 at=300n

* The summing-node leftover e reaches the cycle-1 residue as about 3.1 e at gain one.
let residue_step_mv = (second_pos - second_neg) * 1000
let leftover_uv = abs(residue_step_mv) / 3.1 * 1000
let caz_step_uv = (caz_pos - caz_neg) * 1e6
let memory_ppm = residue_step_mv / ((first_pos - first_neg) * 1000) * 1e6
print first_pos first_neg residue_step_mv leftover_uv caz_step_uv memory_ppm
.endc
.end
