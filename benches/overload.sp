Igula converter alone: recovery of the OTA common mode after an overexposed pixel

* V_O sits 0.1 V above vdd, where the CDS clamp holds an overexposed pixel, for the conversion at 0.8 us, then
* drops to a dark pixel (16 LSB above VREFA) for the one at 1.8 us, and to mid-scale for the one at 2.8 us.
vvo_source vo_s 0 pwl(0 {vdd+0.1} 1.4u {vdd+0.1} 1.41u 0.4125 2.4u 0.4125 2.41u 0.8)
.include converter_fixture.sp

.save clk amp first sel_vcal force_en force_d d_hi d_lo vo vrefa outp outn ota_inp ota_inn xota.cmctl xota.vbref xota.srcp xota.gnp
.tran 0.5n 4.0u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata overload.txt clk amp first sel_vcal force_en force_d d_hi d_lo vo vrefa outp outn ota_inp ota_inn xota.cmctl xota.vbref xota.srcp xota.gnp
.endc
.end
