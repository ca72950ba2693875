Ring start-up
=============

Each five-stage ring in bosc_vco has one stop device, an NMOS from n1 to vss whose gate is run inverted by a small VDDQ inverter inside the cell. run is rst_n level-shifted to VDDQ (bosc_levelup in bosc_afe), so while reset is asserted n1 is held low, the other nodes settle to alternate levels and the operating point is unique. The ring starts from the rising edge of run with a known phase. No bench sets an initial condition on a ring node, and a bench that drives bosc_core without the logic ramps run from a VDDQ-level source through 50 ohm at 1 ns.

The stop device is 1u/0.6u, about the size of a ring NMOS, so n1 carries one more drain junction than the other ring nodes. It sinks the starved stage current (about 26 uA at tt) with more than 2 V of overdrive.

Results
-------

From `signoff sim signoff/bosc.toml system --corner tt` on the schematic (the whole circuit with the logic RTL), reset released at 22 ns:

============ ==========
Figure       tt
============ ==========
startup_a_ns 4.95
startup_b_ns 6.13
============ ==========

startup_ns is the time from the rising crossing of rst_n at vdd/2 to the first crossing of each down-shifted VCO output, and includes the level shifter's delay. The system bench prints it at every corner in sign-off.

Failures
--------

Before the stop device, every bench started the rings with an initial condition on xva.n1 and xvb.n1. Once bosc_core is extracted its netlist is flat and the node is renamed, and ngspice only warns about an initial condition on a missing node. model/spice.py now fails a run whose log reports an initial condition on a missing node or a transient operating point.
