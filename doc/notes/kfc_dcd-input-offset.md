# kfc_dcd: comparator offset under per-instance mismatch

## 1. Design

The StrongARM comparator of each kfc_dcd lane is built from one-fin devices in parallel, because the mismatch model draws one threshold offset of 15 mV sigma for every device instance whatever its fins, and only separate instances average. The split is listed in the following table, for one lane.

| devices | before | after |
| --- | --- | --- |
| input pair, a side | 1 x 2 fins | 16 x 1 fin |
| cross-coupled NMOS, a side | 1 x 2 fins | 4 x 1 fin |
| cross-coupled PMOS, a side | 1 x 2 fins | 2 x 1 fin |
| tail | 4 fins | 8 fins |
| output latch | none | 8 devices |
| devices in the lane | 19 | 65 |
| devices in kfc_dcd | 40 | 132 |

The input pair alone then contributes 15 mV x sqrt(2/16) = 5.3 mV, or 0.78% of duty at the 6.8 mV a percent of the slow corner. The tail was doubled for the larger drain capacitance, and the decision time of the previous stage was not measured. The output latch is described in doc/notes/kfc_dcd-output-latch.md.

## 2. Failing case

The previous input pair of two 2-fin devices gave an estimated offset of 21 mV sigma, 3.1% of duty. The straight and swapped searches of the duty trim then land 3.1% either side of the native point at one sigma, and three sigmas with the native error of the phase buffers (about 3% at slow) come close to the trim range of about ±12%. Making the devices wider does not help under this mismatch model.

## 3. Nominal corners

The figures of the following table come from the schematic without mismatch, running ngspice -b on benches/dcd_dev.sp with the corner header included in place of the tt header. Before is commit 0320b2b (duties of 49.5% and 50.5% at the sources), after is commit c43e17e with .param centre at 0.4957 (tt), 0.4917 (slow) and 0.4979 (fast). The error after chopping is interpolated from the filter outputs, so it leaves out the comparator (section 5).

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| error after chopping | -0.135% | -0.124% | -0.244% | -0.236% | -0.085% | -0.058% |
| gain | 7.03 mV/% | 7.03 mV/% | 6.75 mV/% | 6.81 mV/% | 7.28 mV/% | 7.43 mV/% |
| settling to 10% of a 0.4% step | 7.06 ns | 7.50 ns | 8.61 ns | 9.28 ns | 5.06 ns | 5.72 ns |
| power | 7.8 µW | 7.8 µW | 6.2 µW | 6.2 µW | 9.9 µW | 10.0 µW |

Settling stays within the 10 ns a trim step and power within 0.3 mW. The 16 input gates a side slow the second pole by 0.5 to 0.7 ns, because they hang on it through the chopper switches, which leaves 0.7 ns of margin at slow. A 0.4% duty difference is resolved at every corner (both lanes decide correctly in both chop states).

## 4. Mismatch seeds

The thresholds come from the schematic at the slow corner and 4.5 GHz. `python3 benches/dcd_offset.py --corner slow --dir build/dcd-offset` applies benches/mismatch.py to every device of kfc_dcd and kfc_dcd_lane (the sharpening inverter, the reference copies, the chopper and its inverter included) with seeds 1 to 8. Seeds 2 to 8 were run by the script at commit c7b8294 and seed 1 at commit 8878499, and the table was read back from those runs with `--stored` at commit 8878499, which first checks that every stored deck and netlist is exactly the one that the script writes. Each run starts from .ic, settles the averages for 8 ns and takes one decision of each lane. A bisection over 45.2% to 54.8% of source duty in six steps finds the straight and swapped thresholds of both lanes to 0.15%, and each threshold is moved to the lane's clock pin by the drivers' duty shift measured in the same runs (0.60%). The residual is the mean of the two thresholds less 50%, and the unchopped offset is half their difference. The native duty is where the lane's filter output crosses zero, fitted to the comparator inputs of all twelve runs, and the comparator thresholds in mV follow from it. The results are listed in the following table.

