Residue OTA loop gain in amplification and DC gain over the output range

* The loop is broken at the OTA outputs by a Tian probe on each side (a series voltage
* source and a shunt current source). Four AC runs give the differential and common-mode
* loop gains at the outputs, and two more the CMFB loop of the copy below. The mdac sits in
* its amplifying state with static phases (pha, ser, t1x high, the rest low), gain one, and
* its decoder forced to vcm on both C1 plates (force_en high, force_d low) as for a mid code.
* Every OTA copy has its own bias block and is loaded by the two comparators, held in reset as
* they are before the strobe, and by the column's wire loads.

.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/mdac.sp
.include ../ip/strongarm.sp

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
vhi hi_s 0 {vdd}
vlo lo_s 0 0
xr_hi hi_s hi 0 rsil w=0.5u l=14.3u b=0
xr_lo lo_s lo 0 rsil w=0.5u l=14.3u b=0

* references
vvrp vrp_s 0 0.8
vvrn vrn_s 0 0.4
vvcm vcm_s 0 0.6
vvra vra_s 0 0.4
vvcal vcal_s 0 0.9
vvo vo_s 0 0.8
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vra vra_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0
xr_vo vo_s vo 0 rsil w=0.5u l=14.3u b=0

* amplifier under test
xbias1 ib_ota1 ib_cds1 ib_col1 vdd vddhv 0 bias
xl_cds1 ib_cds1 ib_cds1 vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col1 ib_col1 ib_col1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_ib_ota1 ib_ota1 0 cparasitic c=10f
xmdac vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn lo lo lo hi lo lo lo hi hi lo
+ lo hi lo lo q_hi q_lo d_hi d_lo vdd 0 mdac
xota ota_inp ota_inn oap oan vcm ib_ota1 lo hi vdd 0 ota
xcompare_hi1 outp outn lo q_hi q_hi_b vdd 0 strongarm
xcompare_lo1 outn outp lo q_lo q_lo_b vdd 0 strongarm
xwire_outp1 outp 0 cparasitic c=10f
xwire_outn1 outn 0 cparasitic c=10f

* Tian probes
vprp outp oap dc 0 ac 0
vprn outn oan dc 0 ac 0
iprp 0 oap dc 0 ac 0
iprn 0 oan dc 0 ac 0

* The summing nodes and the OTA inputs float in this static state. 1 G resistors give them
* the operating point of a real conversion (summing nodes at vcm, OTA inputs at the auto-zero
* level) and are negligible above a kilohertz.
rxp xmdac.xp vcm 1g
rxn xmdac.xn vcm 1g
rinn ota_inn outp 1g
rinp ota_inp outn 1g

* The CMFB control node also sees only capacitors. Its refreshed steady state is set the same
* way, through 1 G.
bcm cmset 0 v = v(xota.vbref) + (v(oap) + v(oan)) / 2 - v(vcm)
rcm cmset xota.cmctl 1g

* CMFB loop. Its switched-capacitor loop closes inside the OTA and never crosses the probes
* above, so a second copy of the loop runs on ota_cmbreak, a bench copy of ip/ota.sp whose
* sink gates sit on their own node (cmgate). A Tian probe between cmctl and cmgate then breaks
* the CMFB control path with Cc and Cs in their pha connection and the outputs on the mdac.
* The copy must be kept equal to ip/ota.sp in every other line.
xbias2 ib_ota2 ib_cds2 ib_col2 vdd vddhv 0 bias
xl_cds2 ib_cds2 ib_cds2 vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col2 ib_col2 ib_col2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_ib_ota2 ib_ota2 0 cparasitic c=10f
xmdac2 vo vrefa vcal vrp vrn vcm outp2 outn2 ota_inp2 ota_inn2 lo lo lo hi lo lo lo hi hi lo
+ lo hi lo lo q_hi2 q_lo2 d_hi2 d_lo2 vdd 0 mdac
xota2 ota_inp2 ota_inn2 outp2 outn2 vcm ib_ota2 lo hi vdd 0 cmctl2 cmgate2 ota_cmbreak
xcompare_hi2 outp2 outn2 lo q_hi2 q_hi_b2 vdd 0 strongarm
xcompare_lo2 outn2 outp2 lo q_lo2 q_lo_b2 vdd 0 strongarm
xwire_outp2 outp2 0 cparasitic c=10f
xwire_outn2 outn2 0 cparasitic c=10f
vcmpr cmgate2 cmctl2 dc 0 ac 0
icmpr 0 cmctl2 dc 0 ac 0
rxp2 xmdac2.xp vcm 1g
rxn2 xmdac2.xn vcm 1g
rinn2 ota_inn2 outp2 1g
rinp2 ota_inp2 outn2 1g
bcm2 cmset2 0 v = v(xota2.vbref) + (v(outp2) + v(outn2)) / 2 - v(vcm)
rcm2 cmset2 cmctl2 1g

