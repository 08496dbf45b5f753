Residue OTA alone: differential DC gain over the output range and open-loop unity-gain frequency

* The OTA sits in its amplifying phase (pha high, phs low) with its own bias block, and each
* output carries what it drives in the column: the two comparators, held in reset, the column's
* wire load and a 0.3 pF cap_cmim for the mdac's feedback side.

.include ../ip/bias.sp
.include ../ip/strongarm.sp

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
vhi hi_s 0 {vdd}
vlo lo_s 0 0
xr_hi hi_s hi 0 rsil w=0.5u l=14.3u b=0
xr_lo lo_s lo 0 rsil w=0.5u l=14.3u b=0
vvcm vcm_s 0 0.6
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0

* bias
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xl_cds ib_cds ib_cds vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col ib_col ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_ib ib_ota 0 cparasitic c=10f

* inputs around vcm
vid vid 0 0 ac 1
bdp inp_s 0 v = v(vcm_s) + v(vid) / 2
bdn inn_s 0 v = v(vcm_s) - v(vid) / 2
xr_inp inp_s inp 0 rsil w=0.5u l=14.3u b=0
xr_inn inn_s inn 0 rsil w=0.5u l=14.3u b=0

xota inp inn outp outn vcm ib_ota lo hi vdd 0 ota

* The CMFB control node sees only capacitors in this static state. Its refreshed steady state
* is set through 1 G, which is negligible above a few hertz.
bcm cmset 0 v = v(xota.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcm cmset xota.cmctl 1g

* loads
xcompare_hi outp outn lo q_hi q_hi_b vdd 0 strongarm
xcompare_lo outn outp lo q_lo q_lo_b vdd 0 strongarm
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f
xc_loadp outp 0 cap_cmim w=14u l=14u
xc_loadn outn 0 cap_cmim w=14u l=14u

.nodeset v(q_hi)=0 v(q_hi_b)=1 v(q_lo)=0 v(q_lo_b)=1
.nodeset v(xbias.sense)=0 v(xbias.enable)=1

.save v(outp) v(outn)

.control
set num_threads=1

* open loop, differential
ac dec 20 1k 10g
let a = (v(outp) - v(outn))
let a_db = db(a)
let a_dc_db = a_db[0]
print a_dc_db
let freq = real(frequency)
let ugf = -1
let k = 1
while k < length(freq)
  if ugf < 0
    if a_db[k] le 0
      let w = a_db[k-1] / (a_db[k-1] - a_db[k])
      let ugf = freq[k-1] + w * (freq[k] - freq[k-1])
    end
  end
  let k = k + 1
end
if ugf > 0
  let ugf_mhz = ugf / 1e6
  print ugf_mhz
end

* DC gain over 0.4 to 0.8 V a side
dc vid -0.8m 0.8m 2u
let vod = v(outp) - v(outn)
let gain = abs(deriv(vod))
let hi_side = (v(outp) gt v(outn)) * v(outp) + (v(outp) le v(outn)) * v(outn)
let lo_side = (v(outp) gt v(outn)) * v(outn) + (v(outp) le v(outn)) * v(outp)
let inside = (hi_side le 0.8) * (lo_side ge 0.4)
let masked = gain * inside + 1e9 * (1 - inside)
let a_min_db = db(vecmin(masked))
print a_min_db
.endc
.end
