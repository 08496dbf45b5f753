Igula C2/C1 of the drawn capacitor array, from charge sharing on the floating P summing node

* Two converters sample V_O with their P top plates floating after the reset, one at gain one (C1P alone
* follows V_O, C2P rests on VCM) and one at gain two (C1P and C2P follow it). V_O steps from 0.75 to 0.85 V
* and back, symmetric about the plates' reset level VRP, so the junctions' first-order nonlinearity cancels.
* The summing node moves by C1/Ctot of C1P's plate step plus C2/Ctot of C2P's, so the two copies give both
* shares and their ratio is C2/C1 with every coupling of the drawn plates and wires in it. The tie stays
* open, so the P side floats alone. The floating node drifts from the switches' leakage, and the mean of the
* step up and the step down cancels it. At ss_cold C2P's hold switch at VCM and the t1x switch take some
* 20 ns to settle, so each level is held for 60 ns, and each plate's own step is measured in both copies.

.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/mdac.sp

vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}

* phases: reset 20 ns, then the sampling clock with the auto-zero held
vrst rst_s 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vsmp smp_s 0 pwl(0 0 22n 0 22.2n {vdd})
vhigh high_s 0 {vdd}
vlow low_s 0 0

* references and the input step
vvrp vrp_s 0 0.8
vvrn vrn_s 0 0.4
vvcm vcm_s 0 0.6
vvra vra_s 0 0.4
vvcal vcal_s 0 0.9
vvo vo_s 0 pwl(0 0.75 80n 0.75 80.2n 0.85 140n 0.85 140.2n 0.75)

.subckt copy eg_s rst_s smp_s high_s low_s vo_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv
xr_rst rst_s rst 0 rsil w=0.5u l=14.3u b=0
xr_smp smp_s smp 0 rsil w=0.5u l=14.3u b=0
xr_az high_s az 0 rsil w=0.5u l=14.3u b=0
xr_phx high_s phx 0 rsil w=0.5u l=14.3u b=0
xr_t1x high_s t1x 0 rsil w=0.5u l=14.3u b=0
xr_low low_s low 0 rsil w=0.5u l=14.3u b=0
xr_eg eg_s eg 0 rsil w=0.5u l=14.3u b=0
xr_vo vo_s vo 0 rsil w=0.5u l=14.3u b=0
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vra vra_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0

* bias, with the CDS amplifier's and column load's input diodes on its other outputs
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
xl_cds ib_cds ib_cds vddhv vddhv sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_col ib_col ib_col 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the converter and its OTA, held in auto-zero
xdut vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn rst smp az low low phx low t1x low low
+ eg low low low low low d_hi d_lo vdd 0 mdac
xota ota_inp ota_inn outp outn vcm ib_ota phx low vdd 0 ota
.ends copy

xone low_s rst_s smp_s high_s low_s vo_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv copy
xtwo high_s rst_s smp_s high_s low_s vo_s vrp_s vrn_s vcm_s vra_s vcal_s vdd vddhv copy

.option rshunt=1e12
.save v(xone.xdut.xp) v(xone.xdut.b1p) v(xone.xdut.b2p) v(xtwo.xdut.xp) v(xtwo.xdut.b1p) v(xtwo.xdut.b2p)

.control
set num_threads=1
tran 0.05n 200n
meas tran xa_one find v(xone.xdut.xp) at=78n
meas tran xb_one find v(xone.xdut.xp) at=138n
meas tran xc_one find v(xone.xdut.xp) at=198n
let step_x_one = xb_one - (xa_one + xc_one) / 2
meas tran b1pa_one find v(xone.xdut.b1p) at=78n
meas tran b1pb_one find v(xone.xdut.b1p) at=138n
meas tran b1pc_one find v(xone.xdut.b1p) at=198n
let step_b1p_one = b1pb_one - (b1pa_one + b1pc_one) / 2
meas tran b2pa_one find v(xone.xdut.b2p) at=78n
meas tran b2pb_one find v(xone.xdut.b2p) at=138n
meas tran b2pc_one find v(xone.xdut.b2p) at=198n
let step_b2p_one = b2pb_one - (b2pa_one + b2pc_one) / 2
meas tran xa_two find v(xtwo.xdut.xp) at=78n
meas tran xb_two find v(xtwo.xdut.xp) at=138n
meas tran xc_two find v(xtwo.xdut.xp) at=198n
let step_x_two = xb_two - (xa_two + xc_two) / 2
meas tran b1pa_two find v(xtwo.xdut.b1p) at=78n
meas tran b1pb_two find v(xtwo.xdut.b1p) at=138n
meas tran b1pc_two find v(xtwo.xdut.b1p) at=198n
let step_b1p_two = b1pb_two - (b1pa_two + b1pc_two) / 2
meas tran b2pa_two find v(xtwo.xdut.b2p) at=78n
meas tran b2pb_two find v(xtwo.xdut.b2p) at=138n
meas tran b2pc_two find v(xtwo.xdut.b2p) at=198n
let step_b2p_two = b2pb_two - (b2pa_two + b2pc_two) / 2

* the summing node's step is C1/Ctot of C1P's plate step plus C2/Ctot of C2P's, in both copies
let det = step_b1p_one * step_b2p_two - step_b1p_two * step_b2p_one
let share_one = (step_x_one * step_b2p_two - step_x_two * step_b2p_one) / det
let share_two = (step_b1p_one * step_x_two - step_b1p_two * step_x_one) / det
let c2_c1 = share_two / share_one
print c2_c1 share_one
.endc
.end
