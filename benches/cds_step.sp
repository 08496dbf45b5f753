* cds_step: pixel and CDS over a dark and a bright frame

.include ../ip/bias.sp
.include ../ip/cds_ota.sp
.include ../ip/cds.sp
.include ../ip/level_shift.sp
.include pixel.sp

* Until 10 ns before frame A the pixel's fd, s1 and the converter sit in their reset states, so that
* every node has a DC path and the operating point solves without ngspice's transient fallback. The
* photodiode starts below its reset level, because the transfer gate's reset can only pull it up.
* Frames are 20 clocks of 50 ns: frame A (dark) starts at 200 ns, frame B (0.8 V swing) at 1200 ns
* and frame C (overexposed) at 2200 ns.
.param tclk=50n ta=200n tb=1200n tc=2200n
.param plate_p=0.6 plate_n=0.6

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* references through 200 ohm
vrefc_src refsrc 0 0.4125
xrref vrefc refsrc 0 rsil w=0.5u l=14.3u b=0
vcm_src cmsrc 0 0.6
xrcm vcm cmsrc 0 rsil w=0.5u l=14.3u b=0
vrefa_src refasrc 0 0.4
xrrefa vrefa refasrc 0 rsil w=0.5u l=14.3u b=0
vplp_src plpsrc 0 {plate_p}
xrplp platep plpsrc 0 rsil w=0.5u l=14.3u b=0
vpln_src plnsrc 0 {plate_n}
xrpln platen plnsrc 0 rsil w=0.5u l=14.3u b=0

* bias block, its ib_ota into a copy of the residue OTA's reference diode
* Nodesets on the start-up latch, the amplifier and the switch logic let the operating point solve at ss_cold.
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xmota ib_ota ib_ota vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
.nodeset v(xbias.ngate)=0.41 v(xbias.pdiode)=0.69 v(xbias.sense)=0 v(xbias.enable)={vdd} v(xbias.degen)=0.12
+ v(xbias.cds_low)=0.38 v(xbias.col_gate)={vddhv-0.93} v(ib_cds)=2.1 v(ib_col)=0.94 v(ib_ota)=0.76
.nodeset v(xcds.xamp.tail)=1.0 v(xcds.xamp.f1)=0.2 v(xcds.xamp.f2)=0.2 v(xcds.xamp.n1)=1.3 v(xcds.xamp.p7)=2.3 v(xcds.xamp.p8)=2.3 v(xcds.xamp.vbn)=0.75
+ v(xcds.xamp.vcn)=0.9 v(xcds.xamp.nb_low)=0.14 v(xcds.xamp.ls)=0.93 v(xcds.xamp.vgb)=0.93
.nodeset v(vo)=0.4125 v(xcds.ainn)=0.4125 v(xcds.sum)=0.4125 v(xcds.fb)=0.4125
+ v(xcds.xfer)=0 v(xcds.xferb)={vddhv} v(xcds.g1)={vddhv} v(xcds.g2)=0 v(xcds.g1b)=0

* s1 in clocks 2 to 8, 1.2 V logic; S2 is closed whenever s1 is low
vs1_src s1src 0 pwl(0 {vdd} {ta-10n} {vdd} {ta-9.8n} 0
+ {ta+2*tclk} 0 {ta+2*tclk+0.2n} {vdd} {ta+9*tclk} {vdd} {ta+9*tclk+0.2n} 0
+ {tb+2*tclk} 0 {tb+2*tclk+0.2n} {vdd} {tb+9*tclk} {vdd} {tb+9*tclk+0.2n} 0
+ {tc+2*tclk} 0 {tc+2*tclk+0.2n} {vdd} {tc+9*tclk} {vdd} {tc+9*tclk+0.2n} 0)
xrs1 s1lv s1src 0 rsil w=0.5u l=14.3u b=0
xls1 s1lv s1 s1b vdd vddhv 0 level_shift

