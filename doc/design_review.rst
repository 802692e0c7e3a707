Design review
=============

The plan was reviewed before design started, by reading and reckoning only. A second reading of the plan and the specification added cases S1 to S5. The first loop was then reviewed as built (L1 to L6, L12, L13), and the revised plan was read once more (L7 to L11). The benches of the pump and buffer and their drawn cell added L14 to L16. Running the control logic around the model in cases that the logic bench did not use added C1 to C4. A review of the pump and detector rows against their measured figures added P1 to P5, the rebuilt pump and detector added D1 and D2, the detector at the cold end of the slow corner D3, the oscillator read settled V1, the drawn buffer's area added A1, and the static phase error over 60 mismatch samples added M1. Each finding below has the case that failed, its severity, the fix taken into the design and the bench, run or row that covers it. A finding whose part is not built yet points to its row on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The lock detector sampled UP or DN at a fixed time after the reference edge. The kit flip-flop's clock-to-Q (0.29 ns at tt, about 0.6 ns at ss) kept UP low at the sample whatever the error, so a slow VCO was never flagged, and at ff every cycle was flagged.
     - blocker
     - ``lockdet`` compares the pump pulses. One flip-flop samples DN on UP delayed by tau, the other UP on DN delayed by tau, with tau built from the same kit cells as the detector's reset path.
     - Bench ``pfd``: feedback offset by 0, plus and minus 60, 150 and 400 ps (rows ``lockdet_false`` and ``lockdet_missed``). Bench ``lockdet``: feedback 1 MHz fast and slow (row ``lockdet_offfreq``). The logic bench's case with the VCO 60 and 30 MHz slow, where lock must not rise early.
   * - R2
     - Static phase error was budgeted on a 150 ps UP/DN overlap, while kit flip-flops give 0.35 to 0.39 ns at tt and 0.7 to 0.8 ns at ss. Pump mismatch of 10 % on 0.76 ns alone is 76 ps.
     - blocker
     - The overlap is taken per corner from the detector bench. The pump's switches keep a unit's drain at one voltage whichever side it is steered to, first by running saturated at cascode levels and, since L14, fully on with the dump held at node P by a follower. The model carries the charge of the lock cycle measured at the corner.
     - Bench ``pfd`` prints ``overlap_ps``. Bench ``cp`` prints the UP/DN mismatch over 0.4 to 1.4 V (row ``cp_mismatch``). Bench ``cpbuf``, driven by the pfd cell, finds the static phase error under mismatch (row ``static_phase``, 20 samples), and bench ``pfdcp`` the spur at ss (rows ``spur_pass`` and ``spur_mult``). The spur rows are met since the pump and detector were rebuilt (L14, P4), and ``static_phase`` stands open at -45.39 to 64.18 ps on the extracted cell (20 samples, L15).
   * - R3
     - Four binary steps end on the band to one side of the target, so the kept band could need vctrl below 0.4 V, and passive acquisition had no exit.
     - blocker
     - A fifth count keeps the band nearer the target. cal_fail judges the kept band's own count. Acquisition times out after 3 us, reruns the search once and then sets cal_fail. A plain count of the tap left two bands 16.6 and 23.5 MHz from the target within one count of a tie, so each 128-cycle count is weighted over the two halves of its window, which reads those bands to a fraction of a count with no longer search (22 more flip-flops).
     - The logic bench's cases ``nearest_band`` (a band 2 and 15 MHz either side of the target), ``cal_fail`` (no band reaches 5.0 GHz: two searches, then cal_fail and park), ``outage_search`` and ``second_loss``. The unit test of the search with the target 16.6 and 23.5 MHz from its two nearest bands, both ways round, at eight tap phases. The planted fault ``search_farther``, caught by ``nearest_band``. Row ``cold_lock`` on the model at every corner.
   * - R4
     - The varactors, pump, switches and wires put about 0.35 pF on node P, which the planned 0.16 pF Cp left out. Passive peaking reached 1.49 dB at ss.
     - major
     - Cp counts every capacitance on node P, which may carry at most 0.3 pF before the bank. Kvco is held within 15 % over the locked band.
     - Bench ``vco`` prints the node capacitance at 0.4, 0.9 and 1.4 V. Benches ``model`` and ``loop`` measure the load on node P at the corner and carry it into the model and the behavioural oscillator. Rows ``bw_mult`` and ``peak_pass`` on the model at every corner.
   * - R5
     - The multiplier gear's slow pole left 38 to 53 ps of a 1 ns step after 1.2 us, and a settled transistor run would take 28 to 58 minutes.
     - major
     - The multiplier gear runs in two parts: a 3 us settling run with a behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors alone, started in lock.
     - Bench ``loop`` judges settling on the peak-to-peak error over a window longer than the slowest ringing (rows ``settle_pass`` and ``settle_mult``) and prints the CPU time of each run. The full transistor run of the multiplier gear at ss is not built yet (pending row ``review-R5-full``).
   * - R6
     - When the reference stops the main clock stops, so lock, the synchroniser of ref_lost and the register port freeze.
     - major
     - ref_lost clears lock asynchronously, its synchroniser sets asynchronously, and status.ref_lost is sticky.
     - The logic bench's cases ``outage_track`` (2 us outage in tracking, sticky status) and ``outage_search`` (1 us outage inside each of the five count windows).
   * - R7
     - The droop of the filter before the watchdog acts was missing from the relock budget.
     - major
     - The watchdog asserts ref_lost within 40 ns of the first missing edge, and the relock budget counts the droop.
     - Row ``relock`` on the model at every corner, with outages of 200 ns, 2 us and 1 ms and the droop from the leakage measured at the corner.
   * - R8
     - At the first gear shift the unselected Cp segments, sitting at 0 V, were closed onto node P and stepped it by 0.55 V.
     - major
     - For 16 cycles after the buffer powers up, cp_pre holds the unselected segments on the buffer output, which follows node X and so node P. The codes then switch on one edge.
     - Bench ``shift`` with node P at 0.5, 0.9 and 1.3 V (row ``shift_step``). ``shift_hit_ps`` and row ``cold_lock`` on the model.
   * - R9
     - Setting band_override jumped to the reset band.
     - major
     - The override value follows the chosen band while band_override is clear.
     - The logic bench's case ``override``, locked in band 11.
   * - R10
     - With standard-threshold input pairs at 1.71 V the buffer could have both pairs off inside the control window.
     - major, to be shown
     - The buffer's input pairs are low-threshold devices.
     - Bench ``cmbuf``: follower sweep over 0.4 to 1.4 V (row ``cmbuf_follow``).
   * - R11
     - At the slow corner with low capacitance the fastest tank meets the slowest logic, about 2.8 GHz into the TSPC stage.
     - major, to be shown
     - div2 and div16 are sized for the highest band at that crossing.
     - Bench ``div`` at 6.0 GHz (row ``div_ratio``), and once outside CI at slow transistors with low resistance and capacitance at -40 C and 1.71 V, where it divides by 32 (the divider note).
   * - S1
     - In lock the reference and feedback halves can rise together, so the watchdog's flag can be set and cleared by coinciding edges and two clk_fb2 edges find no flag. ref_lost then stops the pump on a healthy link. Zero-delay RTL passes.
     - major
     - The watchdog must not rest on the order of two coinciding edges. The rule for the logic is to count clk_ref2 edges in a 2-bit Gray counter, synchronise it into the clk_fb2 domain and assert ref_lost after two unchanged samples, tested at both half-divider phases with gate delays and swept skew.
     - The logic bench's case ``watchdog_skew``: the logic alone with both clocks from half dividers of kit delay, at both half-divider phases and 101 skews from -1 to 1 ns.
   * - S2
     - The search may keep a band 52 MHz off at 0.9 V against a reach of 60 MHz, which leaves about 8 MHz, or 50 mV, for temperature drift after lock.
     - major
     - The rule for the search and the oscillator is a selection error plus the simulated drift from -40 to 125 C that stays inside the window, by a finer count or a wider reach.
     - The logic bench's cases ``drift_up`` and ``drift_down``, with the tuning curves of the vco bench at -40 and 125 C (``make vco-curves``). Row ``vco_drift``.
   * - S3
     - After a long outage the returning reference may find the feedback far off in phase, and leakage droops the filter by far more than 0.1 V, so relock can exceed 1.5 us.
     - major
     - The rule for the watchdog is to restart the feedback divider on a reference edge when the reference returns, and to hold the filter at the park voltage during a long outage.
     - The logic bench's case ``return_phase`` (eight returning phases) and row ``relock`` on the model over eight phases and outages up to 1 ms.
   * - S4
     - An outage during the gear shift restarts the band search, and a second outage in tracking can count as a second loss of lock in the same band.
     - major
     - The rule for the sequencer is that an outage in the shift state is treated as in tracking (passive codes, band held), and reference outages are excluded from the loss-of-lock count, which is cleared after sustained lock.
     - The logic bench's cases ``outage_shift`` and ``outage_twice``.
   * - S5
     - The static phase error bench found one pump offset at an unstated control voltage, where the pump and buffer are at their best.
     - major
     - The rule for the bench is to run under mismatch at 0.4, 0.9 and 1.4 V, report the worst voltage, and use that offset and voltage for the spur.
     - Bench ``cpbuf`` finds the offset at which a cycle leaves no charge on node P at 0.4, 0.9 and 1.4 V and prints the worst (row ``static_phase`` with 20 mismatch samples, row ``static_phase_drawn`` on the extracted cell at every corner). Bench ``pfdcp`` finds the offsets of each gear at the three voltages itself and takes the ripple at the worst one (rows ``spur_pass`` and ``spur_mult``).
   * - L1
     - Node P carried 0.36 to 0.82 pF against an 8 pF integrator, so the passive gear peaked at 1.9 to 3.4 dB whatever its codes, and the ss settling run still rang at 4.3 MHz after 1.2 us.
     - blocker
     - The integrator is 10 pF. The oscillator's varactors put at most 0.33 pF on node P, with Kvco of 100 to 130 MHz/V at lock. The RX ladder was re-scaled to about 21 k a code so that the passive and multiplier codes sit near 42 k and 150 k.
     - Rows ``bw_pass`` and ``peak_pass`` on the model at every corner. Bench ``vco`` prints the node capacitance at 0.4, 0.9 and 1.4 V (row ``vco_cnode``).
   * - L2
     - The tank peaks at 2.24 V at ff, and the off band switches saw it from drain to gate, above the 1.95 V rating of a 1.8 V device.
     - major
     - The exposed devices of the bank are biased or chosen so that no 1.8 V device sees more than 1.95 V.
     - Bench ``vco`` prints the largest voltage across any device of the tank and bank (row ``vco_stress``).
   * - L3
     - The loop bench took the oscillator's node capacitance 4 to 8 ns after the kick, during start-up, and read 252 fF at ff against 564 fF from the vco bench.
     - major
     - The load is taken after 20 ns of settling, on a falling and a rising ramp, each against the flats on both sides.
     - Bench ``model`` and ``loop`` repeat the vco bench's method in the same run and fail when the two differ by more than 15 %. A unit test runs the measurement on a synthetic record with a known capacitance and a start-up transient.
   * - L4
     - A 16-cycle lock figure that changed by 4.7 ps between windows passed a loop still ringing at 147 ps peak to peak.
     - major
     - A run has settled when the peak-to-peak error about its mean over a window longer than the slowest ringing is under 10 ps and smaller than in the window before. The mean is printed as the static error. The passive runs take a 20 ps time step, because at 50 ps the charge per cycle rippled with the phase at which fb met the time grid and left a floor near 10 ps at ss.
     - Rows ``settle_pass`` and ``settle_mult`` at every corner. Unit tests with a ringing record that must fail and a settled one that must pass.
   * - L5
     - The ss passive ring decayed about 15 % a period where its phase margin predicts about 90 %.
     - major
     - The cause was the pump. Its idle units' drains (about 230 fF) sit on the dump node, whose follower ran ahead of vctrl near the passive crossover because the replica amplifier moved the unit bias with vctrl. The replica first saw vctrl through a 160 kHz low-pass, with the dump capacitor gone. Later the follower and the shared dump were removed: the switches run saturated and each side dumps into its own diode, so a 0.5 ns pulse delivers its DC charge.
     - Rows ``agree_pass`` and ``agree_mult`` at every corner, which compare the model with the transistors on the same phase step, and rows ``cp_pulse_up`` and ``cp_pulse_dn`` on the pump's charge for a long pulse. The runs are in the note on the slow-corner ring.
   * - L6
     - The band nearest the target locked 0.2 V off centre and a count of fb resolved only 20 MHz, which left about 10 MHz of reach for drift.
     - major
     - The bank's least step is near 50 MHz, and the search counts div16's third stage, 9.8 MHz a count.
     - Rows ``vco_low``, ``vco_high`` and ``vco_overlap``. Bench ``div`` prints the tap ratio (row ``div_tap``). The S2 case of the logic bench.
   * - L7
     - After an outage at ss the feedback could return 5.4 ns early, and relock took 1.58 us.
     - major
     - div16 is held when the reference returns and released on a reference edge, so the first feedback edge follows it by about the divider delay.
     - Bench ``div`` (row ``div_restart``). Row ``relock`` over eight returning phases and outages of 200 ns, 2 us and 1 ms.
   * - L8
     - Parking after 2 us threw away the held frequency, and relock after 10 us took up to 1.91 us.
     - major
     - Park is raised only after an outage long enough for the worst leakage at 125 C to move node P by 50 mV.
     - Row ``relock`` with its 2 us and 1 ms outages and the leakage measured at the corner. The logic bench's long-outage case.
   * - L9
     - Half a band step and one count of selection error, with 12 to 25 MHz of drift from -40 to 125 C, took vctrl past 1.4 V.
     - major
     - The varactors' bias tracks temperature, so that the locked band drifts by less than 10 MHz over the range.
     - Bench ``vco`` prints the drift (row ``vco_drift``). The S2 case of the logic bench.
   * - L10
     - One or two missing reference edges left ref_lost low while DN ran, and counted as a loss of lock.
     - major
     - A kit flip-flop clocked by fb flags DN still set from the cycle before (ref_miss). It gates the pump at once, and a loss of lock that follows it counts as an outage.
     - Bench ``pfd`` (row ``refmiss_false``) and bench ``lockdet`` (rows ``refmiss_slip`` and ``refmiss_missed``). The logic bench's cases with one, two and three missing edges in each gear.
   * - L11
     - ref_lost could not rise within 40 ns, and the droop at ss grew to 0.127 V.
     - major
     - ref_miss gates the pump within one reference period, and the Gray count only decides the outage state.
     - Row ``relock``, and the S1 case of the logic bench at both half-divider phases.
   * - L12
     - The vco bench loaded the tank with plain capacitors, and band 9 ran 31 to 33 MHz slower than in the loop.
     - minor
     - The vco bench loads the tank with div2, div16, outbuf and the trunk, fed from the bias cell.
     - The vco rows. The loop benches repeat the tuning with the same loads.
   * - L13
     - The README's first command stopped at the first pending row and never drew the plots.
     - major
     - ``make`` installs its Python packages, reports each missed row and goes on, and still stops on a bench that crashes or gives no figure.
     - ``make`` on a clean clone with an empty HOME.
   * - L14
     - Near the ends of the control window the pump loses charge at the switch edges. At 0.4 V the NMOS steering switch has under 0.1 V across it, its gate edge lifts the sink's drain above node P, and a 0.4 ns DN pulse delivers a quarter of its charge at 0.9 V. The static phase error in the multiplier gear reads -300, 15 and 440 ps at 0.4, 0.9 and 1.4 V at tt, while the DC currents match within 0.03 %.
     - blocker
     - The switching was rebuilt (P1 to P3): switch gates rail to rail, make-before-break pairs, only the selected units switching, and one dump held at node P by a class-AB follower, so a unit's drain sits at the same voltage either way. The bench without mismatch reads -4.12, -0.74 and 0.26 ps at 0.4, 0.9 and 1.4 V (signoff sim, bench cpbuf, tt, schematic). Three earlier attempts on switch levels and drivers reached -159 ps at best (the pump and buffer note, Attempts).
     - Rows ``cp_lock``, ``cp_pulse_low`` and ``cp_pulse_high`` at every corner, row ``static_phase`` (-55.20 ps, 20 samples at tt) and rows ``spur_pass`` and ``spur_mult`` at ss, all met on the schematic. Row ``static_phase_drawn`` on the extracted cell at every corner since the pump was redrawn (L15).
   * - L15
     - The first drawing of the pump ran one track a net across the cell, which put 116 fF on node P, some 130 fF on each pulse input and 70 to 230 fF on the switch drivers' and bias nodes. On the extracted cell a lone UP pulse delivered no charge and a lone DN pulse 122 % (rows ``cp_pulse_up`` and ``cp_pulse_dn``). The buffer drawn as narrow fingers drew 208 uA, and its wiring on the output stage cut its margin to 55 degrees.
     - blocker
     - The buffer's schematic carries its drawn fingers, with mirrors of equal finger width, and was re-tuned on the extracted cell. The pump is drawn by hand as three parts (logic, core, amplifiers), each driver beside the switch pair it drives and the pulse pins over the drivers, and its wires are short runs written out in the scripts. On the extracted cpbuf the pulse inputs carry 10.1 to 11.4 fF of wiring and node P 28.7 fF (``python3 -m lakcap.wiring`` on the extracted netlist).
     - ``signoff/lakcap.toml`` simulates the extracted cpbuf in every bench and in the closed loop. In the clean-clone CI run of commit 1c3353b, row ``static_phase_drawn`` reads 4.61, -15.24 and 9.64 ps at tt, ss and ff on the extracted cell (``signoff/cpbuf.toml``, bench cpbuf, SIGNOFF PASS), and every cp, cmbuf and shift row and the spur rows are met on it. ``static_phase`` reads -45.39 to 64.18 ps (20 samples) and stands open. The lock-cycle charge first missed ``cp_lock`` at every corner through coupling from the first-stage outputs into the unit drains, and the drains now cross that region on met4 (the pump note, Lock charge on the drawn pump).
   * - L16
     - A slip in the layout script, such as two switches cross-wired, changes the drawn cell but not the schematic that the benches simulate.
     - major
     - The layout is judged by LVS against the schematic in ``signoff/cpbuf.toml``.
     - The planted fault ``pump_switch_swap``, which cross-wires the base unit's UP steering pair in the pump core's script so that the switch to node P takes the dump switch's gate, and is caught by LVS.
   * - P1
     - A dump follower with 2 mV of offset needs about nine times the buffer's input area and hangs 1 to 3 pF on node P against its 0.45 pF, because every unit's switches toggled and about 230 fF of drains moved between P and the dump each cycle.
     - major
     - Only the selected units' switches toggle (a static group select in each final gate stage), and the follower's input capacitance counts in node P's load. Input pairs of 8/1 um keep the pump's load on P at 65 to 66 fF. Pairs of 16/2 met 6 mV at 0.9 and 1.4 V but put 190 to 236 fF on P, so the follower's offset, 8.5 to 14.0 mV at 3 sigma, is open (``cp-follower-offset`` in ``signoff/pending``).
     - Bench ``cp`` prints ``cvctrl_ff`` (65.4, 65.1 and 66.3 fF at tt, ss and ff). Rows ``vco_cnode``, ``bw_pass`` and ``peak_pass`` at every corner (peak_pass 1.09 dB at ff, model bench). The follower's offset from 20 tt_mm seeds (the pump note, Mismatch).
   * - P2
     - While UP or DN runs alone the dump carries the idle side's whole current, up to 485 uA at the top code at ff. A small bypass lets the dump move by 45 to 91 mV and misplace 10 to 21 fC of a pulse, and drains switched at the reference rate load P with 36 uS, which slowed the passive ring at ss (L5).
     - major
     - A class-AB follower (push-pull output held apart by a floating control, about 100 uA idle) with 3 pF of its own bypass holds the dump. Through a lone 1 ns pulse the dump moves by 36 to 41 mV and the pulse still delivers 97 to 100 % of its DC charge. The lock cycle after such a pulse carries up to 1.03 fC at ff, which is open (``cp-lone-recovery``).
     - Rows ``cp_pulse_low`` and ``cp_pulse_high`` (lone 0.5 and 1 ns UP and DN pulses at 0.4, 0.9 and 1.4 V: 97.20 to 100.18 % over the corners) and rows ``settle_pass`` and ``agree_pass`` at ss (settled, agree_pass 12.81 % against 11.89 % before the rebuild, signoff sim, bench loop, ss, schematic).
   * - P3
     - With full-rail complementary gates both switches of a pair are off for tens of ps on each edge at the ends of the window, and the unit drain's recovery leaves about 2 fC a lock cycle, of opposite signs at 0.4 and 1.4 V.
     - blocker
     - Each pair is driven make-before-break: a switch turns on from the pulse edge and off from the opposite input delayed by one inverter, so both conduct together for 35 to 48 ps at every edge (tt). Switch widths stay at what headroom needs (2 um PMOS, 0.6 um NMOS), which keeps their channel charge small.
     - Row ``cp_lock``: the lock cycle's charge at 0.4, 0.9 and 1.4 V within 0.5 fC, or 1.5 fC with one sign (worst 0.466 fC at ff, 93 % of its bound). Bench ``cp`` prints the lone 10 ps and 100 ps pulses beside it.
   * - P4
     - The static phase budget was not stated in the bench's statistic (mean plus 3 sigma of the signed worst of three voltages), and it left out the pump's gate and driver skew and the buffer's offset over RY.
     - major
     - The budget is stated in that statistic, the lock charge stays within 0.5 fC, the pump's UP and DN paths are held to 4 ps (sigma) and the detector's to 6 ps.
     - Row ``static_phase``: -55.20 ps (mean -5.88 ps, sigma 16.44 ps, 20 samples at tt, schematic). The pump's path skew under mismatch, 1.55 ps at turn-on, 2.84 ps at turn-off and 3.25 ps on width (sigma, 20 tt_mm seeds, the pump note). Row ``pfd_skew`` for the detector.
   * - P5
     - Matching the detector's paths to 6 ps needs about eight times the gate area of the kit flip-flops, which moves the overlap, and the lock detector's own race (about 10 ps sigma in minimum kit cells) could flag a part inside the static phase row at ff.
     - major
     - The state flip-flops, the reset path and the lock detector's samplers and tau are the project's own transistors, the ref and fb paths identical. The reset drive keeps the overlap at 307 to 510 ps over the corners and ss at -40 C. tau at ff (101.6 ps) with a flagging threshold of 112.0 ps at the pins and a race of 2.7 ps (sigma) leaves 103.8 ps at 3 sigma against the 60 ps row plus 2.9 ps of ripple.
     - Rows ``pfd_skew`` (2.77 ps sigma, 20 samples at tt) and ``pfd_overlap`` (392.0, 492.2 and 307.0 ps at tt, ss and ff). The pfd bench under mismatch, lock detector included, 20 samples at tt and at ff, with fb at 0 and plus and minus 60 ps: no cycle flagged (the detector note). Row ``lockdet_false`` at every corner.
   * - D1
     - The rebuilt pump turns a late crossing of a detector output pair into charge. The lock detector loaded up and dn alone, so each pair crossed late and the lock cycle carried 2.43 and 4.26 fC at codes 1 and 2 (model bench's pulse run, tt). The pump itself put 6 fF on up and upb against 17 fF on dn, and the model bench stopped at ff on thresholds that no longer rose with the offset.
     - major
     - The lock detector's input gates and wire are copied onto upb and dnb, and the pump carries dummy inverters on up and upb, so every output sees a like load.
     - Bench ``pfdskew`` prints the pairs' crossings (at most 6.1 ps, ff). The model bench's own check of its loop against the linear loop, at every corner. Row ``cp_lock``.
   * - D2
     - Under mismatch one sample at tt started with both state nodes of the matched detector near mid-rail, the first reference edge failed to set UP, and the first counted cycle flagged phase_bad and ref_miss.
     - minor
     - Every bench of the detector holds qup and qdn low and the reset asserted through the operating point, as the pump's benches already did.
     - The pfd bench under mismatch, 20 samples at tt and at ff, with no flag (the detector note).
   * - D3
     - At ss, 1.71 V and -40 C each arm node's series pfets lost to its keeper, so the detector stopped pulsing after one edge.
     - blocker
     - The clock cuts the arm keeper's pull-down while low.
     - Rows ``pfd_pairs_cold`` and ``pfd_overlap_cold``.
   * - C1
     - In tracking, one or two missing reference edges with the reference returning late by a fraction of a period. ref_miss gated the pump and no loss of lock was counted, but ref_lost never rose, so div16 was not restarted and the loop relocked from the shifted phase, 2.11 us in the passive gear and 2.12 us in the multiplier gear for a return 0.938 of a period late (logic bench, tt parameters).
     - major
     - A loss of lock that follows a missing edge passes through the return sequence, so div16 is restarted on a reference edge before the pump is released, as after an outage, and the loss is still not counted.
     - The logic bench's case ``missing_phase``: one and two missing edges in each gear, returning at eight phases drawn over the period from a fixed seed, each relock within 1.5 us with the band held and no search. Row ``relock`` on the model at every corner, with one and two missing edges at the slowest of those phases.
   * - C2
     - band_override set during the search with the band that the search would keep. The search counted that band in its last windows, judged it, and cal_fail read 1 while the loop was locked in tracking (logic bench, tt parameters).
     - minor
     - A search ends when band_override is set, so no verdict is taken from it, and a lock in acquisition clears cal_fail.
     - The logic bench's case ``override_write``, which reads status in lock.
   * - C3
     - With band_override held, a restart followed by a 1 us outage in start-up returned into a full band search, which was running 0.18 us after the reference came back (logic bench, tt parameters). Under band_override the search judges the written band from its own counts and can set cal_fail.
     - minor
     - Every path into the search honours band_override and goes to Align and then acquisition.
     - The logic bench's case ``override_outage``.
   * - C4
     - band_override set during a search froze the trial band of that window. After a cold lock in band 6 and a restart, the first and second windows froze bands 8 and 4, which had not locked 6 us later, and the third and fourth froze bands 6 and 7, which locked with cal_fail set (logic bench, tt parameters).
     - major
     - The override value follows the band kept by the last finished search (or band 8 after reset), never a trial band, and setting band_override ends the running search.
     - The logic bench's case ``override_search``: after a cold lock and a restart, band_override set in each of the five count windows, with status read in lock.
   * - A1
     - The multiplier's 10 pF MIM takes 5,000 um2 where a passive filter of the same multiplier-gear response needs 25,000 um2, but the buffer as first drawn, with a guard ring on every device and a channel of tracks on each side of every row, took 92.5 by 162.7 um, about 15,000 um2, which left a saving of about 5,000 um2.
     - major
     - The buffer is drawn in six abutted rows, each matched group in one diffusion with its dummies and one guard ring, and the Miller capacitor over the devices: 68.08 by 58.96 um, 4,014 um2 (bounding box of the built GDS).
     - ``make filter-area``: the filter in the multiplier gear (MIM, RX and RY ladders, buffer) against the passive filter of the same response, given in the README.
   * - V1
     - Counts 3 ns after start-up were unsettled. Settled, ss keeps band 3 on its flat top, and bw_pass fell to 3.72 MHz.
     - major
     - lvt band pull-ups, held bias nodes, passive pump at 200 uA.
     - Rows ``vco_settle``, ``bw_pass_kept_ss``, ``bw_mult_kept_ss``.
   * - M1
     - Over 60 samples, with the top level's cells, static phase error reads 74.22 ps, mostly from the steering switches' threshold spread.
     - major
     - None kept: larger or lvt NMOS switches broke cp_lock or the lone-pulse charge.
     - Row ``static_phase_60``.
