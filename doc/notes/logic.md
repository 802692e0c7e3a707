# Control logic

The control logic (`rtl/`, top `lakcap_ctrl`) is synthesisable SystemVerilog. It starts the loop, picks the oscillator band, acquires lock in the passive gear, shifts to the multiplier gear, and watches the lock and the reference. Yosys reads it with read_slang and synthesises it with no latch (tests/test_rtl.py runs that check).

| File | Contents |
| --- | --- |
| `lakcap_ctrl.sv` | Top: resets, crossings and the direct gating of the loop |
| `lakcap_seq.sv` | Sequencer and registered analog controls |
| `lakcap_search.sv` | Band search over the tap count |
| `lakcap_lock.sv` | Lock and loss-of-lock detection |
| `lakcap_watchdog.sv` | Reference watchdog and outage timer |
| `lakcap_regs.sv` | Register block, with the reset codes of lakcap/gears.py |
| `lakcap_tap_count.sv` | Gray counter of the search tap |
| `lakcap_sync.sv`, `lakcap_sync_set.sv`, `lakcap_catch.sv` | Synchronisers |

## Clock domains

| Domain | Clock | Contents |
| --- | --- | --- |
| Main | clk_ref2, 78.125 MHz (12.8 ns) | Sequencer, search, lock detection, registers, 2-bit Gray count of clk_ref2 edges |
| Watchdog | clk_fb2 | Samples of the clk_ref2 Gray count, ref_lost, outage timer |
| Tap | tap, f_vco/16 | 10-bit Gray counter |

Each domain has its own reset, asserted at once by rst_n and released on its own clock. The tap count crosses into the main domain in Gray code through two flip-flops, and the clk_ref2 count crosses into the watchdog domain the same way. phase_bad and ref_miss are held by a flip-flop with an asynchronous set until the next main edge and then synchronised, so a flag shorter than the main clock period is never lost. ref_lost enters the main domain through a synchroniser that sets asynchronously and releases on the second main edge. The sequencer reads it two edges later again.

## Sequencer

The state number is readable in status bits 7:4.

| State | No. | Loop | Leaves when |
| --- | --- | --- | --- |
| Idle | 0 | pump off, parked | enable is set |
| Start-up | 1 | pump off, parked | 40 cycles (0.5 us) have passed |
| Search | 2 | pump off, parked at 0.9 V, band stepped by the search | the search is done, or band_override is set |
| Align | 9 | pump off, parked, div16 held for 2 cycles and then released | 4 cycles after the release |
| Acquire | 3 | passive codes, pump on | lock (to shift, or to passive hold), or 235 cycles (3 us) without it |
| Shift | 4 | passive codes, buf_en and cp_pre high | 16 cycles have passed |
| Track | 5 | multiplier codes, RY closed | loss of lock, or hold_passive |
| Passive hold | 6 | passive codes, locked | loss of lock, or hold_passive cleared |
| Fail | 7 | pump off, parked, cal_fail set | a restart write or a reset |
| Return | 8 | pump off, div16 held, band held | the return sequence is done |

Search always leaves for Align. No search starts while band_override is set. The end of start-up and the return from an outage in start-up or search then go to Align, and the first acquisition timeout and a second loss of lock go to Acquire. A search that is running when band_override is set ends at once, and neither its trial band nor its verdict is kept.

Every analog control is registered from the state, so the codes, RY, cp_pre and the buffer change on one main edge without glitches. The last edge of the shift switches RY, the pump, RX and Cp codes to the multiplier column and drops cp_pre together.

Align starts the pump from the parked loop with div16 in phase with the reference. It holds div16 for two cycles and acknowledges the watchdog meanwhile, as the return sequence does, because clk_fb2 stops with div16. div16 then releases itself on the next reference edge, so its first fb edge follows that edge by the divider delay, and the pump is released four cycles later. Without Align the pump starts at whatever phase the free-running divider has, up to a whole reference cycle, and a large frequency error then drives the integrator past its lock point (see Failures met).

