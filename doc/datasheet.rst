Rosebay-Droop datasheet
=======================

Rosebay-Droop digitizes supply droop for an AI accelerator. It is a second-order continuous-time delta-sigma modulator in SKY130 with an 8-level flash quantizer and a 3-bit thermometer output held for a whole clock period (NRZ). Two active-RC integrators use three-stage TCFC amplifiers, each with its own common-mode feedback and a series Rs in the outer Miller path. Thermometer-coded current-steering DACs feed both summing nodes, and DAC2 reaches the quantizer both through C2 and directly through Rz, which compensates the loop delay, and a resistor from each output of the second integrator to the opposite summing node of the first moves the noise-transfer zeros to 0.58 of the band edge. A V-to-I converter makes the DAC unit current from the external reference across a copy of the input resistors, so the conversion gain follows vref and not the resistor corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V nominal
   * - inp, inn
     - analog input
     - differential input at 0.9 V common mode, full scale ±vref, 10 kΩ to each summing node
   * - vref
     - analog input
     - 0.400 V reference, high impedance
   * - clk
     - digital input
     - sampling clock at 50 % duty, sampled on the rising edge
   * - fast
     - digital input
     - 1 for fast mode, 0 for slow mode
   * - trim0, trim1, trim2
     - digital input
     - RC trim code, 4 nominal
   * - d0 to d6
     - digital output
     - thermometer code, changing after the falling clock edge and held for one period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - −20 °C
     - 27 °C
     - 110 °C
   * - reference vref
     -
     - 0.400 V
     -
   * - input common mode
     -
     - 0.9 V
     -
   * - full scale, differential
     -
     - 0.8 V peak to peak
     -

Modes
-----

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fast mode (fast = 1)
     - Slow mode (fast = 0)
   * - sample rate
     - 128 MS/s
     - 32 MS/s
   * - signal band
     - 4 MHz
     - 1 MHz
   * - oversampling ratio
     - 16
     - 16
   * - integrating capacitors at code 4
     - C1 = 0.78 pF, C2 = 1.5625 pF
     - four times fast mode
   * - first-integrator amplifier bias
     - nominal
     - half of nominal
   * - second-integrator amplifier bias
     - nominal
     - nominal
   * - noise-transfer zero
     - 2.32 MHz
     - 0.58 MHz

The code is valid after each falling clock edge. A code of n ones stands for an output of (2n − 7)/7 of full scale, and the mean code over a record equals vin/vref.

Performance
-----------

The present design, with equal DAC edges and a wake-up lead-in in every conversion bench, has not been through a full CI run, and the figures below come from the earlier designs that each paragraph names. In a clean-clone CI run of commit 9fae0e9 that was stopped before its end, ``dc_fast`` (schematic with the extracted ota1) gave mean-code errors of at most 0.24 % of full scale, 6.48 mW at tt, a loop delay of 0.212 to 0.405 ns, a model gain within 0.60 %, and wake-up times of 22 to 39 cycles at the four corners.

