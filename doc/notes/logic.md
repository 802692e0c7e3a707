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
| Acquire | 3 | passive codes, pump on | lock (to shift, or to passive hold), or 235 cycles (3 us) without it |
| Shift | 4 | passive codes, buf_en and cp_pre high | 16 cycles have passed |
| Track | 5 | multiplier codes, RY closed | loss of lock, or hold_passive |
| Passive hold | 6 | passive codes, locked | loss of lock, or hold_passive cleared |
| Fail | 7 | pump off, parked, cal_fail set | a restart write or a reset |
| Return | 8 | pump off, div16 held, band held | the return sequence is done |

Every analog control is registered from the state, so the codes, RY, cp_pre and the buffer change on one main edge without glitches. The last edge of the shift switches RY, the pump, RX and Cp codes to the multiplier column and drops cp_pre together.

The first acquisition timeout runs the search once more. The second sets cal_fail and parks the loop in Fail, so a calibration that cannot succeed ends there. A loss of lock returns to Acquire with the band held. A second loss before 1 ms (78125 cycles) of sustained lock runs the search again. A loss within 0.8 us (63 cycles) of a missing reference edge counts as an outage and is not counted. With band_override set no search runs, and a timeout goes straight to a second acquisition.

## Band search

The bank adds capacitance with the code, so a higher band runs slower. Each of five counts switches the band, waits 9 cycles (0.1 us after the output register) and takes the difference of the tap count over 128 main cycles. The tap runs at f_vco/16 and 128 main cycles last 1.6384 us, so 5.0 GHz counts 512 and one count is 9.8 MHz. Four binary steps start from band 8 and keep a bit when the count is at or above 512. The fifth count takes the neighbour across the target from the fourth band, and the band whose count is nearer 512 is kept. cal_fail is set when the kept count is further from 512 than half the difference of the two counts plus one. The difference of two neighbouring counts is the local band step, so the rule holds whatever the step at the corner, and it fails only when the target lies outside the bands.

## Lock detection

Lock is declared after 32 consecutive main cycles without a flag, and lost after 4 flagged cycles in the last 16. The lock flag and the counters are cleared asynchronously by ref_lost, so a stopped main clock never holds locked high.

## Reference outages

The missing-edge flag ref_miss gates pump_en low combinationally while it is high. The watchdog compares successive clk_fb2 samples of the 2-bit Gray count of clk_ref2 and sets ref_lost after two unchanged samples. In lock the two clocks can rise together, and a sample then reads either the old or the new count, but two unchanged samples need the count to stop for more than a clk_fb2 period. ref_lost stays set until the main domain acknowledges it. ref_lost gates pump_en, buf_en and ry_en low directly and clears the lock.

The outage timer counts clk_fb2 cycles while ref_lost is set and raises park after 24000 of them. The leakage taken is 2 nA into 10.45 pF (the integrator and 0.45 pF on node P), which moves node P by 50 mV in 261 us, and 24000 cycles last 265 us at the fastest band (90.6 MHz) and 307 us in lock. The count must be set again from the leakage of the pump and filter measured at 125 C.

When the reference returns, the first main edge sees ref_lost. The sequencer enters Return, raises restart to hold div16 and acknowledges the watchdog, which clears it asynchronously while div16 is held. Once ref_lost has fallen in the main domain it drops the acknowledgement, then restart, and div16 releases itself on the next reference edge. Four cycles later the pump is released. An outage in Start-up or Search restarts the search from its first count, so no count window that the outage touched is used. An outage in Acquire, Shift, Track or Passive hold resumes in Acquire with the passive codes and the band held, and an outage in Fail stays there.

## Registers

| Address | Register | Bits | Reset |
| --- | --- | --- | --- |
| 0 | ctrl | 3 restart (write only, self-clearing), 2 band_override, 1 hold_passive, 0 enable | enable |
| 1 | passive | 7:6 cp, 5:3 rx, 2:0 icp | cp 0, rx 1, icp 2 |
| 2 | multiplier | as passive | cp 3, rx 6, icp 1 |
| 3 | band | 3:0 override value, which follows the running band while band_override is clear | 8 |
| 4 | status | 7:4 state, 3 cal_fail, 2 ref_lost (sticky, cleared by writing bit 2), 1 gear, 0 locked | read only |

## Verification

The reset test (bench `reset`) runs the logic in Icarus from power-up with every input defined and every clock running, releases rst_n and reads every output at each read address. It prints `unknown_outputs`.

