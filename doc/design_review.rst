Design review
=============

The plan was reviewed before any circuit was designed. Each finding below has a failing case that was worked through the plan, the fix that the design carries, and the run that covers it. A run that does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss a trial band with a least delay of 1.1 periods let the PFD pair reference n+1 and n+2 around feedback n, so the search was steered towards a harmonic.
     - high
     - While ``startb`` is low the line input is held low and the PFD is reset. On release one counted reference edge enters the line and the PFD reference input opens from the next edge, so feedback n always meets reference n+1.
     - ``startup`` bench (pairing and start of the line, band 0, tt ss ff), and ``startup_bands`` (every band at tt, ss, ff and both crossings, ``make startup-bands``, outside CI, results in ``doc/crossings.md``).
   * - DR-2
     - A reference 10 % beyond the slowest band rails ``vctrl`` at the floor while the sampled code still reads 1100, so lock is declared with 625 ps of phase error.
     - high
     - ``vctrl_comp`` gives low and high thresholds at the window edges. Lock and calibration need ``vctrl`` inside them, and a window check while locked raises loss of lock.
     - ``logic`` bench: references 5 and 10 % beyond the slowest and the fastest band, where calibration fails, ``cal_fail`` is set and lock is never declared.
   * - DR-3
     - At ff the loop gain reached 0.60 a cycle (25 MHz bandwidth), and at ss it fell to 0.02, too slow for the lock rows.
     - high
     - Delay slope 2.5 to 5.5 ns/V at the lock point, pump 25 to 40 uA, boost 1.5 to 2, capacitor corners in the budget, bandwidth taken from the sampled loop. On the extracted line the slope at the lock point is 3.61, 2.34 and 4.79 ns/V at tt, ss and ff (line bench), so ss lies just under 2.5 ns/V. There the bandwidth is 3.83 MHz and the lock rows and ``lock_time`` (6.13 us) still hold.
     - ``line`` bench (slope at the lock point), ``loop`` bench (lock at every corner) and ``model`` bench (``bandwidth`` at every corner).
   * - DR-4
     - With a masking window wider than the PFD reset overlap the late pulse passes whole near zero, so the reshaper changes nothing and no row notices.
     - high
     - The window and the reset delay are built from matched slow-slew stages with the window the narrower, and the ``reshaper_gain`` row needs at least 1.5 times the bypassed gain.
     - ``pdcp`` bench, both modes, every corner.
   * - DR-5
     - Unequal tap loads (23 fF on ph8, 6 fF elsewhere) skewed ph7 to ph8 by about 50 ps, giving 79 to 108 ps of period jitter.
     - high
     - Every chain node drives the next stage and two matched tap buffers, with loads matched within 1 fF.
     - ``loop`` bench prints every tap edge at the combiner, and duty and period jitter on both output edges. The half-stage dummy on ph8 and the shared bias lines still shortened two slots by about 35 ps, which failed ``pp_jitter``; the full dummy cell and a separate bias copy for the input cell and the dummy repair it (``doc/failures.md``).
   * - DR-6
     - Small starving and reader devices gave about 29 ps of stage sigma and 90 ps of worst spacing error.
     - high
     - Starving NMOS in strong inversion (about 4/2 um, now 8/2 um for the drawn cell's wiring), reader at least 2/0.5 um N and 4/0.5 um P.
     - ``spacing`` bench on the extracted line, ten mismatch samples at every corner.
   * - DR-7
     - One 640 MHz period in four carries the static phase error, which the jitter and duty budgets left out.
     - medium
     - The static phase error is carried in both budgets, with a 15 ps target and rise-fall differences under 8 ps.
     - ``loop`` bench prints the four x4 periods by position beside ``spe_ps``.
   * - DR-8
     - Mismatch of detector and pump reached about 50 ps of static phase error in the worst of 30 samples.
     - medium
     - Pump mirrors for 2 % sigma, readers of slow nodes at least 1 um2 with L of 0.5 um or more, overlap 120 to 200 ps.
     - ``pdcp`` bench with ten mismatch samples at tt, ss and ff (``spe_mismatch``).
   * - DR-9
     - A band step of 0.9 V, allowed by the overlap rule alone, can leave the chosen band's lock point below the pump's headroom.
     - medium
     - One band step is at most 0.35 V of ``vctrl`` at every corner, and ``line_vctrl`` is judged in the band that the search selects.
     - ``line`` bench (band step printed) and ``logic`` bench (lock points at mid-supply and 10 mV either side of every band edge, at each line shape).
   * - DR-10
     - About 900 MOSFETs would take 40 to 80 minutes a corner for the transistor loop.
     - medium
     - Under 700 MOSFETs, the reshaper-on run beside the model tables in one bench, a bypassed run of 60 cycles from its own lock point (from the reshaper-on lock point 60 cycles left it still settling at ss, and 100 were needed), 10-cycle ratio segments. The loop bench finds its lock point with 8 or fewer line transients instead of the whole line table, the x4 segment is 0.3 us (settling plus about 30 cycles, checked at every corner by the measurement), and ``pdcp`` mismatch samples run only the offset sweeps, 60 ps either side of zero.
     - CPU time of each bench at tt and ff, and the whole CI on a clean clone, in the README.
   * - SR-1
     - Start-up flip-flops clocked from ``ph0``, which the gated input stage holds low, never see an edge, so the line never starts. Clocked from the reference with ``ph0`` gone, the PFD compares ``ph8`` with the ungated reference and the loop locks short by the input stage delay.
     - high
     - ``startup`` takes the ungated reference, which clocks the line-enable flip-flop, and keeps ``ph0`` for ``refg``. The reference enable is clocked by the falling edge of the first ``ph0`` pulse, after the line has started.
     - ``startup`` bench at tt, ss and ff (rows ``startup_preset``, ``startup_line_starts``, ``startup_pairing``, ``startup_whole_pulse``), and the ``loop`` bench, which releases ``startb`` from the preset at every corner.
   * - SR-2
     - Static phase error is a signed mean, so a loop settled 50 ps late prints -50 ps and passes a row of at most 40 ps. A signed detector offset has the same hole.
     - medium
     - ``spe_ps``, ``spe_bypass_ps`` and ``offset_ps`` are magnitudes taken after averaging. The signed values are printed beside them, and the measurement is tested with both signs.
     - ``loopmeas`` unit tests with both signs, ``loop`` and ``pdcp`` benches.
   * - DR-11
     - With the controller driving ``startb`` through ``d_cosim``, ``startb`` stays low for about 225 ns after reset, so the preset takes ``vctrl`` to the rail, the ``.ic`` is lost and the first error leaves the model's charge table.
     - high
     - In the transistor run a bench wrapper (``benches/ctrl_preset.sv``) starts the controller from preset codes with ``rst_n`` high from time zero: manual band, x4 and the sequencer released, so ``startb`` is high from the start. The reset sequence is covered by the Icarus reset test and the model's cold start.
     - ``loop`` bench (reshaper-on run with the controller in ``d_cosim``), ``logic`` bench (``reset_unknowns``), ``model`` bench (``lock_us``).
   * - DR-12
     - Lock needs code 1100 for 64 controller cycles (1.6 us), and the reshaper-on transistor run lasts about 0.4 us, so the lock flag could never rise inside it.
     - medium
     - The cold-start lock time comes from the model. The wrapper also presets the lock counter a few counts short of its threshold, so the flag rises after a few clean codes from the transistor sampler and comparators and must stay high through every ratio change.
     - ``loop`` bench prints the flag's rise, its falls and the wrong codes counted; ``model`` bench (``lock_us``).
   * - DR-13
     - The code reads 1100 for a line delay between 0.8 and 1.14 periods, and a 15 % shift of the tt line moves the lock point to 1.02 or 0.60 V, inside the window, so a correct detector keeps lock and the planned loss-of-lock cases could not trip it.
     - medium
     - Loss-of-lock stimuli are sized from the window: a line shift that leaves it (at tt at least 33 % slower or 23 % faster) and a stuck pump that holds a wrong code for at least 16 reference cycles. A reference phase jump stays as a case in which lock must hold.
     - ``logic`` bench cases for both shifts, the stuck pump and the phase jump.
   * - DR-14
     - A low reading ends a trial at once, so an early sample changes the outcome only where it reads high before ``vctrl`` crosses mid. At tt ``vctrl`` crosses mid within the first 7 of 40 settle cycles, so a search that samples early picks the same bands and the fault escapes.
     - medium
     - A logic-bench case scales the pump table so that ``vctrl`` crosses mid at about 80 % of the settle count with the lock point 20 to 40 mV below the threshold, checks the exact band, and asserts that no trial bit is cleared before its settle count ends.
     - ``logic`` bench, and the fault ``early_band_sample``, which must fail it.
   * - DR-15
     - A model line table that interpolates within 5 ps needs about 144 line transients against the line bench's 48, so the loop bench would take 45 to 50 minutes at ff.
     - medium
     - The line table is taken on a ``vctrl`` staircase, one transient a band, with its interpolation error checked. The x4 segment is settling plus about 30 cycles. In the loop bench only the tables of the preset run are made, side by side with the transistor loops. Every bench is budgeted from its ff time. On the slower machine of the third review the loop still took over 30 CPU-minutes a corner, so it runs the specification's two runs: a settling run on a line fitted to the corner's tables (static phase error, lock flag, and the bypassed static phase error), and an all-transistor lock run from the lock point (lock and settling times, the model comparison, output figures, edge counts at every ratio and the sign of the correction).
     - ``model`` bench (``line_interp_error_ps``), ``loop`` bench (``settling_run`` and ``lock_run`` name each figure's run), CPU time of each bench at ff and of the whole CI in the README.
   * - DR-16
     - At ff, 105 C and 1.89 V band 7 locks at 0.455 V against a low comparator threshold of 0.4725 V, so calibration fails inside the specification. At ff, 105 C and 1.71 V two of six mismatch samples lock below the threshold, and a part calibrated at ff, -40 C and 1.89 V in band 7 (0.823 V) loses lock when it warms to 105 C. ``iref`` rises about 2600 ppm/K, and the lock point moves 0.368 V over the temperature range.
     - high
     - ``iref`` is a Vgs/R source whose outputs fall 0 to 5 % from -40 to 105 C at every corner, with about 1.3 % local sigma. The comparator bias has headroom at the slow cold end. The thresholds stay fractions of the supply, because with the line's drift this small the lock point keeps more than 100 mV to both of them at the three points where the range is tightest.
     - ``range`` bench and its project row (least margin at least 100 mV, at ff 105 C 1.89 V, ff 105 C 1.71 V and ss -40 C 1.71 V), ``make range`` (10 mismatch samples at those points, and the drift after calibration at either temperature end at tt, ss, ff and both supply ends, in ``doc/crossings.md``).
   * - DR-23
     - The crossings set resistors and capacitors with the transistors, so passives against transistors (the combiner's ``res_high_po`` pulse, the reshaper's mask against the detector's reset, the band units against the starved current) were never run. The comparator bias reads 5.87 uA at ss and -40 C, 41 % low.
     - medium
     - Two more crossing corners, ss at -40 C and 1.71 V with resistors and capacitors low and ff at 105 C and 1.71 V with them high, each at the supply and temperature of its process's crossing, and the range's fast end (ff, 105 C, 1.89 V). The comparator bias diode is 8/2 um and its enable switch 4/0.15 um, so the bias pin sits near 0.74 V and ``icomp`` matches the other outputs.
     - ``make crossings`` (every block's shortest bench at the four crossings and the range's fast end, and the reference at both temperature ends of tt, ss and ff), in ``doc/crossings.md``. A figure still missed there is listed in ``signoff/pending``.
   * - DR-17
     - The reshaper-on charge curve is S-shaped, steepest 15 to 25 ps either side of its zero, but the bandwidth row took a 15 ps step about its flat centre. A lock point moved 15 to 20 ps by the detector's offset sits on the shoulder, where the loop is about 50 % faster than the row read.
     - high
     - The row reads the loop at the steepest small-signal gain over phase errors within 40 ps of the detector's zero in each mode, from charge tables with 2.5 ps steps within 50 ps of zero, as below (DR-25).
     - ``model`` bench (``bandwidth_mhz``, ``beta_on``, ``beta_bypass`` at every corner), the model's test table with a flat centre and steep shoulders in both orders, and ``make model-crossings``.
   * - DR-18
     - ``comp_en`` stayed high in lock, so the three clocked comparators latched on ``vrep`` every controller cycle and each latch moved charge into the loop through the pump's idle branch: the locked phase error repeated a four-cycle pattern, 5.8 ps peak to peak at ss on the extracted line, a 40 MHz spur.
     - medium
     - The comparators run in the band search and whenever lock is low with detection enabled, and in lock only from four cycles before each window check to the edge after it (``rtl/edge_comb_lock.sv``, ``rtl/edge_comb_seq.sv``). Stopped, ``vctrl_comp`` steers its bias current into a matched dummy diode, because cutting it kicked the loop by 52 to 125 ps (``doc/failures.md``).
     - ``logic`` bench: at every controller edge of every case, comparators running while their reading is used, stopped in lock away from a check and running four cycles before each check; ``window_check_wake`` and ``loss_codes_stale_window``. ``loop`` bench: its lock run holds one window check, nine controller edges after lock, and prints the four-cycle ripple of the phase error on the quiet cycles before it (``ripple_ps``, project row ``ripple``, under 2 ps at every corner) and around it (``ripple_check_ps``); ``loopmeas`` cases ``ripple``, ``ripple_trend`` and ``ripple_missing``. At tt the row reads 0.14 ps and the check's cycles 0.05 ps (``signoff sim`` of the loop bench at tt on the change).
   * - DR-19
     - ``model_error_pct`` compared two settling times taken from t = 0, which carry about 13 ns before the first compared pair, the reference buffer and input stage on transistors alone, and whole cycles. Counted from the first compared pair, ss settled in 4 cycles on transistors and 5 in the model.
     - medium
     - The model runs from the same preset and is compared pair by pair with the transistor lock run, as below (DR-26).
     - ``loop`` bench (``model_error_pct``, ``model_error_pair``, both first errors), model test cases on the tt and ss transistor sequences.
   * - DR-20
     - The model applied every select 0.4 ns after ph8, a constant with no latch window, so ``ratio_glitches`` read 0 whatever the combiner or the controller's clock phase, and ``loopmeas`` started each segment one cycle after its select edge, so the cycle that holds a ratio change was never counted.
     - medium
     - The model bench times the select latches' transparent window, their delay and the controller's select launch against ph0 on a short run of the combiner and the clock divider at the corner (``retime.tbl``), and the model counts a select that arrives inside the window as a glitch. ``loopmeas`` counts the straddling cycle against the old or the new ratio. The launch stays on the rising edge of ``clk_div4``, because both of its edges follow a rising reference edge and so land at the same place against ph8; the select reaches the combiner 0.69 to 0.71 ns before the window at tt, ss and ff (``doc/failures.md``).
     - ``model`` bench (``ratio_glitches`` at the measured clock phase, ``select_window_margin_ps``, project row ``select_window``), model table cases ``retime_slow`` (0.9 ns delay, must glitch), ``retime_aperture`` and ``retime_clear``; ``loopmeas`` cases ``ratio_straddle`` (an edge dropped in a straddling cycle, must read 1) and ``ratio_straddle_new``; the loop bench's ``ratios`` row.
   * - DR-21
     - When the 64th clean code reached the lock detector on the cycle where the acquire count reached 255, ``lock`` and ``cal_fail`` were high together and calibration ended failed, and after ``recal`` from lock ``lock`` stayed high for one edge with ``startb`` low.
     - medium
     - The sequencer acts on the detector's lock-set condition, and the detector clears ``lock`` on the edge on which the sequencer ends detection (``rtl/edge_comb_seq.sv``, ``rtl/edge_comb_lock.sv``).
     - ``logic`` bench: ``lock_at_acquire_end`` sweeps the wrong-code length across the end of the acquire window, and at every controller edge of every case ``lock`` is never high beside ``cal_fail`` or beside a low ``startb``.
   * - DR-22
     - A detector that dropped lock on two wrong codes, a sequencer with no acquire time-out, a ``recal`` that kept ``cal_fail`` and a detector that locked after 62 codes each passed every logic-bench case.
     - medium
     - Cases for every lock rule, as below, and a reset test that checks every output's reset value and that each reset point was reached.
     - ``logic`` bench cases ``wrong_codes_in_lock``, ``acquire_timeout_manual``, ``recal_after_failure``, ``lock_after_64_codes``, ``recal_mid_search`` and ``loss_on_clear_write``, the reset test (``logic_reset``), and the faults ``lock_lost_two_codes``, ``no_acquire_timeout``, ``recal_keeps_cal_fail`` and ``lock_after_62_codes``, each caught by ``logic_bench``.
   * - DR-24
     - The bypassed detector-pump charge crosses zero at -42.9 ps at ss and near -74 ps at both ss crossings at -40 C, and the pump runs at 9.5 to 16.1 uA, under its 25 to 40 uA. UP and DN differ by at most 6.5 %, so the offset comes from elsewhere: the sink node's MIM holds the node back after each pulse and costs DN about 80 ps of effective width, and the reshaper's complement drives lag the true ones by one loaded inverter.
     - medium
     - The pump's bias comes from a bandgap-derived core of its own inside ``iref``, so that only the resistors' sheet spread is left (1.35 times over the corners and crossings against 1.67), and the pump runs at 31 uA at tt. The reshaper drives each complement through two inverters and each true output through three, timed to cross together, the sink MIM is gone, the switches are 2.5 times as wide, the loop capacitor has five plates and SETTLE is 14 (``doc/failures.md``). A first attempt without the new reference missed the pump window at two crossings and was taken back.
     - ``cp_match`` bench (project rows ``pump_match``, ``pump_current_low``, ``pump_current_high`` and ``pump_saturation`` at tt, ss and ff, at 1.71 V, and at the crossings in ``make crossings``), the fault ``pump_sink_narrow``, the ``pdcp`` bench (project row ``bypass_zero``, within 10 ps), and the ``spe_bypass`` row.
   * - DR-25
     - With the line's bias pole and at the reshaper's steepest gain the loop gain reached 0.6 a cycle at ff, about 23 to 26 MHz of closed-loop bandwidth, and about 0.4 and 17 MHz at tt, while the row read 14.5 MHz.
     - high
     - ``bandwidth_mhz`` is the closed-loop -3 dB frequency of the sampled loop with the measured bias lag, at the steepest gain, worst of both modes, with ``peaking_db`` beside it. The pump runs at 12.5 uA (was 30 uA) with its switches scaled to the current, because half the current with full-size switches moved the detector's offset under mismatch to 45 ps at ss (``doc/failures.md``, loop bandwidth on the reshaper's shoulder).
     - ``model`` bench at every corner, ``make model-crossings`` (the five crossings, ff at 105 C and 1.71 V among them, in ``doc/crossings.md``), the model's closed-loop test (a known loop gain with and without the lag against a time-domain run).
   * - DR-26
     - Neither the model nor the fitted line had the bias pole, the line table was timed on the third edge after an idle start (26 to 31 ps short) with the start offsets added again, and ``model_error_pct`` could not fail: the model on ss tables with 1.5 to 2.5 times the reshaper-on charge still read under 20 %.
     - high
     - The model bench measures the line's response to a 10 mV ``vctrl`` step at the corner's lock point (``bias.tbl``: the share still missing on the first edge and the time constant), the model applies it as a lag between ``vctrl`` and the line delay, and the fitted line puts the same lag before its delay table. Every line table point is timed on the eighth edge. ``model_agreement`` is the worst difference of the two phase-error sequences over the first ten compared pairs, over the transistors' first error.
     - ``model`` bench (``bias_first_share``, ``bias_tau_ns``), the model's lag test (a step leaves the first share on the first edge and its decay on the next), the bias step checker's known and broken logs, ``loop`` bench, and the model test in which a charge table scaled by 1.5 must fail the row.
   * - DR-27
     - ``spe`` came from the settling run on the fitted line, 3.0 to 3.8 ps more positive at every corner than the all-transistor lock run read to its end.
     - medium
     - ``spe`` is the mean of the lock run's last 20 pairs over all its segments, and the bench fails if they start before the run has settled. The settling run keeps ``spe_bypass`` and the lock flag.
     - ``loop`` bench (``spe_ps`` and ``lock_run`` name it), and the loop meter's case that refuses a run settling inside its averaged pairs.
   * - DR-28
     - The lock point search timed the second edge after an idle start with 100 ps steps, 53 to 102 ps short, so lock points printed 9 to 18 mV low, and at tt the loop bench preset band 3 while the controller's search selects band 2.
     - medium
     - The search times a settled edge with steps of at most 10 ps, and decides each band on settled delays against the mid threshold, as the controller does.
     - ``line``, ``range``, ``loop`` and ``noise`` benches, the drawn line's ``line`` bench, ``make range`` (in ``doc/crossings.md``).
   * - DR-29
     - ``make loop``, run in a fresh clone, built the code and stopped because the line had not been drawn, and ``make model`` did the same.
     - medium
     - Every command of the README's table depends on what it needs (the build, the drawn line, the packages).
     - A fresh-clone run of every command in the README's table, with a copy of shared/ beside it and an empty HOME.
   * - DR-30
     - No document said what ``rj_ps`` measures, the input cell's bias noise was taken as independent of the cells' although it comes from the same devices, the loop's high-pass and its peaking were not applied to the cells' own noise, and the tap-7 path left out its buffer, pulse generator and tree.
     - low
     - ``rj_ps`` is documented as the absolute jitter of the worse output edge (the falling one, from tap 8) against a noiseless reference edge, one sample a reference cycle, from 10 kHz to 80 MHz. The bias lines' cross-spectrum is read from the noise of their difference, the cells' and input stage's noise pass the loop's transfer with the measured lag, and tap 7's tail is kicked. The RC filter on the floor mirror that would lower the bias share is inside the drawn line and is not built (``signoff/pending``).
     - ``noise`` bench at ss, the noise meter's known-answer and broken-input cases.
   * - PU-1
     - An early reset release let the search read comparators before ``vrep`` had started, keep trial bits on 0 readings and fail calibration at ss.
     - medium
     - ``rst_n`` stays low 3 us after ``vdd`` reaches 1.71 V.
     - ``powerup`` bench.
