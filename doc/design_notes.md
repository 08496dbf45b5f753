# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs at
the corner named, with the bench named.

## CDS

**Phase margin 59.9 deg at ff_hot and -20 C (cds_loop).** The zero of the 5 kohm resistor in series with the Miller
capacitor sat well above the second pole. An 11 kohm rppd resistor moves the zero onto the second pole and gives at
least 73 deg at every corner.

**The DC-gain servo of cds_loop read the output at a rail.** The servo's operating point did not converge and
ngspice fell back to a transient operating point. A unity-gain buffer with a DC level-shift source replaced the
servo, and the gain is computed as vout / (vinp - vinn). The bench prints a_min_db only when every servo point
is within 10 mV.

**dSIG read too early (cds_step).** The column line was still slewing (10 uA into about 2 pF) at the end of the TX
window. The column line is now read at the sampling instant.

**An nMOS pixel reset left no room for the swing.** A soft reset puts the floating diffusion near 2.0 V and the
column line near 0.95 V at vddhv = 3.0 V. A pMOS hard reset puts the line near 1.8 V at ss_cold, so the pixel's
rst is active low.

**CDS output settling after the converter's sampling capacitors connect (cds_step, 44 ns against about 33 ns).**
The first suspect was the column line: the kick on V_O reaches it through C_A2, the summing node and C_A1, and
the pixel follower recovers with a 10 ns time constant at a 10 uA load. Doubling the column load to 20 uA barely
moved the figure, so the load stays at 20 uA only for the follower's margin. The real cause was the two-stage
amplifier: the kick coupled through the Miller capacitor into the second-stage gate and turned the output device
off, and the output slewed and overshot by 100 to 120 mV. The amplifier is now a single stage compensated by its
own load (below).

**Output clamp 106 to 252 mV above vdd (cds_step, overexposed pixel).** A replica-biased pMOS clamp at 1 uA in 10 um
was already in moderate inversion, and the clamp device reached strong inversion at 30 uA, so the knee was soft.
A weak-inversion replica and sensor driving a 1:30 mirror left a transient peak of 95 to 129 mV, because the
mirror gate was slow at small currents.

**A plain folded cascode gave 48.6 to 63.5 dB at V_O = 0.35 V (cds_ota alone, open loop, every corner).** The fold
sinks sat in triode at 0.15 to 0.27 V, about 14 kohm each, and a long-diode cascode bias did not track over
corners. The sinks are now 98u/2u, and the output cascode is gain-boosted by a pMOS follower and an nMOS
common-source stage, which also holds the fold node near 0.2 V. cds_loop gives at least 73.5 dB (ff_hot, 85 C).

**Phase margin 55.6 deg at tt, -20 C (cds_loop).** The fold-node pole sat too close to the 40 MHz crossover. About
16% more sink current and 0.5 um cascodes gave at least 60.5 deg (ff_hot, -20 C). More output capacitance helped
much more slowly.

**cds_loop fell back to ngspice's transient operating point once the bias block was in.** The bias block's start-up
latch and the 1 Tohm servo defeated gmin and source stepping. Nodesets on the bias block and the amplifier, 1 Gohm
servo resistors and itl1=1000 itl2=200 make every main operating point solve. Nodesets on the clamp nodes made
ss_cold at -20 C fail, so they are left out. One DC-gain point (1.1 V, ff_hot, -20 C) still falls back, and its
91.0 dB matches its neighbours.

**The full-scale frame swung 0.46 V instead of 0.78 V (cds_step, tt).** The bench started with TX on, which left the
photodiode at 2.8 V, above where the TX reset brings it, so the transfer was incomplete. TX now starts off, with the
photodiode initialised below its reset level.

**Settling 57 to 65 ns at ss_cold (cds_step).** The amplifier was open-loop from s1 falling to s2 rising, so V_O ran
into the clamp. When S2 closed on it, V_O dropped to 0.1 V and slewed back for 150 ns, and the step through C_A2
and C_A1 lifted the column line by 0.25 V. S2 now closes when s1 falls and S1 when s2 falls, never both, so the
transfer happens in closed loop (23.8 ns at tt, 37.0 ns at ss_cold). This is a change of phasing, reviewed in
doc/design_review.rst.

**CDS gain error of -1.5 to -1.9% at full scale (cds_step, tt).** The clamp's sensor drew current from V_O near the
knee, and its exponential conductance cut the amplifier's output resistance to tens of kohm at the top of the
range. The clamp now senses V_O on an nMOS gate only: -0.007% at tt and -0.028% at ss_cold.

**Clamp 150 to 250 mV above vdd (cds_step).** The mirror clamp was too slow for the open-loop edge, a direct pMOS
clamp reached 115 mV but loaded V_O, and a current comparator with a high-impedance sense node oscillated between
0 and 0.94 V. A diode on that node, taking the current above the 1 uA sink, makes the clamp loop first order. With
the sensor in weak inversion at the knee (2u against a 140u replica) the clamp holds 84.9 to 89.7 mV above vdd.

**Clamp peak 101 mV at ss_cold (cds_step).** The pixel's clock-1 reset fell on the same edge as s2 and raced the level
shifter while S2 was still closed. The bench starts that reset 5 ns later, as the frame timing allows.

**CDS amplifier noise 293 uV against about 240 uV (noise, ff_hot, 85 C).** A per-device .noise breakdown of V_O in
the sampling phase put a quarter of the sampled noise power in the bias block, whose noise on ib reached V_O
through the tail, sink and boost copies, and 14% in the S2 switch, whose thermal noise sits inside the loop. An RC
filter of 110 kohm (rhigh) and 2.4 pF between the reference diode and the copies, and a 48 um S2, bring the term
to 216 uV and the total to 387 uV. The input pair and the fold sinks make most of what remains, and halving that
part would need twice the load and twice the gm, about 340 uW more. The three attempts at this term: two-stage
Miller, 692 uV; single stage, 293 uV; single stage with the filtered bias and the wide S2, 216 uV.

**Settling 37.8 ns at ss_cold (cds_step).** The column line still drifted after the converter's sampling capacitors
connected. A 30 uA column load gave 29.3 ns, but the faster column line drove V_O into the clamp faster and the
clamp loop rang, to 99.2 mV above vdd at ss_cold. A 25 uA load gives 30.6 ns and 93.6 mV. Doubling or halving the
clamp mirror's gain made the peak worse (121 and 104 mV). Five tail units instead of six gave 34.6 ns, so the
amplifier still sets most of the ss_cold settling and cannot pay for the power overrun.

**Clamp knee below the top of the V_O range (cds_loop deck with its servo at 1.19 V, ss_cold, -20 C).** V_O stops at
1.178 V and the loop gain falls to -11 dB, so the top 12 mV of the range is lost at vdd = 1.14 V. No row catches it,
because the DC-gain copy has no clamp and the cds_step full-scale frame reaches only 1.13 V there. Not fixed
(cds-clamp-knee in signoff/pending).

**An overexposed pixel of 200 nA read mid-scale in the pixel bench model.** The photodiode node goes below ground,
TX leaks, and the floating diffusion discharges before the reset sample. A sensor needs an anti-blooming path; the
benches keep their photocurrents below 60 nA.

