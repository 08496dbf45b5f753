* cds: switched-capacitor CDS on cds_ota, gain C_A1/C_A2 = 31/32

.subckt cds pix vrefc s1 vo ib_cds ib_col vdd vddhv vss

* amplifier
xamp vrefc ainn vo ib_cds vddhv vss cds_ota

* offset capacitor between summing node and amplifier input
xca0 ainn sum cap_cmim w=44u l=44u $ about 2.9 pF, ten times the input pair gate so the loop loses under 10%

* input capacitor, 31 units of 101 fF
xca1_1 sum pix cap_cmim w=8.2u l=8.2u $ 3.1 pF in all for 60 uV of kT/C at 85 C
xca1_2 sum pix cap_cmim w=8.2u l=8.2u
xca1_3 sum pix cap_cmim w=8.2u l=8.2u
xca1_4 sum pix cap_cmim w=8.2u l=8.2u
xca1_5 sum pix cap_cmim w=8.2u l=8.2u
xca1_6 sum pix cap_cmim w=8.2u l=8.2u
xca1_7 sum pix cap_cmim w=8.2u l=8.2u
xca1_8 sum pix cap_cmim w=8.2u l=8.2u
xca1_9 sum pix cap_cmim w=8.2u l=8.2u
xca1_10 sum pix cap_cmim w=8.2u l=8.2u
xca1_11 sum pix cap_cmim w=8.2u l=8.2u
xca1_12 sum pix cap_cmim w=8.2u l=8.2u
xca1_13 sum pix cap_cmim w=8.2u l=8.2u
xca1_14 sum pix cap_cmim w=8.2u l=8.2u
xca1_15 sum pix cap_cmim w=8.2u l=8.2u
xca1_16 sum pix cap_cmim w=8.2u l=8.2u
xca1_17 sum pix cap_cmim w=8.2u l=8.2u
xca1_18 sum pix cap_cmim w=8.2u l=8.2u
xca1_19 sum pix cap_cmim w=8.2u l=8.2u
xca1_20 sum pix cap_cmim w=8.2u l=8.2u
xca1_21 sum pix cap_cmim w=8.2u l=8.2u
xca1_22 sum pix cap_cmim w=8.2u l=8.2u
xca1_23 sum pix cap_cmim w=8.2u l=8.2u
xca1_24 sum pix cap_cmim w=8.2u l=8.2u
xca1_25 sum pix cap_cmim w=8.2u l=8.2u
xca1_26 sum pix cap_cmim w=8.2u l=8.2u
xca1_27 sum pix cap_cmim w=8.2u l=8.2u
xca1_28 sum pix cap_cmim w=8.2u l=8.2u
xca1_29 sum pix cap_cmim w=8.2u l=8.2u
xca1_30 sum pix cap_cmim w=8.2u l=8.2u
xca1_31 sum pix cap_cmim w=8.2u l=8.2u

* feedback capacitor, 32 units
* Every array has sum on its top plate, so the bottom-plate parasitic stays off the summing node.
xca2_1 sum fb cap_cmim w=8.2u l=8.2u
xca2_2 sum fb cap_cmim w=8.2u l=8.2u
xca2_3 sum fb cap_cmim w=8.2u l=8.2u
xca2_4 sum fb cap_cmim w=8.2u l=8.2u
xca2_5 sum fb cap_cmim w=8.2u l=8.2u
xca2_6 sum fb cap_cmim w=8.2u l=8.2u
xca2_7 sum fb cap_cmim w=8.2u l=8.2u
xca2_8 sum fb cap_cmim w=8.2u l=8.2u
xca2_9 sum fb cap_cmim w=8.2u l=8.2u
xca2_10 sum fb cap_cmim w=8.2u l=8.2u
xca2_11 sum fb cap_cmim w=8.2u l=8.2u
xca2_12 sum fb cap_cmim w=8.2u l=8.2u
xca2_13 sum fb cap_cmim w=8.2u l=8.2u
xca2_14 sum fb cap_cmim w=8.2u l=8.2u
xca2_15 sum fb cap_cmim w=8.2u l=8.2u
xca2_16 sum fb cap_cmim w=8.2u l=8.2u
xca2_17 sum fb cap_cmim w=8.2u l=8.2u
xca2_18 sum fb cap_cmim w=8.2u l=8.2u
xca2_19 sum fb cap_cmim w=8.2u l=8.2u
xca2_20 sum fb cap_cmim w=8.2u l=8.2u
xca2_21 sum fb cap_cmim w=8.2u l=8.2u
xca2_22 sum fb cap_cmim w=8.2u l=8.2u
xca2_23 sum fb cap_cmim w=8.2u l=8.2u
xca2_24 sum fb cap_cmim w=8.2u l=8.2u
xca2_25 sum fb cap_cmim w=8.2u l=8.2u
xca2_26 sum fb cap_cmim w=8.2u l=8.2u
xca2_27 sum fb cap_cmim w=8.2u l=8.2u
xca2_28 sum fb cap_cmim w=8.2u l=8.2u
xca2_29 sum fb cap_cmim w=8.2u l=8.2u
xca2_30 sum fb cap_cmim w=8.2u l=8.2u
xca2_31 sum fb cap_cmim w=8.2u l=8.2u
xca2_32 sum fb cap_cmim w=8.2u l=8.2u

