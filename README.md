# Igula

Igula is a column readout channel for a high-frame-rate image sensor on IHP SG13G2. A 4T pixel's column line
goes through a switched-capacitor CDS amplifier on 3.3 V into a 10-bit, 1 MS/s cyclic ADC with redundant signed
digits on 1.2 V. The converter calibrates its own radix at power-up by forcing both decisions of its 1.5-bit
sub-ADC on one held input, and its input step doubles as an amplifier with a gain of one or two (pin EG). The
sensor group places it as one column of the array.

```
 column line             3.3 V                          |                 1.2 V
 (pixel) --+--[cds: C_A0 C_A1 C_A2, cds_ota]--- V_O ----+--[mdac: floating ground, C1 C2 a side, C_AZ]--+
           |   column load, clamp, power-good           |      refs VRP VRN VCM, VREFA, VCAL            |
           |   S1 S2 <- level_shift <-+                  |           +-----[ota: folded cascode, SC CMFB]
           |                          |                  |           |  outp/outn
 bias (beta multiplier, start-up) -> ib_ota, ib_cds, ib_col         [strongarm x2, +-VR/4] -> SR -> hold latch -> d
 clk 20 MHz -> phase_gen (non-overlap, sub-phases, drivers) <----- igula_ctrl -----> code[9:0], valid, cal_done
```

## Results

<!-- results begin -->
No whole sign-off run of this design was completed inside the session that made it, so this table is written by
hand, not by scripts/results_table.py. Its figures are schematic, from a `.ci/run` on a clean clone of commit
dcd2063 that was stopped after its channel, loop, cds_loop, settle, startup and noise benches had finished
("CI"), and from `signoff sim` runs of single benches on the same design ("sim"). A corner's figure is the worst
over the row's temperatures.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| linearity | at most 2 LSB | 0.96 | 0.62 | 0.70 | CI, channel | met |
| function_tt | at most 8 LSB | 3.01 | - | - | CI, channel | met |
| function | at most 16 LSB | 3.01 | 3.33 | 1.60 | CI, channel | met |
| settling | at most 45 ns | 29.9 | 34.5 | 22.3 | CI, settle | pending: no figure at ff_hot -20 C, where the bench's operating point fails |
| phase_margin | at least 60 deg | 83.2 | 79.8 | 80.1 | CI, loop | met |
| cm_phase_margin | at least 45 deg | 91.9 | 86.2 | 96.0 | CI, loop | met |
| ota_dc_gain | at least 64 dB | 78.8 | 77.1 | 77.4 | CI, loop | met |
| cds_phase_margin | at least 60 deg | 63.8 | 67.0 | 61.8 | CI, cds_loop | met |
| cds_dc_gain | at least 66 dB | 77.0 | 81.1 | 73.5 | CI, cds_loop | met |
| startup | at most 2 us | 0.044 | 0.051 | 0.032 | CI, startup | met |
| lv_peak | at most 1.32 V | 1.20 | 1.14 | 1.26 | CI, startup | met |
| noise | at most 400 uV | 378.5 | 370.9 | 389.5 | CI, noise (estimate from .noise and kT/C) | met |
| ota_input_cm | at most 50 mV | 14.8 | 8.2 | 41.0 | CI, channel | met |
| calibration_first | at most 1 | 1 | - | - | CI, channel | met |
| full_scale_code | at most 1022 | 1001 | 942 | 984 | CI, channel | met |
| full_scale_residue | at most 0.4 mV | 0.68 | 1.03 | 0.31 | CI, settle | pending: an offset of about 0.6 mV at gain one, cause not found |
| conversion | at most 2 LSB | 0.92 | 1.76 | 0.92 | sim, convert | met |
| az_memory | at most 100 uV | 0.59 | 18.7 | 0.60 | sim, az_memory | met |
| cds_settling | at most 33 ns | 23.8 | 30.6 | 12.2 | sim, cds_step | met |
| cds_clamp | at most 100 mV | 94.4 | 93.6 | 85.6 | sim, cds_step | met |
| fpn | at most 1 LSB | 0.478 | - | - | sim, fpn, sigma of 30 samples | met |
| power | at most 750 uW | - | - | - | - | pending: the analog part draws 731 uW at tt (power bench, before the last converter pass), the controller's share is missing |
| inl, model_agreement | model | - | - | - | - | pending: the model is not built |
| logic_bench, logic_checks, reset, routed, slack_slow, slack_fast | controller | - | - | - | - | pending: the controller's bench, reset test and flow are not built |