The first acquisition timeout runs the search once more. The second sets cal_fail and parks the loop in Fail, so a calibration that cannot succeed ends there. cal_fail is otherwise taken from the verdict of a finished search, and a lock in acquisition clears it. A loss of lock returns to Acquire with the band held. A second loss before 1 ms (78125 cycles) of sustained lock runs the search again. A loss within 0.8 us (63 cycles) of a missing reference edge counts as an outage and is not counted, and it passes through Return, so div16 is restarted before the pump runs again (see Reference outages).

## Band search

The bank adds capacitance with the code, so a higher band runs slower. Each of five counts switches the band, waits 9 cycles (0.1 us after the output register) and counts the tap over a window of 128 main cycles. The tap runs at f_vco/16 and 128 main cycles last 1.6384 us, so 5.0 GHz counts 512 and one count is 9.8 MHz.

The count is weighted. The running count of the window is summed over its last 64 main cycles, and its sum over the first 64 is subtracted. The result is 32 times the plain count (16384 at 5.0 GHz), held in 16 bits. A plain count can be off by one either way, set by the tap's phase at the two ends of the window. The weighted count averages that phase over each half of the window instead. Near the target the tap slips slowly against four main cycles, once in 75 main cycles for a band 16.6 MHz off, so the two bands either side of the target are read to a fraction of a count, and the nearer band wins where a plain count ties. Its error is largest, up to two counts and always in the direction of the band's true offset, for a band within a few MHz of the target, whose neighbours then lie almost a whole step away.

The weighted count adds 22 flip-flops to the logic (the 16-bit sum and six more bits of the stored count), and the generic synthesis of lakcap_ctrl by Yosys grew from 1380 to 1742 cells with it.

Four binary steps start from band 8 and keep a bit when the weighted count is at or above 16384. The fifth count takes the neighbour across the target from the fourth band, and the band whose count is nearer the target is kept. cal_fail is set when the kept count is further from the target than half the difference of the two counts plus one count (32). The difference of two neighbouring counts is the local band step, so the rule holds whatever the step at the corner, and it fails only when the target lies outside the bands.

A unit test in tests/test_rtl.py runs the logic alone with bands 40.1 MHz apart and the target 16.6 MHz below band 6 and 23.5 MHz above band 7, then the reverse, each at eight tap phases. Every search must keep the nearer band without cal_fail, and band 7's weighted count must lie within half a count of 32 times its exact count. The last run kept the nearer band in all 16 searches, with band 7's count within 10 (0.3 of a count) of the exact figure. The plain count of the previous logic kept the farther band in three of the eight searches of the first order.

## Lock detection

Lock is declared after 32 consecutive main cycles without a flag, and lost after 4 flagged cycles in the last 16. The lock flag and the counters are cleared asynchronously by ref_lost, so a stopped main clock never holds locked high.

## Reference outages

The missing-edge flag ref_miss gates pump_en low combinationally while it is high. The watchdog compares successive clk_fb2 samples of the 2-bit Gray count of clk_ref2 and sets ref_lost after two unchanged samples. In lock the two clocks can rise together, and a sample then reads either the old or the new count, but two unchanged samples need the count to stop for more than a clk_fb2 period. ref_lost stays set until the main domain acknowledges it. ref_lost gates pump_en, buf_en and ry_en low directly and clears the lock.

The outage timer counts clk_fb2 cycles while ref_lost is set and raises park after 24000 of them. The leakage taken is 2 nA into 10.45 pF (the integrator and 0.45 pF on node P), which moves node P by 50 mV in 261 us, and 24000 cycles last 265 us at the fastest band (90.6 MHz) and 307 us in lock. The count must be set again from the leakage of the pump and filter measured at 125 C.

