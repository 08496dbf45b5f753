* cds_loop: CDS amplifier loop in the S2 phase, then its DC gain

.include ../ip/bias.sp
.include ../ip/cds_ota.sp

.param vac=1 iac=0 vset=0.8

* The operating point needs more Newton steps than the default 100 at some corners.
.options itl1=1000 itl2=200

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* bias block, its ib_ota into a copy of the residue OTA's reference diode
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xmota ib_ota ib_ota vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* references through 200 ohm
vrefc_src refsrc 0 0.4125
xrref vrefc refsrc 0 rsil w=0.5u l=14.3u b=0
vrefa_src refasrc 0 0.4
xrrefa vrefa refasrc 0 rsil w=0.5u l=14.3u b=0
vcm_src cmsrc 0 0.6
xrcm vcm cmsrc 0 rsil w=0.5u l=14.3u b=0

* column line held by the pixel follower, about 10 kohm
vpix_src pixsrc 0 1.5
xrpix pix pixsrc 0 rppd w=0.5u l=19u b=0
xcwpix pix 0 cparasitic c=1p

* S2 network of the cds cell as drawn there
xamp vrefc ainn ao ib_cds vddhv 0 cds_ota
xca0 ainn sum cap_cmim w=44u l=44u
xca1_1 sum pix cap_cmim w=8.2u l=8.2u
xca1_2 sum pix cap_cmim w=8.2u l=8.2u
xca1_3 sum pix cap_cmim w=8.2u l=8.2u
xca1_4 sum pix cap_cmim w=8.2u l=8.2u
xca1_5 sum pix cap_cmim w=8.2u l=8.2u
xca1_6 sum pix cap_cmim w=8.2u l=8.2u
xca1_7 sum pix cap_cmim w=8.2u l=8.2u
xca1_8 sum pix cap_cmim w=8.2u l=8.2u
xca1_9 sum pix cap_cmim w=8.2u l=8.2u
xca1_10 sum pix cap_cmim w=8.2u l=8.2u
xca1_11 sum pix cap_cmim w=8.2u l=8.2u
xca1_12 sum pix cap_cmim w=8.2u l=8.2u
xca1_13 sum pix cap_cmim w=8.2u l=8.2u
xca1_14 sum pix cap_cmim w=8.2u l=8.2u
xca1_15 sum pix cap_cmim w=8.2u l=8.2u
xca1_16 sum pix cap_cmim w=8.2u l=8.2u
xca1_17 sum pix cap_cmim w=8.2u l=8.2u
xca1_18 sum pix cap_cmim w=8.2u l=8.2u
xca1_19 sum pix cap_cmim w=8.2u l=8.2u
xca1_20 sum pix cap_cmim w=8.2u l=8.2u
xca1_21 sum pix cap_cmim w=8.2u l=8.2u
xca1_22 sum pix cap_cmim w=8.2u l=8.2u
xca1_23 sum pix cap_cmim w=8.2u l=8.2u
xca1_24 sum pix cap_cmim w=8.2u l=8.2u
xca1_25 sum pix cap_cmim w=8.2u l=8.2u
xca1_26 sum pix cap_cmim w=8.2u l=8.2u
xca1_27 sum pix cap_cmim w=8.2u l=8.2u
xca1_28 sum pix cap_cmim w=8.2u l=8.2u
xca1_29 sum pix cap_cmim w=8.2u l=8.2u
xca1_30 sum pix cap_cmim w=8.2u l=8.2u
xca1_31 sum pix cap_cmim w=8.2u l=8.2u
xca2_1 sum fb cap_cmim w=8.2u l=8.2u
xca2_2 sum fb cap_cmim w=8.2u l=8.2u
xca2_3 sum fb cap_cmim w=8.2u l=8.2u
xca2_4 sum fb cap_cmim w=8.2u l=8.2u
xca2_5 sum fb cap_cmim w=8.2u l=8.2u
xca2_6 sum fb cap_cmim w=8.2u l=8.2u
xca2_7 sum fb cap_cmim w=8.2u l=8.2u
xca2_8 sum fb cap_cmim w=8.2u l=8.2u
xca2_9 sum fb cap_cmim w=8.2u l=8.2u
xca2_10 sum fb cap_cmim w=8.2u l=8.2u
xca2_11 sum fb cap_cmim w=8.2u l=8.2u
xca2_12 sum fb cap_cmim w=8.2u l=8.2u
xca2_13 sum fb cap_cmim w=8.2u l=8.2u
xca2_14 sum fb cap_cmim w=8.2u l=8.2u
xca2_15 sum fb cap_cmim w=8.2u l=8.2u
xca2_16 sum fb cap_cmim w=8.2u l=8.2u
xca2_17 sum fb cap_cmim w=8.2u l=8.2u
xca2_18 sum fb cap_cmim w=8.2u l=8.2u
xca2_19 sum fb cap_cmim w=8.2u l=8.2u
xca2_20 sum fb cap_cmim w=8.2u l=8.2u
xca2_21 sum fb cap_cmim w=8.2u l=8.2u
xca2_22 sum fb cap_cmim w=8.2u l=8.2u
xca2_23 sum fb cap_cmim w=8.2u l=8.2u
xca2_24 sum fb cap_cmim w=8.2u l=8.2u
xca2_25 sum fb cap_cmim w=8.2u l=8.2u
xca2_26 sum fb cap_cmim w=8.2u l=8.2u
xca2_27 sum fb cap_cmim w=8.2u l=8.2u
xca2_28 sum fb cap_cmim w=8.2u l=8.2u
xca2_29 sum fb cap_cmim w=8.2u l=8.2u
xca2_30 sum fb cap_cmim w=8.2u l=8.2u
xca2_31 sum fb cap_cmim w=8.2u l=8.2u
xca2_32 sum fb cap_cmim w=8.2u l=8.2u
xs1a vo 0 ainn 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1b sum 0 vrefc 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1c fb 0 vrefc 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 fb vddhv vo 0 sg13_hv_nmos w=48u l=0.45u ng=4 as=12.7p ad=9.1p ps=74.1u pd=49.5u
xd1a ainn vddhv ainn 0 sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd1b sum vddhv sum 0 sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd1c fb vddhv fb 0 sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmcd ib_col ib_col 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcl1 pix ib_col 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcl2 pix ib_col 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcl3 pix ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcs crep ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr vdd vdd crep 0 sg13_hv_nmos w=140u l=0.45u ng=7 as=25.9p ad=26.6p ps=185.4u pd=142.7u
xmcx kp vo crep 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkp kp kp vddhv vddhv sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkm kd kp vddhv vddhv sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcq kd ib_col 0 0 sg13_hv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmkd kd kd 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmks vo kd 0 0 sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmvo vo 0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcwsum sum 0 cparasitic c=20f
xcwvo vo 0 cparasitic c=50f

