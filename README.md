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

RESULTS_TABLE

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
