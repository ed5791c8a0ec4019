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

Figures from run CI 6d23c9e (``bash .ci/run`` on a clean clone of commit 6d23c9e), schematics with estimated wire loads, code 16 unless noted. Limits are the specification's; a figure that misses its limit is pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - Output power (dBm)
     - 16.85
     - 15.06
     - 12.31
     - 17.78
     - at least 16
   * - PAE (%)
     - 16.5
     - 14.7
     - 10.6
     - 15.1
     - at least 25
   * - DC power, both supplies (mW)
     - 287
     - 211
     - 152
     - 391
     - at most 200 at tt
   * - Wake to within 1 dB (ns)
     - 35.7
     - 68.0
     - 73.8
     - 20.9
     - at most 200
   * - Input-stage settling (ns)
     - 40.2
     - 46.7
     - 41.8
     - 36.9
     - at most 100
   * - Largest lv / hv device peak (V), codes 0, 16, 31
     -
     -
     -
     - 1.286 / 2.61
     - 1.32 / 3.63
   * - Power-down current (uA)
     -
     -
     -
     - 0.87
     - at most 5
   * - Comparator offset sigma (mV), 10 samples
     - 2.11
     -
     -
     -
     - 0.7 (own row)

The second harmonic is at least 30.3 dB below the fundamental over ten mismatch samples at tt. One calibration step on transistors at tt (code 16 to 24) raised the envelope by 12.6 mV, and both comparator decisions named the right code.

With en high and no RF, both switch gates rest low (0.5 mV at ss_cold). When RF stops at ff_hot, one cascode still sees 5.4 V, above its rating; the turn-off is not soft yet.

Plots
-----

.. image:: pa_waveforms.png

.. image:: wake.png
