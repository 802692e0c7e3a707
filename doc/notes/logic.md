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
| Search | 2 | pump off, parked at 0.9 V, band stepped by the search | the search is done |
| Align | 9 | pump off, parked, div16 held for 2 cycles and then released | 4 cycles after the release |
| Acquire | 3 | passive codes, pump on | lock (to shift, or to passive hold), or 235 cycles (3 us) without it |
| Shift | 4 | passive codes, buf_en and cp_pre high | 16 cycles have passed |
| Track | 5 | multiplier codes, RY closed | loss of lock, or hold_passive |
| Passive hold | 6 | passive codes, locked | loss of lock, or hold_passive cleared |
| Fail | 7 | pump off, parked, cal_fail set | a restart write or a reset |
| Return | 8 | pump off, div16 held, band held | the return sequence is done |

Start-up leaves for Search, or for Align when band_override is set, and Search always leaves for Align.

Every analog control is registered from the state, so the codes, RY, cp_pre and the buffer change on one main edge without glitches. The last edge of the shift switches RY, the pump, RX and Cp codes to the multiplier column and drops cp_pre together.

Align starts the pump from the parked loop with div16 in phase with the reference. It holds div16 for two cycles and acknowledges the watchdog meanwhile, as the return sequence does, because clk_fb2 stops with div16. div16 then releases itself on the next reference edge, so its first fb edge follows that edge by the divider delay, and the pump is released four cycles later. Without Align the pump starts at whatever phase the free-running divider has, up to a whole reference cycle, and a large frequency error then drives the integrator past its lock point (see Failures met).

The first acquisition timeout runs the search once more. The second sets cal_fail and parks the loop in Fail, so a calibration that cannot succeed ends there. A loss of lock returns to Acquire with the band held. A second loss before 1 ms (78125 cycles) of sustained lock runs the search again. A loss within 0.8 us (63 cycles) of a missing reference edge counts as an outage and is not counted. With band_override set no search runs, and a timeout goes straight to a second acquisition.

## Band search

The bank adds capacitance with the code, so a higher band runs slower. Each of five counts switches the band, waits 9 cycles (0.1 us after the output register) and takes the difference of the tap count over 128 main cycles. The tap runs at f_vco/16 and 128 main cycles last 1.6384 us, so 5.0 GHz counts 512 and one count is 9.8 MHz. Four binary steps start from band 8 and keep a bit when the count is at or above 512. The fifth count takes the neighbour across the target from the fourth band, and the band whose count is nearer 512 is kept. cal_fail is set when the kept count is further from 512 than half the difference of the two counts plus one. The difference of two neighbouring counts is the local band step, so the rule holds whatever the step at the corner, and it fails only when the target lies outside the bands.

## Lock detection

Lock is declared after 32 consecutive main cycles without a flag, and lost after 4 flagged cycles in the last 16. The lock flag and the counters are cleared asynchronously by ref_lost, so a stopped main clock never holds locked high.

## Reference outages

The missing-edge flag ref_miss gates pump_en low combinationally while it is high. The watchdog compares successive clk_fb2 samples of the 2-bit Gray count of clk_ref2 and sets ref_lost after two unchanged samples. In lock the two clocks can rise together, and a sample then reads either the old or the new count, but two unchanged samples need the count to stop for more than a clk_fb2 period. ref_lost stays set until the main domain acknowledges it. ref_lost gates pump_en, buf_en and ry_en low directly and clears the lock.

The outage timer counts clk_fb2 cycles while ref_lost is set and raises park after 24000 of them. The leakage taken is 2 nA into 10.45 pF (the integrator and 0.45 pF on node P), which moves node P by 50 mV in 261 us, and 24000 cycles last 265 us at the fastest band (90.6 MHz) and 307 us in lock. The count must be set again from the leakage of the pump and filter measured at 125 C.

