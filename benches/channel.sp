Igula channel: power-up, calibration, four pixel levels at gain one, then an overexposed pixel and a dark one

* Photocurrents of the pixels, one a frame, for dSIG near 0.2, 0.8, 0.02 and 0.45 V, then one far beyond full
* scale (V_O on the CDS clamp) and a dark one. The near-dark pixel follows the full-swing one on purpose, so that
* any memory of the previous residue shows, and the dark one shows the recovery from overload. The bench pixel
* transfers incompletely from a saturated photodiode, so the dark pixel's photodiode is emptied (TX with RST)
* before its frame, as at the start of the run.
.param light0=3.7n light1=14.1n light2=0.37n light3=8.3n light4=30n

.param ramp=1u
.include fixture.sp

* control pins
vstart_source start_s 0 pwl(0 0 2u 0 2.0002u {vdd})
xr_start start_s start 0 rsil w=0.5u l=14.3u b=0
vcal_pin cal_s 0 0
xr_cal cal_s cal 0 rsil w=0.5u l=14.3u b=0
* EG is held high through power-up and calibration, then the pixels convert at gain one.
veg_source eg_s 0 pwl(0 0 1u {vdd} 10.55u {vdd} 10.5502u 0)
xr_eg eg_s eg 0 rsil w=0.5u l=14.3u b=0

* controller
abridge_in [clk rst_n start cal eg d_hi d_lo] [clk_d rst_n_d start_d cal_d eg_d d_hi_d d_lo_d] to_logic
actrl [clk_d rst_n_d start_d cal_d eg_d d_hi_d d_lo_d]
+ [amp_d first_d s1_d s2_d eg_int_d force_en_d force_d_d sel_vcal_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d cal_done_d cal_fail_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/igula_ctrl.vvp"]
abridge_code [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d cal_done_d cal_fail_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done cal_fail] to_level

* pixel drive
* rst is active low (the pixel resets through a pMOS)
vrst_pixel rst_s 0 pwl(0u 0 1u {vddhv} 10.0750u {vddhv} 10.0752u 0 10.1750u 0 10.1752u {vddhv} 10.7000u {vddhv}
+ 10.7002u 0 10.8250u 0 10.8252u {vddhv} 11.7000u {vddhv} 11.7002u 0 11.8250u 0
+ 11.8252u {vddhv} 12.7000u {vddhv} 12.7002u 0 12.8250u 0 12.8252u {vddhv} 13.7000u {vddhv}
+ 13.7002u 0 13.8250u 0 13.8252u {vddhv} 14.7000u {vddhv} 14.7002u 0 14.8250u 0
+ 14.8252u {vddhv} 15.7000u {vddhv} 15.7002u 0 15.8250u 0 15.8252u {vddhv})
vtx_pixel tx_s 0 pwl(0u 0 10.0750u 0 10.0752u {vddhv} 10.1750u {vddhv} 10.1752u 0 11.0500u 0 11.0502u {vddhv}
+ 11.1500u {vddhv} 11.1502u 0 12.0500u 0 12.0502u {vddhv} 12.1500u {vddhv} 12.1502u 0 13.0500u 0 13.0502u {vddhv}
+ 13.1500u {vddhv} 13.1502u 0 14.0500u 0 14.0502u {vddhv} 14.1500u {vddhv} 14.1502u 0 15.0500u 0 15.0502u {vddhv}
+ 15.1500u {vddhv} 15.1502u 0 15.7000u 0 15.7002u {vddhv} 15.8000u {vddhv} 15.8002u 0 16.0500u 0 16.0502u {vddhv}
+ 16.1500u {vddhv} 16.1502u 0)
vsel_pixel sel_s 0 pwl(0 0 9.5u 0 9.5502u {vddhv})
ilight pd 0 pwl(0u 0 10.1752u {light0} 11.0498u {light0} 11.0500u 0 11.1502u {light1} 12.0498u {light1}
+ 12.0500u 0 12.1502u {light2} 13.0498u {light2} 13.0500u 0 13.1502u {light3} 14.0498u {light3} 14.0500u 0
+ 14.1502u {light4} 15.0498u {light4} 15.0500u 0)

.save clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 valid cal_done cal_fail
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 col xcol.vo xcol.ota_inp xcol.ota_inn
+ xcol.outp xcol.outn xcol.q_hi xcol.q_lo xcol.strobe xcol.pha xcol.phx i(vdd) i(vhv)

* KLU, because the default Sparse 1.3 takes three times as long to factor for the same time points
.options klu
.tran 0.5n 17.75u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata channel.txt clk amp first sel_vcal force_en force_d d_hi d_lo s1 s2 valid cal_done cal_fail code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 col xcol.vo xcol.ota_inp xcol.ota_inn xcol.outp xcol.outn xcol.q_hi xcol.q_lo xcol.strobe xcol.pha xcol.phx vdd#branch vhv#branch
.endc
.end