The channel bench ran for 24 to 26 minutes a corner in that run, with every core busy. CI prints each bench's
runs, longest run and core-minutes after the sign-off.
<!-- results end -->

After calibration the column converts its four pixels within 3.3 LSB of the ideal codes and within 1 LSB of
their end-point line at every corner on the schematic, and its calibration is accepted at the first attempt at
every corner with single pairs agreeing within 0.012%. The earlier failure at ss_cold came from an auto-zero that
remembered the previous residue and from a common mode that settled only once a conversion; both are described in
doc/design_notes.md and doc/design_review.rst. The noise estimate and the dark fixed pattern (0.48 LSB over 30 samples) now meet their rows. Still open: the operating
point of the settle bench at ff_hot and -20 C, the full-scale first residue, power with the controller's share,
and every row of the model, the controller's flow and the drawn blocks. signoff/pending lists each with its reason.

## Simulation time

One simulated microsecond of the whole column (about 600 transistors, more with the extracted OTA, and the
co-simulated controller) takes 80 to 130 s of one core with ngspice 45 at reltol = 1e-3 while the other cores are
busy, so the 17.75 us channel bench runs for about half an hour at each corner. Most of a whole sign-off run is the
30 fpn samples (4.56 us each) and the three channel runs. The planted circuit fault sits on the converter bench,
about 5 minutes a corner, and the layout fault on the OTA's LVS, a few seconds.

## Using it

Two commands do all the set-up on a machine with the tools below. The first runs the main job, the channel
bench at the typical corner, and prints the solved radix, the four codes with their ideal values and the errors
(the calibration digits of each forced conversion are in the run's post.log). The second runs the tests, the same
command that CI runs.

```
make channel          # CORNER=ss_cold or ff_hot for the others
make test
```

`make sim BENCH=convert CORNER=ss_cold` runs any one bench at one corner. `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges that the three sign-off corners do not reach
(benches/crossings.toml), outside CI, and writes doc/crossings.md from signoff's own tables.

The project needs `signoff`, the sign-off command installed on this machine, and judges itself with it. Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending with its reason. Besides `signoff` the project uses ngspice 45, Icarus Verilog, the IHP SG13G2 PDK
under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`) for the layouts, and Python 3 with numpy and pytest
(.ci/run installs the Python packages).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| pix | in | column line | pixel column line (the column load is inside) |
| vrefc | in | 0.4125 V | CDS output at dark |
| vrefa | in | 0.4 V | converter's negative input |
| vcal | in | 0.9 V | calibration level |
| vrp, vrn, vcm | in | 0.8, 0.4, 0.6 V | references, VR = 0.4 V |
| clk | in | 1.2 V | 20 MHz clock |
| rst_n | in | 1.2 V | reset, low active |
| start | in | 1.2 V | begins a frame while high at a rising clock edge |
| cal | in | 1.2 V | a rising edge reruns the calibration between frames |
| eg | in | 1.2 V | gain mode, 1 for gain two, taken at each frame start |
| code[9:0] | out | 1.2 V | pixel code |
| valid | out | 1.2 V | one clock wide, code holds until the next |
| cal_done | out | 1.2 V | an accepted radix is in use |
| cal_fail | out | 1.2 V | three calibrations were rejected, the nominal radix is in use |
| vdd, vddhv, vss | supply | 1.2 V, 3.3 V | either may come up first |

References come from outside through about 200 ohm each.

