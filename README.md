# Rosebay-Droop

Rosebay-Droop is a supply-droop digitizer for an AI accelerator, built as an analog IP in SKY130. It is a second-order continuous-time delta-sigma modulator with an 8-level quantizer and a 3-bit thermometer output held for a whole clock period (NRZ). It converts a 4 MHz band at 128 MS/s (fast mode) or a 1 MHz band at 32 MS/s (slow mode), both at an oversampling ratio of 16, from a 1.8 V supply (1.62 to 1.98 V) over -20 to 110 °C, with a full scale of 0.8 V peak-to-peak differential.

## Design

```
            Rin            R2
 inp/inn --/\/--+--[ota1]--/\/--+--[ota2]--+--> 7 comparators --> retiming --> d0..d6
                |   C1 bank     |  C2 bank |    (ladder taps)       latches
                +----||---------+--||-/\/--+        ^ clk rise       |  clk fall
                ^               ^      Rz                            |
              dac1            dac2 <---------------------------------+
                              thermometer, NRZ, half a period late
```

Both integrators are active-RC. Each uses a fully differential three-stage amplifier with transconductance and capacitive feedback compensation (TCFC) and its own common-mode feedback. A series resistor Rs in the outer Miller path, sized to 1/gm of the stage it wraps, cancels the right-half-plane zero that otherwise sits near crossover ("A 18-mW, 20-MHz bandwidth, 12-bit continuous-time ΣΔ modulator using a power-efficient multi-stage amplifier", Section 3.1). DAC2 reaches the quantizer both through C2 and directly through Rz, which compensates the half-period loop delay. A beta-multiplier bias with start-up feeds the amplifiers, and a V-to-I converter forces the bench reference across a res_high_po copy of the input resistors, so that the DAC unit current Iu = vref/(7·Rin) tracks them and the mean code equals vin/vref. The common-mode reference vcm = 0.9 V is Iu through 2.25·Rref.

Slow mode multiplies both integrating capacitors by four and divides the amplifier bias by four, and switches Rs, Cm1 and Cm2 inside each amplifier. The 3-bit trim scales both capacitors as C = Cnom·(0.64 + 0.09·code), with code 4 nominal. The IP has no logic.

Every block is a hand-written SPICE subcircuit on the kit's devices under `cells/`, with junction areas on every MOS and estimated wire loads. The levels above the leaf cells (`int1`, `int2`, `quantizer`, `rosebay_droop`) are plain subcircuit files.

| cell | contents |
|---|---|
| ota1, ota2 | TCFC amplifiers with mode-switched Rs, Cm1, Cm2 and CMFB sense pins |
| capbank | MIM integrating capacitors with LVT mode and trim switches |
| comparator | StrongARM with paired signal and reference inputs, SR latch, retiming latch |
| clkbuf | clock buffers for the seven comparators |
| ladder | res_high_po threshold ladder fed by Iu, centred on vcm |
| dac1, dac2 | seven cascoded unit sinks each, switch pairs, drivers, PMOS return sources |
| bias | beta multiplier with start-up and mode-switched outputs |
| vtoi | V-to-I converter, Iu copies and vcm |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| inp, inn | analog input | differential input, common mode 0.9 V, full scale ±vref, 20 kΩ differential load |
| vref | analog input | 0.400 V reference from outside, high impedance |
| clk | digital input | 128 MHz or 32 MHz, 50 % duty; the comparators sample on the rising edge |
| fast | digital input | 1 for 4 MHz at 128 MS/s, 0 for 1 MHz at 32 MS/s |
| trim0, trim1, trim2 | digital input | RC trim, code 4 nominal |
| d0 to d6 | digital output | thermometer code, changing after the falling edge and held for one period |

## Results

RESULTS_TABLE

## Use

The tools are ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command, which is required. Only a run that ends in SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, and a run with open items ends in SIGNOFF OPEN.

The whole modulator converting in fast mode at the typical corner, printing its mean codes, conversion errors and supply power:

    make run

The tests, the sign-off of every configuration in `signoff/` and the list of open items, as CI runs them:

    make test

`make untrimmed` runs the fast-mode DC bench with trim code 4 at ff_hot and ss_hot, the untrimmed extremes, and is not part of CI.

## Verification

Each figure of the specification is printed by a plain ngspice deck under `benches/`, named after the figure's prefix in `signoff/rosebay_droop.limits.toml`. The DC benches hand their code record to `rosebay_droop/dc_codes.py`, which takes the mean of 96 codes after 32 settling cycles for each input. Planted faults under `tests/faults/` must each fail a named row. The project's own review findings are in `doc/design_review.rst` and the design failures met on the way are in `doc/design_notes.rst`.

CI_TIME
