Igula dark fixed-pattern noise: dark CDS, one calibration pair and one dark conversion at gain one
.param ramp=0.3u
.include fixture.sp

* bench sequencer in place of the controller
abridge_in [clk rst_n] [clk_d rst_n_d] to_logic
asequence [clk_d rst_n_d] [amp_d first_d s1_d s2_d eg_int_d force_en_d force_d_d sel_vcal_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fpn_sequence.vvp"]

* dark pixel: photodiode emptied at 0.45 us, reset in clocks 47 to 49 (S1 closed in 46 to 52), transfer from
* 15 ns after S1 opens at clock 53
vrst_pixel rst_s 0 pwl(0 0 0.3u {vddhv} 0.45u {vddhv} 0.4502u 0 0.55u 0 0.5502u {vddhv}
+ 2.675u {vddhv} 2.6752u 0 2.775u 0 2.7752u {vddhv})
vtx_pixel tx_s 0 pwl(0 0 0.45u 0 0.4502u {vddhv} 0.55u {vddhv} 0.5502u 0 2.99u 0 2.9902u {vddhv} 3.09u {vddhv} 3.0902u 0)
vsel_pixel sel_s 0 pwl(0 0 0.3u 0 0.3002u {vddhv})

.save clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 col xcol.outp xcol.outn xcol.vo
.tran 0.5n 4.56u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata fpn.txt clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 col xcol.outp xcol.outn xcol.vo
.endc
.end
