Igula converter alone: conversions of two held inputs at gain one, rebuilt with the nominal radix

* The input step, residue loop, comparators and phases run as in the column, without the CDS: V_O comes from a
* bench source through 200 ohm. x = V_O - VREFA is 0.211 V (d1 = -1 then a residue near zero, the R3 case) and
* 0.633 V (digits of both signs).

* converter input, held for each conversion
vvo_source vo_s 0 pwl(0 0.611 1.4u 0.611 1.41u 1.033)
.include converter_fixture.sp

.save clk amp first sel_vcal force_en force_d d_hi d_lo vo vrefa outp outn
.tran 0.5n 3.0u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata convert.txt clk amp first sel_vcal force_en force_d d_hi d_lo vo vrefa outp outn
.endc
.end