* switches, closed on g1 (reset) and g2 (transfer and hold)
xs1a vo g1 ainn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unity gain, small for low charge injection
xs1b sum g1 vrefc vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds sum at vrefc, same size as xs1a
xs1c fb g1 vrefc vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties C_A2
xs2 fb g2 vo vss sg13_hv_nmos w=48u l=0.45u ng=4 as=12.7p ad=9.1p ps=74.1u pd=49.5u $ wide because its thermal noise reaches V_O almost unfiltered from inside the loop

* charge-injection dummies
* Each s1 switch leaves about 1 fC on its high-impedance side when it opens, some 1.5 mV at vo apiece. A shorted
* half-width device on the complement of g1 takes that charge back.
xg1bp g1b g1 vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1bn g1b g1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1a ainn g1b ainn vss sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ half of xs1a
xd1b sum g1b sum vss sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ half of xs1b
xd1c fb g1b fb vss sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ half of xs1c

* column load, 25 uA from the 10 uA on ib_col
xmcd ib_col ib_col vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Vgs about 0.9 V at 10 uA
xmcl1 pix load_gate vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of xmcd, Vdsat about 0.3 V at the lowest column level
xmcl2 pix load_gate vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcl3 pix load_gate vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half unit, so the follower recovers from the sampling kick within the sub-phase at ss_cold

* load gate filtered, and held while the CDS samples
* The noise current of ib_col and of the diode, mirrored 2.5 times into the follower's 6 to 8 kohm, would reach
* V_O above what the CDS cancels. The gate follows the diode through a low-pass of about 0.2 us while S1 is
* closed and is held from the reset sample to the next input sampling, so its noise is the same in both samples.
* The low-pass must stay slow against the column line's own 20 to 45 ns, or the reset sample catches noise that the
* held gate no longer has, and fast enough to settle with the bias in the idle clocks before calibration.
xrlg ib_col load_filter vss rhigh w=1u l=6.5u b=0 $ about 10 kohm, in series with the diode's 1/gm
xg2bp g2b g2 vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2bn g2b g2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The switch follows the complement of S2's gate, which is S1's but for the non-overlap, so it stays closed while
* the power-good holds both open and the gate never floats through the supply ramps. It leaves its charge on the
* gate at each reset sample and raises the column line by about 0.7 mV, the same in every frame. A shorted dummy
* to take that back stopped the start-up bench at ss_cold and -20 C.
xmlg load_gate g2b load_filter vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 4 kohm on at ss_cold
xclg load_gate vss cap_cmim w=73u l=73u $ 8 pF, its kT/C sets what the line has not followed at the reset sample

* output clamp
* vo drives only the sensor's gate, because any current drawn from vo near the top of the range costs the
* amplifier its gain there. The sensor sits on the source of a replica follower from vdd. Twice its current
* goes to kd, where a fixed sink takes the first 1 uA and a 1:40 mirror the rest, so the pull-down is fully
* off below a knee near vdd + 60 mV (-20 C) to vdd + 85 mV (85 C).
xmcs crep ib_col vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA under the replica
xmcr vdd vdd crep vss sg13_hv_nmos w=140u l=0.45u ng=7 as=25.9p ad=26.6p ps=185.4u pd=142.7u $ follower from vdd, deep weak inversion
xmcx kp vo crep vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sensor, a seventieth of the replica, weak inversion at the knee
xmkp kp kp vddhv vddhv sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkm kd kp vddhv vddhv sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the sensor current into kd
xmcq kd ib_col vss vss sg13_hv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 1 uA, sets the knee
xmkd kd kd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes what exceeds the sink, keeps kd low-impedance so the clamp loop stays first-order
xmks vo kd vss vss sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 40 times xmkd, takes the amplifier's whole pull-up, up to 60 uA

* power-good on vdd
xmpu pgraw vss vddhv vddhv sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, under 1 uA
xmpd pgraw vdd vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overcomes the pull-up near vdd = 0.9 V
xmg1p pg pgraw vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg1n pg pgraw vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p pgb pg vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg2n pgb pg vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmvo vo pgb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks the amplifier's pull-up, up to 60 uA, with vo under 50 mV

* switch gates
* The amplifier is never left open-loop: S1 follows s1 and S2 is closed whenever s1 is low, so the transfer
* happens with C_A2 already in the loop. S1 closes at the s1 edge of clock 2, 50 ns after the converter's input
* sampling, never near it. g1 and g2 each take the other, so they never overlap, and pg holds both open.
xmxip xfer s1 vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxin xfer s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxbp xferb xfer vddhv vddhv sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxbn xferb xfer vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* g1 = s1, g2 = not s1, both with pg
xmn1pa n1a xfer vddhv vddhv sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1pb n1b pgb n1a vddhv sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1pc g1 g2 n1b vddhv sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1na g1 xfer vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1nb g1 pgb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1nc g1 g2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2pa n2a xferb vddhv vddhv sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2pb n2b pgb n2a vddhv sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2pc g2 g1 n2b vddhv sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pull-up stack twice the g1 side, for the wider S2 gate
xmn2na g2 xferb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2nb g2 pgb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2nc g2 g1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xcwpix pix vss cparasitic c=1p $ column line
xcwsum sum vss cparasitic c=20f
xcwvo vo vss cparasitic c=50f $ route to the converter

.ends cds