Thresholds and the residual are in duty at the clock pins, the thresholds in mV are at the comparator inputs.

| seed | lane | straight | swapped | residual | unchopped offset | native | straight | swapped |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | I | 48.422% | 50.824% | -0.377% | -1.201% | -0.075% | -10.08 mV | -6.03 mV |
| 1 | Q | 49.772% | 48.271% | -0.978% | 0.751% | -0.208% | -0.13 mV | 10.21 mV |
| 2 | I | 48.420% | 50.672% | -0.454% | -1.126% | -0.248% | -8.94 mV | -6.17 mV |
| 2 | Q | 52.473% | 46.770% | -0.379% | 2.851% | -0.112% | 17.36 mV | 20.94 mV |
| 3 | I | 49.322% | 48.571% | -1.054% | 0.376% | -0.286% | -2.64 mV | 7.68 mV |
| 3 | Q | 51.124% | 48.272% | -0.302% | 1.426% | -0.097% | 8.19 mV | 10.94 mV |
| 4 | I | 48.571% | 49.322% | -1.054% | -0.376% | -0.099% | -8.93 mV | 3.89 mV |
| 4 | Q | 50.973% | 48.422% | -0.302% | 1.276% | -0.377% | 9.06 mV | 8.05 mV |
| 5 | I | 52.173% | 49.023% | 0.598% | 1.575% | -0.314% | 16.69 mV | 4.45 mV |
| 5 | Q | 49.169% | 51.123% | 0.146% | -0.977% | -0.512% | -2.14 mV | -10.96 mV |
| 6 | I | 48.421% | 48.120% | -1.729% | 0.151% | -0.605% | -6.54 mV | 8.56 mV |
| 6 | Q | 49.170% | 50.672% | -0.079% | -0.751% | -0.305% | -3.52 mV | -6.56 mV |
| 7 | I | 49.770% | 49.923% | -0.153% | -0.077% | -0.309% | 0.53 mV | -1.56 mV |
| 7 | Q | 52.474% | 47.824% | 0.149% | 2.325% | -0.079% | 17.13 mV | 14.07 mV |
| 8 | I | 47.973% | 49.021% | -1.503% | -0.524% | -0.428% | -10.74 mV | 3.70 mV |
| 8 | Q | 49.773% | 50.071% | -0.078% | -0.149% | -0.618% | 2.62 mV | -4.62 mV |

Over the 16 lanes the unchopped offset has a sigma of 1.24% of duty (8.3 mV at 6.71 mV a percent) and a worst case of 2.851%. The residual after chopping has a sigma of 0.631% and a worst case of -1.729%. The target of about 1% of duty for the offset sigma is missed. Three sigmas with the native error of the phase buffers (about 3% at slow) come to 6.7%, which the trim range of about ±12% still holds. Each seed took 368 to 502 CPU seconds for its twelve runs (391 s for seed 1 in the first run and 460 s in its rerun, with all eight cores of the machine busy).

## 5. Chopped residual

The residual after chopping is larger than the filter's own error. The native duty of the lanes lies between -0.62% and -0.08%, against -0.24% without mismatch, so the sharpening inverter and the reference copies account for only a part of it. Most of it comes from the comparator, whose threshold differs between the two chop states by -12.2 to +15.1 mV, which chopping does not remove. A likely cause is kickback. The 16 input gates a side pull the comparator inputs during the decision, and each input reaches its filter node through a one-fin chopper switch of about 12 kOhm at mid-rail whose on-resistance moves by several percent with its own threshold draw. The straight and swapped states use different switch pairs, so they see different kicks. Splitting each switch into parallel instances, or a transmission gate, would lower and average that resistance. This was not tried. The residual is above the 0.3% of duty that the architecture gives the detector, and the offset sigma is above the 1% aimed at, so both remain open.

## 6. Runs not made

The offset bench ran at slow only. The trim itself was not run with the logic on this netlist.