## Frame timing

A frame is 20 clocks (1 us) and begins at a rising clock edge where start is high, once cal_done or cal_fail is
set. In each frame the converter converts the V_O held from the previous frame while the CDS takes the next pixel,
so the first frame after calibration carries no code (it converts VCAL, which keeps the converter in range). The pixel's RST and TX are the sensor's and must keep to this
table, counted in clocks from the frame's first edge.

| Event | Clocks |
|---|---|
| input sampling of the previous pixel's V_O | 0 |
| S1 closed (reset level and amplifier offset stored) | 2 to 8 |
| RST pulse allowed | 2 to 8, ending at least one clock before S1 opens |
| TX pulse allowed | 9 to 12, starting at least 10 ns after edge 9 |
| S2 closed (C_A2 in feedback, V_O follows the transfer, settles and is held) | 9 to the end of clock 1 of the next frame |
| code of this pixel valid | clock 2 of the frame after next |

## Calibration

After reset, and after a rising edge of CAL, the converter idles on VCAL for 64 clocks (32 on the transistor
benches, set by IDLE_CLOCKS). Each idle cycle is a one-cycle input step of VCAL with its own auto-zero, because the
common mode held on the floating C_AZ pair only settles at an auto-zero, closing about a quarter of its error each
time. It then converts VCAL in pairs at gain one, whatever EG says: once with the first digit forced to 0 and once
forced to +1, each with 13 more digits. One discarded VCAL cycle precedes every calibration conversion, so that
each calibration auto-zero starts from the same residue. The two tails differ by exactly b VR, so the radix G
solves

    sum over k = 2..14 of (da(k) - db(k)) G^-(k-1) = 1

and b drops out. The controller sums the tail differences over the first and the second half of the pairs,
solves u = 1/G from the total by three fixed-point Newton steps from u = 1/2, and accepts the result only for
1.9 < G < 2.1 with the radix of each half of the pairs within 0.05% of the solved one. Otherwise it calibrates again, and after three
rejections it sets cal_fail and keeps the nominal radix. Codes are rebuilt as
code = round(512 (1 + sum d(k) G^-k)), clipped to 0..1023. Silicon uses 1024 pairs (about 3.1 ms); the
transistor benches use two.

## Layout

The residue OTA and the converter's capacitor array with its switches and logic (mdac) are drawn by
layout/draw.py from the kit's PCells, one module a block (layout/ota.py, layout/mdac.py). `make layout` writes
build/layout/ota.gds and mdac.gds (never committed) and `make layout-png` redraws the two pictures below. Each
block has its own sign-off configuration (signoff/ota.toml, signoff/mdac.toml) with DRC, LVS, the extracted
capacitance and one row on the block alone, and both pass on their own.

| Block | Size | Drawn as |
|---|---|---|
| ota | 97.2 x 131.2 um | interdigitated input pair and tail (ABBA), common-centroid pMOS fold sources, sinks interleaved in thirds, mirror-symmetric CMFB and load capacitors, Metal3 channel tracks under each row joined by Metal5 spines |
| mdac | 271.5 x 163.0 um | C1 and C2 of both sides on the diagonals of a 2 x 2 core in a 4 x 4 array with a ring of 12 dummies, each side's C_AZ split over two columns either side of the array, summing nodes on shielded tracks under a vss Metal5 plate |

The channel benches simulate the extracted OTA. They still simulate the mdac's schematic, because with its
extraction in place the first residue comes out 4 to 7% small from control nets coupling onto the plates
(signoff/pending, mdac-layout; doc/design_notes.md, Converter layout).

![Residue OTA layout](doc/ota_layout.png)
![Converter array and switches layout](doc/mdac_layout.png)

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the column top |
| rtl/ | the controller |
| benches/ | ngspice decks and the pixel bench model |
| scripts/ | measurements and their tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawing script of the drawn blocks |
| doc/ | design review table, design notes and layout pictures |
| tests/ | planted faults and test inputs |