* pixel gates at vddhv: rst low in clock 2, tx high in clock 2 (photodiode reset) and clocks 9 to 10 (transfer)
* The clock-2 reset starts 5 ns into the clock, after S1 has closed, as a row driver would.
vrst_src rstsrc 0 pwl(0 0 {ta-20n} 0 {ta-19.8n} {vddhv}
+ {ta+2*tclk+5n} {vddhv} {ta+2*tclk+5.2n} 0 {ta+3*tclk-2n} 0 {ta+3*tclk-1.8n} {vddhv}
+ {tb+2*tclk+5n} {vddhv} {tb+2*tclk+5.2n} 0 {tb+3*tclk-2n} 0 {tb+3*tclk-1.8n} {vddhv}
+ {tc+2*tclk+5n} {vddhv} {tc+2*tclk+5.2n} 0 {tc+3*tclk-2n} 0 {tc+3*tclk-1.8n} {vddhv})
vtx_src txsrc 0 pwl(0 0
+ {ta+2*tclk+5n} 0 {ta+2*tclk+5.2n} {vddhv} {ta+3*tclk-10n} {vddhv} {ta+3*tclk-9.8n} 0
+ {ta+9*tclk+5n} 0 {ta+9*tclk+5.2n} {vddhv} {ta+11*tclk} {vddhv} {ta+11*tclk+0.2n} 0
+ {tb+2*tclk+5n} 0 {tb+2*tclk+5.2n} {vddhv} {tb+3*tclk-10n} {vddhv} {tb+3*tclk-9.8n} 0
+ {tb+9*tclk+5n} 0 {tb+9*tclk+5.2n} {vddhv} {tb+11*tclk} {vddhv} {tb+11*tclk+0.2n} 0
+ {tc+2*tclk+5n} 0 {tc+2*tclk+5.2n} {vddhv} {tc+3*tclk-10n} {vddhv} {tc+3*tclk-9.8n} 0
+ {tc+9*tclk+5n} 0 {tc+9*tclk+5.2n} {vddhv} {tc+11*tclk} {vddhv} {tc+11*tclk+0.2n} 0)
vsel_src selsrc 0 {vddhv}
xrrst rst rstsrc 0 rsil w=0.5u l=14.3u b=0
xrtx tx txsrc 0 rsil w=0.5u l=14.3u b=0
xrsel sel selsrc 0 rsil w=0.5u l=14.3u b=0

* photocurrent between the photodiode reset and the transfer: none in frame A, a 0.8 V swing
* in frame B, and about 1 V in frame C, which drives vo into the clamp
iph pd 0 pwl(0 0 {tb+3*tclk} 0 {tb+3*tclk+1n} 44.3n {tb+9*tclk} 44.3n {tb+9*tclk+1n} 0
+ {tc+3*tclk} 0 {tc+3*tclk+1n} 70n {tc+9*tclk} 70n {tc+9*tclk+1n} 0)

xpix pix pd rst tx sel vddhv 0 pixel
.ic v(pd)=1.5
xcds pix vrefc s1 vo ib_cds ib_col vdd vddhv 0 cds

* converter input step at gain two, as in mdac: in clock 18 a reset sub-phase (bottom plates on
* plate_p and plate_n, top plates on vcm), then C1P and C2P sample vo and C1N and C2N sample vrefa with
* their top plates tied to each other only. The bench holds the sample for 90 ns, past the converter's
* own 35 ns, so that the settling figure has a settled end value.
.param t_rst=1.5n t_rst_end=12n t_smp=13.5n t_smp_end=90n
vrst_c_src rcsrc 0 pwl(0 {vdd} {ta-10n} {vdd} {ta-9.8n} 0
+ {ta+18*tclk+t_rst} 0 {ta+18*tclk+t_rst+0.2n} {vdd} {ta+18*tclk+t_rst_end} {vdd} {ta+18*tclk+t_rst_end+0.2n} 0
+ {tb+18*tclk+t_rst} 0 {tb+18*tclk+t_rst+0.2n} {vdd} {tb+18*tclk+t_rst_end} {vdd} {tb+18*tclk+t_rst_end+0.2n} 0
+ {tc+18*tclk+t_rst} 0 {tc+18*tclk+t_rst+0.2n} {vdd} {tc+18*tclk+t_rst_end} {vdd} {tc+18*tclk+t_rst_end+0.2n} 0)
vrstb_c_src rcbsrc 0 pwl(0 0 {ta-10n} 0 {ta-9.8n} {vdd}
+ {ta+18*tclk+t_rst} {vdd} {ta+18*tclk+t_rst+0.2n} 0 {ta+18*tclk+t_rst_end} 0 {ta+18*tclk+t_rst_end+0.2n} {vdd}
+ {tb+18*tclk+t_rst} {vdd} {tb+18*tclk+t_rst+0.2n} 0 {tb+18*tclk+t_rst_end} 0 {tb+18*tclk+t_rst_end+0.2n} {vdd}
+ {tc+18*tclk+t_rst} {vdd} {tc+18*tclk+t_rst+0.2n} 0 {tc+18*tclk+t_rst_end} 0 {tc+18*tclk+t_rst_end+0.2n} {vdd})
vsmp_c_src scsrc 0 pwl(0 0
+ {ta+18*tclk+t_smp} 0 {ta+18*tclk+t_smp+0.2n} {vdd} {ta+18*tclk+t_smp_end} {vdd} {ta+18*tclk+t_smp_end+0.2n} 0
+ {tb+18*tclk+t_smp} 0 {tb+18*tclk+t_smp+0.2n} {vdd} {tb+18*tclk+t_smp_end} {vdd} {tb+18*tclk+t_smp_end+0.2n} 0
+ {tc+18*tclk+t_smp} 0 {tc+18*tclk+t_smp+0.2n} {vdd} {tc+18*tclk+t_smp_end} {vdd} {tc+18*tclk+t_smp_end+0.2n} 0)
vsmpb_c_src scbsrc 0 pwl(0 {vdd}
+ {ta+18*tclk+t_smp} {vdd} {ta+18*tclk+t_smp+0.2n} 0 {ta+18*tclk+t_smp_end} 0 {ta+18*tclk+t_smp_end+0.2n} {vdd}
+ {tb+18*tclk+t_smp} {vdd} {tb+18*tclk+t_smp+0.2n} 0 {tb+18*tclk+t_smp_end} 0 {tb+18*tclk+t_smp_end+0.2n} {vdd}
+ {tc+18*tclk+t_smp} {vdd} {tc+18*tclk+t_smp+0.2n} 0 {tc+18*tclk+t_smp_end} 0 {tc+18*tclk+t_smp_end+0.2n} {vdd})
xrrc rc rcsrc 0 rsil w=0.5u l=14.3u b=0
xrrcb rcb rcbsrc 0 rsil w=0.5u l=14.3u b=0
xrsc sc scsrc 0 rsil w=0.5u l=14.3u b=0
xrscb scb scbsrc 0 rsil w=0.5u l=14.3u b=0