## 7. Attempt 2: split of the residual

The residual after chopping has two parts that the chopper cannot remove. The native error is the filter's own, set by the sharpening inverter and the reference copies NPREFP and NMREFN ahead of the chopper. The comparator part is half the difference between the straight and swapped comparator thresholds, in duty, and is what is left when the native error is taken from the residual. benches/dcd_offset.py prints both for every lane since commit 1a981ae. The split of the runs of section 4 is listed in the following table.

| seed | lane | residual | native | comparator part |
| --- | --- | --- | --- | --- |
| 1 | I | -0.377% | -0.075% | -0.302% |
| 1 | Q | -0.978% | -0.208% | -0.770% |
| 2 | I | -0.454% | -0.248% | -0.206% |
| 2 | Q | -0.379% | -0.112% | -0.267% |
| 3 | I | -1.054% | -0.286% | -0.768% |
| 3 | Q | -0.302% | -0.097% | -0.205% |
| 4 | I | -1.054% | -0.099% | -0.955% |
| 4 | Q | -0.302% | -0.377% | 0.075% |
| 5 | I | 0.598% | -0.314% | 0.912% |
| 5 | Q | 0.146% | -0.512% | 0.658% |
| 6 | I | -1.729% | -0.605% | -1.124% |
| 6 | Q | -0.079% | -0.305% | 0.226% |
| 7 | I | -0.153% | -0.309% | 0.156% |
| 7 | Q | 0.149% | -0.079% | 0.228% |
| 8 | I | -1.503% | -0.428% | -1.075% |
| 8 | Q | -0.078% | -0.618% | 0.540% |

The comparator part is the larger in 11 of the 16 lanes and in each of the four worst. Its sigma is 0.63% of duty with a mean of -0.18%, against a sigma of 0.18% and a mean of -0.29% for the native error.

## 8. Attempt 2: chopper switches

The four chopper switches of each lane were widened from one fin to four (commit fe011f5), which keeps the device count of kfc_dcd at 132. The on-resistance falls from about 12 kOhm to about 3 kOhm, so the kick of the 16 input gates decays through the switch about four times faster during the decision, and the switch's own threshold draw moves the decision less. Parallel one-fin switches would average the draw as well, at 12 more devices a lane, and were not tried.

The thresholds were measured as in section 4, with `python3 benches/dcd_offset.py --corner slow --seeds N --dir build/dcd-sw4`, one seed a process and two processes at once, on the schematic of commit fe011f5. Seeds 6 and 8 ran on the same netlist before it was committed, and seeds 3, 4 and 5 ran at that commit. The table below was read back from those runs with `--stored` at commit fe011f5, which first checks that every stored deck and netlist is exactly the one that the script writes. The figures of attempt 1 (section 4) are given for comparison.

| seed | lane | straight | swapped | unchopped offset | native | comparator part | residual | residual, attempt 1 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 3 | I | 49.922% | 48.572% | 0.675% | -0.280% | -0.473% | -0.753% | -1.054% |
| 3 | Q | 50.672% | 49.170% | 0.751% | -0.093% | 0.014% | -0.079% | -0.302% |
| 4 | I | 49.172% | 49.620% | -0.224% | -0.094% | -0.510% | -0.604% | -1.054% |
| 4 | Q | 50.522% | 48.872% | 0.825% | -0.371% | 0.068% | -0.303% | -0.302% |
| 5 | I | 51.573% | 48.872% | 1.351% | -0.307% | 0.530% | 0.223% | 0.598% |
| 5 | Q | 49.020% | 50.672% | -0.826% | -0.504% | 0.350% | -0.154% | 0.146% |
| 6 | I | 48.871% | 48.721% | 0.075% | -0.598% | -0.606% | -1.204% | -1.729% |
| 6 | Q | 49.022% | 50.522% | -0.750% | -0.298% | 0.070% | -0.228% | -0.079% |
| 8 | I | 48.421% | 49.471% | -0.525% | -0.422% | -0.632% | -1.054% | -1.503% |
| 8 | Q | 49.471% | 50.069% | -0.299% | -0.609% | 0.379% | -0.230% | -0.078% |

