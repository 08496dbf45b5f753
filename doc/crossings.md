# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges that the three
sign-off corners do not reach (benches/crossings.toml), on the extracted ota and the schematic of every other block at commit 7a8c855,
by `make crossings`. scripts/crossings_table.py generated this page from the tables that signoff wrote
for each run. A row missed here is mended and kept as a row, or listed in signoff/pending.

| Bench | Corner | Row | Limit | Value | Unit | Status |
|---|---|---|---|---|---|---|
| cds_loop | ff_cold | CDS amplifier loop while it drives the converter's sampling capacitors | at least 60 | 61.847 | deg | met on the schematic |
| cds_loop | ff_cold | CDS amplifier DC gain, least over V_O = 0.35 to 1.25 V | at least 66 | 73.511 | dB | met on the schematic |
| cds_loop | ff_hot_low | CDS amplifier loop while it drives the converter's sampling capacitors | at least 60 | 63.063 | deg | met on the schematic |
| cds_loop | ff_hot_low | CDS amplifier DC gain, least over V_O = 0.35 to 1.25 V | at least 66 | 73.409 | dB | met on the schematic |
| cds_loop | ff_hot_wcs | CDS amplifier loop while it drives the converter's sampling capacitors | at least 60 | 62.71 | deg | met on the schematic |
| cds_loop | ff_hot_wcs | CDS amplifier DC gain, least over V_O = 0.35 to 1.25 V | at least 66 | 76.629 | dB | met on the schematic |
| cds_loop | ss_cold_bcs | CDS amplifier loop while it drives the converter's sampling capacitors | at least 60 |  | deg | not measured |
| cds_loop | ss_cold_bcs | CDS amplifier DC gain, least over V_O = 0.35 to 1.25 V | at least 66 | 78.154 | dB | met on the schematic |
| cds_loop | ss_hot | CDS amplifier loop while it drives the converter's sampling capacitors | at least 60 | 66.986 | deg | met on the schematic |
| cds_loop | ss_hot | CDS amplifier DC gain, least over V_O = 0.35 to 1.25 V | at least 66 | 81.099 | dB | met on the schematic |
| cds_step | ff_cold | CDS output within 0.4 mV after the sampling capacitors connect | at most 33 | 21.933 | ns | met on the schematic |
| cds_step | ff_cold | CDS output above vdd with an overexposed pixel | at most 100 | 78.969 | mV | met on the schematic |
| cds_step | ff_hot_low | CDS output within 0.4 mV after the sampling capacitors connect | at most 33 | 12.392 | ns | met on the schematic |
| cds_step | ff_hot_low | CDS output above vdd with an overexposed pixel | at most 100 | 115.52 | mV | missed on the schematic |
| cds_step | ff_hot_wcs | CDS output within 0.4 mV after the sampling capacitors connect | at most 33 | 14.964 | ns | met on the schematic |
| cds_step | ff_hot_wcs | CDS output above vdd with an overexposed pixel | at most 100 | 55.068 | mV | met on the schematic |
| cds_step | ss_cold_bcs | CDS output within 0.4 mV after the sampling capacitors connect | at most 33 |  | ns | not measured |
| cds_step | ss_cold_bcs | CDS output above vdd with an overexposed pixel | at most 100 |  | mV | not measured |
| cds_step | ss_hot | CDS output within 0.4 mV after the sampling capacitors connect | at most 33 | 16.312 | ns | met on the schematic |
| cds_step | ss_hot | CDS output above vdd with an overexposed pixel | at most 100 | 108.8 | mV | missed on the schematic |
| comparator | ff_cold | upper comparator threshold, nominally +VR/4 | at least 25, at most 175 | 99.012 | mV | met on the schematic |
| comparator | ff_cold | lower comparator threshold, nominally -VR/4 | at least -175, at most -25 | -97.239 | mV | met on the schematic |
| comparator | ff_hot_low | upper comparator threshold, nominally +VR/4 | at least 25, at most 175 | 124.01 | mV | met on the schematic |
| comparator | ff_hot_low | lower comparator threshold, nominally -VR/4 | at least -175, at most -25 | -123.49 | mV | met on the schematic |
| comparator | ff_hot_wcs | upper comparator threshold, nominally +VR/4 | at least 25, at most 175 | 125.26 | mV | met on the schematic |
| comparator | ff_hot_wcs | lower comparator threshold, nominally -VR/4 | at least -175, at most -25 | -123.49 | mV | met on the schematic |
| comparator | ss_cold_bcs | upper comparator threshold, nominally +VR/4 | at least 25, at most 175 | 70.28 | mV | met on the schematic |
| comparator | ss_cold_bcs | lower comparator threshold, nominally -VR/4 | at least -175, at most -25 | -68.474 | mV | met on the schematic |
| comparator | ss_hot | upper comparator threshold, nominally +VR/4 | at least 25, at most 175 | 97.776 | mV | met on the schematic |
| comparator | ss_hot | lower comparator threshold, nominally -VR/4 | at least -175, at most -25 | -97.228 | mV | met on the schematic |
| convert | ff_cold | converter alone, two held inputs at gain one, rebuilt with the nominal radix, distance from the ideal code | at most 2 | 0.92001 | LSB | met on the schematic |
| convert | ff_hot_low | converter alone, two held inputs at gain one, rebuilt with the nominal radix, distance from the ideal code | at most 2 | 0.92001 | LSB | met on the schematic |
| convert | ff_hot_wcs | converter alone, two held inputs at gain one, rebuilt with the nominal radix, distance from the ideal code | at most 2 | 0.92001 | LSB | met on the schematic |
| convert | ss_cold_bcs | converter alone, two held inputs at gain one, rebuilt with the nominal radix, distance from the ideal code | at most 2 | 1.76 | LSB | met on the schematic |
| convert | ss_hot | converter alone, two held inputs at gain one, rebuilt with the nominal radix, distance from the ideal code | at most 2 | 0.91999 | LSB | met on the schematic |
| loop | ff_cold | residue OTA differential loop in amplification | at least 60 | 80.3 | deg | met on the schematic |
| loop | ff_cold | residue OTA common-mode feedback loop in amplification | at least 45 | 96.019 | deg | met on the schematic |
| loop | ff_cold | residue OTA differential DC gain, least over 0.4 to 0.8 V a side | at least 64 | 85.795 | dB | met on the schematic |
| loop | ff_hot_low | residue OTA differential loop in amplification | at least 60 | 80.406 | deg | met on the schematic |
| loop | ff_hot_low | residue OTA common-mode feedback loop in amplification | at least 45 | 94.919 | deg | met on the schematic |
| loop | ff_hot_low | residue OTA differential DC gain, least over 0.4 to 0.8 V a side | at least 64 | 71.094 | dB | met on the schematic |
| loop | ff_hot_wcs | residue OTA differential loop in amplification | at least 60 | 81.439 | deg | met on the schematic |
| loop | ff_hot_wcs | residue OTA common-mode feedback loop in amplification | at least 45 | 94.901 | deg | met on the schematic |
| loop | ff_hot_wcs | residue OTA differential DC gain, least over 0.4 to 0.8 V a side | at least 64 | 82.794 | dB | met on the schematic |
| loop | ss_cold_bcs | residue OTA differential loop in amplification | at least 60 |  | deg | not measured |
| loop | ss_cold_bcs | residue OTA common-mode feedback loop in amplification | at least 45 |  | deg | not measured |
| loop | ss_cold_bcs | residue OTA differential DC gain, least over 0.4 to 0.8 V a side | at least 64 | 80.585 | dB | met on the schematic |
| loop | ss_hot | residue OTA differential loop in amplification | at least 60 | 79.077 | deg | met on the schematic |
| loop | ss_hot | residue OTA common-mode feedback loop in amplification | at least 45 | 86.185 | deg | met on the schematic |
| loop | ss_hot | residue OTA differential DC gain, least over 0.4 to 0.8 V a side | at least 64 | 77.142 | dB | met on the schematic |
| phases | ff_cold | least gap between any sampling-clock phase and the amplifying phase | at least 1 | 1.046 | ns | met on the schematic |
| phases | ff_hot_low | least gap between any sampling-clock phase and the amplifying phase | at least 1 | 1.461 | ns | met on the schematic |
| phases | ff_hot_wcs | least gap between any sampling-clock phase and the amplifying phase | at least 1 | 1.307 | ns | met on the schematic |
| phases | ss_cold_bcs | least gap between any sampling-clock phase and the amplifying phase | at least 1 | 1.563 | ns | met on the schematic |
| phases | ss_hot | least gap between any sampling-clock phase and the amplifying phase | at least 1 | 1.91 | ns | met on the schematic |
| settle | ff_cold | residue OTA in amplification, largest residue step, to within 0.5 mV | at most 45 | 27.124 | ns | met on the schematic |
| settle | ff_cold | first residue of the full-scale input (V_O = 1.1875 V, above vdd at ss_cold), distance from its ideal value | at most 0.4 | 0.4289 | mV | missed on the schematic |
| settle | ff_hot_low | residue OTA in amplification, largest residue step, to within 0.5 mV | at most 45 | 31.104 | ns | met on the schematic |
| settle | ff_hot_low | first residue of the full-scale input (V_O = 1.1875 V, above vdd at ss_cold), distance from its ideal value | at most 0.4 | 1.1013 | mV | missed on the schematic |
| settle | ff_hot_wcs | residue OTA in amplification, largest residue step, to within 0.5 mV | at most 45 | 36.501 | ns | met on the schematic |
| settle | ff_hot_wcs | first residue of the full-scale input (V_O = 1.1875 V, above vdd at ss_cold), distance from its ideal value | at most 0.4 | 0.3508 | mV | met on the schematic |
| settle | ss_cold_bcs | residue OTA in amplification, largest residue step, to within 0.5 mV | at most 45 | 27.383 | ns | met on the schematic |
| settle | ss_cold_bcs | first residue of the full-scale input (V_O = 1.1875 V, above vdd at ss_cold), distance from its ideal value | at most 0.4 | 1.2292 | mV | missed on the schematic |
| settle | ss_hot | residue OTA in amplification, largest residue step, to within 0.5 mV | at most 45 | 35.779 | ns | met on the schematic |
| settle | ss_hot | first residue of the full-scale input (V_O = 1.1875 V, above vdd at ss_cold), distance from its ideal value | at most 0.4 | 1.0862 | mV | missed on the schematic |
| shifter | ff_cold | no row uses this bench, figures in its log |  |  |  |  |
| shifter | ff_hot_low | no row uses this bench, figures in its log |  |  |  |  |
| shifter | ff_hot_wcs | no row uses this bench, figures in its log |  |  |  |  |
| shifter | ss_cold_bcs | no row uses this bench, figures in its log |  |  |  |  |
| shifter | ss_hot | no row uses this bench, figures in its log |  |  |  |  |
| startup | ff_cold | bias current within 10% of its final value after a supply ramp from zero | at most 2 | 0.031713 | us | met on the schematic |
| startup | ff_cold | largest voltage across a thin-oxide device of the bias block and the whole column while the supplies ramp in either order | at most 1.32 | 1.26 | V | met on the schematic |
| startup | ff_hot_low | bias current within 10% of its final value after a supply ramp from zero | at most 2 | 0.027647 | us | met on the schematic |
| startup | ff_hot_low | largest voltage across a thin-oxide device of the bias block and the whole column while the supplies ramp in either order | at most 1.32 | 1.14 | V | met on the schematic |
| startup | ff_hot_wcs | bias current within 10% of its final value after a supply ramp from zero | at most 2 | 0.042175 | us | met on the schematic |
| startup | ff_hot_wcs | largest voltage across a thin-oxide device of the bias block and the whole column while the supplies ramp in either order | at most 1.32 | 1.26 | V | met on the schematic |
| startup | ss_cold_bcs | bias current within 10% of its final value after a supply ramp from zero | at most 2 |  | us | not measured |
| startup | ss_cold_bcs | largest voltage across a thin-oxide device of the bias block and the whole column while the supplies ramp in either order | at most 1.32 |  | V | not measured |
| startup | ss_hot | bias current within 10% of its final value after a supply ramp from zero | at most 2 | 0.033165 | us | met on the schematic |
| startup | ss_hot | largest voltage across a thin-oxide device of the bias block and the whole column while the supplies ramp in either order | at most 1.32 | 1.14 | V | met on the schematic |
