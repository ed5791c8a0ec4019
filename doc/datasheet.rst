korbal datasheet
================

korbal is a 2.44 GHz differential class-E power amplifier for IHP SG13G2. It takes a differential 0 dBm drive, delivers its output single-ended into 50 ohm through a 1:1 transformer balun, and tunes its own output tank with a 5-bit capacitor bank each time it starts. This page describes the first cut, simulated as schematics with estimated wire loads. The balun is a lumped model (2.7 nH windings, k 0.7, Q 11.6) and is not part of the drawn core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd_pa
     - supply
     - 0.95 to 1.1 V, typical 1.0 V
     - balun centre tap, gate driver, bank switch-node bias, comparator and sampling switch
   * - vdd
     - supply
     - 1.08 to 1.32 V, typical 1.2 V
     - cascode bias, bank gates, detector, logic
   * - vss
     - ground
     -
     - the PA's return and the quiet return, joined at the pin
   * - rf_p, rf_n
     - input
     - 0 dBm available, 50 ohm differential
     - 2.44 GHz drive
   * - en
     - input
     - vdd CMOS
     - enable; low is power-down
   * - cal_start, cal_clk
     - input
     - vdd CMOS
     - start of calibration, 20 MHz calibration clock (logic not built yet)
   * - rf_out
     - output
     -
     - single-ended RF output into 50 ohm
   * - code[4:0]
     - output
     - vdd CMOS
     - bank code; 16 after reset, 0 is the least capacitance
   * - cal_done
     - output
     - vdd CMOS
     - high once calibration has finished (logic not built yet)

Operation
---------

With en high, the input stage self-biases within about 40 ns, the gated driver rail comes up within about 20 ns, and the boosted cascode gates settle with the divider's time constant. Each half's final driver swings its switch gate between 0 and the rail and, through a boost cmim, lifts its cascode gate about 0.7 V while the half conducts. The balun combines the halves, and its output cmim sets the load that the drains see.

The bank adds capacitance across the drains in binary steps. Code 16 sits at the mean of the corners, and the bank spans about 15 to 21% of the drain capacitance either way, which meets the specification's 15% but not the 25% that the plan asked for.

Calibration samples the output envelope, moves the code, and compares the new envelope with the held one twice, once with the comparator's inputs swapped. The comparator's verdict is 1 when inp (the new envelope) is above inn (the held one) with swap low, and when inn is above inp with swap high, so the logic undoes the swap.

Performance
-----------

PERFORMANCE

Plots
-----

.. image:: pa_waveforms.png

.. image:: wake.png