**A 6.6 mV pedestal at the CDS output (channel and cds_step, tt).** Each of the three s1 switches leaves about 1 fC
on its high-impedance node when it opens (the amplifier input, the summing node and C_A2's free plate), some
1.5 to 2 mV at V_O apiece. That is 8 LSB of offset at every level, the whole of the typical absolute-error budget.
Shorted half-width dummies on the complement of the switch gate take the charge back. The pedestal at tt went from
6.6 mV to 0.4 mV (cds_step, vo_dark_mv against 31/32 of the dark dSIG).

**A held dark level 1 mV rms apart at ff_hot after a long hold (whole column and CDS-only, ff_hot).** With S1 open
outside pixel frames, the CDS sat in hold from power-up to the first pixel, its summing node floating, and V_O
railed near 0 V. A whole-column run fed from a 5 kohm source, with the drawn ota and mdac and 64 idle clocks, held
the dark V_O with 1.0 mV rms of spread over 8 mismatch samples. A CDS-only deck showed why: some 300 ns into the
first S1 after 3.6 us of hold, the gain-boost node of the output cascode (vgb, biased near 1 uA) was still
recovering, 0.45 V in all, and V_O moved by about 4 mV just before S1 opened, so the reset sample caught it. An
offset put in on purpose was cancelled to 3%, so the amplifier's own offset was not the cause. The controller now
keeps S1 closed whenever no pixel is held. On the fpn bench, whose hold before its pixel is shorter, the CDS share
of the dark spread at ff_hot fell from 0.19 to 0.05 LSB rms (8 samples). A clamped frame before a reset leaves no
mark on the next reset sample (cds_step, every corner, within 15 uV).

**Noise at gain two 601 to 657 uV once the column line sees the pixel's resistance (noise, 85 C).** The noise bench
fed the column line from an ideal source through 200 ohm, which shorted the column load's noise current. Fed through
the bench pixel's own output resistance (6.2 to 8.0 kohm with the column load, noiseless), the CDS term rose from
217 uV at ff_hot to between 510 and 567 uV. The load mirrors the current noise of ib_col and of its diode 2.5 times
into that resistance, and the CDS cancels only what lies below a few hundred kHz. A low-pass on the load's gate
alone needs a time constant near 1 us to bring the CDS term within 5% of an ideal gate, which leaves the gate
unsettled after the idle clocks. A hold alone (the gate held from S1 opening) was found in review to cancel nothing:
the reset sample sees the gate's noise through the column line's own 20 to 45 ns while the held gate does not. So
the gate follows its diode through a low-pass while S1 is closed and is held while it is open, and noise.py counts
what the line has not followed at the reset sample (column_load). The filter's own kT/C sets that term, and the
start-up sets how slow the filter may be, because the hold capacitor must charge from the diode once the bias runs.
At ff_hot, column_load read 30 uV with 250 kohm and 2 pF, 35 uV with 75 kohm and 4 pF, and 51 uV with 10 kohm and 8
pF. In a CDS-only deck with a 1 us ramp at ss_cold, the gate then lacked 31, 29 and 10 mV of its final 0.92 V at 2.8
us (the channel bench's calibration start, where ib_col itself still lacks 4.7 mV) and 2.8, 1.4 and 0.1 mV at 4.2 us
(64 idle clocks). 20 kohm and 8 pF settled no faster than 75 kohm and 4 pF, and 10 or 12 pF settled slower, because
the diode's own 1/gm charges the capacitor. The design takes 10 kohm and 8 pF: vn_uv reads 386.8, 379.5 and 398.0 uV
at tt, ss_cold and ff_hot, 2 uV under the limit at ff_hot. The estimate of the CDS term by a 318 kHz corner agrees
with a weighting by 4 sin^2(pi f T) for T = 600 ns to 3% (213 against 207 uV at ff_hot, ideal gate).

**The load-gate switch broke the start-up bench (startup, whole-column copies).** Driven by g1, the switch was open
while the power-good held S1 open, the gate floated through the supply ramps, and the copies stopped with a time
step too small (ss_cold, -20 C, node vrp_f), or with s1 tied low V_O reached 1.337 V at ff_hot and -20 C. The switch
now follows the complement of S2's gate, which the power-good also holds low, so the gate follows its diode from the
first moment. A shorted half-width dummy that took back the switch's charge stopped the same bench at ss_cold and
-20 C and was left out. The switch's charge raises the column line by about 0.7 mV at each reset sample (cds_step,
tt, dark dSIG 16.09 against 16.75 mV), the same in every frame.

## Residue OTA

**A plain folded cascode gave 57.8 dB over the swing at tt and 56 dB at ss (loop).** The lv nMOS intrinsic gain is
only 25 to 30, and at 1.14 V the pMOS fold sources sit at 0.15 to 0.2 V, which caps the upper output resistance at
about 6 Mohm. The pMOS cascodes are gain-boosted by an nMOS follower driving a pMOS common-source stage, which
gives 67 to 75 dB at mid swing.

**The transient rang near 100 MHz (settle).** Long fold devices put the fold-node pole near 100 MHz, where the
boost loop peaked. The fold devices were shrunk, since the boost now supplies the output resistance, and the phase
margin at tt and 27 C went from 60 to 69 deg.

**Loop gain of the wrong sign (loop).** ngspice counts a source current into its positive terminal, opposite to the
probe convention first used. The sign was flipped. The Tian combination is T = N / (1 - N) with
N = 2 (v1 i2 - i1 v2) - v1 + i2.

**The CMFB loop is invisible at the output pins (loop).** The switched-capacitor CMFB closes inside the OTA, so the
Tian probes at the output pins see only the common-mode return through the mdac (-14 to -18 dB).

**The OTA input common mode started 170 mV off in the settle bench.** The CMFB control node sees only capacitors,
so the operating point left the CMFB unconverged. The bench sets that node's operating point through 1 Gohm from
its refreshed steady state.

**The full-scale first residue was 2.67 mV short at ss_cold and -20 C (settle).** The input devices above vdd were
not the cause. A sweep of V_O in a one-copy deck showed 3 mV of error already at V_O = 1.10 V, and the largest
error at V_O = 0.8 V (4.56 mV, against 0.22 mV at 85 C). At 1.14 V and -20 C the mid-rail transmission gates
barely conduct: C2's bottom-plate hold to VCM at EG low (0.5u/1u) and the P-to-N tie (3u/6u) still carried the
differential part of the sampling kick when the tie opened. Widening the hold four times took the error at
V_O = 0.8 V from 4.56 to 0.88 mV, and widening the tie alone took it to 2.14 mV. The hold is now 2u/4u and the tie
6u/12u, and with the plates reset to VRP and VRN the N side no longer moves. A systematic full-scale error of 0.33
to 1.05 mV remains at every corner, about the same at -20 C and 85 C, and growing with x at ss_cold 85 C (0.74 mV
at V_O = 1.0 V, 1.15 mV at 1.1875 V). Its cause is not found yet (row full_scale_residue, pending).

**The full-scale first residue read 0.5 to 1.26 mV high (settle, every corner).** Probing the summing nodes at each
edge showed that the top plates' differential charge is right until the P-to-N tie opens. The tie then leaves
1.15 mV of C1 charge at tt and -20 C and about 1.6 at ss_cold and 85 C at full scale, against 0.05 at dark. Its pMOS
opens last, while the C1 bottom plates still hang on their input gates. At full scale C1P sits on the V_O gate's
pMOS and C1N on a 2u nMOS at VREFA, so C1N moves 30 mV against 20 mV and the tie, not yet off, carries the
difference across. Auto-zero opening, the series switches and C_AZ injection add 0.1 to 0.15 at most, and the
finite gain about 0.1 mV. C1N's VREFA switch at 3.2u left 0.05 to 0.55 mV and 4u overcorrected tt and ff_hot, but
every width shifts all corners alike, and the stiffer C1N side doubled the gain-two residue error at 0.8 V, so the
switch stays 2u (signoff/pending). The settle bench's 1 Gohm hints from the OTA inputs to the outputs carry about
0.3 mV onto C2 in its 200 ns amplifying clock, with the residue's sign, so the bench read the full-scale error
about 0.3 mV low (next note).

**The settle bench's operating-point hints acted on the run (settle, every corner).** The 1 Gohm hints from the OTA
inputs to the outputs carried the residue onto C2 through the 200 ns amplifying clock, so every residue came out
0.31 to 0.40 mV small and full_scale_residue read that much low. The settling time was off by up to 4 ns too,
because the drift moved the final value (at ss_cold 85 C the gain-two case read 25.0 ns against 29.1 ns), and the
CMFB hint held the OTA input common mode 15 mV higher at ff_hot -20 C. The hints now give only a first operating
point: each case runs op with them, then the transient runs with them removed and .ic holding the floating nodes
and the OTA outputs at those values. Holding only the floating nodes left the output common mode open, following
cmctl with a gain of several thousand (0.57 against 0.44 V from 25 uV of cmctl at ff_hot 85 C). With the outputs
held too the operating point matches the hinted one to about 1 uV. Each start value goes to .ic as whole millivolts plus a
remainder in microvolts. Passing it as one value instead, under signoff's numdgt = 10, moved the OTA input common
mode at ss_cold 85 C from 43.0 to 52.0 mV from VCM and settling at ff_hot -20 C from 25.38 to 25.79 ns, so the
split stays. Full-scale errors now read 1.15, 1.57 and
0.89 mV (tt, ss_cold, ff_hot) and settling 29.9, 36.9 and 25.4 ns.

**Twice the input-pair current did not lower the OTA's amplification noise (noise).** The term went from 338 to
354 uV, because the sampled noise goes as n_f kT / (beta C) and not with gm, and the wider pair lowered beta. A
150 fF differential load across the outputs brought it to 253 uV, and widening the C2 flip-around switches from
6u/12u to 12u/24u, the largest contributors in a .noise breakdown, brought it to 236 uV. The final 227 uV (with
15 uA sinks) still misses the 210 uV allocation.

**Settling was 39.6 ns at ss_cold and -20 C after the load was added (settle).** The falling output slews on the
cascode-branch current, 6.9 uA at ss_cold for 10 uA nominal, so the first 15 ns were slew. Sinks and fold sources
at 15 and 45 uA gave 34.4 ns, at the cost of some noise factor (auto_zero from 142 to 148 uV).

**The settle bench's operating point failed at some corners once the phase generator and comparators were in
(settle).** The SR, hold, force and cycle-1 latches and the bias start-up latch are bistable in the opening
amplifying clock, and the summing nodes, C_AZ plates and CMFB node have no DC path. Nodesets and rshunt = 1e12
fixed some corners but not others; .ic on the latches with rshunt = 1e11 converged at all six corner and
temperature points in op-only runs, but ff_hot at -20 C still fails in the transient.

**The loop bench lands in a low-gain state at ss_cold and -20 C (loop).** The operating point falls back to a
transient one with 22 dB of DC loop gain, where a healthy point gives 75 dB. Nodesets on the mdac and bias latches
did not fix it, so that point's phase margin is not taken.

**The auto-zero remembered the preceding residue (az_memory, ss_cold).** When az closed, the residue on the OTA
output nodes (about 0.4 pF a side) flowed into C_AZ, which took 4.2% of it, and at -20 C only 80% of that was
removed within the clock, so a residue of +/-VR/2 moved the next first residue by 6.2 mV. The outputs are now
shorted during rst, and the inner auto-zero switches close only after rst. The difference fell to 0.57 mV.

**C2 kept the residue into cycle 1 (az_memory, ss_cold).** At EG low the only differential path out of C2 ran
through t1x and the tie, too slow at 1.14 V and -20 C, and about 1e-3 of the residue stayed. During rst xp is now
shorted to xn, and b2p to b2n at EG low. The difference fell to 0.08 mV.

**The auto-zero was too slow to forget its own previous state (convert, ss_cold).** Its time constant was 26 ns,
three quarters of it in the 4u/8u switches from C_AZ to VCM, whose two plates sat 8.7 mV apart with both switches
closed. C_AZ entered the first conversion's auto-zero at -21.7 mV from start-up and left at -7 mV, which gave each
conversion its own step offset. The outer switches are now 16u/16u with equal n and p widths and their own n-gate
driver, and they open before the inner ones. The time constant is about 16 ns (0.12 of the error left per
auto-zero), and the residue difference 0.058 mV.

**The loop bench's operating point fails at ss_cold and -20 C (loop).** Each of its three OTA copies converges alone,
but the whole deck does not, even with more stepping or rshunt = 1e11.

## Residue OTA layout

**Settling 51.4 ns and an input common mode 78 mV above VCM on the first drawing (settle, ss_cold, -20 C,
extracted).** The schematic gives 34.5 ns and 1.4 mV, and the loop's unity-gain frequency at tt fell from 51.3 to
45.8 MHz. The first drawing joined every net's channel tracks on Metal4 spines at the left edge of the block, which
came to 940 fF of wiring, with 63 to 77 fF on each fold node, and cmctl ran beside the phs_b and pha spines, about
7 fF from clocks. The spines now run on Metal5 near the middle of their net, clocks take the top tracks of each
channel and cmctl the bottom track under the switches, and clock spines keep 8 um from cmctl and the output
spines 6 um. That leaves 650 fF of wiring, 42 to 47 fF on a fold node and 1.7 fF from clocks onto cmctl, and
48.4 MHz in the loop bench at tt.

**The settle bench started the extracted OTA with its common mode off (settle, ss_cold, -20 C).** The bench's
1e11 ohm shunt sits on every node, the devices' own inner nodes included, and the extraction gives the sinks xm9
and xm10 one device a finger, so cmctl carried 30 such shunts and drew about 107 pA against about 20 pA with the
two schematic devices. Across the 1 Gohm that sets cmctl's operating point that is about 0.11 V, so the run
started with the output common mode 86 mV high and the switched-capacitor CMFB did not recover within 250 ns
(43.3 ns, 62 mV). The settle bench now uses 1e12 ohm, which still gives every case an operating point at ff_hot
and -20 C. The az_memory bench, two copies in one deck, found no operating point at tt with 1e12 and keeps 1e11. With the extracted OTA the bench then settles in 35.8 ns at ss_cold and -20 C (34.5 ns
on the schematic) with the input common mode 2.4 mV from VCM, and in 27.1 ns at ff_hot and -20 C.

**DRC errors on Via3, Metal3 and Metal4 where a spine met a stub of its own net (ota, kit DRC).** The spine search
let a spine's via land closer than a stub's width to a via of its own net, which merged cuts and left notches.
Stubs of the spine's own net now block the spine like any other.

## Converter layout

**The summing nodes carried about 250 fF on the first extraction (mdac ratio bench, tt).** C1/Ctot fell from
0.456 to 0.312, against a 15 fF estimate. The summing tracks sat at the bottom of the track field, so the lanes from
the plates and the pMOS straps ran the whole field height. The summing-node switches, nMOS included (in holes in
the N-well with their own substrate taps), moved into the upper row beside the lanes, and the summing tracks moved
to the top of the field at 1 um pitch between vss tracks under a vss Metal5 plate. t1p and xp now carry about
130 fF together.

**Every logic net spanned about 100 um (mdac, extracted).** The upper row carries the lane openings, so it ran about
90 um ahead of the lower row. Neither row may now lead the other by more than 2 um, and nets that never overlap
share a track (91 tracks became 40). b1p fell from 215 to 166 fF and outp from 137 to 102 fF.

**A code error of 243 LSB with the extracted mdac (convert, tt).** The residue gain was near one and the digits
stayed at 0. The azp and azn tracks lay beside control tracks (azp to ser_b 19 fF, azn to t1x_b 17 fF), so every
edge of those signals kicked one side's auto-zero plate by about 20 fC. This was found by dropping the extracted
couplings group by group. azp and azn joined the shielded tracks and their switches moved beside the lanes; with a
signal kept off its complement's neighbouring track and vss tracks beside the plate tracks the error came to
15.9 LSB.

**The extracted first residue was 4 to 7% small (settle, ss_cold, -20 C: 53.8 ns and 23.6 mV full-scale error;
convert, tt: 15.9 LSB).** Keeping only the extracted capacitances to vss and vdd gave r1 = -187.6 mV at tt against
-189.2 mV on the schematic and -182 mV with everything extracted, which pointed at coupling from control nets, and
the P side carried more than the N side (t1p and xp 130 fF against 80 fF for t1n and xn). The pMOS gate strap of
every plate switch ran beside the plate's own strap for about 30 um at 0.51 um pitch (b1p to phs_b 10.5 fF, outp to
smp_cal_b 9.2 fF). The plate and output tracks moved to the bottom of the field between vss tracks and the pMOS
gate tracks to the top, every plate and output switch got vss straps on both sides of its gate strap, and the
summing tracks were reordered (t1p, t1n, xn, xp, azp, azn, ota_inp, ota_inn from the top) so both sides' straps
have equal length. Control coupling on the plates fell from 37 to 67 fF to 2 to 4 fF and on the outputs to 6 to
8 fF, and the summing nodes carry 97 fF (P) and 90 fF (N). The residue stayed 3.2 to 4.4% small (settle, ss_cold,
-20 C: 53.8 ns, 17.0 mV) and convert at tt went to 21.2 LSB, so control coupling is not the cause. Left to separate:
the couplings from the OTA inputs to the outputs (ota_inn to outp 8.0 fF, ota_inp to outn 7.4 fF), xp to azp
(5.3 fF), t1p to t1n (4.3 fF), and outp's load to vss, up from 9 to 80 fF. The channel keeps the mdac schematic.

