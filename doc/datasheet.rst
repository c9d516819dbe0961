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

The code is valid after each falling clock edge. A code of n ones stands for an output of (2n − 7)/7 of full scale, and the mean code over a record equals vin/vref. After the supply ramps up from zero the codes are not valid within the 128-cycle wake-up, because DAC1's unit gate (about 55 pF on a diode at Iu) settles over microseconds. Its time constant is 1.6 µs in the AC impedance run of the scratch bias deck at tt (schematic, design notes under Bias kicked at wake-up), and no bench of this release runs a supply ramp with the clock running.

Performance
-----------

Every figure in this section comes from one run of ``.ci/run`` in a fresh clone of commit 5abf8c3, unless a paragraph names another run. That commit holds the circuit and benches of this release. The table covers the four locked corners: tt (1.8 V, 27 °C, trim 4), ss_cold (1.62 V, −20 °C, trim 2), ss_hot (1.62 V, 110 °C, trim 1) and ff_hot (1.98 V, 110 °C, trim 7). The run column says whether a figure comes from the model, from schematics or with the extracted layout of ota1. Rows with samples give the range over the corners of the statistic that the row names, over fixed-seed mismatch runs. The state column gives each row as CI printed it, and the rows not met stand in ``signoff/pending``.

.. list-table:: Results of the clean-clone CI run of commit 5abf8c3
   :header-rows: 1
   :widths: 30 11 12 21 11 15

   * - Figure
     - Limit
     - Typical (tt)
     - Over the corners (worst)
     - State in CI
     - Run
   * - first-integrator amplifier, loop unity-gain frequency (Tian), fast mode
     - ≥ 150 MHz
     - 269.1 MHz
     - 194.7 MHz (ss_hot) to 335.1 MHz
     - met
     - extracted ota1 in the schematic network
   * - the same amplifier, loop phase margin, fast mode
     - ≥ 50°
     - 90.0°
     - 80.2° (ff_hot) to 98.7°
     - met
     - extracted ota1
   * - the same, slow mode
     - ≥ 50°
     - 99.3°
     - 93.5° (ff_hot) to 100.3°
     - met
     - extracted ota1
   * - the same, common-mode loop, fast mode
     - ≥ 45°
     - 63.7°
     - 59.7° (ff_hot) to 70.0°
     - met
     - extracted ota1
   * - the same, common-mode loop, slow mode
     - ≥ 45°
     - 71.9°
     - 71.3° (ff_hot) to 75.5°
     - met
     - extracted ota1
   * - phase margin that Rs gains over Rs shorted (stretch)
     - ≥ 15°
     - 28.2°
     - 23.1° (ff_hot) to 34.3°
     - met
     - extracted ota1
   * - second-integrator amplifier, loop phase margin, fast mode
     - ≥ 50°
     - 75.0°
     - 67.9° (ss_cold) to 75.0°
     - met
     - schematic, ota1 extracted
   * - the same, slow mode
     - ≥ 50°
     - 75.6°
     - 67.4° (ff_hot) to 76.4°
     - met
     - schematic, ota1 extracted
   * - the same, common-mode loop, fast and slow mode
     - ≥ 45°
     - 74.3°, 75.2°
     - 71.8°, 72.4° (ff_hot)
     - met
     - schematic, ota1 extracted
   * - V-to-I loop phase margin
     - ≥ 45°
     - 63.6°
     - 61.7° (ff_hot) to 69.3°
     - met
     - schematic
   * - bias start-up, settling after a 100 µs supply ramp ends
     - ≤ 10 µs
     - 0 µs
     - 0 µs at every corner, settled within 2 % before the ramp ends
     - met
     - schematic, ota1 extracted
   * - bias current after start-up against the operating point's
     - ≤ 5 %
     - 0.00005 %
     - 0.00013 % (ff_hot)
     - met
     - schematic, ota1 extracted
   * - comparator offset sigma, centre, +3 and −3 LSB thresholds, 30 samples
     - ≤ 0.2 LSB
     -
     - 0.086 to 0.100, 0.099 to 0.140, 0.087 to 0.121 LSB (ss_hot worst)
     - met
     - schematic
   * - comparator decision time
     - ≤ 2.5 ns
     - 0.398 ns
     - 0.704 ns (ss_hot)
     - met
     - schematic
   * - DAC1 unit spread, mean of 30 samples, tt and ss_cold
     - ≤ 0.07 %
     -
     - 0.056 to 0.066 % (ss_cold)
     - met
     - schematic
   * - DAC2 unit spread, the same
     - ≤ 0.5 %
     -
     - 0.223 to 0.267 % (ss_cold)
     - met
     - schematic
   * - DAC1 edge skew, rising against falling code bits
     - ≤ 10 ps
     - 1.56 ps
     - 2.78 ps (ss_cold)
     - met
     - schematic
   * - DAC1 transition charge spread, rms
     - ≤ 0.003 of a unit charge
     - 0.00076
     - 0.00126 (ff_hot)
     - met
     - schematic
   * - mean of 96 codes, fast mode, +0.5 and −0.5 of full scale
     - ≤ 1 % FS
     - 0.050 %, 0.099 %
     - 0.055 %, 0.242 % (ff_hot)
     - met
     - schematic, ota1 extracted
   * - the same, slow mode, tt only
     - ≤ 1 % FS
     - 0.099 %, 0.099 %
     -
     - met
     - schematic, ota1 extracted
   * - power, fast mode, tt only
     - ≤ 11 mW
     - 6.48 mW
     -
     - met
     - schematic, ota1 extracted
   * - mean-code gain, model against transistors, fast mode
     - ≤ 2 %
     - 0.00 %
     - 0.30 % (ff_hot)
     - met
     - model and schematic, ota1 extracted
   * - delay from the falling clock edge to DAC1 switching
     - ≤ 0.78 ns
     - 0.274 ns
     - 0.405 ns (ss_cold)
     - met
     - schematic, ota1 extracted
   * - wake-up from the operating point with the bias settled, fast mode
     - ≤ 128 cycles
     - 34
     - 39 (ff_hot)
     - met
     - schematic, ota1 extracted
   * - wake-up from the operating point with the bias settled, slow mode, tt only
     - ≤ 64 cycles
     - 9
     -
     - met
     - schematic, ota1 extracted
   * - wake-up after a change from slow to fast mode, 32 slow-mode cycles after the operating point with the bias settled, tt only
     - ≤ 128 cycles
     - 58
     -
     - met
     - schematic, ota1 extracted
   * - OTA1 peak output current against its standing current, fast mode
     - ≤ 0.5
     - 0.19
     - 0.30 (ss_cold)
     - met
     - schematic, ota1 extracted
   * - the same, slow mode, tt only
     - ≤ 0.5
     - 0.31
     -
     - met
     - schematic, ota1 extracted
   * - OTA2 peak output current against its standing current, fast mode
     - ≤ 0.5
     - 0.89
     - 0.93 (ss_cold)
     - not met, pending
     - schematic, ota1 extracted
   * - the same, slow mode, tt only
     - ≤ 0.5
     - 0.80
     -
     - not met, pending
     - schematic, ota1 extracted
   * - OTA2 lag on the direct step, fast mode
     - ≤ 0.05 T
     - 0.083 T
     - 0.109 T (ss_hot)
     - not met, pending
     - schematic, ota1 extracted
   * - the same, slow mode
     - ≤ 0.05 T
     - 0.022 T
     - 0.029 T (ss_hot)
     - met
     - schematic, ota1 extracted
   * - replay difference at OTA2's output, fast mode (diagnostic)
     - ≤ 0.1 LSB
     - 0.051 LSB
     - 0.111 LSB (ss_hot)
     - not met, pending
     - model against schematic, ota1 extracted
   * - the same, slow mode, tt only
     - ≤ 0.1 LSB
     - 0.036 LSB
     -
     - met
     - model against schematic, ota1 extracted
   * - SNDR, fast mode, −6 dBFS, five mismatch samples
     - ≥ 54 dB
     - 59.0 to 60.9 dB
     - 56.7 dB (ss_hot sample 1)
     - met
     - model
   * - SNDR, slow mode, the same
     - ≥ 54 dB
     - 60.6 to 62.4 dB
     - 59.5 dB (ss_cold sample 5)
     - met
     - model
   * - SNDR, fast mode (stretch)
     - ≥ 57 dB
     - 59.0 to 60.9 dB
     - 56.7 dB (ss_hot sample 1)
     - missed, printed only
     - model