When the reference returns, the first main edge sees ref_lost. The sequencer enters Return, raises restart to hold div16 and acknowledges the watchdog, which clears it asynchronously while div16 is held. Once ref_lost has fallen in the main domain it drops the acknowledgement, then restart, and div16 releases itself on the next reference edge. Four cycles later the pump is released. An outage in Start-up or Search restarts the search from its first count, so no count window that the outage touched is used. An outage in Align, Acquire, Shift, Track or Passive hold resumes in Acquire with the passive codes and the band held, and an outage in Fail stays there.

## Registers

| Address | Register | Bits | Reset |
| --- | --- | --- | --- |
| 0 | ctrl | 3 restart (write only, self-clearing), 2 band_override, 1 hold_passive, 0 enable | enable |
| 1 | passive | 7:6 cp, 5:3 rx, 2:0 icp | cp 0, rx 1, icp 2 |
| 2 | multiplier | as passive | cp 3, rx 6, icp 1 |
| 3 | band | 3:0 override value, which follows the running band while band_override is clear | 8 |
| 4 | status | 7:4 state, 3 cal_fail, 2 ref_lost (sticky, cleared by writing bit 2), 1 gear, 0 locked | read only |

## Verification

The reset test (bench `reset`) runs the logic in Icarus from power-up with every input defined and every clock running, releases rst_n and reads every output at each read address. It prints `unknown_outputs`. A unit test in tests/test_rtl.py runs the logic alone through Align under band_override and expects one restart pulse of 2 cycles, 4 cycles from its end to the pump start, and the loop parked throughout.

The logic bench (bench `logic`) closes the loops around the real-number model, one scenario per simulation. It takes the typical parameters of `model/params_tt.svh`, and until that file is generated the nominal set of `tests/cases/model_nominal.json`, and prints which. The synchronisers model the kit flip-flop in simulation only (`LAKCAP_GATE_DELAYS`): the source changes 0.30 ns after its clock, and a change inside a 0.20 ns setup and hold window samples either value at random, with a fixed seed. The watchdog case runs the logic alone with both clocks made by half dividers of 0.30 ns delay, at both half-divider phases, over 101 skews from -1 to 1 ns. Every model case also fails on a ref_lost that comes more than 200 ns after the last stop or missing edge.

The bench takes the band nearest 5.0 GHz at the park voltage from the parameters' tuning table. The slow_vco case starts acquisition in that band under band_override with the VCO slow by two amounts. At 60 MHz the band cannot reach the target, and the case checks that the detector flags the loop and that no lock rises before the phase and frequency settle. The second amount is the band's whole reach above the park voltage (its rise from park_v to 1.4 V), the largest error that the band can still take up inside the 0.4 to 1.4 V window. There lock must rise within the 3 us of one acquisition, and 2 us later the loop must still be locked in the multiplier gear with no fall of lock between.

## Results

The table comes from one run of `signoff sim signoff/lakcap.toml logic` (model with the real logic), with the typical parameters of model/params_tt.svh, in which band 7 is nearest 5.0 GHz at the park voltage (4.0 MHz above it). The drift cases used the schematic tuning curves of model/vco_curves_tt.txt (tt, -40 and 125 C). The run printed `failures = 0` and `cases = 17`, and 193 s of CPU time on a machine loaded to about 10 processes on 8 cores. In alternating runs on that machine the bench took 162 and 180 s, and the previous logic and bench 173 and 179 s. The filter model now keeps 64 table slots in place of 16, which cuts its table builds in the relock cases by three to six times (missing_edges from 18716 to 6237, return_phase from 32993 to 5312), so the bench costs no more than before Align.

