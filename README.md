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

The figures below come from the last full CI run, `signoff run signoff/rosebay_droop.toml` in a fresh clone, on the schematics (no block is drawn yet), at the four corners of the locked limits: tt (1.8 V, 27 °C, trim 4), ss_cold (1.62 V, −20 °C, trim 2), ss_hot (1.62 V, 110 °C, trim 1) and ff_hot (1.98 V, 110 °C, trim 7). Worst is the worst corner's value, and the mismatch rows give the sigma of 30 fixed-seed samples. No figure comes from an extracted layout or from the model yet.

| row | figure | limit | tt | worst | source |
|---|---|---|---|---|---|
| ota1_ugf | OTA1 loop unity-gain frequency, fast mode | ≥ 150 MHz | 297.7 MHz | 218.1 MHz (ss_hot) | schematic |
| ota1_pm | OTA1 loop phase margin, fast mode | ≥ 50° | 92.1° | 82.1° (ff_hot) | schematic |
| ota1_pm_slow | OTA1 loop phase margin, slow mode | ≥ 50° | 93.0° | 89.4° (ff_hot) | schematic |
| ota1_cm_pm | OTA1 CMFB loop phase margin, fast mode | ≥ 45° | 56.1° | 49.4° (ff_hot) | schematic |
| ota1_cm_pm_slow | OTA1 CMFB loop phase margin, slow mode | ≥ 45° | 70.7° | 69.9° (ff_hot) | schematic |
| rs_pm_gain (stretch) | phase margin gained by Rs, fast mode | ≥ 15° | 30.5° | 24.7° (ff_hot) | schematic |
| ota2_pm | OTA2 loop phase margin, fast mode | ≥ 50° | 68.7° | 62.2° (ff_hot) | schematic |
| ota2_pm_slow | OTA2 loop phase margin, slow mode | ≥ 50° | 72.9° | 64.5° (ff_hot) | schematic |
| ota2_cm_pm | OTA2 CMFB loop phase margin, fast mode | ≥ 45° | 102.0° | 97.8° (ff_hot) | schematic |
| ota2_cm_pm_slow | OTA2 CMFB loop phase margin, slow mode | ≥ 45° | 90.1° | 88.8° (ff_hot) | schematic |
| vtoi_pm | V-to-I loop phase margin | ≥ 45° | 64.7° | 64.6° (ff_hot) | schematic |
| bias_startup | bias settling after a 100 µs supply ramp | ≤ 10 µs | 0 µs | 0 µs | schematic |
| bias_live | final bias current against the live operating point | ≤ 5 % | below 0.001 % | below 0.001 % | schematic |
| comp_offset_sigma | centre comparator offset sigma | ≤ 0.2 LSB | 0.082 LSB | 0.098 LSB (ss_cold) | schematic, 30 samples |
| comp_offset_top_sigma | +3 LSB comparator offset sigma | ≤ 0.2 LSB | 0.107 LSB | 0.143 LSB (ss_cold) | schematic, 30 samples |
| comp_offset_bottom_sigma | −3 LSB comparator offset sigma | ≤ 0.2 LSB | 0.104 LSB | 0.142 LSB (ss_hot) | schematic, 30 samples |
| comp_decision | comparator decision and SR latch | ≤ 2.5 ns | 0.39 ns | 0.76 ns (ss_cold) | schematic |
| dc_fast_pos | fast mode, +0.5 of full scale, mean-code error | ≤ 1 % FS | 0.35 % | 0.40 % (ss_hot) | schematic |
| dc_fast_neg | fast mode, −0.5 of full scale, mean-code error | ≤ 1 % FS | 0.25 % | 0.25 % (tt) | schematic |
| loop_delay | falling clock edge to DAC1 switching | ≤ 0.78 ns | 0.29 ns | 0.43 ns (ss_cold) | schematic |
| power_fast | supply power, fast mode, tt only | ≤ 11 mW | 6.47 mW | | schematic |
| dc_slow_pos | slow mode, +0.5 of full scale, tt only | ≤ 1 % FS | 0.050 % | | schematic |
| dc_slow_neg | slow mode, −0.5 of full scale, tt only | ≤ 1 % FS | 0.050 % | | schematic |
| sndr_fast, sndr_slow, model_gain | model rows | | not built | | model |

The same run caught both planted faults (Rs ten times too long in ota1, and a start-up circuit that never acts). Figures from the loop benches that are printed but not held to a limit, such as OTA1's DC gain of 70.2 dB at tt and its input noise of 7.5 nV/√Hz at 1 MHz against 18.2 nV/√Hz of the input resistors (a `.noise` estimate), are printed by `ota1_loop` in the same run. The rows not met yet, with their reasons, are in `signoff/pending`, which CI prints.

The design is not finished. OTA2's closed-loop lag on the direct step measured 2.2 ns at tt (0.28 T, a scratch transient of the int2 schematic with its real loads), against the 0.05 T the loop compensation assumes, so the total loop delay lies past the range in which Rz and a2 can compensate it. The modulator converts DC within the limits at every corner, but its noise transfer function is not the designed one, which the model will have to show. `doc/design_notes.rst` has the details.

## Use

The tools are ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command, which is required. Only a run that ends in SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, and a run with open items ends in SIGNOFF OPEN.

The whole modulator converting in fast mode at the typical corner, printing its mean codes, conversion errors and supply power:

    make run

The tests, the sign-off of every configuration in `signoff/` and the list of open items, as CI runs them:

    make test

`make untrimmed` runs the fast-mode DC bench with trim code 4 at ff_hot and ss_hot, the untrimmed extremes, and is not part of CI.

## Verification

Each figure of the specification is printed by a plain ngspice deck under `benches/`, named after the figure's prefix in `signoff/rosebay_droop.limits.toml`. The DC benches hand their code record to `rosebay_droop/dc_codes.py`, which takes the mean of 96 codes after 32 settling cycles for each input. Planted faults under `tests/faults/` must each fail a named row. The project's own review findings are in `doc/design_review.rst` and the design failures met on the way are in `doc/design_notes.rst`.

The last full CI run (`.ci/run` in a fresh clone with an empty HOME) took 1120 s of wall time on 8 cores.