Each figure below comes from one run of ``.ci/run`` in a fresh clone (commit f14669d), on the design before the resonator, the 1.3 % longer Rref and the slow-mode bias change, and has not been taken again from a later run. The design before the DAC edge and wake-up changes gave 0.25 % and 0.05 % of full scale at tt and 0.54 % at worst (ff_hot), 6.34 mW at tt, a loop delay of 0.29 ns at tt and 0.43 ns at ss_cold, and a model gain within 0.60 % at tt and 1.20 % at ff_hot, from the ``dc_fast`` runs of the last CI run (commit 1402058, schematic with the extracted ota1). The table covers the four locked corners: tt (1.8 V, 27 °C, trim 4), ss_cold (1.62 V, −20 °C, trim 2), ss_hot (1.62 V, 110 °C, trim 1) and ff_hot (1.98 V, 110 °C, trim 7). The run column says whether the figure comes from the model, from schematics or from the extracted layout of ota1. Rows with samples give the worst sample, or the statistic that the row names, of fixed-seed mismatch runs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 20 22

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
     - Run
   * - first-integrator amplifier, loop unity-gain frequency (Tian), fast mode
     - ≥ 150 MHz
     - 272.7 MHz
     - 197.9 MHz (ss_hot)
     - extracted ota1 in the schematic network
   * - the same amplifier, loop phase margin, fast mode
     - ≥ 50°
     - 90.0°
     - 80.2° (ff_hot)
     - extracted ota1
   * - the same, slow mode
     - ≥ 50°
     - 89.7°
     - 87.2° (ff_hot)
     - extracted ota1
   * - the same, common-mode loop, fast and slow mode
     - ≥ 45°
     - 63.6°, 74.7°
     - 59.6° (ff_hot), 74.7° (tt)
     - extracted ota1
   * - phase margin that Rs gains over Rs shorted (stretch)
     - ≥ 15°
     - 28.3°
     - 23.3° (ff_hot)
     - extracted ota1
   * - second-integrator amplifier, loop phase margin, fast and slow mode
     - ≥ 50°
     - 75.3°, 70.8°
     - 70.2° (ss_cold), 63.1° (ff_hot)
     - schematic
   * - mean of 96 codes after 32, fast mode, ±0.5 of full scale
     - ≤ 1 % FS
     - 0.10 %, 0.05 %
     - 0.39 % (ff_hot)
     - schematic, ota1 extracted
   * - the same, slow mode, tt only
     - ≤ 1 % FS
     - 0.10 %, 0.10 %
     -
     - schematic, ota1 extracted
   * - comparator offset sigma at the centre, +3 and −3 LSB thresholds, 30 samples, untrimmed
     - ≤ 0.2 LSB
     - 0.076, 0.114, 0.124 LSB
     - 0.156 LSB (ss_hot, −3 LSB)
     - schematic
   * - SNDR, fast mode, −6 dBFS tone, five mismatch samples
     - ≥ 54 dB
     - 56.7 dB
     - 55.1 dB (ss_hot)
     - model
   * - SNDR, slow mode, the same
     - ≥ 54 dB
     - 56.8 dB
     - 56.4 dB (ff_hot)
     - model
   * - SNDR, fast mode (stretch)
     - ≥ 57 dB
     - 56.7 dB
     - 55.1 dB (ss_hot), not met
     - model
   * - mean-code gain, model against transistors
     - ≤ 2 %
     - 0.30 %
     - 0.90 % (ff_hot)
     - model and schematic, ota1 extracted
   * - power, fast mode
     - ≤ 11 mW at tt
     - 6.33 mW
     -
     - schematic, ota1 extracted
   * - delay from the falling clock edge to DAC1 switching
     - ≤ 0.78 ns
     - 0.29 ns
     - 0.43 ns (ss_cold)
     - schematic, ota1 extracted
   * - OTA2 lag on the direct step, fast and slow mode (not met)
     - ≤ 0.05 T
     - 0.082 T, 0.083 T
     - 0.111 T, 0.097 T (ss_hot)
     - schematic, ota1 extracted

The SNDR rows take an 8192-sample record with the tone in bin 67 (1.05 MHz in fast mode) and a Blackman-Harris window. Each model run takes its block figures from simulations of the same corner and mismatch sample, and adds the thermal noise of the input resistors, OTA1 and DAC1 as a ``.noise`` estimate, and 5 ps rms of jitter on the DAC edges. The V-to-I, start-up and DAC matching rows of the sign-off are in the README.

Power
-----

Supply power in fast mode is 6.33 mW at tt, 11.46 mW at ff_hot (1.98 V, 110 °C), 5.40 mW at ss_hot and 3.90 mW at ss_cold (``dc_fast``, schematic with the extracted ota1). Only the typical figure has a limit.

Model and transistors
---------------------

The model takes every parameter from block simulations of the same corner and sample. Two comparisons with the whole modulator on transistors hold it, both printed by the DC conversions (``dc_fast`` at every corner, ``dc_slow`` at tt), from the same record as the DC rows.

The mean-code gain between −0.5 and +0.5 of full scale agrees within 0.60 % at tt and 1.20 % (ff_hot) at worst (limit 2 %).