Over these ten lanes the comparator part keeps its sign and falls to about half (0.43% rms against 0.75% in attempt 1), and the native error is unchanged to within 0.01%. The worst residual is -1.204% (seed 6, lane I), against -1.729%, and 5 of the 10 lanes are within 0.3%. A fourfold lower switch resistance would remove most of a kick that settles through the switch, so only about half of the comparator part comes from that path. The rest was not traced. Each seed took 452 to 527 CPU seconds for its twelve runs, with seven to eight of the eight cores of the machine busy.

## 9. Nominal corners after attempt 2

The figures of the following table come from the schematic without mismatch, running ngspice -b on benches/dcd_dev.sp with the corner header in place of the tt header and .param centre as in section 3. The runs marked .ic used the testbench of commit fe011f5, whose .ic lines hold the averages at the start. That testbench failed its operating point at fast with the four-fin switches (doc/notes/kfc_dcd-dev-operating-point.md), and the runs marked op used the testbench of commit 1cebfbb, without the .ic lines, on the same netlist. Commit 1cebfbb changes only the comments of the netlist.

| figure | slow, .ic | slow, op | tt, .ic | tt, op | fast, op |
| --- | --- | --- | --- | --- | --- |
| settling to 10% of a 0.4% step | 9.28 ns | 9.28 ns | 7.72 ns | 7.72 ns | 5.73 ns |
| power | 6.24 µW | 6.29 µW | 7.82 µW | 7.87 µW | 9.99 µW |
| error after chopping, from the filter outputs | -0.239% | -0.199% | -0.130% | -0.125% | -0.065% |
| gain | 6.80 mV/% | 6.79 mV/% | 7.02 mV/% | 7.02 mV/% | 7.42 mV/% |
| decisions correct in both chop states | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| decisions held through precharge | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| decision time | 25 ps | 24 ps | 19 ps | 19 ps | 14 ps |
| precharge time | 24 ps | 24 ps | 17 ps | 17 ps | 12 ps |
| CPU time | 318 s | 321 s | 295 s | 318 s | 308 s |

Settling at slow is unchanged at 9.28 ns, 0.72 ns inside the 10 ns a trim step, and power stays far inside 0.3 mW. The decision is about 10 ps faster than with the one-fin switches at slow. The two slow runs differ by 0.04% in the interpolated error, which suggests that the averages are not fully settled by the decision of 25 ns when they start from the operating point.

## 10. Status

The error after chopping is still above the 0.3% of duty that the architecture gives kfc_dcd. The best figure is a worst case of -1.204% (seed 6, lane I) over seeds 3, 4, 5, 6 and 8 at slow, against -1.729% over seeds 1 to 8 in attempt 1. Seeds 1, 2 and 7 were not run on the four-fin switches, so no eight-seed sigma is given for this attempt.

The native error alone exceeds 0.3% in 6 of the 10 lanes run, and its nominal value is -0.24% at slow, so both parts must fall for the limit to be met. The next steps are the sharpening inverter and the reference copies from parallel one-fin instances, for the native error, and parallel one-fin chopper switches, for the rest of the comparator part. Neither was tried. The trim was not run with the logic on this netlist.

## 11. Taken out after the CI run

The clean-clone CI run at 8c7f52b carried the detector of this note with four-fin chopper switches in the loop deck. The loop bench's transistor run at slow and at fast ended with "Timestep too small" at its first time point, every branch current NaN, as benches/dcd_dev.sp had at fast with the same switches and its .ic lines (doc/notes/kfc_dcd-dev-operating-point.md); the loop deck presets its nodes with .ic too. The detector went back to the single-instance comparator of 0320b2b at 818a613, with its PMOS devices named NP, and the comparator's offset, its output latch and the error after chopping stand in signoff/pending.