**The extracted first residue was 3 to 5% small because of coupling from the OTA inputs to the outputs (settle, tt,
27 C, extracted mdac).** Dropping the extracted couplings group by group from a copy of the netlist gave a gain of
0.958 with everything, 0.994 without ota_inn to outp (8.0 fF) and ota_inp to outn (7.4 fF), and about 0.958 without
any of the other groups (summing node to C_AZ plate, P to N summing nodes, references to plates). The schematic
gives 1.0002. Once the inner auto-zero switch opens the OTA input floats, so the charge that the output pushes into
it through the coupling passes through C_AZ onto the summing node, and the coupling adds to C2. It came from the
inner auto-zero switches, whose input and output straps ran side by side for about 20 um. Their first strap now
steps one column out on Metal3 with a vss strap between the two, which leaves 1.8 fF (the devices' own Metal1
strips) and a gain of 0.985. Convert at tt went from 21.2 to 16.2 LSB and the full-scale residue at ss_cold and
-20 C from 17.0 to 5.65 mV. Both still miss, so the column keeps the mdac schematic.

**Shielding the output straps did not speed up settling (settle, ss_cold, -20 C, extracted mdac).** The output short
and the C1 output switches got the same split straps. outp to outn fell from 13.4 to 3.3 fF and b1p to outp from
13.7 to 3.1 fF, but outp to vss rose from 79 to 106 fF, so the total on outp stayed at 136 fF (outn 111 fF, about
10 fF on the schematic) and settling stayed at 53.5 ns against 45. Settling is set by the total output load, so the
track field needs less capacitance to vss on outp and outn, and both sides the same.

