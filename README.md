# lakcap

lakcap is a 5.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the transmit clock for 10 Gb/s half-rate serial lanes. It multiplies a 156.25 MHz reference by 32. Its loop filter is a capacitor multiplier: a unity-gain buffer copies the voltage across the series resistor RX onto RY = RX/4, so the 8 pF MIM capacitor acts as 40 pF. A passive gear, with the buffer off and RY open, acquires lock and is kept as a fallback. Every circuit is drawn at transistor level on the SKY130 kit.

```
 ref ─► pfd ──up/dn──► cp ──► node P (vctrl) ──────────────────────► vco ──► outbuf ──► clk_p/clk_n
         ▲    │               │                                      │
         │  lockdet           RX ladder         RY ladder             ▼
         │    ▼               │                 │  (open in         div2 (CML)
         │  phase_bad     node X ── C (MIM)    cmbuf  passive gear)   │
         │                    │      Cp bank    ▲ unity gain          ▼
         │                    └────────────────┘                    div16 (TSPC) ──► fb
         └──────────────────────────────────────────────────────────────────────────┘
 half(ref) ► clk_ref2 (main logic clock)   half(fb) ► clk_fb2 (watchdog)
```

## Results

The table comes from `signoff run signoff/lakcap.toml` as CI ran it on a clean clone of commit 50014cb, at the typical (tt: 1.8 V, 27 C), slow (ss: 1.71 V, 125 C, high resistance and capacitance) and fast (ff: 1.89 V, -40 C, low resistance and capacitance) corners. Every figure is from schematics with estimated wire loads; nothing is drawn yet. The last column names the run. The closed loop is measured in two runs for each gear. The settling run keeps the detector, pump, filter, buffer, lock detector and bias on transistors and replaces the oscillator and dividers by a phase integrator fitted to the oscillator's tuning curve and vctrl load at that corner. The ten-cycle runs have every block on transistors and start in lock. A passive-gear run of 1.2 us on transistors alone would take about 80 minutes, so neither gear runs that way in CI.

