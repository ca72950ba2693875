Down-shifter
============

bosc_downshift is one thick-oxide inverter on vdd whose input swings 0 to VDDQ. Its PMOS sees only vdd of gate drive, so it is wide (24u/0.5u), and its NMOS is long (1u/1u) to lift the trip point for the duty cycle. `make downshift-sizing` drives each trial from a copy of the VCO's output inverter at 450 MHz and loads it with 20 fF of wire and a kit buffer.

Failures met while sizing
-------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With a 1u/0.6u NMOS and a PMOS of 2u to 12u the output never reached 90 % of vdd at slow_cold, and the duty cycle was 11 to 21 %.
     - The PMOS has only vdd (1.08 V) of gate drive against a thick-oxide threshold near 0.8 V cold, while the NMOS sees the full VDDQ swing and trips the inverter early.
     - A 24u PMOS and a 1u/1u NMOS: 0.31 ns rise and 0.28 ns fall at slow_cold, duty 42 % at slow_cold and 54 % at fast_hot.
   * - The first sweep drove all trials from one driver, which the wide trials slowed.
     - Shared input node.
     - Each trial has its own driver.

The 24u PMOS puts about 60 fF on osc, so the VCO drives it through a ring-sized inverter and a 4u/2u output inverter (see the VCO note).