When the reference returns, the first main edge sees ref_lost. The sequencer enters Return, raises restart to hold div16 and acknowledges the watchdog, which clears it asynchronously while div16 is held. Once ref_lost has fallen in the main domain it drops the acknowledgement, then restart, and div16 releases itself on the next reference edge. Four cycles later the pump is released. An outage in Start-up or Search restarts the search from its first count, so no count window that the outage touched is used, or goes to Align under band_override. An outage in Align, Acquire, Shift, Track or Passive hold resumes in Acquire with the passive codes and the band held, and an outage in Fail stays there.

One or two missing reference edges raise ref_miss but not ref_lost, because the Gray count stalls for at most one clk_fb2 sample. When the reference comes back late, fb keeps its old phase and can lead it by most of a period. The lock detector then flags the loop, and the loss of lock that follows within 63 cycles of the missing edge takes the same return sequence with the band held and the park left off. The sequencer enters Return, holds div16 for two cycles, lets it restart on the next reference edge and releases the pump four cycles later in the passive gear.

## Registers

| Address | Register | Bits | Reset |
| --- | --- | --- | --- |
| 0 | ctrl | 3 restart (write only, self-clearing), 2 band_override, 1 hold_passive, 0 enable | enable |
| 1 | passive | 7:6 cp, 5:3 rx, 2:0 icp | cp 0, rx 1, icp 3 |
| 2 | multiplier | as passive | cp 3, rx 6, icp 1 |
| 3 | band | 3:0 override value, which follows the band kept by the last finished search while band_override is clear | 8 |
| 4 | status | 7:4 state, 3 cal_fail (cleared by a lock in acquisition), 2 ref_lost (sticky, cleared by writing bit 2), 1 gear, 0 locked | read only |

Setting band_override freezes the band of the last finished search (or band 8 after reset), never a trial band of a search that is still running. The band register takes a write only while band_override is set, so you set the bit first and then write the band.

## Verification

The reset test (bench `reset`) runs the logic in Icarus from power-up with every input defined and every clock running, releases rst_n and reads every output at each read address. It prints `unknown_outputs`. A unit test in tests/test_rtl.py runs the logic alone through Align under band_override and expects one restart pulse of 2 cycles, 4 cycles from its end to the pump start, and the loop parked throughout.

The logic bench (bench `logic`) closes the loops around the real-number model, one scenario per simulation. It takes the typical parameters of `model/params_tt.svh`, and until that file is generated the nominal set of `tests/cases/model_nominal.json`, and prints which. The synchronisers model the kit flip-flop in simulation only (`LAKCAP_GATE_DELAYS`): the source changes 0.30 ns after its clock, and a change inside a 0.20 ns setup and hold window samples either value at random, with a fixed seed. The watchdog case runs the logic alone with both clocks made by half dividers of 0.30 ns delay, at both half-divider phases, over 101 skews from -1 to 1 ns. Every model case also fails on a ref_lost that comes more than 200 ns after the last stop or missing edge.

The bench takes the band nearest 5.0 GHz at the park voltage from the parameters' tuning table. The slow_vco case starts acquisition in that band under band_override with the VCO slow by two amounts. At 60 MHz the band cannot reach the target, and the case checks that the detector flags the loop and that no lock rises before the phase and frequency settle. The second amount is the band's whole reach above the park voltage (its rise from park_v to 1.4 V), the largest error that the band can still take up inside the 0.4 to 1.4 V window. There lock must rise within the 3 us of one acquisition, and 2 us later the loop must still be locked in the multiplier gear with no fall of lock between.

The missing_phase case drops one and then two reference edges in each gear, with the reference returning late by eight phases, one drawn in each eighth of the period from a fixed seed (0.062, 0.236, 0.292, 0.480, 0.578, 0.738, 0.836 and 0.938 of a period). Each relock is timed from the returning edge to the rise of lock after its fall, and counts as zero if lock never falls. The slowest phase, 0.836 of a period (the last of equal times in both gears), is the one that row `relock` on the model takes for its missing-edge cases.