| Row | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| VCO lowest frequency, every band, control window 0.4 to 1.4 V (`vco_low`) | at most 4.9 GHz | 4.557 | 4.355 | 4.767 | transistors, bench vco |
| VCO highest frequency, every band, control window 0.4 to 1.4 V (`vco_high`) | at least 5.1 GHz | 5.645 | 5.458 | 5.81 | transistors, bench vco |
| Smallest overlap of adjacent bands, as a share of the narrower band's span (`vco_overlap`) | at least 0.25 band | 0.576 | 0.436 | 0.64 | transistors, bench vco |
| Passive gear locked at typical: largest phase error over the last 16 reference cycles of the settling run (`lock_pass_typical`) | at most 100 ps | 20.5 | not required | not required | settling run: transistors with behavioural oscillator and dividers, bench loop |
| Multiplier gear locked at typical: largest phase error over the last 16 reference cycles of the settling run (`lock_mult_typical`) | at most 100 ps | 18.64 | not required | not required | settling run: transistors with behavioural oscillator and dividers, bench loop |
| Passive gear locked: largest phase error over the last 16 reference cycles of the settling run (`lock_pass`) | at most 100 ps | 20.5 | 82 | 20.02 | settling run: transistors with behavioural oscillator and dividers, bench loop |
| Multiplier gear locked: largest phase error over the last 16 reference cycles of the settling run (`lock_mult`) | at most 100 ps | 18.64 | 1.19 | 40.42 | settling run: transistors with behavioural oscillator and dividers, bench loop |
| Passive gear on transistors: VCO cycles in each feedback period over ten reference cycles (`cycles_pass`) | exactly 32  | 32 | 32 | 32 | transistors alone, ten-cycle runs, bench loop |
| Multiplier gear on transistors: VCO cycles in each feedback period over ten reference cycles (`cycles_mult`) | exactly 32  | 32 | 32 | 32 | transistors alone, ten-cycle runs, bench loop |
| Passive gear on transistors: 1 when a 50 ps phase offset of either sign is corrected in the right direction (`sign_pass`) | at least 1  | 1 | 1 | 1 | transistors alone, ten-cycle runs, bench loop |
| Multiplier gear on transistors: 1 when a 50 ps phase offset of either sign is corrected in the right direction (`sign_mult`) | at least 1  | 1 | 1 | 1 | transistors alone, ten-cycle runs, bench loop |
| Supply power in lock, larger of the two gears, on transistors (`power`) | at most 35 mW | 21.29 | not required | not required | transistors alone, ten-cycle runs, bench loop |
| Lock detector flags with fb at 0 and 60 ps early or late, eight reference cycles each (`lockdet_false`) | at most 0  | 0 | 0 | 0 | transistors, bench pfd |
| Reference cycles left unflagged with fb 400 ps early or late, eight each (`lockdet_missed`) | at most 0  | 0 | 0 | 0 | transistors, bench pfd |
| Flagged main cycles out of 16 with fb 1 MHz fast or slow, the smaller count (`lockdet_offfreq`) | at least 4  | 15 | 15 | 15 | transistors, bench pfd |
| Systematic UP/DN mismatch over 0.4 to 1.4 V (`cp_mismatch`) | at most 1 % | 0.01668 | 0.009071 | 0.01401 | transistors, bench cp |
| UP current at code 2 with vctrl at 0.9 V, from a 20 uA reference (`cp_current`) | 135 to 165 uA | 149.4 | 148.5 | 149.7 | transistors, bench cp |
| Buffer as a follower with RY at code 7 and 0.6 pF: largest output error over 0.4 to 1.4 V (`cmbuf_follow`) | at most 10 mV | 0.3604 | 1.139 | 0.2316 | transistors, bench cmbuf |
| Buffer loop-gain crossover with its load, smallest over 0.4 to 1.4 V (`cmbuf_gbw`) | at least 40 MHz | 65.57 | 50.37 | 82.27 | transistors, bench cmbuf |
| Buffer phase margin with its load, smallest over 0.4 to 1.4 V (`cmbuf_margin`) | at least 60 deg | 70.24 | 74.32 | 65.93 | transistors, bench cmbuf |
| Buffer supply current at 0.9 V input, bias current included (`cmbuf_current`) | at most 200 uA | 188.4 | 193.3 | 185.4 | transistors, bench cmbuf |
| Largest excursion of node P in the 100 ns after the gear edge, cold start with P at 0.5, 0.9 and 1.3 V (`shift_step`) | at most 5 mV | 4.475 | 3.861 | 5.348 | transistors, bench shift |
| Division ratio at the highest band frequency (`div_ratio`) | exactly 32  | 32 | 32 | 32 | transistors, bench div |
| Clock swing, differential peak-to-peak at the far end of the trunk (100 Ohm, 250 fF a side), 0.8 V peak tank drive; the project's own bound for the lanes' CML clock receivers (`outbuf_swing`) | at least 400 mV | 611.5 | 571.6 | 597.4 | transistors, bench outbuf |
| Output buffer supply current, its share of the power budget (`outbuf_current`) | at most 5.0 mA | 3.82 | 3.367 | 4.056 | transistors, bench outbuf |
| Input capacitance a side at the tank's 5 GHz swing, which loads the oscillator's tuning range (`outbuf_cin`) | at most 20 fF | 16.19 | 16.2 | 16.01 | transistors, bench outbuf |
| Every bias output within 20 % of its settled value 2 us after a supply ramp from zero (`bias_startup`) | at least 1  | 1 | 1 | 1 | transistors, bench bias |

The rows of the specification that need the real-number model, the control logic, the noise budget, the static-phase and spur benches, and the drawn pump and buffer are not built yet. They stand as open items in `signoff/pending`, with the one own row that is missed (`shift_step`, 5.35 mV at ff against 5 mV), so the run ends in SIGNOFF OPEN. No release can be cut while they stand.

The lock transient of each gear at tt is in `doc/lock_pass.png` and `doc/lock_mult.png`, and the tuning curves in `doc/vco_tuning.png`. `scripts/plots.py` draws them from the typical-corner runs of the bench loop and the bench vco.

## Using it

You need the tools that this machine carries: ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`. signoff is the project's sign-off command. It runs every bench at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make` | Runs the block benches and the closed loop at the typical corner and writes the plots in `doc/` |
| `make test` | Runs the project's own tests, then `signoff run signoff/lakcap.toml` |

## Layout of the project

| Folder | Contents |
| --- | --- |
| `circuits/` | One SPICE subcircuit per block, with the reason for each size beside the device. `cpbuf.spice` and `pll.spice` are hierarchy files |
| `benches/` | ngspice decks of the block benches, and `loop.py`, the closed-loop bench |
| `lakcap/` | Measurement code: waveform tables, edges, phase error, power and tuning curves |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the specification's locked limits and the list of open items |
| `doc/` | The design review, one note per block on what failed and how it was fixed, and the plots |