**The extracted residue keeps a -3.9 mV offset from control couplings to the summing nodes (settle, tt, 27 C,
extracted mdac).** The schematic gives +0.5 mV. Dropping every control-net coupling to t1p, xp, azp, ota_inn and
their N partners brings it to +0.1 mV. The offset is spread over several gate straps (ser and ser_b 1.0 mV, the
auto-zero gates 0.65 mV, rst and rst_b 0.14 mV, t1x none), each pair coupling unequally to the P and N nodes (ser
less ser_b is +0.69 fF on P and +0.48 fF on N). The mirrored summing cluster below removed it.

**Halving the output load did not speed up settling (settle, ss_cold, -20 C, extracted mdac).** The fourth pass
stepped the output straps two columns out with empty columns either side, dropped the split shields on the output
short and the C1 output switches, gave the output tracks two blank tracks each side and grouped each side's output
switches. outp and outn fell from 136 and 111 fF to 64 and 62 fF, but settling went only from 53.5 to 52.1 ns.
Dropping extracted capacitances group by group from a copy of the netlist gave 52.1 ns with all, 51.6 ns without
the outputs', 47.9 ns without the plates', 46.2 ns without the summing nodes' and OTA inputs', and 27.8 ns with
none. Settling is set by the load to ground on the summing nodes and plates, and every extra micrometre of track
field height adds about 1.4 fF to each side's summing nodes. The Metal5 vss plate over the summing tracks put about
20 fF on each side's summing nodes and was removed (settling 51.5 ns, convert at tt 14.2 LSB). A lower field with
fewer vss lanes is the next step; the column keeps the mdac schematic.

**Rewriting the bridge switches with the N side at the pMOS drain made the code error worse (convert, tt, extracted
mdac).** The error rose from 15.9 to 25.9 LSB. A device's gate strap lies beside its drain strap, so with both
drains of the tie, output-short and C2-short switches on the P side the kicks of a gate and its complement cancel
there; with the pMOS drain on the N side they split into one kick a side, a differential error. Both drains stay
on the P side.

**The summing tracks loaded the summing nodes and coupled control edges onto them unequally (settle, ss_cold,
-20 C: 51.5 ns; convert, tt: 14.2 LSB; extracted mdac, fourth pass).** The summing switches now sit in a cluster
between the upper row and the array, with the N half drawn as the mirror image of the P half and the switches
between the sides on the axis, so the summing nodes need no tracks at all. xp, t1p and azp fell from 45.6, 43.0
and 76.9 fF to 19.9, 19.4 and 25.8 fF, and every control net couples onto the P and N summing nodes alike to
within 1 aF. Settle reads 44.2 ns and convert 1.92 LSB (codes 272 and 810 against 270.08 and 810.24), so the
offset of the previous note is gone.