The SNDR rows are the model's. Each model run takes its block figures from simulations of the same corner and mismatch sample. It adds the thermal noise of the input resistors, OTA1, DAC1 and the resonator as ``.noise`` estimates, 5 ps rms of jitter on the DAC edges, and each DAC's switching delays and transition charges from the edge bench. The record has 8192 samples with a −6 dBFS tone in bin 67 (1.05 MHz in fast mode) and a Blackman-Harris window. The transistor sine records that confirm the model are under Model and transistors.

.. list-table:: Model SNDR, five mismatch samples at each corner (CI run of commit 5abf8c3)
   :header-rows: 1

   * - Corner
     - Fast mode
     - Slow mode
   * - tt
     - 59.0 to 60.9 dB
     - 60.6 to 62.4 dB
   * - ss_cold
     - 57.7 to 59.2 dB
     - 59.5 to 61.6 dB
   * - ss_hot
     - 56.7 to 59.1 dB
     - 60.8 to 62.6 dB
   * - ff_hot
     - 57.8 to 58.8 dB
     - 60.7 to 62.3 dB

Without mismatch at tt the model gives 60.1 dB in fast mode and 60.9 dB in slow mode (``signoff sim ... model --corner tt --samples 0`` on commit 5abf8c3). Its input-referred noise densities over the band, as ``.noise`` estimates, are 18.2 nV/√Hz for the input resistors, 7.0 nV/√Hz for OTA1, 34.7 nV/√Hz for DAC1 and 40.2 nV/√Hz in all in fast mode, and 18.2, 11.0, 28.5 and 36.3 nV/√Hz in slow mode.

