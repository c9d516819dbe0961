Rosebay-Droop datasheet
=======================

Rosebay-Droop digitizes supply droop for an AI accelerator. It is a second-order continuous-time delta-sigma modulator in SKY130 with an 8-level flash quantizer and a 3-bit thermometer output held for a whole clock period (NRZ). Two active-RC integrators use three-stage TCFC amplifiers, each with its own common-mode feedback and a series Rs in the outer Miller path. Thermometer-coded current-steering DACs feed both summing nodes, and DAC2 reaches the quantizer both through C2 and directly through Rz, which compensates the loop delay. A V-to-I converter makes the DAC unit current from the external reference across a copy of the input resistors, so the conversion gain follows vref and not the resistor corner.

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
   * - amplifier bias
     - nominal
     - a quarter of nominal

The code is valid after each falling clock edge. A code of n ones stands for an output of (2n − 7)/7 of full scale, and the mean code over a record equals vin/vref.

Performance
-----------

Each figure below comes from one run of ``.ci/run`` in a fresh clone, at the four locked corners: tt (1.8 V, 27 °C, trim 4), ss_cold (1.62 V, −20 °C, trim 2), ss_hot (1.62 V, 110 °C, trim 1) and ff_hot (1.98 V, 110 °C, trim 7). The run column says whether the figure comes from the model, from schematics or from the extracted layout of ota1. Rows with samples give the worst sample, or the statistic that the row names, of fixed-seed mismatch runs.

@@PERFORMANCE@@

Power
-----

@@POWER@@

Model and transistors
---------------------

@@COMPARISON@@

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

@@AMPLIFIER@@

.. image:: ota1_loop_gain.png

.. image:: ota1_layout.png

The plots are made by ``make plots`` (``doc/plots.py``) from the model and ``ota1_loop`` at tt and from the two ``make sine`` runs, and the layout picture by ``make picture``.
