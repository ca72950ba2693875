Ring start-up
=============

Each five-stage ring in bosc_vco has a stop device, an NMOS from n1 to vss whose gate is run inverted by a small VDDQ inverter inside the cell. run is rst_n level-shifted to VDDQ (bosc_levelup in bosc_afe), so while reset is asserted n1 is held low, the other nodes settle to alternate levels and the operating point is unique. The ring starts from the rising edge of run with a known phase. No bench sets an initial condition on a ring node, and a bench that drives bosc_core without the logic ramps run from a VDDQ-level source through 50 ohm at 1 ns.

The stop device is 1u/0.6u, a quarter of a ring NMOS, so n1 carries one more drain junction than n2 and n4. It sinks the whole header current, about 130 uA at tt, and holds n1 below 0.35 V (VCO matching, Start-up).

With the ring on its shared supply, xstop3 and xstop5 hold n3 and n5 low as well,
where the stage's pmos is off, so that the stopped ring has no loop of high gain,
and xsw with xsl and xsd holds the buffer supply vpb near vp and the header current
near the running level of vp (Operating points, Fix; VCO matching, Start-up). All
of them are off while the ring runs.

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