## Results

The table comes from one run of `signoff sim signoff/lakcap.toml logic` (model with the real logic), with the typical parameters of model/params_tt.svh, in which band 6 is nearest 5.0 GHz at the park voltage (16.6 MHz above it, with band 7 23.5 MHz below). The drift cases used the schematic tuning curves of model/vco_curves_tt.txt (tt, -40 and 125 C). The run printed `failures = 0` and `cases = 21`, and 153 s of CPU time (138 s in a run before the last check of missing_phase was added). On the same machine, the bench of the logic before C1 to C4 were fixed, with 17 cases, took 113 and 115 s.

| Case | What it checks | Result |
| --- | --- | --- |
| watchdog_skew | No ref_lost in lock over 202 points (two half-divider phases, skew -1 to 1 ns), ref_lost within 70 ns of a stop | pass, slowest detection 54.7 ns |
| cold_lock | Tracking within 15 us, the nearer band, vctrl inside 0.45 to 1.35 V, phase error under 100 ps | pass, tracking at 10.36 us in band 6, 22 ps |
| nearest_band | Target 2 and 15 MHz either side of the nearest band: that band kept, no cal_fail | pass, band 6 kept each time |
| cal_fail | No band reaches 5.0 GHz: two searches, cal_fail, parked, never locked | pass, Fail state at 24.25 us |
| slow_vco | Acquisition in the nearest band with the VCO 60 MHz slow and slow by the band's whole reach: no lock before the phase and frequency settle, and in reach lock within 3 us that holds | pass, 60 MHz never locks (VCO 1.08 MHz fast, node P 1.525 V), 49.37 MHz locks 1.48 us into acquisition and holds at 1.399 V |
| outage_track | 2 us outage while tracking: locked falls within 0.2 us, relock within 1.5 us, status.ref_lost sticky | pass, relock 0.717 us |
| outage_search | 1 us outage inside each of the five count windows: the undisturbed band, no cal_fail | pass, band 6 each time |
| outage_shift | 1 us outage during the gear shift: passive acquisition in the held band, no search | pass |
| outage_twice | Two 1 us outages while tracking: relock each time, no loss counted | pass |
| long_outage | 320 us outage: park between 261 and 310 us, relock within 1.5 us in the held band | pass, parked at 308 us, relock 0.960 us |
| missing_edges | One, two and three missing edges in each gear: relock in the held band, no search, no loss counted | pass |
| missing_phase | One and two missing edges in each gear, returning late at eight phases: relock within 1.5 us in the held band, no early lock, no search, no loss counted | pass, slowest 0.724 us passive and 0.711 us multiplier |
| second_loss | A second loss of lock in the band runs the search | pass |
| return_phase | Return at eight phases after 200 ns and once after 2 us: relock within 1.5 us | pass, slowest 0.717 us |
| override | band_override set in band 9 keeps band and lock, then a written neighbour runs with no search | pass, band 10 locks |
| override_search | After a cold lock, a restart and band_override set in each of the five count windows: lock in the band of the finished search, status reads locked, tracking and no cal_fail | pass, band 6 each time |
| override_write | band_override set in the second count window of the first search and the nearest band written: status reads locked, tracking and no cal_fail | pass, band 6 |
| override_outage | band_override held through a restart and a 1 us outage in start-up: Align, no search, tracking within 4 us of the return, no cal_fail | pass, tracking 1.24 us after the return |
| hold_passive | Locks and stays in the passive gear, shifts once the bit is cleared | pass |
| drift_up | Band chosen on the -40 C curves and held while they move to 125 C: lock held, vctrl inside 0.4 to 1.4 V | pass, band 6, vctrl 0.741 to 0.768 V |
| drift_down | The reverse, from 125 C to -40 C | pass, band 7, vctrl 1.068 to 1.072 V |

In every missing-edge case the detector's ref_miss was caught and the lock fell once, and the loop relocked in the held band. No missing-edge case raised ref_lost, and each went through Return on the loss of lock that followed.

