Igula gain ratio: the input step at two levels, each at gain one and at gain two, on one mismatch sample

* Four cycle-1 input steps run on the same capacitors: level one at gain one, then two, then level two at gain one
* and two. V_O comes from the bench through 200 ohm because the CDS gain is common to both gains and cancels in the
* ratio. Gain two over gain one is (G x - b VR) against b (x - VR), so the ratio of the residue steps is G/b.
* Phases come from bench sources. The OTA is biased from the bias block and loaded by the two comparators,
* strobed 1 ns before the end of each amplifying clock, and by the column's wire loads.

.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/mdac.sp
.include ../ip/strongarm.sp

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* phases: four cycles of 100 ns, sampling clock first
vrst rst_s 0 pwl(0 {vdd} 12n {vdd} 12.2n 0 100n 0 100.2n {vdd} 112n {vdd} 112.2n 0
+ 200n 0 200.2n {vdd} 212n {vdd} 212.2n 0 300n 0 300.2n {vdd} 312n {vdd} 312.2n 0)
vsmp smp_s 0 pwl(0 0 13n 0 13.2n {vdd} 48.5n {vdd} 48.7n 0 113n 0 113.2n {vdd} 148.5n {vdd} 148.7n 0
+ 213n 0 213.2n {vdd} 248.5n {vdd} 248.7n 0 313n 0 313.2n {vdd} 348.5n {vdd} 348.7n 0)
vaz az_s 0 pwl(0 {vdd} 48.5n {vdd} 48.7n 0 100n 0 100.2n {vdd} 148.5n {vdd} 148.7n 0
+ 200n 0 200.2n {vdd} 248.5n {vdd} 248.7n 0 300n 0 300.2n {vdd} 348.5n {vdd} 348.7n 0)
vtie tie_s 0 pwl(0 {vdd} 47.8n {vdd} 48n 0 100n 0 100.2n {vdd} 147.8n {vdd} 148n 0
+ 200n 0 200.2n {vdd} 247.8n {vdd} 248n 0 300n 0 300.2n {vdd} 347.8n {vdd} 348n 0)
vser ser_s 0 pwl(0 0 49.5n 0 49.7n {vdd} 99n {vdd} 99.2n 0 149.5n 0 149.7n {vdd}
+ 199n {vdd} 199.2n 0 249.5n 0 249.7n {vdd} 299n {vdd} 299.2n 0 349.5n 0 349.7n {vdd})
vpha pha_s 0 pwl(0 0 50n 0 50.2n {vdd} 98.5n {vdd} 98.7n 0 150n 0 150.2n {vdd} 198.5n {vdd} 198.7n 0
+ 250n 0 250.2n {vdd} 298.5n {vdd} 298.7n 0 350n 0 350.2n {vdd} 398.5n {vdd} 398.7n 0)
vstrobe strobe_s 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 2n 100n)
veg eg_s 0 pwl(0 0 99.5n 0 99.7n {vdd} 199.5n {vdd} 199.7n 0 299.5n 0 299.7n {vdd})
vhigh high_s 0 {vdd}
vlow low_s 0 0
xr_rst rst_s rst 0 rsil w=0.5u l=14.3u b=0
xr_smp smp_s smp 0 rsil w=0.5u l=14.3u b=0
xr_az az_s az 0 rsil w=0.5u l=14.3u b=0
xr_phx az_s phx 0 rsil w=0.5u l=14.3u b=0
xr_tie tie_s tie 0 rsil w=0.5u l=14.3u b=0
xr_ser ser_s ser 0 rsil w=0.5u l=14.3u b=0
xr_pha pha_s pha 0 rsil w=0.5u l=14.3u b=0
xr_pa1 pha_s pa1 0 rsil w=0.5u l=14.3u b=0
xr_eg eg_s eg 0 rsil w=0.5u l=14.3u b=0
xr_strobe strobe_s strobe 0 rsil w=0.5u l=14.3u b=0
xr_t1x high_s t1x 0 rsil w=0.5u l=14.3u b=0
xr_low low_s low 0 rsil w=0.5u l=14.3u b=0

* references and the two levels (V_O = 0.46 V, then 0.70 V)
vvrp vrp_s 0 0.8
vvrn vrn_s 0 0.4
vvcm vcm_s 0 0.6
vvra vra_s 0 0.4
vvcal vcal_s 0 0.9
vlevel vo_s 0 pwl(0 0.46 199.5n 0.46 199.7n 0.70)
xr_vo vo_s vo 0 rsil w=0.5u l=14.3u b=0
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vra vra_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0

* bias, with the CDS amplifier's and column load's input diodes on its other outputs
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xl_cds ib_cds ib_cds vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col ib_col ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* converter
xmdac vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn rst smp az ser tie phx low t1x pha pa1
+ eg low low low q_hi q_lo d_hi d_lo vdd 0 mdac
xota ota_inp ota_inn outp outn vcm ib_ota phx pha vdd 0 ota
xcompare_hi outp outn strobe q_hi q_hi_b vdd 0 strongarm
xcompare_lo outn outp strobe q_lo q_lo_b vdd 0 strongarm

* wire loads as in the column
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f
xwire_strobe strobe 0 cparasitic c=8f
xwire_q_hi q_hi 0 cparasitic c=3f
xwire_q_lo q_lo 0 cparasitic c=3f
xwire_ib_ota ib_ota 0 cparasitic c=10f

* The SR latches are bistable with both inputs idle, and the capacitor-only nodes need a path to ground,
* so the operating point gets a hint and 1e12 ohm on every node.
.nodeset v(q_hi)=0 v(q_hi_b)=1 v(q_lo)=0 v(q_lo_b)=1
.option rshunt=1e12
* The CMFB control node sees only capacitors; 1 G to its refreshed steady state gives it a start.
bcm cmset 0 v = v(xota.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcm cmset xota.cmctl 1g

.tran 0.1n 400n

.control
set num_threads=1
run

* residues at the end of each amplifying clock, just before the strobe
let vod = v(outp) - v(outn)
meas tran one_low find vod at=97.4n
meas tran two_low find vod at=197.4n
meas tran one_high find vod at=297.4n
meas tran two_high find vod at=397.4n
let ratio = (two_high - two_low) / (one_high - one_low)
let err_pct = 100 * (ratio / 2 - 1)
print ratio err_pct
.endc
.end