.subckt ota_cmbreak inp inn outp outn vcm ib phs pha vdd vss cmctl cmgate
xm_ref ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xm_b1 vbt ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xm_b3 vbref ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm_dt vbt vbt vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm_rep vbref vbref vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm1 foldn inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm2 foldp inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_t tail vbt vss vss sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xm3 foldp ib vdd vdd sg13_lv_pmos w=45u l=0.5u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u
xm4 foldn ib vdd vdd sg13_lv_pmos w=45u l=0.5u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u
xm5 outp gbp foldp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm6 outn gbn foldn vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xb_sfp vdd foldp lsp vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xb_sfbp lsp vbt vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_csp gbp lsp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xb_csbp gbp vbt vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb_sfn vdd foldn lsn vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xb_sfbn lsn vbt vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_csn gbn lsn vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xb_csbn gbn vbt vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm7 outp gnp srcp vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm8 outn gnn srcn vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm9 srcp cmgate vss vss sg13_lv_nmos w=30u l=2u ng=15 as=6p ad=6p ps=38u pd=38u
xm10 srcn cmgate vss vss sg13_lv_nmos w=30u l=2u ng=15 as=6p ad=6p ps=38u pd=38u
xc_sfp vss srcp lnp lnp sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xc_sfbp lnp ib vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc_csp gnp lnp vss vss sg13_lv_nmos w=0.65u l=2u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
xc_csbp gnp ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xc_sfn vss srcn lnn lnn sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xc_sfbn lnn ib vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xc_csn gnn lnn vss vss sg13_lv_nmos w=0.65u l=2u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
xc_csbn gnn ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xi1p phs_b phs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi1n phs_b phs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p pha_b pha vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n pha_b pha vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd1 outp outn cap_cmim w=7.1u l=7.1u
xcd2 outn outp cap_cmim w=7.1u l=7.1u
xcc1 outp cmctl cap_cmim w=5.2u l=5.2u
xcc2 outn cmctl cap_cmim w=5.2u l=5.2u
xcs1 csp_t csp_b cap_cmim w=5.2u l=5.2u
xcs2 csn_t csn_b cap_cmim w=5.2u l=5.2u
xs_csp_t_n csp_t phs vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csp_t_p csp_t phs_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csn_t_n csn_t phs vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csn_t_p csn_t phs_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csp_b csp_b phs vbref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csn_b csn_b phs vbref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csp_t_n csp_t pha outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csp_t_p csp_t pha_b outp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csn_t_n csn_t pha outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csn_t_p csn_t pha_b outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csp_b csp_b pha cmctl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csn_b csn_b pha cmctl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ota_cmbreak

* DC gain: a third OTA driven from bench sources around vcm, with the same CMFB steady state
xbias3 ib_ota3 ib_cds3 ib_col3 vdd vddhv 0 bias
xl_cds3 ib_cds3 ib_cds3 vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col3 ib_col3 ib_col3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_ib_ota3 ib_ota3 0 cparasitic c=10f
vid vid 0 0
bdp dinp_s 0 v = v(vcm_s) + v(vid) / 2
bdn dinn_s 0 v = v(vcm_s) - v(vid) / 2
xr_dinp dinp_s dinp 0 rsil w=0.5u l=14.3u b=0
xr_dinn dinn_s dinn 0 rsil w=0.5u l=14.3u b=0
xotad dinp dinn doutp doutn vcm ib_ota3 lo hi vdd 0 ota
bcmd cmsetd 0 v = v(xotad.vbref) + (v(doutp) + v(doutn)) / 2 - v(vcm)
rcmd cmsetd xotad.cmctl 1g
xcompare_hi3 doutp doutn lo q_hi3 q_hi_b3 vdd 0 strongarm
xcompare_lo3 doutn doutp lo q_lo3 q_lo_b3 vdd 0 strongarm
xwire_outp3 doutp 0 cparasitic c=10f
xwire_outn3 doutn 0 cparasitic c=10f

* The comparators' SR latches, the mdac's hold latches and the bias start-up latch are bistable in
* this static state, so the operating point gets their state in a conversion as a hint.
.nodeset v(q_hi)=0 v(q_hi_b)=1 v(q_lo)=0 v(q_lo_b)=1
.nodeset v(q_hi2)=0 v(q_hi_b2)=1 v(q_lo2)=0 v(q_lo_b2)=1
.nodeset v(q_hi3)=0 v(q_hi_b3)=1 v(q_lo3)=0 v(q_lo_b3)=1
.nodeset v(xmdac.d_hi_m)=0 v(xmdac.d_hi_mb)=1 v(xmdac.d_lo_m)=0 v(xmdac.d_lo_mb)=1
.nodeset v(xmdac.force_en_m)=1 v(xmdac.force_en_mb)=0 v(xmdac.force_d_m)=0 v(xmdac.force_d_mb)=1
.nodeset v(xmdac2.d_hi_m)=0 v(xmdac2.d_hi_mb)=1 v(xmdac2.d_lo_m)=0 v(xmdac2.d_lo_mb)=1
.nodeset v(xmdac2.force_en_m)=1 v(xmdac2.force_en_mb)=0 v(xmdac2.force_d_m)=0 v(xmdac2.force_d_mb)=1
.nodeset v(xbias1.sense)=0 v(xbias1.enable)=1
.nodeset v(xbias2.sense)=0 v(xbias2.enable)=1
.nodeset v(xbias3.sense)=0 v(xbias3.enable)=1

