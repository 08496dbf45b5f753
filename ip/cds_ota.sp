* cds_ota: folded cascode on sg13_hv, pMOS input, compensated by its load

.subckt cds_ota inp inn out ib vddhv vss

* reference from ib_cds
xmb ib ib vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ diode for the tail and bias copies

* bias filter
* The bias block's noise on ib reached V_O through the tail, sink and boost copies and made a quarter of
* the amplifier's sampled noise power. The copies sit behind an RC pole near 0.5 MHz, which carries no DC.
xrf ib ib_filtered vss rhigh w=0.5u l=40u b=0 $ about 110 kohm
xcf ib_filtered vddhv cap_cmim w=40u l=40u $ about 2.4 pF

* tail, six units
xm5a tail ib_filtered vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm5b tail ib_filtered vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm5c tail ib_filtered vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm5d tail ib_filtered vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm5e tail ib_filtered vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm5f tail ib_filtered vddhv vddhv sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* input pair
xm1 f1 inp tail tail sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311u $ near weak inversion, gm about 0.58 mS at 29 uA (tt)
xm2 f2 inn tail tail sg13_hv_pmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311u $ matches xm1

* fold sinks
xm3 f1 vbn vss vss sg13_hv_nmos w=98u l=2u ng=7 as=19p ad=18.6p ps=104u pd=101u $ 37 uA at 0.2 V (tt), wide for a low saturation voltage
xm4 f2 vbn vss vss sg13_hv_nmos w=98u l=2u ng=7 as=19p ad=18.6p ps=104u pd=101u $ matches xm3

* nMOS cascodes
xm11 n1 vcn f1 vss sg13_hv_nmos w=40u l=0.5u ng=2 as=7.6p ad=7.6p ps=42u pd=42u
xm12 out vgb f2 vss sg13_hv_nmos w=40u l=0.5u ng=2 as=7.6p ad=7.6p ps=42u pd=42u

* cascoded pMOS mirror
xm7 p7 n1 vddhv vddhv sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, low gm for low noise
xm8 p8 n1 vddhv vddhv sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9 n1 n1 p7 vddhv sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm10 out n1 p8 vddhv sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sink bias
xmpn vbn ib_filtered vddhv vddhv sg13_hv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ quarter of the reference
xmnc vbn vcn nb_low vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnd nb_low vbn vss vss sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sink ratio sets the branch current

* cascode bias
xmpc vcn ib_filtered vddhv vddhv sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmcd vcn vcn vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, puts f1 near 0.2 V

* gain boost of the output cascode
xmbp ls ib_filtered vddhv vddhv sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmls vss f2 ls ls sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ lifts f2 by one Vsg
xmbl vgb ib_filtered vddhv vddhv sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbn vgb ls vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ its Vgs less the follower's sets f2 near 0.2 V

.ends cds_ota