Power
-----

Supply power in fast mode is 6.48 mW at tt, 4.02 mW at ss_cold, 5.52 mW at ss_hot and 11.68 mW at ff_hot (1.98 V, 110 °C), and 4.75 mW in slow mode at tt (``dc_fast`` and ``dc_slow``, schematic with the extracted ota1). Only the typical fast-mode figure has a limit. Slow mode is aimed at 3 mW. It draws more because OTA2 keeps its fast-mode bias in slow mode, as built (see Modes), to deliver the same output currents into the four times larger capacitors.

Model and transistors
---------------------

The model takes every parameter from block simulations of the same corner and sample. The DC conversions (``dc_fast`` at every corner, ``dc_slow`` at tt) compare it with the whole modulator on transistors on the same record as the DC rows, and the sine records compare it on its main figure.

The mean-code gain between −0.5 and +0.5 of full scale agrees within 0.30 % at every corner (0.00 % at tt, limit 2 %).

The replay drives the model's loop filter with the transistor run's code sequence and input and compares its output with OTA2's differential output at each sampling edge, after a least-squares fit of the model's initial states, an offset at each integrator and the input's gain over each measured window. A white difference of 0.1 LSB rms at the quantizer costs the noiseless model 0.5 dB. In fast mode the difference is 0.051 LSB at tt, 0.047 at ss_cold, 0.111 at ss_hot (0.121 in the positive window and 0.100 in the negative) and 0.070 at ff_hot, and in slow mode 0.036 LSB at tt. ss_hot is past the 0.1 LSB, and the row stands in ``signoff/pending``. The replay is a diagnostic and confirms nothing on its own, since its fit takes up most of what a wrong model makes.

The transistor sine records test the model on its main figure. ``make sine`` (fast mode at tt, ss_hot and ss_cold) and ``make sine-slow`` (slow mode at tt and ss_hot) run the whole modulator on commit 1d43cb4, whose circuit and decks are those of commit 5abf8c3, with a −6 dBFS tone in bin 17 of 2048 samples after a 64-cycle lead-in (schematic with the extracted ota1, noiseless devices). Each is compared with the noiseless model of the same corner on the same tone at eight tone phases. A record confirms the model when its SNDR lies within the model's lowest to highest and each floor segment, in dBFS a bin, within 3 dB of the model's mean. The record must also reach 54 dB plus the loss that noise, jitter and mismatch cost the model at that corner, with 1 dB to spare.