**After the cluster, xn and t1p carried about 1 fF more than xp and t1n (mdac, extracted).** The diagonals put
C1P and C2N in the upper core row, so their Metal4 spines ran 17.9 um further up than those of C2P and C1N. Every
spine now runs up to the upper row's tap and the lower row's spines end in a stub. The pairs are within 0.8%
(xp 21.8, xn 21.9, t1p 20.3, t1n 20.5 fF), at a cost of about 2 fF a net.

**Cutting the plate load by 7 to 14 fF did not speed up settling (settle, ss_cold, -20 C, extracted mdac).** Each
pMOS plate switch's drain strap ran about 50 um down to the plate's track at the bottom of the field, beside its
source strap, so every plate carried 10 to 12 fF to each reference it switches. Each plate now has a second track
at the top of the field for its pMOS straps, joined to the lower one by its lane. b2p and b2n fell from 113.9 and
112.2 fF to 100.2 and 104.9 fF, b1p and b1n from 131.4 and 101.1 to 118.7 and 91.5 fF, and b2p to b2n from 11.7 to
7.6 fF. Settle went from 44.2 to 44.4 ns (spine stubs included) and convert at tt from 1.92 to 1.24 LSB (codes 271
and 809). A copy of this extraction without any capacitance on the summing nodes and the OTA inputs settles in
39.4 ns, so those nets still set most of what separates the drawn mdac from its schematic (36.9 ns on the same deck). Of their
68 fF a side (xp, t1p, azp) and 34 fF on each OTA input, the largest parts are the C_AZ bottom plates to the
substrate (25.6 fF), t1p to t1n across the tie switch and the spines (4.2 fF, which counts twice differentially)
and azp to vcm through the auto-zero switch (6.4 fF). The plates stay unequal because the schematic is: b1p has two
more switches than b1n (V_O pMOS and VCAL), and b2n's tracks run 74 um against 38 um for b2p, because the C2 and
output shorts sit left of the lane windows. Neither should move a settled residue, because the C1 plates sit on
the references in the amplifying clock and the C2 plates' load only slows the outputs.

