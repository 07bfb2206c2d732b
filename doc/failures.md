# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner that showed them.

## Behavioural loop never corrected its phase

The first behavioural loop (`dev/behavioural_loop.sp`) held its 1.4 ns starting error for the whole run. The XSPICE flip-flops reset on a high level, and the reset path was a NAND, so both flip-flops were held in reset except during the overlap. The reset path is now an AND with the overlap delay. The loop then settled to -6 ps with the reshaper and -23 ps bypassed (ngspice, behavioural blocks, no corner).

## Pulse width spread in the edge combiner

The first pulse generator delayed its NAND input through a long-channel pull-down (0.42/0.8 um). It gave 109 ps at ff against the 150 ps minimum, with a 1.84 ratio from ss to ff, because the long-channel device follows temperature strongly. The delay is now a `res_high_po` RC (about 1.55 ratio) with a 3 um PMOS on the delayed NAND input (comb bench, tt ss ff).

## Tap path skew in the AND tree

NAND and NOR input positions with slow edges gave +14, -13 and +8 ps at the three tree levels, 35 ps in all. Skewed sizing brought it to 6 ps, and split stacks with swapped inputs in levels 1 and 2 to 2.3 ps (comb bench, tt).

## Toggle rise-fall skew

The TSPC toggle output rises two stages after its clock and falls one stage after it, 30 ps apart. A weak 0.75/0.75 um falling stack, a 4 um pull-up and a wider first PMOS in the output buffer bring it to 2.8 ps at tt and 5.4 ps at ff (comb bench).

## Select retime failure at ss and -40 C

At the ss crossing (-40 C) the retimed select stopped at 0.9 V, so a select took effect one cycle late and the comb bench counted 10 glitches. The retime pulse was soft on a slow `rclk` edge and drove a weak latch PMOS. A longer resistor in the retime pulse and wider NAND, inverter and latch devices fix it (comb bench, ss at -40 C).

## Current reference at twice its target

The first `iref` used a 4/2 um PMOS mirror, which needed a 1.4 V gate drive because `pfet_01v8` has a threshold near 1 V at that length. The NMOS went into triode and the unit current was 22 uA. The mirror is now 24/1 um, the NMOS pair 4/2 and 16/2 um, and the resistor 18 um long, which gives 10.4 to 10.5 uA at tt, ss and ff (support bench).

## Start-up flip-flops over budget

The kit flip-flops cost 28 MOSFETs each, which put the start-up block over its budget. They were replaced by 6-MOSFET set cells with D tied high and reset by `startb`.

## Start-up reference enable racing the input stage

A reference enable clocked by the reference races the input stage delay (0.5 to 1.4 ns) against the flip-flop's clock-to-output time. On the falling reference edge it cut a runt pulse onto `refg`, and on the rising edge it could let edge n through. The enable is now clocked by the falling edge of `ph0`, so it always lands while `ph0` is low. The line enable stays clocked by the ungated reference, so the line cannot deadlock. A dummy of the same flip-flop sits on the feedback tap to keep the loads equal (start-up bench, tt ss ff).

## Comparator thresholds moved by kickback

The clocked comparators were off by up to 48 mV because latch kickback disturbed the divider taps, and the error depended on the source impedance of `vrep`. 200 fF on each divider tap and an RC filter of about the same capacitance on `vrep` bring the error under 9 mV for a 0.5 to 10 kOhm source (support bench, tt).

## Lock sampler output dips

A TSPC flip-flop holding 0 dipped its output as `ph0` rose, which the controller would read as a code glitch. A slow third stage (L = 0.3 um) and a low-threshold output inverter remove it (support bench, `code_ok`).

## Delay line pulses dying at full vctrl

An early line, seen from the start-up bench, shrank its pulses by about 0.24 ns a stage at `vctrl` = vdd, and the first edge died at stage 3. The start-up bench's pairing check caught it, and the line was changed before the figures above.

## No headroom for the standard PMOS in the delay cell

With `pfet_01v8` the reader threshold sat at 0.5 V and the PMOS starving bias at 0.29 V, so the cell had no headroom at 1.71 V. The starving, bias and reader PMOS devices are now `pfet_01v8_lvt` (line bench, ss).

## Floating band capacitor plates

With bottom-plate switches alone, a deselected capacitor's plate clamped below ground and the delay drifted by about 20 ps a cycle. A PMOS now shorts each deselected capacitor, with its gate on the band bit (line bench, tt).

## Pulses dying along the line

Unequal rise and fall delays in the starved stage shrank the pulses along the line, so the low pulse vanished (band 3, tt) and later the high pulse (band 7, ss). A PMOS to NMOS starving current ratio of about 1.3 and a capacitor on the NMOS internal node fix it (line bench).

## Stage delay depending on input duty

The starved node's start level depended on how long the input had been low, which spread the tap spacing by 80 to 100 ps. A two-PMOS restore now snaps the starved node to the rail once the reader has switched. To stay within 200 MOSFETs, the two tap buffers on each node share one input inverter that feeds separate service and combiner output inverters, so every chain node still carries one equal load.

## Slow bias settling in the delay line

With the bias diodes at 1/2.5 of a cell's current, the first edge after release read 150 to 380 ps short and the bias took 4 to 5 cycles to settle. The bias diodes now carry a full cell current, and the line bench times the second edge.

## Band centring at ff

The first line selected band 7 at 0.73 V at ff, with no band to spare. The floor mirror and the degeneration resistor were changed to slow the line by 17 %, which moves ff to band 7 at 0.94 V and tt to band 3 at 0.81 V (line bench).

## Line bench run time

A sweep of 112 transients took 3 to 6 minutes a corner, because `reset` parses the netlist again each time. The band bits are now set with `alter`, and a coarse grid is refined around each lock point. The bench still takes 380 s at ff, where ngspice needs about 11 Newton iterations a step at -40 C.

## PFD latch never set

The first PFD's set pulse was too short for the loaded `up` and `dn` nodes, which reached only 0.5 V. A reset-dominant latch with a separate output inverter and a long-channel edge inverter fix it (pdcp bench, tt).

## Long-channel PMOS too weak

`pfet_01v8` at L of 0.5 um or more needs about 1.0 V of gate drive at 1 uA/um, so the slow-node readers were slow and the pump source fell out of saturation. Every PMOS with L of 0.35 um or more is now `pfet_01v8_lvt` (pdcp bench).

## Steering switches with no headroom near 0.4 V

PMOS-only steering switches, as in the thesis's pump ("Charge Pump", section 3.4), cannot conduct with `vctrl` near 0.4 V. The pump steers through transmission gates (pdcp bench, ss).

## Dead zone at zero phase with the reshaper on

The reader's Miller coupling kicked the slow mask node to mid-rail, so neither reshaped pulse appeared near zero phase. A MIM capacitor on each slow node, a stronger short-channel slow NAND and the mask reader at the bottom of its stack remove the dead zone (pdcp bench, tt).

