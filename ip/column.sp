* Igula column: CDS, converter, comparators, phases and bias with estimated wire loads

.subckt column pix vrefc vrefa vcal vrp vrn vcm clk amp first s1 s2 eg_int force_en force_d sel_vcal d_hi d_lo vdd vddhv vss

* bias
xbias ib_ota ib_cds ib_col vdd vddhv vss bias

* CDS switch phase into the 3.3 V domain
* S2 is closed whenever s1 is low, so the controller's s2 ends here unused.
xshift1 s1 s1_hv s1b_hv vdd vddhv vss level_shift
xcds pix vrefc s1_hv vo ib_cds ib_col vdd vddhv vss cds

* phases
xphases clk amp first rst smp az ser tie phx phs t1x pha pa1 strobe vdd vss phase_gen

* converter
xmdac vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn rst smp az ser tie phx phs t1x pha pa1
+ eg_int force_en force_d sel_vcal q_hi q_lo d_hi d_lo vdd vss mdac
xota ota_inp ota_inn outp outn vcm ib_ota phx pha vdd vss ota
xcompare_hi outp outn strobe q_hi q_hi_b vdd vss strongarm
xcompare_lo outn outp strobe q_lo q_lo_b vdd vss strongarm

* wire loads
* The CDS output crosses from the 3.3 V block to the converter, about 150 um of metal 2.
xwire_vo vo vss cparasitic c=30f
xwire_outp outp vss cparasitic c=10f
xwire_outn outn vss cparasitic c=10f
xwire_strobe strobe vss cparasitic c=8f
xwire_rst rst vss cparasitic c=6f
xwire_smp smp vss cparasitic c=6f
xwire_az az vss cparasitic c=6f
xwire_ser ser vss cparasitic c=6f
xwire_tie tie vss cparasitic c=6f
xwire_phx phx vss cparasitic c=8f
xwire_phs phs vss cparasitic c=6f
xwire_t1x t1x vss cparasitic c=6f
xwire_pha pha vss cparasitic c=8f
xwire_pa1 pa1 vss cparasitic c=6f
xwire_q_hi q_hi vss cparasitic c=3f
xwire_q_lo q_lo vss cparasitic c=3f
xwire_s1 s1_hv vss cparasitic c=10f
xwire_ib_ota ib_ota vss cparasitic c=10f
xwire_ib_cds ib_cds vss cparasitic c=20f
xwire_ib_col ib_col vss cparasitic c=20f

.ends column
