Igula dark fixed-pattern noise: one dark CDS and the first cycle of its conversion at gain one
.param ramp=0.3u
.include fixture.sp

* bench sequencer in place of the controller
abridge_in [clk rst_n] [clk_d rst_n_d] to_logic
asequence [clk_d rst_n_d] [amp_d first_d s1_d s2_d eg_int_d force_en_d force_d_d sel_vcal_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fpn_sequence.vvp"]

* dark pixel: photodiode emptied at 0.45 us, reset in clocks 36 and 37 (S1 closed in 34 to 40), transfer from
* 65 ns after S1 opens at clock 41; the dark conversion starts at clock 52
vrst_pixel rst_s 0 pwl(0 0 0.3u {vddhv} 0.45u {vddhv} 0.4502u 0 0.55u 0 0.5502u {vddhv}
+ 2.075u {vddhv} 2.0752u 0 2.175u 0 2.1752u {vddhv})
vtx_pixel tx_s 0 pwl(0 0 0.45u 0 0.4502u {vddhv} 0.55u {vddhv} 0.5502u 0 2.39u 0 2.3902u {vddhv} 2.49u {vddhv} 2.4902u 0)
vsel_pixel sel_s 0 pwl(0 0 0.3u 0 0.3002u {vddhv})

* The run ends once the dark conversion's first residue is held, in clock 54.
.save clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 col xcol.outp xcol.outn xcol.vo xcol.phx vcal vrefa
.tran 0.5n 3.03u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata fpn.txt clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 col xcol.outp xcol.outn xcol.vo xcol.phx vcal vrefa
.endc
.end