## Charge imbalance at zero phase

`rupb` came straight from the reader NAND as a slow ramp and left 3 fC of imbalance at zero phase. The complement is now made from `rup` by an inverter (pdcp bench, tt).

## PFD reset overlap too long

The first overlap was 250 to 440 ps. Doubling the drive of the PFD's slow gate brought it to 200 ps at tt and 144 ps at ff, and it was still 269 ps at ss, against the 120 to 200 ps plan (pdcp bench). The fix is under "Overlap over corners" below.

## Detector offset at ss

The offset at ss and 1.4 V was 42 ps, mostly because the `vrep` buffer error charges the switch nodes. A 7 x 7 um MIM on the pump's sink node centres the offset between the ends of the `vctrl` range (-35 and +31 ps at ss). With the current reference as bias the worst of ten mismatch samples at ss was still 55.2 ps against 40 ps (pdcp bench, ss, 10 samples). The buffer and overlap repairs below bring the worst sample to 21.1, 26.1 and 19.2 ps at tt, ss and ff (`signoff sim` of the pdcp bench at the three corners on the blocks of commit 4ea3f9a).

## Replica buffer error at the ends of the control range

The diode-loaded `vrep` buffer sat 18 mV above `vctrl` at 0.4 V and 17 mV below it at 1.4 V at ss (DC sweep of the pump at 1.71 V). About half of the error was its own low gain. The other half was the difference of 1.5 uA between the idle source and sink currents, which a follower can only return through its transconductance. Every millivolt moved the net charge at zero phase by about 0.2 fC, or 1.6 ps at ss, so the error alone gave about +24 and -21 ps at the two ends (fixed-phase runs of the pdcp circuit with an ideal and with the real buffer, ss). A single folded-cascode stage did no better at the ends (22 and -20 mV at ss), for the same reason. The buffer is now a folded-cascode stage with complementary inputs followed by an NMOS common-source stage. It follows `vctrl` within 0.4 mV from 0.3 to 1.5 V at 1.71 V at ss, tt and ff (DC sweeps with the corner headers).

## Replica buffer ringing

The first two-stage buffer had a 16 x 16 um Miller capacitor and a 20 uA output stage. The 450 fF on `vrep` put its second pole near the unity-gain frequency. A 50 mV step on `vctrl` overshot by 80 mV at ff, and in the pdcp bench at ff the bypassed curve fell apart (`icp_ua` 95, with -146 and 337 uA for UP and DN). The output stage now runs at 60 uA, the Miller capacitor is the largest MIM (30 x 30 um), and a `res_high_po` of about 1.9 kOhm in series with it cancels the right-half-plane zero. The same step now overshoots by 5 mV at ff and not at all at ss, and settles to 90 % in 12 and 20 ns (hand runs with the corner headers).

## Switch charge near mid-supply

With an ideal `vrep` the net charge at zero phase at ss was -0.4 fC at 0.4 and 1.4 V, but 2.4 fC at vdd/2, which alone gave about -20 ps there. Near mid-supply the UP gate conducts mainly through its PMOS and the DN gate mainly through its NMOS, each with a drop of about 140 mV, and the switch nodes, with about 1 ns of RC, do not settle within a pulse. Balancing the rise and fall of the complement inverters, or doubling the reshaper output inverters, did not help. LVT NMOS switches halve the charge to 1.1 fC (fixed-phase runs, ss).

## Reshaper gain at ff with a faster mask

The overlap at ss was first shortened with the reshaper's mask NAND widened from 2/0.15 to 3/0.15 um along with the detector changes below. The gain ratio at ff fell to 1.47, against 1.5, because the band of doubled gain around zero phase shrank (pdcp bench at ff, hand run). The mask NAND stays at 2/0.15 um, which gives 1.80 at ff.

## Overlap over corners

The overlap is set mostly by the latch's reset pull-up and the output inverter, and only in small part by the slow NAND. At ss, counted from the later rising edge, the NAND output fell through 0.9 V after 79 ps, `upb` rose through it after 208 ps and `up` fell after 269 ps (fixed-phase run, ss). A reset pull-up of 8/0.5 um, output inverters twice as wide and the reset NAND at 6/0.15 um give 69, 156 and 197 ps for the same points. The overlap is then 147, 196 and 103 ps at tt, ss and ff. The ratio of ss to ff stays near 1.9 with these stages, so the overlap cannot be held within 120 to 200 ps at both ends, and ff is left at 103 ps. The reshaper-on curve at ff shows no flat step near zero phase beyond the cycle-to-cycle noise that the earlier design also had (pdcp bench, ff).

## Period jitter from uneven tap spacing

The first closed loop prints every combiner tap's edge. At tt the spacings are about 785 to 797 ps except from tap 7 to tap 8 and from tap 8 to the next tap 1, which are 751 and 753 ps. The fourth x4 period is then about 1494 ps against about 1585 ps for the others, and the peak-to-peak period jitter is 98.6 ps against 60 ps. The short stages are the last, whose load is a half-stage dummy rather than a full cell, and the first, whose spacing also carries the static phase error. In an open line at band 0 the same stages differ by only 7 to 9 ps, so the spread grows with the band capacitance. The fix is in the two entries that follow (loop bench, tt and ss).

## Short stages 1 and 8 in the delay line

The 640 MHz period jitter was 98.7, 95.9 and 96.4 ps at tt, ss and ff (loop bench), because stages 1 and 8 were about 40 ps shorter than the others. An open line at the tt lock point (band 3, 0.81 V, line bench loads, 10 ps steps, timed on the chain nodes) gave 749, 786, 800, 800, 797, 795, 795 and 758 ps for stages 1 to 8, with 37 mV peak to peak on `vbn` and 29 mV on `vbp`. The line holds ten switching cells in eight slots, so the input stage switches in the slot of stage 8 and the dummy in the slot of stage 1. Their kicks on the shared bias lines sped up those two stages. The half-stage dummy on tap8 also lacked a restore gate and the band bank, which lightened the load on tap8.

A full `delay_cell` as the dummy, still on the shared bias, did not cure it (same run). Stage 8 rose to 773 ps, but the dummy's larger kick shortened stage 2 to 768 ps, and stage 1 stayed at 750 ps.

The input stage and the dummy now run from their own copy of the bias, mirrored from the same V-to-I stage, and the dummy is a full cell with a tap buffer input on its output. Every cell on the shared lines then sees one rising and one falling transition in each slot. The same run gave 785 to 788 ps for all eight stages at tt, 784 to 788 ps at ss (band 1, 0.695 V) and 785 to 786 ps at ff (band 7, 0.936 V). The bias still settles as before after a 0.1 V `vctrl` step (the error of the line delay falls to 12 % of the step on the first edge that starts after it, and to 2 % on the next). The line has 217 MOSFETs, 17 more than before. In the loop bench at tt, `pp_jitter` fell to 5.3 ps and the largest tap spacing error at the combiner to 2.3 ps.

