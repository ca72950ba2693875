Trim DAC
========

bosc_trimdac is an offset-binary 5-bit current DAC on channel B's VCO diode node
(itrim_b). Binary-weighted NMOS sinks, built from repeated unit instances, pull code
x Iu from iout. Each bit has its own NMOS switch between the sources of its units
and vss, and the switch gates take the 1.08 to 1.32 V code directly. Four PMOS
copies on vbp source a fixed 16 Iu into iout, so code 16 adds nothing. half adds a
stack of two units in series, which sinks half a step. More code gives more diode
current and a faster channel B.

The reference is one more copy of the source PMOS feeding four diode-connected
units, so Iu is a quarter of one PMOS copy. The PMOS length lref, a parameter at
the top of the cell, is the single ratio that sets Iu. Iu must be worth 2.5 mV at
the hold node, which is Iu = 2.5 mV x dI_itrim/dV_hold of the VCO in cells/.
vbn is not used by this topology.

Ports
-----

============ ========= ===========================================
Port         Level     Function
============ ========= ===========================================
t0 to t4     vdd       trim code, t4 is the most significant bit
half         vdd       adds half a step
iout         about 2 V channel B's itrim node
vbp          bias      gate of the reference and source PMOS
vbn          bias      not connected
vddq, vss    supplies
============ ========= ===========================================

Sizing results
--------------

`make trimdac-sizing` runs sizing/trimdac_sweep.sp on the schematic at the three
corners. It finds the itrim current worth one volt at hold from bosc_follower and
bosc_vco at cal_lo (DC operating points, with a test current at itrim), then holds
iout at that itrim level and sweeps the code with half low and high. The table
gives the run with lref = 13u and the VCO of cells/ at the time of the run.

=================== ======= ========= ========
Figure              tt      slow_cold fast_hot
=================== ======= ========= ========
dI_itrim/dV_hold    39.2    36.3      41.9     uA/V
Iu                  101     87.5      114      nA
step at hold        2.57    2.41      2.71     mV
range at hold       +-39.9  +-37.3    +-42.1   mV
DNL                 0.0003  0.001     0.0006   step
half                0.508   0.509     0.506    step
code 16 left over   0.09    0.05      0.12     step
=================== ======= ========= ========

Every corner meets the step and range budgets (2.5 mV and +-39 mV within 20 %)
and the DNL budget (0.5 step). The sweep is systematic only. Unit mismatch is seen
in the offset bench.

Reference settling
------------------

The reference node carries the gates of 37 long units on four diodes at about
100 nA each, so it settles slowly. When a switch turns on, the source node of its
units falls from where it floated while off, and the gate-source capacitance
kicks the reference. In a hand run of the offset deck at tt, half was raised
during hold, and channel B rose briefly and then drifted about one step below its
level with half low over the next 35 ns instead of settling half a step above it.
The offset bench therefore sets the code and half before each run starts. A code
change between conversions will show the same error, which the 200 ns windows of
the calibration in the system bench cannot absorb. Shorter units with the sink
gates on a lower-impedance bias are the next step, and their mismatch must then be
checked against the DNL budget.
