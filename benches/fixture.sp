* Column fixture shared by the channel, fpn and gain_ratio benches: supplies, references, clock, column and pixel
.include ../ip/column.sp
.include pixel.sp

* supplies from zero, vdd first
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vhv vddhv 0 pwl(0 0 {ramp} {vddhv})

* references, each through 200 ohm
vrp_source vrp_s 0 0.8
vrn_source vrn_s 0 0.4
vcm_source vcm_s 0 0.6
vrefa_source vrefa_s 0 0.4
vrefc_source vrefc_s 0 0.4125
vcal_source vcal_s 0 0.9
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vrefa vrefa_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vrefc vrefc_s vrefc 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0

* 20 MHz clock and reset, released at the end of the supply ramp
vclk_source clk_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
xr_clk clk_s clk 0 rsil w=0.5u l=14.3u b=0
vrst_source rst_n_s 0 pwl(0 0 {ramp} 0 {ramp+0.2n} {vdd})
xr_rst rst_n_s rst_n 0 rsil w=0.5u l=14.3u b=0

* column under test
xcol col vrefc vrefa vcal vrp vrn vcm clk amp first s1 s2 eg_int force_en force_d sel_vcal d_hi d_lo vdd vddhv 0 column

* pixel, its gates at 0/3.3 V through 200 ohm, the photocurrent from the deck
xpixel col pd rst tx sel vddhv 0 pixel
xr_rst_pixel rst_s rst 0 rsil w=0.5u l=14.3u b=0
xr_tx_pixel tx_s tx 0 rsil w=0.5u l=14.3u b=0
xr_sel_pixel sel_s sel 0 rsil w=0.5u l=14.3u b=0

* controller outputs into the column, with 0.2 ns edges
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.2n fall_delay=0.2n
.model to_level dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n
abridge_out [amp_d first_d s1_d s2_d eg_int_d force_en_d force_d_d sel_vcal_d]
+ [amp first s1 s2 eg_int force_en force_d sel_vcal] to_level