## Tap buffer mismatch in the combiner taps

With the stages evened out, the first spacing bench runs (ten mismatch samples a corner) gave a worst combiner tap spacing error of 35.1 ps at tt, 53.6 ps at ss and 27.2 ps at ff, against 40 ps. The chain nodes alone gave at most 19.8 ps. The tap buffer's input inverter (0.5/0.15 um NMOS, 1/0.15 um PMOS) drove both output inverters, so its large threshold and current mismatch acted over a long delay. Over the ss samples the buffers added a spread of 14.1 ps (sigma of the difference between each combiner slot and its chain stage) to the 8.6 ps of the stages.

The input inverter is now 1.5/3 um. Over the ten tt samples the buffers' spread fell to 3.1 ps and the worst error to 19.4 ps. The heavier chain nodes slow the line, which moves the lock point from 0.81 to 0.88 V at tt (band 3) and from 0.71 to 0.81 V at ss (band 1), and takes ff from band 7 to band 6 at 0.92 V (line bench). With the earlier pump and detector the detector's own offset was larger at these lock points, and the loop bench's static phase error rose from 0.1 to 11.2 ps at tt and from 2.7 to 19.6 ps at ss with the reshaper on, and from 7.8 to 63.0 ps and from 21.7 to 98.7 ps bypassed. With the repaired pump and detector (below) a tt loop run on the new line gave 0.07 ps with the reshaper on and 1.1 ps bypassed (`signoff sim` of the loop bench at tt).

## Transistor loop over its time budget

With 8 ps steps the bypassed 60-cycle run took 847 s at tt, and the first reshaper-on run of 1.6 us would have taken about an hour. Steps of 16 ps gave the same figures within 0.5 ps at half the CPU time, while 32 ps and 50 ps moved the static phase error by 3.5 and 7 ps. The lock segment was cut from 1.4 to 0.5 us, because the loop settles in 120 to 170 ns at tt, ss and ff, and the static phase error is taken over the last 20 cycles of the segment. A reshaper-on run at ff with a 1.05 us segment did not finish in 40 minutes, and one with 0.7 us took 26 minutes.

## Loop bench and CI over their time budgets

In CI the loop bench took 28.7, 28.0 and 34.3 minutes at tt, ss and ff, and the whole CI 39 to 46 minutes and 291 CPU-minutes against 200. Three things cost most. The loop bench ran the line bench's whole table (49 transients, 7.1 minutes at ff) to find one band and one lock point. The x4 segment was 0.5 us for a loop that settles in about 0.1 us. Every `pdcp` mismatch sample ran the full two-mode sweep, 136 CPU-minutes in all, although `spe_mismatch` reads only the reshaper-on zero crossings. The loop bench now finds its lock point in 8 or fewer transients, the x4 segment is 0.3 us (settling at 89 to 114 ns plus about 30 cycles, and the measurement fails a loop that settles inside its last 20), and a mismatch sample runs only the three narrow reshaper-on sweeps. A clean-clone CI then took 974 s and 90 CPU-minutes, with the loop bench at about 12 minutes a corner (CI of commit 89ab92b). The lock time at ff moved by 6.2 ns, because the new search puts the preset 3.8 mV lower there, and the other loop figures by at most 0.2 ps, 0.01 % or 0.01 mW. With the bypassed run lengthened to 100 cycles (below), CI took 1070 s and 101 CPU-minutes (commit d0e0e20).

## Bypassed loop still settling at ss

With 60 bypassed cycles from the preset, the phase error at ss still fell from about 30 to 18 ps over the 20 cycles that `spe_bypass` averages, and the bench printed 27.1 ps. Near zero phase the bypassed detector and pump give the loop little gain at ss, so each four cycles take away only about a fifth of the remaining error. The bypassed run is now 100 cycles, and its figures are 8.7, 21.2 and 15.2 ps at tt, ss and ff, settled within 0.7 ps (loop bench, `signoff sim` at tt, ss and ff).

## Toggle skew at ss and -40 C

At the slow crossing (ss, 1.71 V, -40 C) the toggle's rising output came 10.6 ps after its falling output, against the 8 ps budget. The rising edge passes through the precharged node and then the 4/0.15 um `pfet_01v8` pull-up, whose gate drive is small at 1.71 V when cold, so the rise slows at low temperature and speeds up when hot. The skew spread from -4.5 ps (ss) to +10.6 ps (ss at -40 C) over the five corners. A `pfet_01v8_lvt` pull-up (4/0.35 um) takes most of the temperature dependence out of the rising path, and a falling stack of 0.66 um in place of 0.75 um centres the skew. The toggle skew is now 3.4, -5.7, 6.2, 5.1 and 3.5 ps at tt, ss, ff, ss at -40 C and ff at 105 C (comb bench, the first figure signed as rise minus fall). The buffer skew stays under 4.2 ps, the clock-to-toggle delay grows by 8 to 21 ps, and the pulse widths do not change.

## Current reference at the crossings

The first `iref` was a beta multiplier on `res_high_po`. Its unit current was 7.29 uA at ss and -40 C and 15.15 uA at ff, 105 C and 1.71 V, against 10 uA within 30 % (support bench), and at tt it rose from 8.54 uA at -40 C to 12.43 uA at 105 C, about 2600 ppm/K. Such a current goes as 1/(mu R^2), and the kit's `res_high_po` has a positive tc1 of about 0.5e-3/K, which adds to the mobility's fall instead of offsetting it. At the signoff corners the temperature and resistor corners cancelled (10.5 uA at ss and at ff), while at the crossings they added, and the pump followed it to 22.4 and 42.8 uA. This is also the main cause of the range failure below. The reference is now a Vgs/R source, described there.

## Range at the fast, hot end