* converter input in its sampling sub-phase at gain two: C1P and C2P on vo, C1N and C2N on vrefa,
* top plates tied to each other only
xwire vo conv cparasitic c=30f
xsp1n conv vdd bp1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp1p conv 0 bp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp2n conv vdd bp2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp2p conv 0 bp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1p bp1 tp cap_cmim w=12.9u l=12.9u
xc2p bp2 tp cap_cmim w=12.9u l=12.9u
xstn tp vdd tn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstp tp 0 tn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1n bn tn cap_cmim w=12.9u l=12.9u
xc2n bn tn cap_cmim w=12.9u l=12.9u
xsnn vrefa vdd bn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsnp vrefa 0 bn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
rbtp tp vcm 1e9

* Tian probe between the amplifier output and the rest of the loop
vprb vo ao dc 0 ac {vac}
iprb 0 vo dc 0 ac {iac}

* The summing node and the amplifier input float at DC in S2, so they are biased through
* 1 Gohm: ainn from a servo that puts the output at 0.8 V, sum from vrefc. At 1 Tohm the operating
* point does not converge at every corner with the clamp in place.
rbsum sum vrefc 1e9
esrv srv 0 vol='v(vrefc) + v(vo) - 0.8'
rbinn ainn srv 1e9
* The bias block's start-up latch and the clamp mirror defeat gmin and source stepping, so every
* internal node starts near its solution.
.nodeset v(vo)=0.8 v(ao)=0.8 v(ainn)=0.4125 v(sum)=0.4125 v(fb)=0.8 v(tp)=0.6 v(tn)=0.6
.nodeset v(ib_cds)=2.1 v(ib_col)=0.94 v(ib_ota)=0.76 v(ib_cdsg)=2.1 v(ib_colg)=0.94 v(ib_otag)=0.76 v(gout)={vset} v(ginn)=0.4125
.nodeset v(xamp.tail)=1.0 v(xamp.f1)=0.2 v(xamp.f2)=0.22 v(xamp.n1)=1.5 v(xamp.p7)=2.56 v(xamp.p8)=2.56
+ v(xamp.vbn)=0.72 v(xamp.vcn)=0.88 v(xamp.nb_low)=0.14 v(xamp.ls)=0.93 v(xamp.vgb)=0.93
.nodeset v(xgain.tail)=1.0 v(xgain.f1)=0.2 v(xgain.f2)=0.22 v(xgain.n1)=1.5 v(xgain.p7)=2.56 v(xgain.p8)=2.56
+ v(xgain.vbn)=0.72 v(xgain.vcn)=0.88 v(xgain.nb_low)=0.14 v(xgain.ls)=0.93 v(xgain.vgb)=0.93
.nodeset v(xbias.ngate)=0.41 v(xbias.pdiode)=0.69 v(xbias.sense)=0 v(xbias.enable)={vdd} v(xbias.degen)=0.12
+ v(xbias.cds_low)=0.38 v(xbias.col_gate)={vddhv-0.93}
.nodeset v(xbiasg.ngate)=0.41 v(xbiasg.pdiode)=0.69 v(xbiasg.sense)=0 v(xbiasg.enable)={vdd} v(xbiasg.degen)=0.12
+ v(xbiasg.cds_low)=0.38 v(xbiasg.col_gate)={vddhv-0.93}