.. list-table:: Transistor sine records against the model (make sine and make sine-slow, commit 1d43cb4)
   :header-rows: 1
   :widths: 12 10 22 20 18 10 8

   * - Record
     - Transistors
     - Model, noiseless, eight phases: mean (sigma), lowest to highest
     - Floor below, around and above the notch, transistors
     - The same, model mean
     - Needed (54 dB + model's loss + 1 dB)
     - Confirmed
   * - fast mode, tt
     - 62.6 dB
     - 61.3 dB (1.6), 58.1 to 63.0 dB
     - -92.6, -93.1, -84.0 dBFS
     - -89.5, -97.0, -82.5 dBFS
     - 58.0 dB
     - no
   * - fast mode, ss_hot
     - 59.4 dB
     - 60.3 dB (1.4), 57.9 to 61.9 dB
     - -92.8, -92.2, -80.7 dBFS
     - -87.5, -92.9, -81.7 dBFS
     - 57.7 dB
     - no
   * - fast mode, ss_cold
     - 58.9 dB
     - 59.1 dB (2.0), 56.3 to 61.9 dB
     - -91.8, -95.9, -80.0 dBFS
     - -86.6, -90.6, -80.3 dBFS
     - 56.0 dB
     - no
   * - slow mode, tt
     - 60.6 dB
     - 61.9 dB (1.2), 60.3 to 63.4 dB
     - -83.9, -98.5, -84.4 dBFS
     - -88.5, -99.8, -83.7 dBFS
     - 55.4 dB
     - no
   * - slow mode, ss_hot
     - 61.8 dB
     - 62.8 dB (0.9), 61.3 to 64.4 dB
     - -88.6, -98.4, -83.6 dBFS
     - -88.4, -101.5, -85.0 dBFS
     - 56.5 dB
     - no

Every record's SNDR lies within the model's spread and reaches the SNDR it needs, by 1.7 to 5.3 dB. No record is confirmed, because one or two floor segments lie 3.1 to 5.3 dB from the model's mean, and ``sine_records`` stands in ``signoff/pending``. In fast mode the transistors' floor is the lower one below the notch, and their notch lies near bin 28 at tt against bin 34 to 35 for the model. Two causes were found (design notes, Sine records of the present design). The model reads DAC1's transition charges from its edge deck at the solver's default tolerance, which adds an unshaped error, and the running modulator resonates about a fifth lower than its small-signal blocks in fast mode. In slow mode both notches lie at bins 36 to 38, and at tt the transistors' floor rises toward the tone, 4.6 dB over the model's below the notch, for a reason not yet found. HD2 and HD3 lie below the local floor in all five records, where the floor's share of their lobes is −67 to −75 dBc.

.. image:: spectrum.png

.. image:: sndr_level.png

.. image:: dc_transfer.png

The spectra compare the tt records with one model record with noise and jitter on the same tone. The level sweep is the model at tt, and the DC transfer error is the model against the mean codes of ``dc_fast`` at tt.

Trim
----

The trim code scales both integrating capacitors as C = Cnom·(0.64 + 0.09·code), in both modes, so that the RC products keep the loop coefficients at every process corner. A calibration picks the code for the corner's resistor and capacitor spread. The code follows temperature as well as process, so it must be picked at the operating temperature. An ss die needs code 2 at −20 °C and code 1 at 110 °C, and a code held from a calibration at 27 °C fails the 54 dB SNDR at ss and 110 °C. No bench of this release runs that case. The locked corners carry the codes below.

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

The first-integrator amplifier is drawn. It measures 172.3 µm by 73.2 µm (12,613 µm²), with 839 fF of extracted wiring capacitance, and its extracted netlist is simulated in every bench that holds it. In place in its integrator at tt, the model's fit gives it 65.5 dB of DC gain and a gain-bandwidth of 526 MHz in fast mode (64.8 dB and 231 MHz in slow mode, model run without mismatch on commit 5abf8c3). Its input-referred noise at 1 MHz is 7.9 nV/√Hz against 18.2 nV/√Hz of the input resistors (``ota1_loop`` at tt in the CI run of commit 5abf8c3, a ``.noise`` estimate).

.. image:: ota1_loop_gain.png

.. image:: ota1_layout.png

The plots are drawn by ``doc/plots.py``, and ``make plots`` runs the model, ``ota1_loop`` and ``dc_fast`` at tt for it first. Those in this release come from the ``ota1_loop`` and ``dc_fast`` runs at tt of the CI run of commit 5abf8c3, the model run without mismatch at tt on the same commit, and the tt records of ``make sine`` and ``make sine-slow``. The layout picture comes from ``make picture``.