| Case | What it checks | Result |
| --- | --- | --- |
| watchdog_skew | No ref_lost in lock over 202 points (two half-divider phases, skew -1 to 1 ns), ref_lost within 70 ns of a stop | pass, slowest detection 54.7 ns |
| cold_lock | Tracking within 15 us, the nearer band, vctrl inside 0.45 to 1.35 V, phase error under 100 ps | pass, tracking at 10.30 us in band 7, 18 ps |
| nearest_band | Target 2 and 15 MHz either side of the nearest band: that band kept, no cal_fail | pass, band 7 kept each time |
| cal_fail | No band reaches 5.0 GHz: two searches, cal_fail, parked, never locked | pass, Fail state at 24.25 us |
| slow_vco | Acquisition in the nearest band with the VCO 60 MHz slow and slow by the band's whole reach: no lock before the phase and frequency settle, and in reach lock within 3 us that holds | pass, 60 MHz never locks (VCO 26.1 MHz slow, node P 1.69 V), 27.67 MHz locks 2.36 us into acquisition and holds at 1.393 V |
| outage_track | 2 us outage while tracking: locked falls within 0.2 us, relock within 1.5 us, status.ref_lost sticky | pass, relock 0.768 us |
| outage_search | 1 us outage inside each of the five count windows: the undisturbed band, no cal_fail | pass |
| outage_shift | 1 us outage during the gear shift: passive acquisition in the held band, no search | pass |
| outage_twice | Two 1 us outages while tracking: relock each time, no loss counted | pass |
| long_outage | 320 us outage: park between 261 and 310 us, relock within 1.5 us in the held band | pass, parked at 308 us, relock 0.896 us |
| missing_edges | One, two and three missing edges in each gear: relock in the held band, no search, no loss counted | pass |
| second_loss | A second loss of lock in the band runs the search | pass |
| return_phase | Return at eight phases after 200 ns and once after 2 us: relock within 1.5 us | pass, slowest 0.768 us |
| override | band_override set in band 10 keeps band and lock, then a written neighbour runs with no search | pass, band 11 cannot lock and ends in Fail |
| hold_passive | Locks and stays in the passive gear, shifts once the bit is cleared | pass |
| drift_up | Band chosen on the -40 C curves and held while they move to 125 C: lock held, vctrl inside 0.4 to 1.4 V | pass, band 6, vctrl 0.774 to 0.816 V |
| drift_down | The reverse, from 125 C to -40 C | pass, band 6, vctrl 0.774 to 0.818 V |

In every missing-edge case the detector's ref_miss was caught and the lock fell once, and the loop relocked in the held band. No missing-edge case raised ref_lost, so none went through the return sequence.

The planted fault tests/faults/search_farther.patch (the search keeps the farther band of the fifth count) makes the bench print `failures = 56`, in cold_lock, nearest_band, outage_search and nine other cases that begin with a search.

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

## Attempts on logic_failures

The figures come from the logic bench (model with the real logic, tt parameters of model/params_tt.svh) or from single runs of its slow_vco case, as named.

1. The nearest-band search of the bench was mended alone. slow_vco then ran in band 7, and its 30 MHz case ended unlocked with the VCO 1.00 MHz fast and node P near 1.5 V, because the target lies outside band 7's window at tt. The case still failed its lock check.
2. With the logic unchanged, the slow case was set to band 7's whole reach (27.67 MHz) and started at eight points spread over one beat of fb against the reference (acquisition delayed by 0 to 938 ns in steps of 134 ns). Five of the eight missed the 3 us lock check. Two never locked, and stayed 3.7 to 4.2 MHz fast with node P at 1.51 V. The phase at which the pump starts decides the outcome, so the cause was placed in the logic.
3. Align was added to the sequencer. The original case (band 0, 30 MHz slow) locked 1.90 us into acquisition. Band 7 at its whole reach locked at all eight starting points with 168 to 183 flagged cycles, and with the VCO 15, 20, 24 and 27 MHz slow it locked 0.88, 1.13, 1.59 and 2.41 us into acquisition. The whole bench then printed `failures = 0` and `cases = 17`.

## outage_search with the revised oscillator's parameters

With model/params_tt.svh generated for the oscillator with 80 fF coupling capacitors and the pump with saturated switches, outage_search fails five checks (bench logic, tt parameters). At the park voltage the target lies 16.6 MHz above band 6 and 23.5 MHz below band 7, within one search count (9.8 MHz) of equal distance. The undisturbed search keeps band 7, and the search that reruns after an outage in any of the five windows keeps band 6, which is the nearer band. The check asks for the undisturbed search's band, while the search promises the nearer band within one count. The case stays in as a listed miss, and no attempt on it is recorded yet. A longer count window, or a count that repeats the last comparison between the two nearest bands, would settle such ties.
