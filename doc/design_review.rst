Igula design review
===================

The plan was reviewed before any circuit was designed, by reading it against the specification and working
concrete cases through it by hand. A second round of cases came in later and was checked against the built
design where a block existed. The table keeps each fault that held, the case that shows it, how serious it is,
what was changed, and the bench or run that covers it. A case whose part is not built yet points at its row in
signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the top plates tied to VCM while sampling, a dark pixel (V_O = 0.21 V) at gain two and ss_cold lifts
       the summing nodes to about 0.97 V for the whole conversion. The nMOS switches there no longer conduct and
       the OTA leaves its input range.
     - fatal
     - Floating ground: a reset sub-phase puts plates and summing nodes on VCM, then the top plates are tied only
       to each other while sampling, so charge conservation brings the summing nodes back to VCM in the amplifying
       clock. VREFA is 0.4 V so the input common mode is centred on VCM. Transmission gates at the summing nodes.
     - settle bench at dark and full scale at both gains; the channel bench prints the OTA input common mode at
       the end of every amplifying clock (ota_cm_min_v, ota_cm_max_v, ota_cm_dev_mv).
   * - R2
     - A dark V_O of 0.21 V leaves one hv stage about 40 dB of gain, a 2% gain error (16 LSB at full scale), and
       the gain collapses near dark, which bends the transfer.
     - major
     - V_O moved to 0.41 to 1.19 V. The CDS amplifier has two stages and at least 66 dB over 0.35 to 1.25 V.
     - cds_loop bench (pm_deg and a_min_db over the output range); channel bench abs_err_lsb.
   * - R3
     - At dSIG = 200 mV the digits go -1 then 0. A strobe 1 ns before the end of amplifying clock 2 would move
       C1's bottom plates to VCM while C1 still sits on the summing node, a residue error of 0.2 V or more.
     - fatal
     - A hold latch after each comparator's SR latch, transparent only in the following sampling clock, drives
       the reference decoder and the controller. The controller takes the digit at the edge that ends that
       sampling clock, the value the hold latch keeps, because a comparator close to metastable can still flip
       its SR latch when the strobe falls in mid-clock. The forcing inputs are held the same way.
     - the channel bench converts the 200 mV level; the planted fault tests/faults/hold_latch_transparent.patch
       makes the latch transparent in the amplifying clock and must fail function_tt.
   * - R4
     - The auto-zero residual e adds e/beta in cycle 1 and b e in every later cycle (3.1 e at gain one, 1.55 e at
       gain two). With C_AZ = 0.4 pF the noise at gain two was 425 to 500 uV and a 0.4 mV residual gave 1.8 LSB of
       dark FPN.
     - major
     - C_AZ is 1.5 pF a side, the OTA gm about 250 uS, C1 = C2 = 250 fF, and the budgets carry the factors.
     - noise bench (the OTA's .noise in its auto-zero connection times 1.55); fpn bench over 30 samples.
   * - R5
     - With EG held high at power-up, r1 = 0.6 V is beyond VR and every later code is wrong. One force line cannot
       force d1 to 0 and to +1 in consecutive conversions.
     - fatal
     - The controller drives eg_int (gain one through calibration whatever EG says), force_en and force_d.
     - the channel bench holds EG high through power-up and calibration and converts at gain one.
   * - R6
     - With C_A1 = C_A2 and a 12.5 mV pedestal a 0.8 V pixel gives x = 0.8125 V and reads 1023, so gain one did not
       span 0.8 V.
     - major
     - CDS gain 31/32: dark at code 16, a 0.8 V pixel at code 1008.
     - the channel bench converts a level at the 0.8 V swing and prints max_code.
   * - R7
     - Reset released during the supply ramp at ss_cold: the bias, the CMFB and the references may still move, and
       a radix from such digits is off by percent while nothing checks it.
     - major
     - 64 idle clocks before calibration, a window of 1.9 to 2.1 on G and each half of the pairs within 0.05% of
       the solved radix, else calibration repeats, and cal_fail after three attempts. The CAL pin reruns it.
     - the channel bench releases reset at the end of the supply ramp; the rejected-solve case of the logic bench
       is pending (logic_bench).
   * - R8
     - vddhv at 3.6 V with vdd at 0: the level shifters settle at random, S1 and S2 may close and V_O can reach volts
       at a 1.2 V switch.
     - major
     - A power-good detector in the 3.3 V domain holds S1 and S2 open and pulls V_O low until vdd is up; hv output
       devices on ib_cds and ib_col.
     - startup bench, both supply orders (start_us, lv_peak_v of the bias block).
   * - R9
     - The first plan needed about 370 us of transient, 34 to 49 minutes of CI.
     - minor
     - A channel sequence of about 16 us, and mismatch runs of only the blocks that they need.
     - README records the time of one simulated microsecond and each bench's run time; .ci/run prints its wall
       time.
   * - R10
     - Finite OTA gain scales G and b alike and cancels; its change with output level does not. Judged against the
       ideal residue, settling also fails below 66 dB however fast the OTA is.
     - major
     - At least 64 dB from 0.4 to 0.8 V a side at ss_cold and ff_hot; settling is judged against each run's own
       final value at the end of a 200 ns amplifying clock.
     - loop bench (a_min_db); settle bench (settle_ns).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Circuit noise at gain one gives about 1.5 mV rms on the difference of two calibration conversions, 0.37% of
       b VR, so single pairs never agree within 0.05% on silicon and a 16-pair mean still carries about 0.09%.
       Transistor transients are silent, so no row sees it.
     - major
     - The controller sums the tail differences over two halves of the pairs and compares each half with the
       solved radix, so the test tightens with the count. Silicon uses 1024 pairs (about 3 ms at power-up);
       transistor runs keep two.
     - the model's calibration test with the budgeted noise is pending (model).
   * - S2
     - A 12 ns auto-zero into 1.5 pF leaves about 18% of the previous residue, about 20 LSB at gain one that depends
       on the previous pixel.
     - major
     - Series switches (phase ser) take C_AZ off the summing nodes during the whole cycle-1 sampling clock, so the
       OTA auto-zeroes for the full clock while the floating ground samples.
     - the channel bench converts a near-dark level right after the full-swing one.
   * - S3
     - The sensor could pulse TX while S1 is still closed, which makes dSIG zero and every pixel read about code 16.
     - major
     - A timing table in clocks from the frame start (README) for S1, the TX window, S2 and input sampling; the
       channel and cds_step benches drive the pixel from it.
     - channel bench; cds_step bench.
   * - S4
     - Pixel conversions could start before the solve was accepted, and a rejected solve would need the busy
       converter.
     - major
     - start is taken only with cal_done or cal_fail set and CAL only between conversions; cal_done clears when a
       calibration begins and sets only after an accepted solve.
     - the rejected-solve case with start held high is pending (logic_bench).

Third round
-----------

The first transistor cut was reviewed after it landed, from its netlists, benches, sign-off configuration and a
clean CI run, and the revised budgets were reviewed against the specification. Figures in the failing cases come
from schematic runs of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - settle, loop and gain_ratio biased the OTA from an ideal 10 uA and loaded it with 40 fF; the bias block gives
       6.9 uA at ss_cold and 15.3 uA at ff_hot. With 6.9 uA settling at ss_cold, -20 C went from 35.7 to 40.2 ns,
       and the CDS amplifier's least DC gain at ff_hot fell from 67.9 to 64.0 dB against 66.
     - major
     - Every block bench takes its amplifier's bias from the bias block and loads the OTA with both comparators and
       the column's wire loads.
     - settle, loop, gain_ratio, cds_loop and cds_step at every corner.
   * - R12
     - V_O = 1.1875 V at ss_cold, -20 C (above vdd = 1.14 V) ended 2.67 mV short of its ideal first residue.
     - major
     - The input switches are sized and driven to work up to 1.19 V at ss_cold, with the references where they are.
     - settle bench, full-scale first residue (fs_residue_mv).
   * - R13
     - The noise estimate was 827 uV at ff_hot against 400 uV, 692 uV of it from the two-stage CDS amplifier.
     - major
     - A single-stage CDS amplifier compensated by its load, 3.1 pF CDS capacitors, C_AZ of 3.4 pF and the residue
       OTA at twice its current.
     - noise bench at 85 C, every corner; power bench.
   * - R14
     - At ss_cold every calibration was rejected and no pixel converted. The decisions were right; the residues
       left about 1 mV rms about the best linear recursion, because the OTA on 6.9 uA settled through mid-rail
       transmission gates of 8 to 25 kohm at 1.14 V and -20 C.
     - fatal
     - Twice the OTA current; a wider tie and C2 hold; the auto-zero made to forget what came before (outputs
       and C2 plates shorted in the reset sub-phase, inner switches closed after it, wider outer switches, A1 to
       A4 below); an auto-zero in every idle cycle (I1 to I6).
     - channel bench at ss_cold (residue_err_rms_mv, calibrations, linearity, function); converter bench at
       ss_cold (conversion); az_memory bench.
   * - R15
     - The whole CI took 65 minutes, 26 of them the planted fault's channel run after the main run.
     - major
     - The fault sits on the converter bench (about 4 minutes); the start-up bench's slow ramps are bias-only; CI
       prints each bench's core-minutes.
     - .ci/run's wall time and its table of bench times.
   * - R16
     - start_us read 0 at every corner because it was measured from the end of the later ramp and clamped.
     - minor
     - Measured from the later supply reaching its lowest operating value, with 20 ns and 200 us ramps in both
       orders; two whole columns ramp in both orders for lv_peak_v.
     - startup bench (start_us, lv_peak_v).
   * - R17
     - Only the radix was stored, so the gain-two code carried an uncorrected G/b.
     - major
     - The controller stores b = G - 1 and corrects the gain-two code by 2(G - 1)/G.
     - pending (reference-step-weight in signoff/pending).
   * - R18
     - Dark FPN was 1.41 LSB over 29 samples, and sample 27 stopped with a time step too small.
     - major
     - Rerun on the revised CDS and converter, with the dark pixel taken after the CDS bias has settled: 0.48 LSB
       over all 30 samples, every one completing.
     - fpn bench over 30 samples.
   * - R19
     - The CDS output took 44 ns to settle after the converter's kick and overshot by 100 to 120 mV.
     - major
     - Single-stage CDS amplifier, plate resets at VRP and VRN (R22), and S2 kept closed whenever S1 is open (C1
       below).
     - cds_step (cds_settling at dark and full scale, cds_clamp).
   * - R20
     - A Miller CDS amplifier needs about 1.1 mW to reach its noise share.
     - major
     - A cascoded single stage whose bandwidth is set by V_O's own load.
     - noise, cds_settling, cds_dc_gain.
   * - R21
     - The residue OTA's fold devices have little headroom at 1.14 V, so lowering their gm/Id gains at most 1.5
       times in noise.
     - major
     - Noise comes from capacitance with gm raised alongside.
     - noise, power, settling.
   * - R22
     - Resetting the plates near mid V_O leaves the kick at 197 fC and moves the common mode.
     - major
     - P-side plates reset to VRP, N-side to VRN: (C/2)(x - VR), at most 100 fC.
     - cds_step, ota_input_cm.
   * - R23
     - Moving the references down by the 50 mV that the CDS floor allows does not cure R12.
     - minor
     - References stay; the input switches work up to 1.19 V.
     - the R12 row.
   * - R24
     - The CI budget undercounted where the time went (fpn samples from a supply ramp, the fault's channel rerun).
     - minor
     - As R15; each bench's core-minutes are printed.
     - .ci/run.
   * - R25
     - channel, cds_loop, fpn and cds_step took their operating point from ngspice's transient fallback.
     - major
     - cds_loop and cds_step get nodesets and resets that give every main operating point a DC path; the channel,
       fpn and converter benches start from zero and ramp their supplies as the column does.
     - cds_phase_margin, cds_dc_gain; the channel and fpn benches' logs.
   * - R26
     - Two of three channel runs at tt that differed only numerically rejected their first calibration; single
       pairs scattered by up to 0.37%.
     - major
     - Calibration started while the OTA input common mode still settled, so the two halves of a pair carried
       different offsets. The idle auto-zeroes every cycle and a discarded VCAL cycle precedes each calibration
       conversion (I1 to I6 below).
     - channel bench at tt, twice with different reltol (radix_pair1, radix_pair2, radix_spread_pct).

Reviews of changes
------------------

Two changes of phasing were reviewed before they were adopted, each by a reviewer who read only the
specification and the plan with the change, and worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The CDS amplifier was open-loop between s1 falling and s2 rising, ran V_O into its clamp, and S2 then closed
       on a railed V_O. A first fix closed S1 at the fall of s2 through an hv latch. The CDS settling row is set by
       the converter's own kick in clock 0, which the phasing does not change: (C/2)(x - VR) on about 3.6 pF gives
       a 28 mV step and about 13 ns of time constant.
     - major
     - S2 is closed whenever s1 is low, so the transfer runs with C_A2 in the loop; the settling row is met by the
       plate resets (R22) and the column load, not by the phasing.
     - cds_step at ss_cold (cds_settling).
   * - C2
     - With S1 closing at the fall of s2, the converter's sampling instant (the tie opening just after edge 1) and
       S1 closing race through unmatched paths in two supply domains; a full-scale V_O loses about 0.3 V per ns of
       overlap.
     - major
     - S1 follows s1 (edge 2) and S2 follows its complement, through break-before-make drivers. The latch is gone.
     - channel bench at every corner; gain_ratio.
   * - C3
     - Extra gates in the S1 opening path delay the reset sample past edge 9, into the feedthrough of a TX that
       starts on that edge.
     - minor
     - S1 opens directly from s1; TX starts at least 10 ns after edge 9 (README frame timing).
     - fpn bench.
   * - C4
     - The hv latch was undefined after power-up.
     - minor
     - Removed with C2.
     - startup bench, both supply orders.
   * - C5
     - The CDS amplifier at 100 uA from 3.3 V exceeds its 265 uW budget line.
     - major
     - None in the phasing; the power split is rebalanced against the power bench.
     - power bench at tt.
   * - I1
     - If the common mode settles with elapsed time rather than per auto-zero, more auto-zeros in the same 64 clocks
       change nothing.
     - major
     - Built only after a channel run at tt showed the common mode within 4 mV at the first calibration
       conversion.
     - channel bench at tt (cm_step_mv).
   * - I2
     - The observed fit rules out a slow differential reset of C_AZ, so the slow path acts on the common mode only.
     - minor
     - The slow node is named from logged plate and output common modes before any device is resized.
     - the run of I1.
   * - I3
     - Each auto-zero remembers part of the preceding residue; within calibration the two halves of a pair follow
       different residues, and the memory must be below about 1e-4.
     - major
     - One discarded VCAL cycle precedes every calibration conversion, so every calibration auto-zero starts from
       +VR/4.
     - channel bench at every corner (radix_spread_pct).
   * - I4
     - At ss_cold each auto-zero leaves the outer C_AZ plates 7 to 35 mV off VCM; a step above about 4 mV between
       the halves of a pair fails the 0.05% test.
     - major
     - I3, and the common-mode path made faster at 1.14 V and -20 C if the scatter does not follow the residue.
     - channel bench at ss_cold; crossings.
   * - I5
     - d10 of the last conversion before an idle or discarded cycle is taken in that cycle and can be lost.
     - minor
     - Each captured decision is tagged with the conversion that made it.
     - channel bench; the logic bench (pending).
   * - I6
     - The idle draws about 0.25 uA from VCAL per column through its 200 ohm.
     - minor
     - None needed on the bench; stated for the sensor's shared VCAL line.
     - channel bench.

A third change, in the capacitor array's cycle-1 sampling clock, was reviewed the same way after it was built
(the OTA outputs and the C2 plates shorted during the reset sub-phase, the inner auto-zero switches closed only
after it, wider outer auto-zero switches that open before the inner ones). The reviewer would adopt it once A1 and
A2 are closed: it is what removes a memory of about 3% of the preceding residue that corrupted calibration at
ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The outer switches should be off before the inner ones open, so that the OTA absorbs their charge. Their
       n gate, their p gate and the inner gate come from the same az edge through different drivers, so the order
       is a gate delay or less and may change sign between corners. A 2% mismatch of the unabsorbed charge is
       about 0.15 fC, 0.6 mV on C2, against 0.4 mV for the whole summing-node residual of the FPN budget.
     - major
     - An early auto-zero phase from phase_gen that ends a fixed 2 to 3 ns before az drives both halves of the
       outer switches. Not built yet.
     - pending (az-switch-order); the fpn bench at tt.
   * - A2
     - With the outer plates open and the inner switches still closed the auto-zero loop has a feedback factor
       of one on 0.4 pF, about 4.5 times the amplification crossover, and an estimated 42 deg of margin. Ringing
       when the inner switches open would freeze a random error on C_AZ.
     - major
     - None yet; the loop bench gets an auto-zero configuration first.
     - pending (az-loop-margin).
   * - A3
     - The larger outer switches add 30 to 40 fF a side to the summing node and lower beta by up to 5%.
     - minor
     - None needed if settling and the loop margin hold.
     - settle and loop benches at every corner.
   * - A4
     - The memory was measured at gain one and at ss_cold only.
     - minor
     - Measure at both gains, at ff_hot and after an over-ranged conversion.
     - az_memory bench at every corner (gain one); the rest is pending with overrange-recovery.

A fourth change was reviewed before it is designed: a transmission gate from each OTA input (ota_inp, ota_inn) to
VCM, closed during rst only, so that every auto-zero starts with both inner C_AZ plates at VCM. It answers the
OTA input common mode lost after an overexposed pixel (row ota_input_cm) and the slow common-mode recovery after
power-up that sets the idle clocks of the channel and fpn benches (design notes). The reviewer read the
specification, the plan and the change, and worked the cases by hand with the plan's numbers and some assumed
ones (OTA common-mode current about 3 uA, OTA input capacitance 0.3 to 0.5 pF a side). The verdict is to adopt it
with conditions B1 to B3 and the tests of B4, B5 and B7. Note the worked case for gain two: any x above 0.4 V
over-ranges at EG high, so there every highlight in a frame starts the fault.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The tie cures the common mode only if the outer C_AZ plates sit on VCM for all of rst. If they floated, the
       voltage across C_AZ would survive and come back when the outer plate is tied later.
     - blocking
     - The outer switches are driven by az, which is high through rst (the inner switches take az and not rst),
       so the condition holds in ip/mdac.sp; the overload bench confirms it.
     - overload bench (not built yet).
   * - B2
     - The output common mode in rst (0.51 V after the overload) may come from the switched-capacitor CMFB's own
       memory rather than from the floating inputs; the tie does not cure that part.
     - must test
     - Trace the CMFB control node and the output common mode at the end of rst in the conversion after an
       overload before sizing anything.
     - overload bench (not built yet).
   * - B3
     - At ss_cold, 1.14 V and -20 C a 4u/8u gate at mid-rail has about 1 to 1.5 kohm, a 3.4 to 5 ns time constant on
       3.4 pF, and leaves 3 to 9% of the step after 12 ns of rst.
     - must test
     - Size for at most 4 ns at ss_cold with body effect, and keep rst at least 12 ns there.
     - overload bench at ss_cold; phases bench.
   * - B4
     - Injection at rst's fall, about 2.4 fC on 3.8 pF (0.7 mV, mostly common mode) at ff_hot, lands at the start of
       the 36 ns auto-zero, which absorbs it.
     - note
     - None.
     - settle and fpn benches.
   * - B5
     - Leakage across the open gate in the amplifying clocks (1.4 us in a calibration conversion) sees only the
       common-mode error and the offset, so it adds an offset and no nonlinearity.
     - must test
     - Hold the inner-node differential drift under 0.05 mV over 1.4 us at ff_hot and 85 C.
     - overload bench at ff_hot.
   * - B6
     - About 15 fF more a side on the OTA inputs lowers C_AZ's division by 0.4%; settling grows by under 0.2 ns and
       the noise estimate from 340 to 341 uV.
     - note
     - None.
     - loop, settle and noise benches.
   * - B7
     - A calibration pair's radix follows the number of auto-zeros before it; with the tie every auto-zero starts
       from the same state.
     - must test
     - The channel's radix with fewer idle clocks and a calibration right after a clamped V_O agree within 0.05%.
     - channel bench (radix_spread_pct).
   * - B8
     - After an overload the tie draws about 50 fC per column from VCM (the C_AZ charge itself circulates between
       the inner and outer switches). A row of overloaded columns on one VCM line draws about 50 pC.
     - note
     - State the charge per overload in the datasheet for the sensor's VCM buffer.
     - datasheet (not built yet).
   * - B9
     - The added gates load rst and rst_b by about 45 fC/V and slow their edges at ss_cold by 0.1 to 0.3 ns; rst
       does not set the sampling instant.
     - note
     - Resize the rst driver if the phases bench shows it.
     - phases bench.
   * - B10
     - The plan says that the OTA is auto-zeroed during the 12 ns reset, while the built sequence shorts the outputs
       in rst and closes the inner switches after it.
     - note
     - The plan's sequence is to be restated with the change.
     - none.

The reviewer also weighed two simpler options. Following the plan as written (auto-zero from the start of the
clock) adds 12 ns of recharge and takes the recovery from about a fifth to a quarter a conversion, which is no fix.
Tying the outputs to VCM during rst with the inner switches closed needs as many switches and puts nothing on the
OTA inputs, but leaves about 10 mV after 12 ns; it stays the fallback if B5 or B6 come out worse than estimated.
The change was then built on an overload bench and not adopted: B1 held (the outer plates within 2 mV of VCM at the end of rst), and B2 showed that the CMFB's own memory, not the floating inputs, holds the common mode off after an overload (design notes; signoff/pending, ota_input_cm).

Two further changes for the same row were reviewed the same way and neither was built. Their full tables were not
kept, so only the findings that decided them are given here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Resetting cmctl to the replica gate (vbref) and the OTA outputs to VCM during rst starts every CMFB cycle
       from the replica's level. Any difference between the replica and the sinks it stands for returns at the
       output common mode multiplied by about 1 + Cg/2Cc plus the loop's own term, about 15 with the 30u/2u
       sinks, so a few millivolts of replica error undo the reset.
     - blocking
     - Not built. Shortened sinks (7.5u/0.5u), which take Cg/2Cc from about 15 to about 1, were built instead
       and taken back after a whole CI run (signoff/pending).
     - signoff/pending, ota_input_cm (attempt 2)
   * - E3
     - The order in which the cmctl and output resets release sets the charge left on cmctl, and the plan has
       no phase that orders them.
     - blocking
     - Not built. A reset of cmctl would need its own release edge ahead of az falling.
     - signoff/pending, ota_input_cm (attempt 2)
   * - D1
     - Diode-connecting the sinks during rst, with the outputs tied to VCM, does not set the sinks' balance. The
       cascode boosters hold the source nodes (srcp, srcn) at their set point through rst, so the diode tie
       absorbs the difference as current instead of bringing cmctl to the sinks' balance.
     - blocking
     - Rejected. The reviewer's simpler option, sinks short enough that their gate charge is about that of the
       CMFB capacitors, was built.
     - overload bench (`make overload`), design notes; signoff/pending, ota_input_cm (attempt 3)

With shorter sinks the multiplier of E1 is near 1, so a reset of cmctl could be reviewed again on that basis.

Two later changes, the CDS kept in reset while no pixel is held and the column load's gate held while S1 is open,
were reviewed together before they were built, by a reviewer who read only the specification and the plan with the
changes. Each row gives the case that decided a change. G1 came from simulation and was checked in the review,
G2 came from the review. The design notes keep the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A CDS held since power-up rails V_O, and its first reset samples a recovering gain-boost node, 1 mV rms
       at ff_hot.
     - major
     - S1 closed whenever no pixel is held.
     - fpn_corners row; logic bench (pending)
   * - G2
     - A load gate held from S1 opening cancels nothing, because the reset sample sees its noise through the
       column line's 20 to 45 ns.
     - fatal
     - A low-pass of about 0.2 us ahead of the hold.
     - noise row, column_load term