The planted fault tests/faults/search_farther.patch (the search keeps the farther band of the fifth count) makes the bench print `failures = 6`, all in nearest_band, with the 21 cases as with the 17 before them (172 s of CPU on a scratch copy under the fault): band 7 or 5 is kept in all four searches, with cal_fail in the two with the target 2 MHz from band 6. With the typical parameters the farther band at the park voltage (band 7, 23.5 MHz off) lies within the one count that cold_lock allows over the nearest band, so cold_lock passes under the fault, and outage_search passes because every search now keeps the same band.

## Failures met

| What failed | Cause | Fix |
| --- | --- | --- |
| The first watchdog case passed a watchdog that flags one unchanged sample | The bench drove fb 3.2 ns after the reference, so no edges coincided | fb is now placed at the swept skew around the reference edge, and the one-sample watchdog then gives 104 false flags |
| The watchdog domain stayed unknown in the first point of the watchdog case | The bench held rst_n low from time zero with clk_fb2 stopped, and a declaration gives no reset edge in simulation | Benches start rst_n high and pull it low, as power-up does |
| Register writes right after reset were lost | The main domain leaves reset two edges after rst_n rises | The bench waits 50 ns after the release |
| The drift cases lost lock once while the curves moved, with made-up test curves 24 MHz apart | The bench moved the curves by 24 MHz in 5 us, far faster than any temperature change, and the multiplier gear could not follow | The curves now move in 40 steps of 1 us |
| The long-outage case found no park within 300 us | 24000 cycles of clk_fb2 last 265 us only at the fastest band, and 307 us in lock | The case runs 320 us and expects the park between 261 and 310 us, and the parameter's reason gives both times |
| slow_vco failed with model/params_tt.svh: with the VCO 30 MHz slow, lock rose 3.61 us after acquisition began, past the 3 us check | Two faults together. The bench's nearest-band search started from a best squared error of 10^12 Hz^2, so it returned band 0 whenever no band lay within 1 MHz of 5.0 GHz at the park voltage. With the typical parameters band 7 is 4.0 MHz off there and band 0 is 320 MHz off, so the case ran in band 0, moved down by 350 MHz, with its lock point at 1.38 V. The same fault left the cold-lock check of the nearer band with nothing to compare (band 0's error is 320 MHz) and moved the nearest_band and override cases to bands 0 and 3. Secondly, the pump started at the phase of the free-running divider. In the failing run fb lagged the reference by about 3.7 ns when the pump came on, so the integrator charged past the lock point to node P near 1.5 V, in the pump's headroom, and the VCO then ran 7.6 MHz fast for 3 us while the phase walked back at 9 ps a cycle | The bench compares the bands' errors directly, and the sequencer passes through Align before every acquisition from the parked loop. The failing case itself (band 0, 30 MHz slow) then locks 1.90 us after acquisition begins |
| With the nearest band found, the 30 MHz slow case could not lock, with Align or without | At tt band 7 rises only 27.7 MHz from the park voltage to 1.4 V, so a VCO 30 MHz slow needs about 1.49 V, outside the window and above the pump's 1.45 V knee, where each UP pulse loses part of its charge. With Align the run ended unlocked after 313 flagged cycles, with the VCO 1.13 MHz fast and node P at 1.51 V | The in-reach case starts at the band's whole reach above the park voltage, taken from the same tuning table |

## outage_search with the revised oscillator's parameters

With model/params_tt.svh generated for the oscillator with 80 fF coupling capacitors and the pump with saturated switches, outage_search failed five checks with the plain count (bench logic, tt parameters). At the park voltage the target lies 16.6 MHz above band 6 and 23.5 MHz below band 7, within one search count (9.8 MHz) of equal distance. The binary steps end on band 7, whose plain count read 510 or 509 (2.4 counts below the target), and the fifth count read band 6 at 514 (1.7 above). A count of 510 ties with 514, and a tie keeps the fourth band, so the undisturbed search kept band 7 and every search rerun after an outage, which read 509, kept band 6. The weighted count of attempt 6 below settled the tie, and the case now passes.