At ff, 105 C and 1.89 V, a point inside the specification that no bench had run, band 7 locked at 0.456 V against a low comparator threshold of 0.472 V, so calibration would fail there. At ff, 105 C and 1.71 V the margin was 41 mV, and at ss, -40 C and 1.71 V band 0 locked 94 mV under the high threshold (range bench of commit 30e425b, `signoff sim`). A part calibrated at ff, -40 C and 1.89 V in band 7 at 0.823 V would have drifted to 0.456 V when warm. Most of that drift came from the floor current: the lock point search on the line bench's circuit at ff, 105 C and 1.89 V gave 0.766 V with a constant 10.5 uA floor in place of `iref`, against 0.457 V with the beta multiplier's 15.5 uA there (hand runs of the loop bench's lock point deck with the header moved to 105 C).

The reference is now a Vgs/R source. An LVT 4/7 um device carries its own Vgs across about 80 kohm of `res_high_po`, biased above its zero-tempco point so that its Vgs rises with temperature nearly as fast as the resistor. Its outputs fall by 0 to 5 % from -40 to 105 C at every process and passive corner and both supply ends, and lie between 7.64 and 12.74 uA over all of them (support bench at tt, ss, ff and the crossing corners, with `--at temp=-40,105` and `--at vdd=1.71,1.89`). Its mirrors are LVT 48/3 um, which gives an output sigma of 0.8 to 1.7 % in 10 mismatch samples at the crossings (against 4.3 to 5.1 % before), and it starts from a 1 us and a 100 us supply ramp at every crossing and both temperature ends (`iref_start` bench). `res_xhigh_po` was not used, because its model in ngspice applies no temperature coefficient (67.99 kohm at -40, 27 and 105 C in a test deck), so its simulated flatness would mean nothing.

With it the range bench gives margins of 240, 280 and 187 mV at its three points (CI run of commit ed13feb), and in 10 mismatch samples at least 200, 239 and 135 mV (`make range`). The comparator thresholds are still fractions of the supply: with the line's drift now small, the supply-following low threshold (0.472 V at 1.89 V) leaves the lock point at ff, 105 C and 1.89 V 240 mV of margin, so a supply-independent reference was not added.

## Comparator bias without headroom

At ss, -40 C and 1.71 V the comparator bias input sat at 1.64 V, the drop of its 2/0.15 um enable switch and 2/2 um bias diode at a high threshold, which left the reference output about 70 mV and cut `icomp` to 5.87 uA while the other outputs gave 7.29 uA. The diode is now 8/2 um and the switch 4/0.15 um, which holds the pin near 0.74 V there, and the comparator tails are 8/2 um, so each still copies `icomp` 1:1. `icomp` now matches the other outputs within 0.2 % at every corner, and the comparator offset stays under 10.8 mV (support bench, same runs as above).

## Line operating points needing gmin stepping at ff

At ff (-40 C, 1.89 V) every operating point of the line bench on the extracted line failed Newton's direct iteration and dynamic gmin stepping, and 34 of 50 fell back to true gmin stepping at 4 to 5 s each. A bisection over a node set taken from a converged solution showed that the tap output nodes (`ph0` to `ph8`, `cph1` to `cph8`, the dummy combiner output) and the band capacitors' bottom plates were the ones Newton could not find from zero when cold. `benches/line_circuit.inc` now gives these nodes their rest state (0 V) as a node set, in the extracted and the schematic names, which is only a first guess and does not hold them. The line bench at ff then needed no gmin stepping, took 505 s of CPU against 647 s, and gave the same lock point, 0.8228 V in band 7 (`signoff sim` of the line bench at ff, commit 30e425b). The names that do not exist in the netlist at hand are reported by ngspice as warnings and ignored.

## Line bias pole near the loop

The line's delay follows a `vctrl` step through its bias lines with a pole at 21.5, 23.9, 22.8 and 29.4 MHz at ff (105 C, 1.71 V), tt, ss and ff (`make bias-step`: a 10 mV step at the lock point, timed on ten edges, up and down steps within 0.01 of each other). One reference cycle after a step, 18 to 33 % of the delay change is still to come. That is within a factor of three of the 16 MHz bandwidth limit, though 1.5 to 5 times the bandwidths that the model reads. The bias diodes carry half a cell current since the cell's starving pair was doubled. A 20 x 20 um MIM capacitor on each bias line moved the pole down to 13 to 16 MHz, and doubling the diode current only raised it to 26 to 33 MHz (+214 uA) because the V-to-I stage's own node `pv` then slows (AC runs of edited copies of the extracted netlist). The same runs explain the first edges after an idle line: the cells' first switching kicks `vbn` 12 to 18 mV high on average over the first cycle, which decays with the same time constant, and with the bias lines held at their running means the first-edge error fell from about 240 ps to under 8 ps. A faster bias needs a redesign of the V-to-I stage and the line's layout, which has not been made, so it is listed in `signoff/pending` (`bias_pole`).

## Railed bands settle below the supply

A band whose least delay exceeds a period gets only UP pulses after release, so `vctrl` was expected to stay at the supply. At ss it falls and settles a little below it instead, because every UP pulse connects the pump source node, which the idle branch holds at `vrep`, to `vctrl`. Near the supply `vrep` trails `vctrl`, so each UP pulse first takes charge from the loop capacitor, until the source PMOS has the headroom to return it. With the first replica buffer, bands 6 and 7 settled 111 and 108 mV below the supply. With the folded-cascode buffer now in the pump, bands 5 to 7 settle 33 to 35 mV below it, at under 0.02 mV a cycle after 320 ns, and 454 mV above the high comparator threshold (start-up bands bench, ss). The band search reads either value as high and clears the trial bit, as it must, so nothing needs mending. The start-up bands bench therefore checks that `vctrl` settles above the high threshold rather than at the supply.

## Model and transistor settling apart

The model's settling from the loop bench's preset is held within 20 % of the transistor loop's (`model_agreement`). Three attempts are recorded here, and the row is still missed at ss.

1. The first model started from the preset with the settled line delay. At tt it settled in 75.5 ns against 51.5 ns, 46.5 % apart, because the transistors' first phase error was 522 ps and the model's 146 ps (hand run of the loop bench at tt). An idle line runs its first edges fast, so the model bench now measures the first eight edges of the line from its operating point and the model adds their offsets to the first edges after release (`line_start.tbl`).
2. With that table the model settled 10.1, 11.3 and 25.5 % apart at tt, ss and ff (a `.ci/run` of commit 9be5e46 on a clean clone). The transistors' first errors were still 522, 414 and 563 ps against the model's 345, 273 and 380 ps. With `vctrl` held at the pulled-up level in the reshaper-on deck, the first edge ran 405 ps short of the settled delay at tt and took six edges to settle, against 200 ps and two edges in the line bench's circuit. The controller's bridges hold 0 in the operating point, so the band bits came up from band 0 at time zero and the band capacitors switched in as the first edges ran. The deck now sets the band, the selects and the comparator enable to the wrapper's levels in the operating point with `.ic`, and the same held-`vctrl` run then gave a first edge 190 ps short that settles in two edges (hand runs of the reshaper-on deck at tt). The line start table now takes the error that the detector sees, ph0 of edge k+1 less ph8 of edge k, so the input stage's own first edge counts too.
3. The model then settled 11.4, 21.3 and 19.2 % apart at tt, ss and ff, with first errors of 316, 235 and 338 ps on transistors against 346, 275 and 379 ps in the model (the raw files of a `.ci/run` of commit 6f5a5c0, measured again by the loop bench's script with the select edges read after each write). At ss the transistor error falls from 95 to 28 ps more slowly than the detector table gives (41 to 37 ps in one cycle), and it carries the four-cycle ripple of about 10 ps that the locked loop shows there, so it leaves the 10 % band two cycles after the model (64.1 against 50.5 ns). The model has neither the ripple nor the lag of the line's bias after a `vctrl` step (12 % of a step on the first edge after it, at tt), and the row stays open at ss.

On the extracted line, with the resized cell, the row is met at every corner: 14.5, 12.3 and 14.4 % at tt, ss and ff (`signoff sim` of the loop bench at each corner). At ss the loop now locks in band 0 at 0.88 V from a first error of 150 ps (235 ps before), and the transistors settle in 39.4 ns against the model's 44.2 ns. The cause of the earlier miss was not found, so the row's margin at ss rests on these runs alone.

## Drawn line twice as slow as its schematic

The first extraction of the drawn line added 1211 fF of wiring capacitance. At tt in band 0 the stage delay went from 0.44 to 0.89 ns at 1.4 V and from 0.81 to 1.76 ns at 0.4 V, so no band reached 6.25 ns even at full `vctrl` (band 0 gave 7.2 ns in the line bench at tt on the extracted line). About 13 fF of wiring sits on `mid` itself (its metal2 track, the reader gate feeds and the metal4 plate joins), and each deselected band's bottom plate adds another 3 to 6 fF through the switch that shorts it to `mid`. Together that is about 27 fF, against about 30 fF of devices on `mid` in the schematic. Halving the bias diodes, so that the starving pair ran at twice the bias current, gave only 0.64 ns at 1.4 V, because the starving devices then left saturation. Doubling the starving pair (`xsp` 12/1, `xsn` 8/2) and the input switches (`xpi` 4/0.15, `xni` 2/0.15) gave 0.50 and 0.85 ns (ngspice runs of the extracted netlist with those sizes edited in). The cell now has these sizes and is 5 um taller.

On the extracted line the line bench then selected band 3 at 0.874 V (tt), band 0 at 0.899 V (ss) and band 7 at 0.828 V (ff), with slopes of 3.52, 2.36 and 4.82 ns/V (`signoff sim` of the line bench at each corner). The wiring adds a load that no band switches, so the band steps are smaller than on the schematic. The lock points of bands 0 to 7 span 0.68 to 1.14 V at tt, against 0.48 to 1.36 V before, and ss and ff now lock in the end bands. The slope at ss lies below the plan's 2.5 ns/V.

## CI at its time budget before the drawn line

The CI run of commit f597cdb used 198 of its 200 CPU-minutes, and the drawn line was still to add its own configuration, its line bench at three corners, its fault and a slower netlist in every line bench. Two costs were cut without changing what any row reads. The `pdcp` offset sweeps now span 60 ps either side of zero instead of 100 ps, which takes about 40 % off each mismatch sample (451 CPU-seconds for the ss bench against about 700 before), and an offset beyond 60 ps still fails the row because the curve then has no zero crossing. The worst ss sample stayed at 26.104 ps. The bypassed loop run starts at its own lock point: the loop bench takes the release pull-up from its model tables' start-up run and the bypassed detector's zero crossing at the lock point, presets `vctrl` there and runs 60 cycles instead of 100. At ss the run took 325 s against 892 s, and `spe_bypass` came out at 14.61 ps against 14.77 ps, settled within about 0.1 ps over the last 20 cycles (`signoff sim` of the loop bench at ss on the schematic line).

## CI over its CPU budget on a slower machine

On this machine the clean-clone `.ci/run` of 161267f used 405 CPU-minutes, and that of d13db0a 359, against 200. The same benches ran 2 to 3 times slower than on the machine that recorded 182 CPU-minutes, and the transistor loop alone took about 30 CPU-minutes a corner (a 0.44 us reshaper-on run and a 48-cycle bypassed run).

1. The cuts of the range issue took out work that no row read (the x4 segment to 0.25 us, the bypassed run to 48 cycles at x0.5, 9 fine table points, one spacing transient a sample, the line's rest state as the operating point guess). They brought 405 to 359 CPU-minutes (CI of d13db0a).
2. The loop bench now runs the specification's two runs, as the plan asks of a corner over 30 minutes: a settling run on a line fitted to the corner's tables, with every other block as transistors, and an all-transistor lock run from the lock point that ends after one controller cycle at x2 and x1 and six reference cycles at x0.5. The loop bench at ff took 1628 CPU-seconds against about 2700 (`signoff sim` of the loop bench at ff). Lock, settling and the model comparison stay on the transistors. The static phase error moved to the settling run, where it reads 2.9, 11.8 and 5.6 ps against 0.9, 15.0 and 2.8 ps, because the fitted line leaves out the cells' kicks on the bias lines. The model bench now sweeps only the bands that its band search can reach, with the same figures (910 to 968 CPU-seconds at ff against 1324). The drawn line's bench runs the short band search in place of the sweep of every band (56 to 67 CPU-seconds at ff against 407). The `band_cap_unswitched` fault is caught by the range bench in one run instead of the line bench at three corners. The spacing samples start from the line's rest state, and the nominal `pdcp` sweeps span the 100 ps that the gain reads.
3. The KLU solver took 214 CPU-seconds for the line bench at tt against 246 with the sparse solver, with the same figures. At ff it made 51 of the line bench's operating points fall back to gmin stepping, where the sparse solver needs none, and it could not find the operating point of the fitted line's settling run at ff, which then started from `vctrl` at the supply and never locked. The sparse solver stays, and the fitted line's ramp nodes got a resistor to ground.

With these steps the clean-clone `.ci/run` of 337ed43 exited 0 after 2588 s and used 296 CPU-minutes, and that of dafade0, with the same figures, 2074 s and 248 CPU-minutes, still over the 200 CPU-minute budget on this machine. The largest costs left are the spacing samples (about 92 CPU-seconds each at ff, 30 in all), the three loop benches (about 1600 CPU-seconds at ff), the model bench and the line bench at three corners.

The clean-clone `.ci/run` of 6b15582, with the pump at 12.5 uA and the lock run at 0.3 us of x4, exited 0 after 1496 s and used 168 CPU-minutes, under the budget. Which of the changes since dafade0 took the 80 CPU-minutes off, and how much the machine differed, was not separated. On two cores this is still at least 84 minutes of the 120-minute stop.

## Controller route stuck at the core edge

The first route of `edge_comb_ctrl` with the stock 1 um core margin left one or two violations through 30 detailed-route iterations and took 868 s of wall time, because the via stack of the last met4 power stripe sat against the met3 pins on the right edge (VSS against `startb` and `band[0]`). A 4 um core margin gives the pins room, and the route is clean after its fourth pass (`signoff sim` of the flow bench).

## Loop bandwidth on the reshaper's shoulder

The reshaper-on charge curve is S-shaped: at the lock point it is steepest 15 to 25 ps either side of its zero, not at the zero. With 2.5 ps steps and a 10 ps least-squares slope, the 30 uA pump gave 0.189 fC/ps at tt and 0.214 fC/ps at ff there, and with the line's slope (4.30 and 5.23 ns/V) and the loop node's capacitance (1.97 and 1.77 pF) a loop gain of 0.41 and 0.63 a cycle. With the line's bias pole that is about 17 and 26 MHz of closed-loop bandwidth, against the 16 MHz row, where the old row read 6.7 and 14.5 MHz from a 15 ps step on the flat centre (model bench tables of commit 8d860a0 at tt and ff, and charge sweeps at their lock points on scratch copies of the detector and pump). The design was mended, not the figure, in four attempts, each checked with the charge sweep at the tt and ff lock points and the `pdcp` bench with its ten mismatch samples at ss, where the detector offset is largest.

1. The pump's output mirrors at half size (15 uA) gave the wanted loop gain, but `spe_mismatch` at ss rose from 24.7 to 45.6 ps, because the switches' charge injection and its mismatch do not fall with the current.
2. Mask capacitors of 6 x 6, 7 x 7 and 8 x 8 um in the reshaper in place of 4 x 4 um flattened the tt curve (0.092 fC/ps at 6 x 6), but at ff they moved the shoulder outward to 45 to 50 ps from zero and kept it steep (0.28 fC/ps at 6 x 6), and at 8 x 8 the centre gain fell to the bypassed one.
3. The pump at 0.6 times with the switches at half size held `spe_mismatch` at ss to 32.0 ps, and at half the current with half-size switches it read 31.4 ps, so the switches scaled with the current keep the offset. The ff loop gain was still 0.41 and 0.35.
4. The pump at 12.5 uA (10.8 to 13.9 uA over the corners, `pdcp` bench) with the switches at 0.42 times gives 0.107 fC/ps at the ff shoulder, a loop gain of 0.32, and 0.085 fC/ps at tt. `spe_mismatch` reads 18.2, 32.3 and 17.3 ps at tt, ss and ff, and `reshaper_gain` 2.44, 3.13 and 1.86 (`signoff sim` of the `pdcp` bench on the mended pump). This is the design now.

The lower pump current slows the loop far from lock at ss, where a 150 ps error is corrected at a few ps a cycle, so the lock run grew to settle inside its length at every corner.

## Loop bandwidth at the cold slow crossings

With the 12.5 uA pump the model bench reads 19.76 MHz at ss, -40 C, 1.71 V with resistors and capacitors high (`ss_cold`, 0.56 dB of peaking) and 18.90 MHz with them low (`ss_cold_rclow`, 0.68 dB), over the 16 MHz row, against 7.37, 1.99 and 14.98 MHz at tt, ss and ff (`make model-crossings` on a fresh clone of b6e98ce). At -40 C the reshaper's boosted region ends in a cliff: at `ss_cold` the charge at the lock point falls from -2.15 to -2.93 fC between 40 and 42.5 ps of phase error, a slope of 0.31 fC/ps where the centre has about 0.05 fC/ps, and the steepest 5 ps chord within 40 ps of the zero (at +8 ps) reads 0.227 fC/ps, a loop gain of 0.41 a cycle. At `ss_cold_rclow` the low resistors raise the reference and the pump about 40 % over `ss_cold` and the low capacitors take a fifth off C, and the shoulder at +27 ps gives 0.161 fC/ps and a loop gain of 0.40. A lower pump current would take ss, 105 C toward the lock run's length and the ss lock time, so the mend belongs to the reshaper: a boost whose edge is not steeper than its centre. Not mended yet (`signoff/pending`, `bandwidth_crossing`).

## Model bench stopped at ss, -40 C

The model bench at `ss_cold` stopped with 'band 6 kept fewer than 3 coarse points' (`make model-crossings` on a fresh clone of de7e527). There bands 5 to 7 pass no pulse at vdd/2 within the 9.375 ns that a point may take, so the bench sweeps them from the top of the grid, and the sweep stopped one point past the first point slower than a period. Band 6 is already slower than a period at the top (6.69 ns at 1.605 V), so it kept two points. A sweep whose first point is slower than a period now takes two more points; at tt, ss and ff no swept band starts slower than a period except band 4 at ss, which was already within the 0.2 ns margin that gives it two, so their tables are unchanged.

## Start-up band just short of a period at ss

`make startup-bands` failed at ss on a fresh clone of de7e527: band 4 starts 38 ps short of a period, and with the 12.5 uA pump `vctrl` fell 16 mV in the 120 ns run, under the 20 mV that the bench takes as the pull-down a short line must show. A band short of a period that falls less than 20 mV in 120 ns now runs 320 ns, as a band slower than a period does.

## The make targets after the feedback-6 rows

With the ten feedback-6 rows in the limits, `signoff sim` of the loop, model and line benches exits 1, because those rows give no figure. `make plots` ran the line bench under `set -e` and stopped there (fresh clone of de7e527). It now takes the line bench's points whatever the status of its rows and fails only on another exit status or on no points. `make loop` and `make model` pass the status of `signoff sim` on, and the README says so.

## Datasheet stopped on a row with no bench

The clean-clone `.ci/run` of 958e760 failed after 1445 s in its last step: the datasheet generator refused the row `clock_stop`, whose bench `comb_stop` is not built and so has no source in its table. A row whose bench is not built yet, failed, pending and with no figure, is now given the source 'bench not built yet', and a built bench missing from the table still stops the generator (datasheet cases `datasheet_ok` and `datasheet_unsourced`).

## gnuplot with an empty HOME

`make plots` on a fresh clone with an empty HOME stopped when gnuplot died with a segmentation fault on its first plot; the same script with HOME set drew both plots. The plot scripts now hand gnuplot a scratch HOME when HOME is empty.

## Comparators stopped in lock kick the loop (DR-18)

The controller was changed to drive `comp_en` low in lock except from four cycles before each window check, as DR-18 asks, with logic-bench checks at every controller edge and two new cases (a line shift seen at the first check after it, and no relock on a stale window after a loss on wrong codes); the 38 cases passed, and the bench caught comparators left running in lock, a wake of three or two cycles, and comparators not restarted after a loss. On transistors it made things far worse: in the loop bench's lock run the first fall of `comp_en` after lock moved the phase error from +1 to -107 ps at tt, from +26 to -52 ps at ss and from +2 to -125 ps at ff within three reference cycles (`signoff sim` of the loop bench at tt, ss and ff on the changed tree of 9c5849d), so `pp_jitter` read 124 ps at tt and the run no longer settled inside its last 20 pairs. `vctrl_comp` stops by starving its tails, and that step reaches `vctrl`, through `vrep` and the pump's idle branch or through the shared reference, with a charge of tens of fC, against the 5.8 ps ripple that it was to remove, and it would come again at every window check. The change was taken back. Stopping the comparators needs a stop that leaves their bias and `vrep` load unchanged (the clock gated with the tails kept on, or `vrep` isolated from the latches) before the controller may use it.

In the second attempt `vctrl_comp` steers `icomp` into a matched 8/2 um dummy diode while `comp_en` is low, so the reference output keeps its drain voltage, and the controller change of the first attempt stands again. The lock run at tt then went on from +7.0 to +6.2 ps across the fall of `comp_en` and read `spe` 3.14 ps, `pp_jitter` 9.36 ps and `model_agreement` 17.16 %, and at ff 1.09 ps, 12.13 ps and 18.78 % (`signoff sim` of the loop bench on the changed tree). This is the design now.

## Bypassed detector offset at the slow corners (DR-24)

The bypassed detector-pump charge crossed zero at -42.9 ps at ss and near -74 ps at both ss crossings at -40 C, although UP and DN differed by only 3 %, so the pump's current mismatch gave about a tenth of it. Split by branch over the zero-phase cycle at ss, UP delivered 3.83 fC and DN 2.97 fC, 351 and 274 ps of effective width against a 360 ps drive. The 7 x 7 um MIM on the sink node, which had been added to centre the reshaper-on offset between the ends of the `vctrl` range, held the sink node back after each pulse and cost DN about 80 ps. Without it the ss zero moved to -15.7 ps, and with it moved to the source node to +0.7 ps. The rest came from the reshaper's complement drives. `rupb` and `rdnb` were taken from `rup` and `rdn` through one loaded inverter and lagged them by 27 to 33 ps at ff, and the switch nodes turned that skew into an offset of 17 to 28 ps at tt and ff. Driven by exact complements the zero lay within 5.3 ps at tt, ss and ff, and with ideal steep drives within 0.9 ps. A leading DN complement (+46, +18 and +39 ps at tt, ss and ff), standard-Vt UP NMOS switches (-9, -42 and +33 ps), a stronger output stage alone (+22 ps at ff), a cross-coupled latch (+30 to +38 ps at ff) and an always-on transmission gate as a delay match (+19 ps at ff) did worse. Current mismatch, the detector's own timing (UP and DN edges within 0.1 ps at zero phase) and the `vrep` error during a pulse (2.6 mV) were ruled out.

In the first attempt each reshaper path drove its true output through three inverters and its complement through two, the complement's first stage 0.5/1 um so that both crossed mid-supply together, and the sink MIM was removed. The pump ran at 31 uA with switches 2.5 times as wide, and the loop capacitor grew 3.37 times at first (three 30 x 30 um MIMs and one 30 x 11 um), because the reshaper-on detector gain, a least-squares slope over 100 ps either side of zero, grew 3.27 to 3.35 times at tt, ss and ff. The bypassed zero read +2.4, +5.0 and +2.5 ps at tt, ss and ff, and -11.5 and -12.6 ps at the two ss crossings. UP and DN differed by at most 8.2 % over `vctrl` from 0.4 to 1.4 V at 1.71 V at every corner and crossing (the new `cp_match` bench), `spe_mismatch` read 12.6, 22.4 and 15.1 ps and `reshaper_gain` 3.01, 3.80 and 2.45 (`signoff sim` of the `pdcp` and `cp_match` benches on the changed blocks at tt, ss, ff and the five crossings of `dev/crossings.toml`).

That did not hold the loop gain. The timed drives also moved the edge of the reshaper's boosted region inward: at tt the charge at the lock point now falls by 0.41 fC (scaled to the old capacitor) between +32.5 and +35 ps, so the steepest gain within 40 ps of zero, which the bandwidth row reads, rose about 1.5 times more than the slope. The model bench read 13.36 MHz at tt (beta 0.287 against 0.185) and 21.7 MHz at ff (beta 0.455, 1.46 dB of peaking), over the 16 MHz row (`signoff sim` of the model bench at tt and ff). With five 30 x 30 um plates ff read 14.54 MHz and beta 0.311 (against 14.98 MHz and 0.318 before), and `lock_us` 5.23 us (`signoff sim` of the model bench at ff on a copy with five plates), so the loop capacitor went to five plates.

With the larger loop capacitor the `pdcp` bench's hold resistor (w = 2 um) gave an RC of about 2.7 ns, so about 8 % of each cycle's charge spilled into the next cycle's window, and `icp_dn_ua` read 12 % low at ss. A 10 um wide resistor kept the RC near 0.8 ns with five plates.

Even so the pump current missed its 25 to 40 uA at two crossings: 42.1 uA at ss, -40 C with the passives low and 24.5 uA at ff, 105 C, 1.71 V with them high (`cp_match` in `make crossings` on a fresh clone of 0a0048f). The reference's output spreads 1.71 times over the passives corners, wider than the 1.6 times of the window, so no mirror ratio fits both ends, and a reference with less dependence on its resistor is needed. There the loop bandwidth at ss, -40 C with the passives low read 21.5 MHz (`make model-crossings` on the same commit), because the pump follows the low resistors to about 40 uA.

## Band search too short for the slower slew, and the first DR-24 attempt taken back

The clean-clone `.ci/run` of 1b18001 failed `lock_time`: at ss the model's cold start ended with `cal_fail` and printed the 60 us run length, and at tt its search chose band 0 against the table's band 2, so the model bench stopped. With the 31 uA pump and the five-plate loop capacitor, `vctrl` slews about half as fast as with the 12.5 uA pump and one plate (3.4 against 6.9 uA/pF), and with a settle count of 1 us (SETTLE 10) `vctrl` had not come down from the preset to the lock point when the controller read it. The loop gain near lock was kept, so the loop cannot slew faster without a reshaper whose boosted edge is no steeper than its centre. A settle count of 14 (1.4 us) mended it: on the CI run's own tables the model locks in the table's band at every corner with SETTLE 12, 14 and 16 (6.93, 7.73 and 8.53 us at ss), and with 14 at all five crossings (at most 7.73 us, `make model-crossings` tables of 0a0048f), with the loop model rebuilt with each default.

The same run used 218 CPU-minutes and 1946 s of wall time (12941 s user and 135 s system time, `/usr/bin/time`), against 167 CPU-minutes for b83f1c8. The lock run took 941, 884 and 1194 s at tt, ss and ff against 632, 592 and 750 s, about a quarter of it from the run's window check and the rest from the new blocks, and the model bench's tables took 828, 787 and 1279 CPU-seconds against 607, 575 and 959. On a machine with two cores that would come near the 120-minute stop. The first attempt at DR-24 was therefore taken back whole: the pump is again at 12.5 uA with its sink MIM, the reshaper drives its complements from the true outputs, the loop capacitor is one plate and SETTLE stays 10. The `cp_match` bench, its rows and the fault stay, and `pump_current_low` and `bypass_zero` are listed in `signoff/pending`. A second attempt needs a reshaper whose boosted edge is no steeper than its centre, so that the loop capacitor need not grow five times and the loop can slew, and a way to keep its simulation cost near today's.


## Pump current over the passives corners, and the second DR-24 attempt

The pump follows `iref`, whose Vgs/R core spread 1.67 times over tt, ss, ff and the five crossings (7.40 uA at ff, 105 C, 1.71 V with the passives high, 12.37 uA at ss, -40 C with them low). Its resistor string alone moved from 67.5 to 100.1 kohm there, 1.48 times (the kit's sheet corner of `res_high_po` is 13.8 % either way, plus its tempco), and the Vgs of its 4/7 um device moved the wrong way at both crossings (0.835 V where the resistors are low at ss, 0.741 V where they are high at ff), because ss raises and ff lowers Vgs at a given current (an operating point of the `cp_match` deck at each point with a 0 V source in the string). No mirror ratio put that spread inside 25 to 40 uA.

`icp` now comes from a bandgap-derived core of its own inside `iref`: two 20 uA branches over a 1:8 pair of the kit's vertical PNPs, each carrying Vbe/R2 + VT ln 8/R0, with R2/R0 chosen so that the current rises with temperature as fast as the resistors do. Only the sheet spread is left, and `icp` reads 8.67 to 11.68 uA, 1.35 times, flat within 0.3 % from -40 to 105 C and within 0.01 uA from 1.71 to 1.89 V. `icomp` and `ifloor` still come from the old core and did not move. Sensing the core's own node for start-up was not enough: in mismatch samples up to 30 % settled at 0.3 to 0.55 of the current with both PNPs nearly off. The start-up therefore compares a copy of the new core's current with 0.7 of the old core's. Strips of 0.69 um gave 1.374 times, because the kit's poly width corner adds 1.6 % between ss and ff, so the strips are 1.41 and 2.85 um wide (operating points and supply ramps of an `iref_start`-style deck at the eight points, 30 mismatch samples at each).

The second attempt keeps the first attempt's timed reshaper drives, no sink MIM, switches 2.5 times as wide and the five-plate loop capacitor, with the pump mirror set to 31 uA at tt. Over `vctrl` from 0.4 to 1.4 V at 1.71 V the pump reads 26.4 to 37.9 uA and UP and DN differ by at most 8.2 % at tt, ss, ff and the crossings, with at least 32 mV of saturation margin (`cp_match` by `signoff sim` at each point). The bypassed zero reads 2.5, 5.4 and 2.7 ps at tt, ss and ff (`pdcp` by `signoff sim`). The model bench reads 7.79, 3.84 and 14.54 MHz of bandwidth and locks from start-up in 7.55, 7.73 and 5.63 us at tt, ss and ff with SETTLE 14 (`signoff sim` of the model bench, ff on the old reference's pump).

## Ratio changes that could not glitch (DR-20)

The loop model took every select 0.4 ns after ph8, a constant with no latch window, so `ratio_glitches` read 0 whatever the combiner or the controller's clock phase, and `loopmeas` started each segment one cycle after its select edge, so the transistor bench never counted the cycle that holds a ratio change. The model now takes the latches' window, their delay and the controller's select launch from a short run of the combiner and the divider at the corner, and counts a select that arrives inside the window as a glitch. `loopmeas` counts the straddling cycle against the old or the new ratio. A launch on the falling edge of `clk_div4` was considered and not built. Both edges of `clk_div4` follow a rising reference edge by the divider's delay, so the falling edge lands at about the same place against ph8, and its margin read 769.0 ps against 710.5 ps for the rising edge (model bench, tt). The design review had placed the window 1.0 to 1.3 ns and `sel` 0.85 to 1.4 ns after the reference edge. The run at tt puts the window 1.37 to 1.80 ns after it and `sel` 0.66 ns after it, so the rising launch already clears the window by 0.69 to 0.71 ns at tt, ss and ff. That margin comes from a kit flop standing in for the controller's own, without the routed clock tree.

## Lock on the last acquire cycle, and a bench that missed the lock rules (DR-21, DR-22)

The sequencer read `lock`, a flop, so when the 64th clean code reached the lock detector on the edge where the acquire count reached 255, the detector set `lock` while the sequencer took its time-out. `lock` and `cal_fail` were then high together for a cycle, and STATUS ended with `cal_fail` though the lock rule was met. After `recal` from lock, `lock` stayed high one edge with `startb` low, because the detector cleared only when it found detection already off. The sequencer now acts on the detector's lock-set condition, and the detector clears `lock` on the edge on which the sequencer ends detection (`recal` or the time-out).

A detector that dropped lock on two wrong codes, a sequencer with no acquire time-out, a `recal` that kept `cal_fail` and a detector that locked after 62 codes each passed all 38 logic-bench cases. The old short-lock check took the longest clean run over four edges, which hid the two missing codes. The bench now counts codes as the detector sees them and has seven new cases, and it checks at every edge of every case that `lock` is never high beside `cal_fail` or beside a low `startb`. Each of the four mutations is a planted fault on `logic_bench`, caught with 11, 17, 3 and 82 failed checks (`signoff sim` of the logic bench on patched copies). On the old RTL the new bench fails `lock_at_acquire_end` at 190 wrong codes and `recalibration`. The reset test now also compares the reset values with the tables of `rtl/README.md` and counts reset points not reached into `reset_unknowns`.

## Crossings' model bench without the select timing run's flop

The first `make model-crossings` after the select timing run was added stopped at `ss_cold` and `ff_hot` with "the retime run failed", because `dev/crossings.toml` lists its own cells for the model bench and lacked the kit flop (`sky130_fd_sc_hd__dfxtp_1`) that `benches/model_retime.sp` uses in place of the controller's. CI does not read that file, so the clean-clone CI run of b3672d4 passed. The flop was added there, with the bench's 90 minutes. No check compares the cell lists of the two configurations.

The run after that, on a fresh clone with the flop, stopped at `ff_hot_high` (ff, 105 C, 1.89 V). There the latch passes a select set up before ph8 0.234 ns after it, 3 ps before the retime pulse reaches vdd/2 (0.237 ns), and `benches/model.sh` refuses any select delay shorter than the window's opening, as does the model's reader of `retime.tbl`. A select delay above zero and inside the window's close would be the right check. At tt, ss and ff the delay lies 3 to 32 ps after the opening (CI run of b3672d4), so CI does not meet the case. Holding the delay inside the close in `benches/model.sh` alone was tried on a scratch copy, and the model's reader then refused the table. It is not mended yet (`retime_crossing` in `signoff/pending`).

## Bench time-outs on a slower machine

The clean-clone `.ci/run` of f545473 on all eight cores of a slower machine of this kind failed after 5432 s and 634 CPU-minutes: the `line` bench at ff had not finished after its 45 minutes, nor the drawn line's `line` bench at ff after its 10. Both decks gave the same log as a lone run up to that point, and the lone runs finished in 786 and 198 CPU-seconds, against 367 and about 60 on the machine of de7e527; with two configurations side by side CI ran about 14 simulations at once on eight cores, and the `line` bench took 30 minutes of wall time at tt. Nothing hung. The `minutes` of `line` are now 90, of the drawn line's `line` 30 and of `powerup` 40, four times or more their CPU time on this machine, and those of `loop` and `model` 150 and 170, four times their earlier figures scaled by the `line` bench's 2.14.