.save v(oap) v(oan) i(vprp) i(vprn) v(doutp) v(doutn) v(cmctl2) i(vcmpr)

.control
set num_threads=1

* differential: voltage then current injection
alter vprp acmag=1
alter vprn acmag=-1
ac dec 20 1k 10g
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=-1
ac dec 20 1k 10g

* common mode
alter iprp acmag=0
alter iprn acmag=0
alter vprp acmag=1
alter vprn acmag=1
ac dec 20 1k 10g
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
ac dec 20 1k 10g

* CMFB control path
alter iprp acmag=0
alter iprn acmag=0
alter vcmpr acmag=1
ac dec 20 1k 10g
alter vcmpr acmag=0
alter icmpr acmag=1
ac dec 20 1k 10g

* Tian's combination, T = N / (1 - N), with i the current from the OTA into the load
let v1 = (ac1.v(oap) - ac1.v(oan)) / 2
let i1 = (ac1.i(vprn) - ac1.i(vprp)) / 2
let v2 = (ac2.v(oap) - ac2.v(oan)) / 2
let i2 = (ac2.i(vprn) - ac2.i(vprp)) / 2
let n = 2 * (v1 * i2 - i1 * v2) - v1 + i2
let tdm = n / (1 - n)
let v1 = (ac3.v(oap) + ac3.v(oan)) / 2
let i1 = -(ac3.i(vprp) + ac3.i(vprn)) / 2
let v2 = (ac4.v(oap) + ac4.v(oan)) / 2
let i2 = -(ac4.i(vprp) + ac4.i(vprn)) / 2
let n = 2 * (v1 * i2 - i1 * v2) - v1 + i2
let tcm = n / (1 - n)
let v1 = ac5.v(cmctl2)
let i1 = -ac5.i(vcmpr)
let v2 = ac6.v(cmctl2)
let i2 = -ac6.i(vcmpr)
let n = 2 * (v1 * i2 - i1 * v2) - v1 + i2
let tfb = n / (1 - n)
let tfb_db = db(tfb)
let tfb_ph = 180 / pi * cph(tfb)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180 / pi * cph(tdm)
let tcm_ph = 180 / pi * cph(tcm)
let dc_loop_db = tdm_db[0]
print dc_loop_db

* A DC loop gain under 40 dB means the operating point left the OTA outside its working region (ngspice's
* transient fallback does that at some corners), so no margin is printed from it.
let healthy = dc_loop_db ge 40

* unity-gain crossings, searched by hand so that a loop below 0 dB is no error
let freq = real(frequency)
let ugf = -1
let cm_ugf = -1
let k = 1
while k < length(freq)
  if ugf < 0
    if tdm_db[k] le 0
      let w = tdm_db[k-1] / (tdm_db[k-1] - tdm_db[k])
      let ugf = freq[k-1] + w * (freq[k] - freq[k-1])
      let ph_u = tdm_ph[k-1] + w * (tdm_ph[k] - tdm_ph[k-1])
    end
  end
  if cm_ugf < 0
    if tfb_db[k] le 0
      if tfb_db[k-1] gt 0
        let w = tfb_db[k-1] / (tfb_db[k-1] - tfb_db[k])
        let cm_ugf = freq[k-1] + w * (freq[k] - freq[k-1])
        let cm_ph_u = tfb_ph[k-1] + w * (tfb_ph[k] - tfb_ph[k-1])
      end
    end
  end
  let k = k + 1
end
if ( ugf > 0 ) & healthy
  let pm_deg = 180 + ph_u
  let ugf_mhz = ugf / 1e6
  print pm_deg ugf_mhz
end

* cm_dc_db is the common-mode return through the mdac alone, seen by the output probes.
let cm_dc_db = tcm_db[0]
let cmfb_dc_db = tfb_db[0]
print cm_dc_db cmfb_dc_db
if ( cm_ugf > 0 ) & healthy
  let cm_pm_deg = 180 + cm_ph_u
  let cm_ugf_mhz = cm_ugf / 1e6
  print cm_pm_deg cm_ugf_mhz
end

* DC gain over 0.4 to 0.8 V a side
dc vid -0.8m 0.8m 2u
let vod = v(doutp) - v(doutn)
let gain = abs(deriv(vod))
let hi_side = (v(doutp) gt v(doutn)) * v(doutp) + (v(doutp) le v(doutn)) * v(doutn)
let lo_side = (v(doutp) gt v(doutn)) * v(doutn) + (v(doutp) le v(doutn)) * v(doutp)
let inside = (hi_side le 0.8) * (lo_side ge 0.4)
let masked = gain * inside + 1e9 * (1 - inside)
let a_min_db = db(vecmin(masked))
let a_mid_db = db(vecmax(gain))
print a_min_db a_mid_db
.endc
.end
