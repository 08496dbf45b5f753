* Converter alone, as in the column without the CDS: supplies, references, clock, sequencer, bias and wire loads

* supplies from zero
* The switched-capacitor CMFB halves its error at each refresh, so the 16 idle clocks after reset bring the
* output common mode from a rail to within a few millivolts of VCM before the first conversion.
vdd vdd 0 pwl(0 0 0.1u {vdd})
vhv vddhv 0 pwl(0 0 0.1u {vddhv})

* references and converter input, each through 200 ohm
vrp_source vrp_s 0 0.8
vrn_source vrn_s 0 0.4
vcm_source vcm_s 0 0.6
vrefa_source vrefa_s 0 0.4
vcal_source vcal_s 0 0.9
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vrefa vrefa_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0
xr_vo vo_s vo 0 rsil w=0.5u l=14.3u b=0

* 20 MHz clock, reset released at the end of the ramp
vclk_source clk_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
xr_clk clk_s clk 0 rsil w=0.5u l=14.3u b=0
vrst_source rst_n_s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
xr_rst rst_n_s rst_n 0 rsil w=0.5u l=14.3u b=0

* bench sequencer in place of the controller
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.2n fall_delay=0.2n
.model to_level dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n
abridge_in [clk rst_n] [clk_d rst_n_d] to_logic
asequence [clk_d rst_n_d] [amp_d first_d s1_d s2_d eg_int_d force_en_d force_d_d sel_vcal_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/convert_sequence.vvp"]
abridge_out [amp_d first_d eg_int_d force_en_d force_d_d sel_vcal_d] [amp first eg_int force_en force_d sel_vcal] to_level

* bias, its hv outputs into the CDS amplifier's and the column load's diodes
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xload_cds ib_cds ib_cds vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload_col ib_col ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* converter as in the column
xphases clk amp first rst smp az ser tie phx phs t1x pha pa1 strobe vdd 0 phase_gen
xmdac vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn rst smp az ser tie phx phs t1x pha pa1
+ eg_int force_en force_d sel_vcal q_hi q_lo d_hi d_lo vdd 0 mdac
xota ota_inp ota_inn outp outn vcm ib_ota phx pha vdd 0 ota
xcompare_hi outp outn strobe q_hi q_hi_b vdd 0 strongarm
xcompare_lo outn outp strobe q_lo q_lo_b vdd 0 strongarm

* wire loads of the column
xwire_vo vo 0 cparasitic c=30f
xwire_outp outp 0 cparasitic c=10f
xwire_outn outn 0 cparasitic c=10f
xwire_strobe strobe 0 cparasitic c=8f
xwire_ib_ota ib_ota 0 cparasitic c=10f