## Attempts on logic_failures

The figures come from the logic bench (model with the real logic, tt parameters of model/params_tt.svh) or from single runs of its slow_vco case, as named.

1. The nearest-band search of the bench was mended alone. slow_vco then ran in band 7, and its 30 MHz case ended unlocked with the VCO 1.00 MHz fast and node P near 1.5 V, because the target lies outside band 7's window at tt. The case still failed its lock check.
2. With the logic unchanged, the slow case was set to band 7's whole reach (27.67 MHz) and started at eight points spread over one beat of fb against the reference (acquisition delayed by 0 to 938 ns in steps of 134 ns). Five of the eight missed the 3 us lock check. Two never locked, and stayed 3.7 to 4.2 MHz fast with node P at 1.51 V. The phase at which the pump starts decides the outcome, so the cause was placed in the logic.
3. Align was added to the sequencer. The original case (band 0, 30 MHz slow) locked 1.90 us into acquisition. Band 7 at its whole reach locked at all eight starting points with 168 to 183 flagged cycles, and with the VCO 15, 20, 24 and 27 MHz slow it locked 0.88, 1.13, 1.59 and 2.41 us into acquisition. The whole bench then printed `failures = 0` and `cases = 17`.

Attempts 4 to 6 were made on outage_search. Their figures come from the logic bench, or from single runs of its outage_search and cold_lock cases with the search's counts printed, as named.

4. The fifth count ran over 256 main cycles and was compared with twice the fourth count, with an 11-bit tap counter. The search grew by 1.64 us and cold_lock tracked at 12.01 us. The bench printed `failures = 3`. One was outage_search: after the outage in window 1 band 7 read 510 (1020 doubled) and band 6 1028, another tie at 4 from 1024, and band 7 was kept. The doubled fourth count moves in steps of two and is no better resolved than before, so the two bands can still read the same distance. The two others were nearest_band searches that ended after the bench's 11 us wait for acquisition, because the longer search no longer fits inside it.
5. The fourth binary step and the fifth count both ran over 256 main cycles, so both bands were read at twice the resolution, with the bench's waits lengthened in a scratch copy to fit the longer search. outage_search passed in a single run of the case, with band 7 at 1019 and band 6 at 1027 or 1028 in all six searches. The two distances differ by only 1.4 counts of 256 cycles against a reading error of up to one count in each band, so a reading of 1020 against 1028 would still tie. The search grew by 3.28 us, and cold_lock tracked at 13.65 us. The idea of counting both bands again over 256 cycles in the fifth step would add 5.0 us and take the model's cold lock from 10.44 to about 15.5 us at tt, past the 15 us limit, so it was not run.
6. Every count was weighted over its 128-cycle window (see Band search), which costs no time. In a single run of outage_search with the counts printed, band 6 read 16435 to 16439 (1.6 to 1.7 counts above the target) and band 7 16302 to 16310 (2.3 to 2.6 counts below) in all six searches, a margin of at least 19 (0.6 of a count), and band 6 was kept each time. The whole bench printed `failures = 0` and `cases = 17`, and cold_lock tracked at 10.37 us in band 6. This met the row.

The model bench at tt (`signoff sim signoff/lakcap.toml model --corner tt`, model with the real logic and parameters from the block runs at tt) was run with the plain count and with the weighted count. cold_lock_us read 10.436 and 10.444, shift_hit_ps 4.50 and 4.53, and relock_us 0.852 and 0.967 us. The plain count locked in band 7, the farther band, at 1.089 V, and the weighted count locks in band 6 at 0.757 V. The slowest relock follows the 1 ms outage, after which node P returns from the park voltage (0.898 V), and band 6 must pull it down by 141 mV where band 7 pulled it up by 191 mV. The relocks after 0.2 and 2 us outages became faster (0.788 to 0.711 us).

