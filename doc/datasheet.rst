korbal datasheet
================

korbal is a 2.44 GHz differential class-E power amplifier for IHP SG13G2. It takes a differential 0 dBm drive, delivers its output single-ended into 50 ohm through a 1:1 transformer balun, and tunes its own output tank with a 5-bit capacitor bank each time it starts. This page describes the present design: the drawn switch_pair, cap_bank and drv_final simulated from their extracted netlists, the other blocks as schematics with estimated wire loads, and both supplies fed through bond wires of 1 nH and 0.1 ohm. vss must be a down-bonded, low-inductance ground: it is ideal in every figure here, and a bond wire in the ground return is not covered. It does not yet meet its specification: at ss_hot and ss_cold the output does not settle, and PAE and DC power miss at every corner. The balun is a lumped model (2.7 nH windings, k 0.7, Q 11.6) and is not part of the drawn core.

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
     - down-bonded, low inductance
     - the PA's return and the quiet return, joined at the pin; ideal in every figure, and a bond wire in the ground return is not covered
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

With en high, the input stage self-biases within 41 to 59 ns (table below), the gated driver rail reaches 90% of its level 15 to 39 ns after en (ff_hot to ss_cold, 21 ns at tt; wake_stress bench, run W-67bd5dd in the design notes), and the boosted cascode gates settle with the divider's time constant. Each half's final driver swings its switch gate between 0 and the rail and, through a boost cmim, lifts its cascode gate about 0.7 V while the half conducts. The balun combines the halves, and its output cmim sets the load that the drains see.

The bank adds capacitance across the drains in binary steps. Code 16 sits at the mean of the corners, and the bank's smaller step from code 16 spans 16.4 to 18.9% of the drain capacitance at code 16 over the locked corners (stack bench, run CI a7de738), which meets the specification's 15% but not the 25% that the plan asked for.

Calibration samples the output envelope, moves the code, and compares the new envelope with the held one twice, once with the comparator's inputs swapped. The comparator's verdict is 1 when inp (the new envelope) is above inn (the held one) with swap low, and when inn is above inp with swap high, so the logic undoes the swap.

Performance
-----------

Figures from run CI 4ad7b1c (``bash .ci/run`` on a clean clone of commit 4ad7b1c): switch_pair, cap_bank and drv_final extracted, the rest schematics, bond wires of 1 nH on both supplies, and vss ideal, as a down-bonded, low-inductance ground must be (a bond wire in the ground return is not covered), code 16 unless noted. Limits are the specification's; a figure that misses its limit is pending. "no value" means that the bench's output did not settle within its run, which measure.py refuses.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - Output power (dBm)
     - 16.86
     - no value
     - no value
     - 17.59
     - at least 16
   * - PAE (%)
     - 16.27
     - no value
     - no value
     - 14.64
     - at least 25
   * - DC power, both supplies (mW)
     - 292.3
     - no value
     - no value
     - 384.9
     - at most 200 at tt
   * - Driver's share of DC power (mW)
     - 143
     - no value
     - no value
     - 189
     - 
   * - Duty cycle at the switch gates (%)
     - 56.3
     - no value
     - no value
     - 54.3
     - 50 +- 3 (plan)
   * - Duty cycle, driver alone (%), the two gates
     - 57.7 / 59.1
     - 56.7 / 91.5
     - 26.4 / 79.1
     - 54.8 / 55.7
     - 47 to 53 (own rows)
   * - Wake to within 1 dB (ns)
     - 45.08
     - no value
     - no value
     - 22.95
     - at most 200
   * - Input-stage settling (ns)
     - 46.3
     - 59.4
     - 58.2
     - 40.6
     - at most 100
   * - Input-stage phase margin (deg)
     - 86.5
     - 86.3
     - 85.6
     - 87.6
     - at least 45
   * - Stack on-resistance per half (ohm)
     - 0.777
     - 1.138
     - 0.765
     - 0.793
     - at most 1.3 (own row)
   * - Drain capacitance at code 16 (pF)
     - 2.93
     - 3.00
     - 3.01
     - 2.84
     - 
   * - Comparator decision at 1 mV (ns)
     - 1.19
     - 1.84
     - 1.96
     - 0.79
     - at most 2 (own row)
   * - Largest lv / hv device peak in steady state (V), codes 0, 16, 31
     - 
     - 
     - 
     - 1.221 / 2.486
     - 1.32 / 3.63
   * - Largest lv / hv device peak over wake, code moves and power-down (V)
     - 
     - 
     - 
     - 1.317 / 2.547
     - 1.32 / 3.63
   * - Power-down current (uA)
     - 
     - 
     - 
     - 1.55
     - at most 5
   * - Comparator offset sigma (mV), 10 samples
     - 1.37
     -
     -
     -
     - 0.7 (own row)

Over ten mismatch samples at tt the second harmonic is 33.04 to 55.32 dB below the fundamental, 33.04 dB at worst (sample 2). One calibration step on transistors at tt (code 16 to 24) does not yet work: the calstep bench samples the envelope before it has settled, and both comparator decisions favoured code 24, which gives less output power than code 16.

With en high and no RF, both switch gates rest low at ss_cold (0.57 mV) but one rests at 1.25 V at ff_hot. When RF stops at ff_hot, a cascode sees 4.72 V, above its rating; the turn-off is not soft yet, so RF should not be stopped while en is high. When en falls with RF running, the driver keeps switching for about 40 ns while the cascode bias ramps the output stage's current down, and only then stops and opens its rail; RF may keep running through power-down. Over that sequence the largest lv figure, 1.317 V, is the driver rail switch's gate at vdd against its discharged rail. Through wake from power-down every device stays within its rating at every crossing of temperature and both supplies on the three processes, and with the passives against the transistors (at most 1.318 V lv and 3.258 V hv, runs crossings-77428d8 and wake-sweep-4f939c4, ``doc/crossings.rst``). At those crossings power-down current reaches 39.1 uA at vdd 1.08 V with vdd_pa 1.1 V (run crossings-77428d8).

Plots
-----

.. image:: pa_waveforms.png

.. image:: wake.png
