* Residue OTA: folded cascode, nMOS input, boosted cascodes, switched-capacitor CMFB
.subckt ota inp inn outp outn vcm ib phs pha vdd vss

* bias
xm_ref ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 10u reference, same 2.5u finger as the fold sources
xm_b1 vbt ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 10u into the tail diode
xm_b3 vbref ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 5u into the sink replica
xm_dt vbt vbt vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ tail diode, 1/6 of the tail
xm_rep vbref vbref vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ sink replica near the sink density, CMFB reference

* input pair and tail
xm1 foldn inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gm/Id 19 at 30u, 570 uS at tt, settles C_AZ in auto-zero
xm2 foldp inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gm/Id 19 at 30u, 570 uS at tt, settles C_AZ in auto-zero
xm_t tail vbt vss vss sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 60u, wide for 0.15 V of headroom at ss

* fold sources and p cascodes
xm3 foldp ib vdd vdd sg13_lv_pmos w=45u l=0.5u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u $ 45u, 2.5u fingers for a low saturation voltage
xm4 foldn ib vdd vdd sg13_lv_pmos w=45u l=0.5u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u $ 45u, 2.5u fingers for a low saturation voltage
xm5 outp gbp foldp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ wide for 0.12 V of saturation, outp to 0.85 V at 1.14 V
xm6 outn gbn foldn vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ wide for 0.12 V of saturation, outp to 0.85 V at 1.14 V

* p cascode boost: follower then common source
xb_sfp vdd foldp lsp vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ with xb_csp, holds the fold node 0.15 V below vdd
xb_sfbp lsp vbt vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5u, keeps the follower pole far out
xb_csp gbp lsp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ wider than the follower, lifts the fold node
xb_csbp gbp vbt vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10u, booster fast at ss and cold
xb_sfn vdd foldn lsn vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ with xb_csn, holds the fold node 0.15 V below vdd
xb_sfbn lsn vbt vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5u, keeps the follower pole far out
xb_csn gbn lsn vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ wider than the follower, lifts the fold node
xb_csbn gbn vbt vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10u, booster fast at ss and cold

* n cascodes and sinks
xm7 outp gnp srcp vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion for swing, 0.12 V of saturation at tt
xm8 outn gnn srcn vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion for swing, 0.12 V of saturation at tt
xm9 srcp cmctl vss vss sg13_lv_nmos w=30u l=2u ng=15 as=6p ad=6p ps=38u pd=38u $ 15u, the falling output slews on it; L 2u for output resistance
xm10 srcn cmctl vss vss sg13_lv_nmos w=30u l=2u ng=15 as=6p ad=6p ps=38u pd=38u $ 15u, the falling output slews on it; L 2u for output resistance

* n cascode boost: p follower then n common source
* The follower's body is tied to its source: with the body on vdd its Vsg would pull srcp below
* the sinks' saturation at ss and cold.
xc_sfp vss srcp lnp lnp sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ wide, Vsg near threshold
xc_sfbp lnp ib vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 2.5u, follower bias
xc_csp gnp lnp vss vss sg13_lv_nmos w=0.65u l=2u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ narrow and long, its Vgs less the follower Vsg puts srcp at 0.14 to 0.23 V
xc_csbp gnp ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 5u booster load
xc_sfn vss srcn lnn lnn sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ wide, Vsg near threshold
xc_sfbn lnn ib vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 2.5u, follower bias
xc_csn gnn lnn vss vss sg13_lv_nmos w=0.65u l=2u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ narrow and long, its Vgs less the follower Vsg puts srcp at 0.14 to 0.23 V
xc_csbn gnn ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 5u booster load

* phase complements
xi1p phs_b phs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi1n phs_b phs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p pha_b pha vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n pha_b pha vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* differential load
* Sets the bandwidth, and with it the sampled noise in amplification. The two plates alternate so that
* both outputs see the same bottom-plate parasitic.
xcd1 outp outn cap_cmim w=7.1u l=7.1u $ 75f
xcd2 outn outp cap_cmim w=7.1u l=7.1u $ 75f

* CMFB capacitors
xcc1 outp cmctl cap_cmim w=5.2u l=5.2u
xcc2 outn cmctl cap_cmim w=5.2u l=5.2u
xcs1 csp_t csp_b cap_cmim w=5.2u l=5.2u
xcs2 csn_t csn_b cap_cmim w=5.2u l=5.2u

* refresh on phs: tops to vcm, bottoms to the replica
xs_csp_t_n csp_t phs vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csp_t_p csp_t phs_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csn_t_n csn_t phs vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csn_t_p csn_t phs_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csp_b csp_b phs vbref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs_csn_b csn_b phs vbref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* share on pha: across the outputs and cmctl
xa_csp_t_n csp_t pha outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csp_t_p csp_t pha_b outp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csn_t_n csn_t pha outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csn_t_p csn_t pha_b outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csp_b csp_b pha cmctl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa_csn_b csn_b pha cmctl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ota