**With the extracted mdac the converter misses its row at ss_cold (convert, ss_cold, upper plate tracks).** It
reads 2.76 LSB (codes 269 and 813 against 270.09 and 810.24), where the schematic reads 1.76 LSB (270 and 812) and
the extraction at tt 1.24 LSB. The cause is not found. Dropping capacitance groups from a copy of the extraction
makes it worse, not better: 3.09 LSB (267, 813) without the summing nodes' and OTA inputs', 11.1 LSB (259, 809)
without the plates' and outputs'. So the plate parasitics offset part of some other error, and removing one group
at a time cannot separate it. The channel calibrates its radix, so this row at ss_cold does not show what the
channel does, but it gates the column's move to the drawn mdac.
The channel bench itself shows the same. With the extracted mdac and the OTA with the short sinks it misses
linearity at ss_cold (3.63 LSB), with the residues 1.34 mV rms and up to 3.53 mV off their fit of radix and b,
against 0.01 mV at ff_hot, where every row but ota_input_cm is met (`signoff sim` of a copy of signoff/igula.toml
with the mdac's layout, channel at ss_cold and ff_hot). The settle bench's final residue at ss_cold, -20 C is also
3.5 mV from its ideal after 200 ns (1.4 mV on the schematic), so there the drawn mdac leaves a static residue error
as well as a slower one. The column stays on
the mdac's schematic until this is found.

**C2/C1 read 1.0099 on the schematic (mdac ratio bench, tt).** The floating summing node drifted about 5.5 uV/ns
from leakage. The bench steps V_O up and back down and takes the mean.

**C2/C1 read 0.974 at ss_cold (mdac ratio bench).** C2P's hold switch at VCM and the t1x switch need about 20 ns to
settle at mid-rail, 1.14 V and -20 C. The bench holds each level 60 ns and solves with both plates' measured steps
in both copies.

**DRC on the mdac.** LU.a: the 24 um pMOS reached 24.6 um from the rail's well tap, so a second N-well tap row
runs on the track side. NW.f and NBL.e came from the nMOS placed inside the pMOS row: the well hole keeps 0.4 um
from the island tap and the track-side N-well tap 1.3 um from the devices. M1.d: via pads on 0.3 um strips were
under the least area and are stretched. M3.b: 0.29 um via pads on 0.26 um tracks made notches at 0.47 um pitch, so
pads on tracks are drawn at track width.

**The OTA input common mode ran 138 mV below VCM after an overexposed pixel (channel, tt, extracted OTA).** The
pixels in range keep it 22 to 25 mV below VCM. In the overexposed pixel's conversion it drifts from -25 to -60 mV,
and in the next conversion it starts at -138 mV and is still -103 mV at its end, because the common mode held on
the floating C_AZ pair settles only at an auto-zero, about a quarter of its error each time. That conversion's code
is still 1.1 LSB from ideal at tt. The waveforms of that run show how. In the overexposed pixel's conversion the
outputs clip (outn at 0 V from the fourth cycle) and the loop lets go of the inputs, which end 0.85 and 0.23 V apart
with their common mode at 0.54 V. In the next reset clock the outputs are shorted and the inner auto-zero switches
are open, so the OTA runs with its inputs still floating at that common mode, and the output common mode comes to
0.512 V instead of 0.587 V. The auto-zero then ties inputs and outputs together, and the common-mode loop has to
recharge both C_AZ (3.4 pF a side) with the OTA's few microamperes of common-mode current, so it gets about a fifth of
the way in one clock (0.514, then 0.532 V at the following conversion). The row ota_input_cm stays pending. The
change that follows from this is a tie of the OTA inputs to VCM during rst, so that every auto-zero starts from VCM;
it adds switches on the OTA inputs and is reviewed before it is designed.

**Tying the OTA inputs to VCM in rst did not restore their common mode after a clamped V_O (overload bench, extracted
OTA, schematic mdac).** The bench converts a dark pixel, one with V_O at vdd + 0.1 V, then dark and mid-scale ones.
A 24u/24u gate from each OTA input to vcm, driven from rst through local inverters (3.75 ns on 3.4 pF at ss,
-20 C, 1.14 V), held the inputs within 0.3 mV of VCM at the end of rst, yet the OTA input common mode in the next
conversion read 134, 51 and 249 mV from VCM (tt, ss_cold, ff_hot) against 139, 36 and 268 mV without it. The traces
answer the review's B2: the switched-capacitor CMFB remembers the overload. The clipped conversion leaves cmctl 25 to
55 mV above its balance (0.298 against 0.271 V at tt), so the shorted outputs fall to 0.03 to 0.18 V in rst, and
through the auto-zero the outputs and the inputs tied to them drift to 0.51 V (tt) and 0.39 V (ff_hot). The tie is
not adopted (its branch also found no operating point for settle at tt and -20 C, not analysed). A reset of cmctl
to the replica level during rst, inside the drawn OTA, is the next attempt.

**The CMFB's memory of an overload came from the sinks' gate, not from its capacitors.** With the outputs clipped,
the switched-capacitor CMFB drives cmctl to hold the clipped common mode, and the charge it leaves is shared
between Cc and the gate of the current sinks xm9 and xm10. Worked out from the charge balance, the output common
mode after the clip is off by about (1 + Cg/2Cc) times the difference between the clipped and the normal output
common mode, where Cg is the sinks' gate capacitance. The sinks were 30u/2u, about 1.2 pF of gate, so Cg/2Cc was
near 15 and the overload bench read 70, 49 and 212 mV of OTA input common mode in the conversion after a clamped
V_O (tt, ss_cold, ff_hot; extracted OTA, schematic mdac). Two resets of cmctl in rst were reviewed and not built
(doc/design_review.rst): a tie of cmctl to the replica gate multiplies any replica error by the same factor, and
diode-connected sinks fight the cascode boosters. The sinks became 7.5u/0.5u at the same current, with about a
sixteenth of the gate, so Cg/2Cc is near 1. The replica first went to 2u/0.5u, which left the output common mode
37 to 45 mV below VCM at tt because DIBL at the short length is not the same at the replica's drain voltage,
and 3u/0.5u puts it within 10 to 17 mV at tt, 25 mV at ss_cold and 21 to 33 mV at ff_hot. The overload bench
then reads 17, 27 and 88 mV after the clamp (`make overload CORNER=...` on the branch's last commit), and
signoff/ota.toml passes (DC gain at least 74.9 dB, at ff_hot). The noise at ff_hot reads 392.8 uV against 400.
The remaining 88 mV at ff_hot is the clipped common mode near vdd/2 against the normal one, and a reset of cmctl
is now no longer multiplied by 15, so the first of the two reviewed resets can be reconsidered.
At ss_cold the shorter sinks cost something elsewhere. The output common mode in range sits higher (the OTA input
common mode reads 38 to 43 mV above VCM on a copy of the overload bench with a dark pixel in place of the clamp,
run at ss_cold and not kept), and the dark code after the clamp is 8 LSB from ideal (nominal radix) against 3 LSB
after a dark pixel. The traces show why. In the auto-zero clock that starts the conversion after the clamp, cmctl
falls to 0.28 V and the output common mode to 0.40 V (0.40 and 0.63 V after a dark pixel), and the first residue
comes out about 3 mV off, an error that then doubles every cycle until the redundancy takes it. The auto-zero
stores an offset that follows the output common mode of that clock, which points at the extracted OTA's P and N
asymmetry, not yet traced further. The settle bench at ss_cold also reads 37.6 ns against 36.9 ns before (schematic
mdac, `signoff sim signoff/igula.toml settle --corner ss_cold`), and 45.0 ns with the extracted mdac. A likely
reason is the higher output common mode there, which leaves the pMOS fold and cascode less headroom at 1.14 V,
and the sinks themselves sit at 0.11 V of drain, near the edge of saturation, which may also be why their replica
tracks them poorly over corners.

The short sinks did not survive a whole CI run (clean clone of 8a5b681): the settle bench found no operating point
at tt and -20 C (transient operating point, time step too small) and the startup bench stopped at 1.73 us at ff_hot
and -20 C on a time step too small at vrp_f. Neither bench failed with the 30u/2u sinks, so the column went back to
them, and the short sinks wait until both runs are mended.

## Converter timing

**The first channel run rejected its calibration (channel, tt).** With d1 forced to 0 the tail read
+ - 0 0 0 0 0 + - + 0 - 0 where + 0 0 ... was due, and the solve landed far outside 1.9 to 2.1, so the
controller calibrated again and no pixel was converted. The controller changes force_en at the clock edge that
ends the forced cycle, about 1.5 ns before pha falls, so for that time the decoder took the comparator's own d1
from the hold latch and moved C1's bottom plates while C1 still sat on the summing node. This is the same hazard
as the transparent hold latch, reached through the controller's pins. force_en and force_d now pass through
latches that are transparent only while phx is high, like the decisions.

**The second channel run rejected its calibration too (channel, tt).** With the held force inputs the tails came
out as expected, but single pairs solved to G = 1.9918, 1.9930 and 1.9899 in a noiseless transient. Each tail
carries G to about 1e-4, so the scatter of about 0.08% is the converter's own: residue errors of a fraction of a
millivolt that depend on the digit pattern (settling and switch charge). The first controller compared the two
halves of the pairs with each other within 0.05%, which two single pairs 0.064% apart never pass, so every
calibration repeated. The controller now accepts when each half's radix is within 0.05% of the solved one, which
still refuses the percent-level errors of an unsettled start (the case that the check is for). The pattern-dependent
residue error itself is still open and is the first thing to look at for the linearity rows.

**Codes off by 20 LSB after a decision near a threshold (channel, tt).** In the same run the codes of the 200 mV
and the near-dark pixel were 22 LSB high and 24 LSB low against what their V_O gives, while the 430 mV pixel
converted exactly. Their digit strings broke right after a residue within a few millivolts of -VR/4, where the
recorded digit and the reference that the next cycle used disagreed. The controller took the digit in the middle of
the sampling clock, which is also where the strobe falls; a comparator still close to metastable can flip its SR
latch at that moment, and the hold latch, transparent for the whole sampling clock, hands the new value to the
decoder. The controller now takes the digit at the edge that ends the sampling clock, the value that the hold
latch keeps through the next amplifying clock.

**The first pixel after calibration read 22 LSB high (channel, tt).** Its V_O was right (0.5813 V, code 232), but
its first residue was about 19 mV off, while the three pixels after it converted within 2 LSB of their V_O. The
frame before it had no CDS sample behind it, so it converted V_O of an idle CDS amplifier, near ground and 0.4 V
below the range. The overloaded residue upset the common-mode feedback (the OTA input common mode read 0.544 V at
the next amplifying clock and crept back to 0.557 V over the conversion) and left its mark on the next conversion.
A frame with no pixel held now converts VCAL. Recovery from an over-range pixel (an overexposed one clamped near
vdd) is not fixed by this and is still open.

**Calibration pairs disagree at tt (channel, tt).** Single pairs solved to 1.99255 and 1.99325 at reltol 1e-3, and
to 1.99151 and 1.99504 at reltol 5e-4, which was rejected. Fitting the held residues to
r(k+1) = G r(k) - b d VR + c gives 1.9937 to 1.9939 and leaves only 0.03 to 0.04 mV rms, so the recursion itself
is linear. Calibration begins while the OTA input common mode is still settling after 64 idle clocks: it is
30 mV above VCM at the first calibration conversion and 10 mV at the fourth. The offset that each conversion
carries drifts with it, from -0.06 to +0.06 mV a step, and the two halves of a pair no longer cancel it. A pair
taken once the common mode had settled to 8.7 mV solved to 1.99377. The common mode of C_AZ is refreshed only in
the cycle-1 sampling clock, once a conversion, so 64 idle clocks give it three refreshes.

**The column does not convert at ss_cold (channel, ss_cold).** The decisions, hold latches, decoder and reference
switches all work: every digit matches its residue at the strobe, and the plates reach their references within
0.5 mV (1.5 mV at VCM). The residues, however, leave 0.9 to 1.1 mV rms about the best linear recursion (0.007 to
0.04 mV at tt), so single pairs solve between 1.80 and 2.16 and every attempt is rejected. The same circuit
clocked at 10 MHz leaves 0.05 mV. The cause is settling within the 50 ns clocks: the residue OTA on the bias
block's 6.9 uA, working through mid-rail transmission gates that measure 8.3 kohm for a 3u/6u gate and 25 kohm
for the C1 output switches at 1.14 V and -20 C. No single change was enough (wider switch groups, a moved strobe,
a precharged comparator tail or 1.5 times the OTA bias each left 0.8 to 1.8 mV); twice the OTA bias with all the
switch changes together left 0.39 mV. The first idle conversion's alternating digits come from an input common
mode that starts 300 mV above VCM, which put the first residue at 78 mV instead of 100 mV.

**Comparator kick at the strobe (channel, tt and ss_cold).** The strobe comes 2.3 ns (tt) and 2.4 ns (ss_cold)
before C1 leaves the summing node, and the kick moves the summing node by 2 mV (tt) and up to 7 mV (ss_cold),
not yet recovered when t1x opens. At tt the effect is close to linear in the residue: a strobe at mid clock moves
the fitted radix by 0.24% and leaves the remaining error unchanged, so calibration absorbs it. The converter bench
at ss_cold shows the same kick on the outputs (6% of the residue 1 ns before the end of the amplifying clock).

**Wider auto-zero switches raise the OTA input common mode (short channel run, ss_cold).** Auto-zero switches four to
eight times wider, meant to charge C_AZ within the clock at ss_cold, made the common mode worse: when the auto-zero
opens, the az_b edge couples through the pMOS overlap into the floating C_AZ pair and lifts it by about 120 mV. A
larger C_AZ needs its auto-zero switches scaled with balanced n and p overlap, or with dummies.

**Calibration began on an unsettled common mode (channel, tt).** The OTA input common mode was 17.8 mV above VCM at
the first calibration conversion and drifted to 8.4 mV by the fourth, moving 5.3 mV between the halves of a pair,
and the pairs solved to 1.98943 and 2.0017. The common mode closes about a quarter of its error at each auto-zero
and barely moves in between (0.9 mV over a 1.4 us conversion); the slow node is the output common mode during the
auto-zero. The controller now auto-zeroes in every idle cycle and puts one discarded VCAL cycle before each
calibration conversion. With 32 idle clocks the first calibration conversion sits 0.3 mV from the settled +6.85 mV,
and the pairs agree within 0.0002% at reltol 1e-3 and 5e-4. Sixteen idle clocks still left a 4.9 mV step.

**Idle cycles merged into one conversion in the post scripts (channel, fpn and convert posts, tt).** Conversions were
found at each rising edge of first, so with first held high through the idle and the discarded cycles they ran
together and the forced conversions were missed. A conversion now starts at every sampling clock with first high.

**A calibration cut off by the end of the run was solved as a pair (channel, ss_cold).** The second attempt's last
conversion had five digits and still counted. Conversions with fewer than 14 digits are left out of the pair figures.

**Dark outputs from -13 to 196 LSB over the mismatch samples (fpn, tt).** The fpn bench took its dark CDS sample
right after the supply ramp, while the CDS amplifier's filtered bias (110 kohm and 2.4 pF, about 0.26 us) was still
settling: V_O in the S1 phase was still falling from 1.2 V when S1 opened, and the stored offset put the held V_O
anywhere from 0.04 to 0.57 V. The column itself has 1.6 us of idle and a whole calibration before its first pixel.
The bench now takes the dark pixel in the 20 clocks before the dark conversion, and its samples read 16.1 to
17.7 LSB.

**Start-up figures at -20 C came from aborted runs (startup, tt and ss_cold).** The deck stopped with a time step
too small 0.17 us (tt, node col_b) and 0.22 us (ss_cold, node vrp_f) into its 420 us run, and its measures still
printed start_us and lv_peak_v from the few points before, so the figures read as met by eye (cds_ua read 2e-6).
The sign-off rejects such a run. Both nodes see only gates and capacitors early in the fast ramps. Tighter charge
and current tolerances or 1e12 ohm on every node (a picoampere a volt) let the run through; the bench uses the
latter, and gives 0.035 us and 0.033 us with every copy biased (cds_ua 8.0 and 6.3).

**A settled start did not shorten the fpn bench (fpn, tt, nominal).** Starting from an operating point at full
supply with two idle clocks in place of the 0.3 us ramp and eight idle clocks cut 0.6 us of the 4.56 us run, but the
operating point came only from ngspice's transient fallback, which took minutes, so the run used 8.8 CPU minutes,
about what a sample took before (up to 9.9 minutes in a sign-off run), and the one calibration pair solved to 2.0062
against 1.995 for the samples with the ramp, probably because two auto-zero clocks do not settle the OTA input common
mode (not followed further). The ramp and the idle stay.

**Dark FPN of 2.59 LSB rms at ss_cold came from the bench's calibration pair (fpn, ss_cold, 8 samples).** The bench
took one calibration pair after 8 idle clocks and rebuilt the dark output with its radix. The OTA input common mode
was still settling, so the pair's two conversions saw different offsets, and its radix scattered from 1.9936 to
2.0168, nine times the spread of C1/C2 mismatch. A dark conversion's digits are all -1, so its rebuilt code moves
about 500 LSB per unit of radix, and the dark output followed the radix. The bench now idles 32 clocks and reads the
output from the dark conversion's first residue as 512 (1 + r1 / (b VR)), with b from the VCAL conversion just
before it. That is what a calibrated radix rebuilds, without the code step, and it keeps the converter's offset.
Reading 512 (1 + r1 / VR) instead charges C1/C2 to the figure: the drawn mdac's b is 0.45 to 0.67% low at ss_cold
(converter alone, 8 samples), which reads as 2 to 4 mV of first-residue error that no rebuilt code carries.

**Which mismatch dominates the dark output (fpn, .ci/run of commit d91e6bf, schematic blocks with the extracted
OTA).** The figure splits into the converter's offset (offset_mv over b, in LSB) and the CDS (the rest). The
converter leads with 0.45, 0.25 and 0.72 LSB rms at tt, ss_cold and ff_hot (0.56 mV of first-residue offset at
ff_hot against 0.4 mV in the budget), where the CDS gives 0.11, 0.18 and 0.05 LSB. The totals are 0.47 LSB over 30
samples at tt and 0.34 and 0.71 LSB over 8 at ss_cold and ff_hot. The old bench read 0.354 LSB at tt, with one
calibration pair's radix in place of b. Adding devices to a block renumbers the mismatch draws of every block after
it, so runs on different netlists are different draws: with the 75 kohm and 4 pF load filter the same 8-sample runs
read 0.57 and 0.63 LSB.

**Eight samples a corner are a short run.** With a true sigma of 0.86 LSB, an 8-sample estimate exceeds 1 LSB in
about a fifth of the draws, and a true 1.2 LSB still passes in about a third (hand estimate in review). The corner
row is a check on what grows at the extremes, beside the locked 30-sample row at tt.

**A time step too small at ff_hot (fpn, ff_hot, sample 5, the bench with the calibration pair).** The run stopped at
4.15 us, at a clock edge in the dark conversion, and named no node. 1e12 ohm on every node or reltol = 5e-4 let it
through (dark output 17.7 and 16.9 LSB, the spread coming from the pair's radix). The bench that reads the first
residue finished all 8 samples at both corners, so the shunt was not added.

## Controller

**The Newton datapath does not synthesize in reasonable time.** Yosys with ABC on the stock SG13G2 cells ran
for 20 minutes on the two-digit-a-clock Horner step (about a dozen 40 x 21 bit multipliers) without finishing.
The power row needs the controller's power from OpenSTA on its netlist, so it stays pending until the solve is
folded onto one or two multipliers; that costs solve time in the channel bench (about 3 us more at one
multiplier), which is why it was not done for the first cut.

## Simulation time

**The channel bench took 43 minutes at tt with reltol = 1e-4.** About 5300 time points a simulated microsecond at
14 ms each, with about 600 PSP devices; the solver (KLU against Sparse) made no difference and a coarser time step
did not reduce the points. reltol = 1e-3 halves the points. On the gain ratio bench it moved the four residues by
at most 5 uV and the ratio by 0.002%, so every bench now runs at 1e-3 with the gear method.

**The settle bench found no operating point at ff_hot and -20 C.** Gmin stepping, source stepping and the
transient operating point all failed on the deck of four converter copies side by side, while each copy alone
converged in a few Newton steps (op only, at the same corner). The latches held with .ic made it worse: with them
even one copy needed source stepping, and as .nodeset hints one copy failed too. The bench now runs its four
cases one after the other with alterparam and reset, and the latches take their states from the operating point.
At ff_hot and -20 C the four runs take 4.9 minutes and settle in 25.6 ns. The dark case at gain one gave the
same final residue (-386.958 mV) and settling time (25.57 ns) with the latches free as with them held by .ic,
where that one case had converged by source stepping.

**The solver did make a difference once the controller was co-simulated (channel and fpn, tt).** This ngspice
build factors with Sparse 1.3 unless told otherwise, and with the d_cosim controller in the circuit KLU took a third
of the factor and solve time for the same time points (96 532 against 96 548 accepted in the channel). The channel
run fell from 26.2 to 23.5 CPU minutes with every code the same, so the channel bench uses KLU. On fpn the nominal
sample and sample 1 read within 0.04 LSB with KLU, but sample 2's dark output moved 0.52 LSB, as if one tail digit
had changed, so fpn stays on Sparse until the spread of that output is understood.

**Coarser time steps and a looser trtol moved the figures (fpn and channel, tt).** A 5 ns cap in place of the 0.5 ns
one moved fpn's dark output by 0.15 LSB for 10% less CPU, and a 2 ns cap stopped the channel with a time step too
small 12 ns into its first pixel conversion. Three quarters of fpn's points are steps under 0.1 ns in the 6 ns after
each rising clock edge, where the cap does not act. ngspice lowers trtol from 7 to 1 for the whole circuit when it
holds an XSPICE device; setting it back to 7 cut 43 to 46% of the CPU time but moved the fpn radix from 1.9938 to
1.9956 and three channel codes by 1 LSB. A reference run of the nominal fpn sample at reltol = 1e-4 (trtol 1, 930 s against 472 s) gave radix 1.9938 and an output of 28.386 LSB, the same as the bench at 1e-3 (1.9938, 28.385), so it is trtol 7 that is off. The benches keep the 0.5 ns cap and trtol at 1.

**Four idle clocks unsettled the fpn calibration pair (fpn, tt, nominal).** With 4 idle clocks in place of 8 the pair
solved to 1.99631 against 1.9938 and the dark output moved by 1.1 LSB. The OTA input common mode sits about 100 mV
from VCM through the pair and moves only at each conversion's auto-zero, so the radix follows the number of
auto-zeros before it, the same slow common-mode recovery as after an overexposed pixel.

**The fpn sample spent 0.7 us of its 4.56 us before the calibration pair (fpn, tt).** It ramped the supplies for
0.3 us and idled 8 clocks on VCAL, and the CDS waited for its filtered bias. The sample now starts from an
operating point at full supply (ramp = 0 in the fixture) and the pair starts in clock 0 (IDLE = 0), so the run is
3.89 us. The operating point is taken in reset, where d_cosim holds every sequencer output low: the converter sits
in a sampling clock without auto-zero and the CDS holds with S2 closed. The C1 and C2 top plates, the OTA inputs,
the CMFB control node and the CDS summing node and amplifier input see only capacitors there, so each gets a
behavioural hint of 1 uS that acts in the operating point only and ends 1 ps into the run, and the latches, the
bias start-up and both amplifiers get nodesets. ngspice then solves the operating point by dynamic gmin stepping,
where the ramped deck fell back to a transient operating point. Two traps on the way: with hints alone sample 2
still fell back (the nodesets fixed it), and with the reset released before any clock edge the sequencer's counter
stayed unknown and the run never left clock 0, so with ramp = 0 the first rising edge comes at 5 ns, inside the
reset.

The dark output did not stay put, and the reason is the old start. The figures below are from
`signoff sim signoff/igula.toml fpn --corner tt --samples 2`, schematic blocks with the extracted OTA, under the
load of other runs on the machine. Minutes are wall time of one sample.

| Run | Sample | Radix | dark_lsb | output_lsb | dsig_mv | Time points | Minutes |
|---|---|---|---|---|---|---|---|
| ramp, 8 idle clocks (f9e0e21) | 1 | 1.99527 | 16.371 | 27.996 | 9.375 | 26 116 | 10.2 |
| | 2 | 1.99226 | 16.576 | 27.232 | 8.594 | 25 979 | 9.7 |
| operating point, no idle clock | 1 | 1.99280 | 15.418 | 26.945 | 9.296 | 22 669 | 7.4 |
| | 2 | 1.99432 | 16.702 | 27.592 | 8.783 | 22 477 | 7.4 |
| ramp, 32 idle clocks | 1 | 1.99356 | 15.605 | 27.268 | 9.406 | 34 608 | 13.2 |
| | 2 | 1.99408 | 16.815 | 27.488 | 8.607 | 34 405 | 12.7 |
| operating point, 8 idle clocks | 1 | 1.99330 | 15.633 | 27.158 | 9.295 | 25 474 | 9.9 |
| | 2 | 1.99406 | 16.592 | 27.483 | 8.783 | 25 287 | |

With 8 idle clocks after the ramp the pair still runs while the OTA input common mode recovers (the entry above),
so the radix and the dark output followed the ramp: 32 idle clocks move sample 1 by 0.77 LSB, towards the new
start. The runs that start settled (the operating point with or without idle clocks, the ramp with 32) agree within
0.23 LSB on the dark output and 0.0008 on the radix, which is about the size of the KLU change on sample 2 above,
so the new start takes the figure from the settled column and the old 8-clock start did not. The sigma of two
samples says little; the 30-sample figure of the CI run (0.354 LSB) is to be remade with the new deck.

In the whole CI run that followed (clean clone of 8a5b681) 3 of the 30 samples (5, 10 and 14) found no operating
point: the hinted solve failed, and the transient fallback, which the ramped deck could always take from zero
supplies, failed at full supply. The fpn bench went back to the ramped start with 8 idle clocks.