xwire vo conv cparasitic c=30f
xsp1n conv sc bp1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp1p conv scb bp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp2n conv sc bp2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp2p conv scb bp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp1n platep rc bp1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1p platep rcb bp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp2n platep rc bp2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2p platep rcb bp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1p bp1 tp cap_cmim w=12.9u l=12.9u
xc2p bp2 tp cap_cmim w=12.9u l=12.9u
xrtpn tp rc vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrtpp tp rcb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstn tp vdd tn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstp tp 0 tn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1n bn tn cap_cmim w=12.9u l=12.9u
xc2n bn tn cap_cmim w=12.9u l=12.9u
xsnn vrefa sc bn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsnp vrefa scb bn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrnn platen rc bn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp platen rcb bn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save v(vdd) v(pix) v(vo) v(vrefc) v(s1) v(pd) v(tp) v(bp1) i(vhv) i(vdd)

.control
set num_threads=1
tran 0.1n 3250n

* column levels: reset at the end of s1, signal at the end of the sampling clock
meas tran pix_rst_a find v(pix) at=640n
meas tran pix_sig_a find v(pix) at=1147.4n
meas tran pix_rst_b find v(pix) at=1640n
meas tran pix_sig_b find v(pix) at=2147.4n

* output at the end of the sampling clock
meas tran vo_a find v(vo) at=1147.4n
meas tran vo_b find v(vo) at=2147.4n
meas tran vref find v(vrefc) at=2147.4n

* gain from the dark to the bright frame, so the pedestal of the s1 switches drops out
let dsig_dark_mv = (pix_rst_a - pix_sig_a)*1e3
let vo_dark_mv = (vo_a - vref)*1e3
let dsig_v = pix_rst_b - pix_sig_b
let vo_sig_v = vo_b - vref
let cds_gain = (vo_b - vo_a)/(dsig_v - dsig_dark_mv*1e-3)
let gain_err_pct = (cds_gain/0.96875 - 1)*100
print dsig_dark_mv vo_dark_mv dsig_v vo_sig_v cds_gain gain_err_pct

* settling after the sampling capacitors connect, dark and full scale, each against its own end value
let t_con_a = 200n + 18*50n + 13.6n
let t_con_b = 1200n + 18*50n + 13.6n
meas tran vo_end_a find v(vo) at=1188n
meas tran vo_end_b find v(vo) at=2188n
let verr_a = abs(v(vo) - vo_end_a)
let verr_b = abs(v(vo) - vo_end_b)
let tset_a = -1
let tset_b = -1
meas tran tset_a when verr_a=0.4m cross=last from=1113.6n to=1188n
meas tran tset_b when verr_b=0.4m cross=last from=2113.6n to=2188n
meas tran kick_a_mv min v(vo) from=1113.6n to=1188n
meas tran kick_b_mv min v(vo) from=2113.6n to=2188n
if tset_a > 0
  if tset_b > 0
    let settle_dark_ns = (tset_a - t_con_a)*1e9
    let settle_full_ns = (tset_b - t_con_b)*1e9
    let vo_settle_ns = settle_full_ns
    if settle_dark_ns > settle_full_ns
      let vo_settle_ns = settle_dark_ns
    end
    print settle_dark_ns settle_full_ns vo_settle_ns
  end
end

* clamp: highest vo above vdd, with the overexposed pixel in frame C
let vo_over = v(vo) - v(vdd)
meas tran over_max max vo_over from=250n to=3250n
meas tran pix_rst_c find v(pix) at=2640n
meas tran pix_sig_c find v(pix) at=3147.4n
let dsig_c_v = pix_rst_c - pix_sig_c
let vo_over_vdd_mv = over_max*1e3
print dsig_c_v vo_over_vdd_mv

* supply currents, frame B while S2 holds
meas tran ihv avg i(vhv) from=1900n to=2100n
meas tran ilv avg i(vdd) from=1900n to=2100n
let ihv_ua = -ihv*1e6
let ilv_ua = -ilv*1e6
print ihv_ua ilv_ua
.endc

.end