The replay drives the model's loop filter with the transistor run's code sequence and input and compares its output with OTA2's differential output at each sampling edge, after a least-squares fit of the model's initial states, an offset at each integrator and the input's gain over each measured window. A white difference of 0.1 LSB rms at the quantizer costs the noiseless model 0.5 dB. In slow mode the difference is 0.041 LSB at tt. In fast mode it is 0.156 LSB at tt and 0.296 LSB at worst (ss_hot), past the 0.1 LSB, and the row stands in ``signoff/pending``. The replay is a diagnostic and confirms nothing on its own, since its fit takes up most of what a wrong model makes; the model is confirmed only on the sine records. Most of the fast-mode difference changes slowly across a window, which is the signature of an error that enters near the input, and no network value, DAC unit, amplifier figure, DAC edge delay or solver tolerance explains it (design notes).

The transistor sine records of the design before the DAC edge changes give the SNDR that the model misses directly. At ss_hot in fast mode (``make sine``, schematic with the extracted ota1, noiseless devices, a −6.01 dBFS tone in bin 17 of 2048) the transistors give 55.7 dB, with the second and third harmonics at −65.8 and −63.5 dBc as summed over their lobes. The noiseless model gives 65.3 dB on the same tone and 59.0 to 65.3 dB over eight tone phases, so the transistor figure lies outside its spread. The replay of that record leaves 0.53 LSB rms, and added at the model's quantizer it brings the model to 55.1 dB, within 0.6 dB of the transistors. The model therefore misses 10.2 dB in fast mode at ss_hot, and its fast-mode SNDR rows are not confirmed. The record at tt and the slow-mode records had not finished when this page was written. On the design before the slow-mode bias change and the resonator, the 2048-sample record with the tone in bin 17 gave the figures below at tt (schematic with the extracted ota1, noiseless devices, against the model with noise and jitter on). The slow-mode gap came with OTA2's output stage at a quarter of its fast bias, where its peak output current reached 2.7 times its standing current, and the slow-mode replay of the design with OTA2 at its fast-mode bias no longer shows it.

.. list-table::
   :header-rows: 1

   * - Record at tt, −6 dBFS, design before the resonator
     - Fast mode
     - Slow mode
   * - model, 8192 samples, bin 67 (the rows' record)
     - 58.6 dB
     - 57.6 dB
   * - model, 2048 samples, bin 17 (the ``make sine`` record)
     - 55.4 dB
     - 59.3 dB
   * - transistors, 2048 samples, bin 17
     - 55.4 dB
     - 55.5 dB

A single 2048-sample record scatters by about 1.6 dB rms from one noise and jitter seed to the next in the model, and an 8192-sample record by 0.4 to 0.8 dB, which is why the rows take the longer record. The plots below come from the design before the resonator and the slow-mode bias change.

.. image:: spectrum.png

.. image:: sndr_level.png

.. image:: dc_transfer.png

Trim
----

The trim code scales both integrating capacitors as C = Cnom·(0.64 + 0.09·code), in both modes, so that the RC products keep the loop coefficients at every process corner. A calibration picks the code for the corner's resistor and capacitor spread. The locked corners carry the codes below.

.. list-table::
   :header-rows: 1

   * - Code
     - C / Cnom
     - Corner that uses it
   * - 1
     - 0.73
     - ss_hot
   * - 2
     - 0.82
     - ss_cold
   * - 4
     - 1.00
     - tt
   * - 7
     - 1.27
     - ff_hot

Amplifier and layout
--------------------

The first-integrator amplifier is drawn. It measures 172.3 µm by 73.2 µm (12,613 µm²), with 839 fF of extracted wiring capacitance, and its extracted netlist is simulated in every bench that holds it. In place in its integrator at tt, the model's fit gives it 65.5 dB of DC gain and a gain-bandwidth of 526 MHz in fast mode (63.0 dB and 124 MHz in slow mode). Its input-referred noise at 1 MHz is 7.9 nV/√Hz against 18.2 nV/√Hz of the input resistors (``ota1_loop``, a ``.noise`` estimate).

.. image:: ota1_loop_gain.png

.. image:: ota1_layout.png

The plots are drawn by ``doc/plots.py``, and ``make plots`` runs the model and ``ota1_loop`` at tt for it first. Those in this release were drawn from the tt runs of both benches in the last CI run. The spectrum plot also takes the two ``make sine`` runs. The layout picture comes from ``make picture``.