The weighted count departs from the architecture's wording, which describes each count as a plain count over 128 main cycles with one count worth 10 MHz. The window, the five counts and the rule that keeps the band whose count is nearer the target are unchanged.

## Missing edges and band_override (design review, C1 to C4)

Running the logic around the model in cases that its bench did not use found four faults, and each now has a case of its own. The figures come from the logic bench (model with the real logic, tt parameters of model/params_tt.svh), run on this logic and on a scratch copy of the logic before the fix, outside the project, with the same bench.

| Case | Logic before the fix | This logic |
| --- | --- | --- |
| missing_phase | fail, 12 of 103 checks: every relock returning 0.738, 0.836 or 0.938 of a period late took 1.63 to 2.12 us | pass, every relock 0.698 to 0.724 us |
| override_search | fail, 7 of 12 checks: the first and second windows froze bands 8 and 4, which had not locked 6 us later, and the third and fourth froze bands 6 and 7, which locked with cal_fail set | pass, band 6 with no cal_fail after each window |
| override_write | fail, 1 of 3 checks: locked in band 6 with cal_fail set | pass |
| override_outage | fail, 3 of 6 checks: in Search 0.18 us after the return | pass, tracking 1.24 us after the return |

The four cases took 49 s of CPU on the logic before the fix. On this logic they add 25 to 40 s to the bench, most of it in missing_phase (about 26 s for its 50 us of simulated time).

C1, one or two missing edges. ref_miss gated the pump and the loss that followed was not counted, but ref_lost never rose, so div16 was not restarted and the loop pulled in from the phase at which the reference came back. The relock grew with that phase, from 0.49 us at 0.062 of a period to 2.11 us at 0.938 in the passive gear and 2.12 us in the multiplier gear. The loss that follows a missing edge now passes through Return, which restarts div16 on a reference edge before the pump runs, as after an outage, and the relock no longer depends on the phase.

C2, cal_fail under band_override. With band_override set during the search and band 6 written, the search counted band 6 in its last windows. Its fourth and fifth counts then read the same band, so the allowance of half their difference was near zero, and band 6, 1.7 counts above the target, was judged a failure that stayed in status while the loop tracked. The search now ends when band_override is set, so no verdict is taken from it, and a lock in acquisition clears cal_fail.

C3, an outage in start-up under band_override. The return from an outage in start-up resumed into the search whatever band_override held, and override_outage found the search running 0.18 us after the return. A search takes 8.7 us, and under band_override it judged the written band from its own counts, as in C2. That return now goes to Align under band_override, and no other path starts a search while the bit is set.

C4, a trial band frozen. The band register followed the running band, so band_override set during a search froze the trial band of that window. It now follows the band kept by the last finished search, or band 8 after reset.

Row `relock` on the model now also takes one and two missing edges with the reference returning 0.836 of a period late, the slowest phase of missing_phase, in one more run of the model bench. The figures come from `signoff sim signoff/lakcap.toml model` at each corner (model with the real logic, parameters from the schematic block runs at that corner), run one corner at a time.

| Corner | relock_us, worst of 26 cases | One missing edge | Two missing edges | CPU of the missing-edge run | CPU of the model bench |
| --- | --- | --- | --- | --- | --- |
| tt | 0.967 us (1 ms outage) | 0.692 us | 0.711 us | 4.7 s | 348 s |
| ss | 1.146 us (1 ms outage) | 0.769 us | 0.775 us | 5.3 s | 353 s |
| ff | 0.890 us (1 ms outage) | 0.692 us | 0.698 us | 3.2 s | 407 s |

With the nominal set of tests/cases/model_nominal.json, one missing edge at that phase relocked in 1.242 us on the logic before the fix and in 0.692 us on this logic, and a unit test in tests/test_model.py holds the figure under 1.0 us.
