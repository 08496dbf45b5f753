Igula dark fixed-pattern noise: dark CDS, one calibration pair and one dark conversion at gain one
.param ramp=0
.include fixture.sp

* bench sequencer in place of the controller
abridge_in [clk rst_n] [clk_d rst_n_d] to_logic
asequence [clk_d rst_n_d] [amp_d first_d s1_d s2_d eg_int_d force_en_d force_d_d sel_vcal_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fpn_sequence.vvp"]

* dark pixel: photodiode emptied in 50 to 150 ns, reset in frame clocks 4 and 5 (S1 closed in 2 to 8), transfer
* from 15 ns after the edge of frame clock 10; clock 0 is the pair's first, from 5 ns, and the frame starts at 36
vrst_pixel rst_s 0 pwl(0 0 0.15u 0 0.1502u {vddhv} 2.005u {vddhv} 2.0052u 0 2.105u 0 2.1052u {vddhv})
vtx_pixel tx_s 0 pwl(0 0 0.05u 0 0.0502u {vddhv} 0.15u {vddhv} 0.1502u 0 2.32u 0 2.3202u {vddhv} 2.42u {vddhv} 2.4202u 0)
vsel_pixel sel_s 0 {vddhv}

* operating point
* It is taken at full supply in reset, where every sequencer output is low: the converter sits in a sampling
* clock without auto-zero and the CDS holds with S2 closed. The nodes that see only capacitors there get hints
* towards where the running column keeps them: the C2 and C1 top plates at VCM, each OTA input on the opposite
* output, the CMFB control node at the balance of its switched capacitors, and the CDS summing node at VREFC
* with its amplifier input on V_O. The hints end 1 ps into the run. The photodiode starts full, as after the
* supply ramp.
vhint hint 0 pwl(0 1 1p 0)
bhint_xp xcol.xmdac.xp 0 i = v(hint) * (v(xcol.xmdac.xp) - v(vcm)) * 1u
bhint_xn xcol.xmdac.xn 0 i = v(hint) * (v(xcol.xmdac.xn) - v(vcm)) * 1u
bhint_t1p xcol.xmdac.t1p 0 i = v(hint) * (v(xcol.xmdac.t1p) - v(vcm)) * 1u
bhint_t1n xcol.xmdac.t1n 0 i = v(hint) * (v(xcol.xmdac.t1n) - v(vcm)) * 1u
bhint_inn xcol.ota_inn 0 i = v(hint) * (v(xcol.ota_inn) - v(xcol.outp)) * 1u
bhint_inp xcol.ota_inp 0 i = v(hint) * (v(xcol.ota_inp) - v(xcol.outn)) * 1u
bhint_cmctl xcol.xota.cmctl 0 i = v(hint) * (v(xcol.xota.cmctl) - v(xcol.xota.vbref)
+ - (v(xcol.outp) + v(xcol.outn)) / 2 + v(vcm)) * 1u
bhint_sum xcol.xcds.sum 0 i = v(hint) * (v(xcol.xcds.sum) - v(vrefc)) * 1u
bhint_ainn xcol.xcds.ainn 0 i = v(hint) * (v(xcol.xcds.ainn) - v(xcol.vo)) * 1u
.ic v(pd)=0

* starting values for the solver: latches, bias start-up, CDS amplifier and residue OTA
.nodeset v(xcol.q_hi)=0 v(xcol.q_hi_b)=1.2 v(xcol.q_lo)=0 v(xcol.q_lo_b)=1.2
.nodeset v(xcol.xbias.sense)=0 v(xcol.xbias.enable)=1.2 v(xcol.xbias.ngate)=0.4 v(xcol.xbias.pdiode)=0.69
+ v(xcol.xbias.degen)=0.1
.nodeset v(xcol.vo)=0.41 v(xcol.xcds.ainn)=0.41 v(xcol.xcds.sum)=0.41 v(xcol.xcds.fb)=0.41
+ v(xcol.xcds.xamp.tail)=1.0 v(xcol.xcds.xamp.f1)=0.19 v(xcol.xcds.xamp.f2)=0.23 v(xcol.xcds.xamp.n1)=1.2
+ v(xcol.xcds.xamp.p7)=2.37 v(xcol.xcds.xamp.p8)=2.36 v(xcol.xcds.xamp.vbn)=0.71
.nodeset v(xcol.outp)=0.58 v(xcol.outn)=0.58 v(xcol.ota_inp)=0.58 v(xcol.ota_inn)=0.58 v(xcol.xota.cmctl)=0.28
+ v(xcol.xota.tail)=0.26 v(xcol.xota.foldp)=1.03 v(xcol.xota.foldn)=1.03 v(xcol.xota.srcp)=0.17
+ v(xcol.xota.srcn)=0.18

.save clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 col xcol.outp xcol.outn xcol.vo
.tran 0.5n 3.89u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata fpn.txt clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 col xcol.outp xcol.outn xcol.vo
.endc
.end