The logic bench (bench `logic`) closes the loops around the real-number model, one scenario per simulation. It takes the typical parameters of `model/params_tt.svh`, and until that file is generated the nominal set of `tests/cases/model_nominal.json`, and prints which. The synchronisers model the kit flip-flop in simulation only (`LAKCAP_GATE_DELAYS`): the source changes 0.30 ns after its clock, and a change inside a 0.20 ns setup and hold window samples either value at random, with a fixed seed. The watchdog case runs the logic alone with both clocks made by half dividers of 0.30 ns delay, at both half-divider phases, over 101 skews from -1 to 1 ns. Every model case also fails on a ref_lost that comes more than 200 ns after the last stop or missing edge.

## Results

The table comes from one run of `python3 benches/logic.py` (model with the real logic). model/params_tt.svh was not generated yet, so the run used the nominal set of tests/cases/model_nominal.json, in which band 8 reaches 5.0 GHz at 0.9 V. The drift cases used the schematic tuning curves of model/vco_curves_tt.txt (tt, -40 and 125 C). The run took 133 s of CPU time and printed `failures = 0` and `cases = 17`.

| Case | What it checks | Result |
| --- | --- | --- |
| watchdog_skew | No ref_lost in lock over 202 points (two half-divider phases, skew -1 to 1 ns), ref_lost within 70 ns of a stop | pass, slowest detection 54.7 ns |
| cold_lock | Tracking within 15 us, the nearer band, vctrl inside 0.45 to 1.35 V, phase error under 100 ps | pass, tracking at 10.02 us in band 8 |
| nearest_band | Target 2 and 15 MHz either side of a band: that band kept, no cal_fail | pass |
| cal_fail | No band reaches 5.0 GHz: two searches, cal_fail, parked, never locked | pass, Fail state at 24.10 us |
| slow_vco | Acquisition starts 60 and 30 MHz slow in the held band: no lock before the phase and frequency settle | pass, both lock on target |
| outage_track | 2 us outage while tracking: locked falls within 0.2 us, relock within 1.5 us, status.ref_lost sticky | pass, relock 0.704 us |
| outage_search | 1 us outage inside each of the five count windows: the undisturbed band, no cal_fail | pass |
| outage_shift | 1 us outage during the gear shift: passive acquisition in the held band, no search | pass |
| outage_twice | Two 1 us outages while tracking: relock each time, no loss counted | pass |
| long_outage | 320 us outage: park between 261 and 310 us, relock within 1.5 us in the held band | pass, parked at 308 us, relock 0.704 us |
| missing_edges | One, two and three missing edges in each gear: relock in the held band, no search, no loss counted | pass |
| second_loss | A second loss of lock in the band runs the search | pass |
| return_phase | Return at eight phases after 200 ns and once after 2 us: relock within 1.5 us | pass, slowest 0.704 us |
| override | band_override set in band 11 keeps band and lock, then a written neighbour runs with no search | pass |
| hold_passive | Locks and stays in the passive gear, shifts once the bit is cleared | pass |
| drift_up | Band chosen on the -40 C curves and held while they move to 125 C: lock held, vctrl inside 0.4 to 1.4 V | pass, band 6, vctrl 0.774 to 0.816 V |
| drift_down | The reverse, from 125 C to -40 C | pass, band 7, vctrl 1.091 to 1.094 V |

In every missing-edge case the detector's ref_miss was caught and the lock fell once, and the loop relocked in the held band. Three missing edges also raised ref_lost, so that case went through the return sequence.

The planted fault tests/faults/search_farther.patch (the search keeps the farther band of the fifth count) fails cold_lock, nearest_band and outage_search.

## Failures met

| What failed | Cause | Fix |
| --- | --- | --- |
| The first watchdog case passed a watchdog that flags one unchanged sample | The bench drove fb 3.2 ns after the reference, so no edges coincided | fb is now placed at the swept skew around the reference edge, and the one-sample watchdog then gives 104 false flags |
| The watchdog domain stayed unknown in the first point of the watchdog case | The bench held rst_n low from time zero with clk_fb2 stopped, and a declaration gives no reset edge in simulation | Benches start rst_n high and pull it low, as power-up does |
| Register writes right after reset were lost | The main domain leaves reset two edges after rst_n rises | The bench waits 50 ns after the release |
| The drift cases lost lock once while the curves moved, with made-up test curves 24 MHz apart | The bench moved the curves by 24 MHz in 5 us, far faster than any temperature change, and the multiplier gear could not follow | The curves now move in 40 steps of 1 us |
| The long-outage case found no park within 300 us | 24000 cycles of clk_fb2 last 265 us only at the fastest band, and 307 us in lock | The case runs 320 us and expects the park between 261 and 310 us, and the parameter's reason gives both times |
