# VCO design notes

All figures here are from the schematic, from the vco bench unless another run is named.

## Pair too weak to start

The first cut used a 24 um cross-coupled pair. It rang down after the kick instead of oscillating. The pair's source sits near 0.9 V, so body effect lifts the threshold and 1.5 mA needed over 1 V of gate drive, which left too little gm against the tank loss. The pair was widened to 72 um (24 fingers of 3 um).

## Band switch pull-ups loaded the tank

The open band switches had their nodes pulled to vdd through minimum-length PMOS. Fifteen of them in parallel on each side cut the tank's differential peak impedance from about 300 to 240 Ohm in an AC run of the tank alone at tt. The pull-ups are now 4 um long.

## Varactor loss

The kit's accumulation varactor has a Q of only 1.5 to 3 at 5 GHz for a 5 by 0.5 um device in its transition region, from the well resistance in the model. A 0.3 um length doubles that. The varactors still take a sizeable share of the tank loss, so the single-ended swing is about 0.23 V at 3 mA (scratch start-up run, tt, band 8 at 1.15 V).

## Node P capacitance over its allowance

The varactors put 0.33 pF on vctrl at 0.9 V at tt (0.27 pF at ss, 0.41 pF at ff), against the 0.3 pF that node P may carry in all. This is not met, and it can't be met with two-terminal varactors at this Kvco. Between vctrl and 1.4 V, the varactor charge seen on vctrl must change by at least twice the change of one tank side's capacitance, which for 150 MHz/V at 5.0 GHz is about 0.24 pF x (1.4 - vctrl). The remainder is the varactors' minimum capacitance (about 3 fF per 5 by 0.3 um device, 40 devices) and the top bias level, which is still in its transition at 1.4 V. The loop filter plan has to take the measured values, or Kvco has to come down.

## Kick from an initial condition diverged at ff

The first bench started each run from `.ic` values 50 mV either side of 1.8 V. At ff (1.89 V) that left 90 mA in the coil at the first step, and the varactor model's cosh overflowed in band 1 at 0.4 V. The bench now starts from the true operating point and kicks the tank with a 1 mA, 100 ps current pulse.

## Open items

- Kvco flattens at the top of the window at ss. In band 5 the last segment (1.2 to 1.4 V) is 79 MHz/V against a band mean of 118 MHz/V, so the spread is 33 % (vco, ss) against the 15 % aim. The highest bias level is vdd, and the ss varactor turns over about 0.1 V lower, so too few devices are still tuning at 1.4 V. Moving devices from the lowest level to the vdd level is the next step.
- The varactor gate bias settles through 93 kOhm with a time constant near 0.1 us. The bench measures 4 to 11 ns after the kick, so its frequencies read about 20 MHz high at tt against a 40 ns run (scratch start-up run, band 8 at 1.15 V).
- The band step near 5.0 GHz is about 80 MHz at tt, a little above the 70 MHz aimed for.