* DC gain of a second amplifier on its own bias block, in unity gain, its output shifted to vset
xbiasg ib_otag ib_cdsg ib_colg vdd vddhv 0 bias
xmotag ib_otag ib_otag vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmcdg ib_colg ib_colg 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vgin ginp 0 dc 0.4125 ac 1
xgain ginp ginn gout ib_cdsg vddhv 0 cds_ota
vshift gout ginn dc {vset - 0.4125}
xcgl gout vrefa cap_cmim w=18.25u l=18.25u

.save v(vo) v(ao) i(vprb) v(gout) v(ginp) v(ginn) i(vhv) v(ainn) v(sum) v(ib_cds)

.control
set num_threads=1

* operating point first: the loop figures count only if it solved with vo on its servo level
op
let op_ok = 0
if abs(v(vo) - 0.8) < 0.01
  if abs(v(ainn) - 0.4125) < 0.1
    let op_ok = 1
  end
end
let ib_cds_v = v(ib_cds)
print op_ok ib_cds_v

* loop gain, voltage then current injection
ac dec 40 10 1g
let va = v(ao)
let vb = v(vo)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g
let ib_drv = i(vprb)
let tv = -ac1.va/ac1.vb
let ti = ib_drv/(1 - ib_drv)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let fu = -1
let phu = -1000
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac t0 find tdb at=100
if fu > 0
  if op1.op_ok > 0
    let pm_deg = 180 + phu
    let ugf_mhz = fu/1e6
    print pm_deg ugf_mhz
  end
end
let loop_dc_db = t0
print loop_dc_db

* DC gain over the output range
setplot const
let a_min_db = 1000
let servo_ok = 1
foreach level 0.35 0.5 0.65 0.8 0.95 1.1 1.25
  alterparam vset=$level
  reset
  op
  set vdc = "$&v(gout)"
  ac dec 2 10 100
  let a_open = db(v(gout)/(v(ginp) - v(ginn)))
  meas ac a_db find a_open at=10
  set adb = "$&a_db"
  echo "gain at $level V: $adb dB, output $vdc V"
  setplot const
  if abs($vdc - $level) > 0.01
    let servo_ok = 0
  end
  if $adb < a_min_db
    let a_min_db = $adb
  end
end
if servo_ok > 0
  print a_min_db
end
.endc

.end
