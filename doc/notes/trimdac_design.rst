Trim DAC
========

bosc_trimdac is an offset-binary 5-bit current DAC on channel B's VCO diode node
(itrim_b). Binary-weighted NMOS sinks, built from repeated 1u/16u unit instances,
pull code x Iu from iout. Each bit has its own NMOS switch between the sources of
its units and vss, and the switch gates take the 1.08 to 1.32 V code directly.
Four PMOS fingers on vbp source a fixed 16 Iu into iout, so code 16 adds nothing.
half adds one 1u/32u device on its own switch, which sinks half a step. More code
gives more diode current and a faster channel B.

Every PMOS in the cell is built from 0.5 um fingers of length lref, a parameter at
the top of the cell, so lref alone sets Iu. The reference PMOS has 96 fingers and
feeds a short 48u/2u diode at about 38 uA, which gives the unit gates (node ref) a
low impedance. The diode's width is chosen so that a unit carries a quarter of one
finger's current at tt. Iu must be worth 2.5 mV at the hold node, which is
Iu = 2.5 mV x dI_itrim/dV_hold of the VCO in cells/.

Each bit also has a PMOS clamp from its source node to vbn, driven by the same
code bit. When the bit is low the clamp pulls the units' sources up to vbn (about
1.05 V at tt), which is above ref, so the units turn off within a few ns instead
of charging their own sources for hundreds of ns. When the bit is high the clamp
gate is above vbn at every corner (by 13 mV at slow_cold) and the clamp is off. vbn
serves nothing else, and a 1.9 pF cap_cmim inside the cell holds it while a bit's
sources are pulled up.
Failures and the reasons for this topology are given in Trim DAC settling.

Ports
-----

============ ========= ===========================================
Port         Level     Function
============ ========= ===========================================
t0 to t4     vdd       trim code, t4 is the most significant bit
half         vdd       adds half a step
iout         about 2 V channel B's itrim node
vbp          bias      gate of every PMOS
vbn          bias      rail of the source clamps
vddq, vss    supplies
============ ========= ===========================================

The cell draws 38.8 uA from vddq at tt (operating point, hand run), nearly all of it
in the reference branch.

Static results
--------------

`make trimdac-sizing` runs sizing/trimdac_sweep.sp on the schematic at the three
corners. It finds the itrim current worth one volt at hold from bosc_follower and
bosc_vco at cal_lo (DC operating points, with a test current at itrim), then holds
iout at that itrim level and sweeps the code with half low and high. The table
gives the run with lref = 13.65u and the VCO and follower of cells/ after the
matching resize (V-to-I 16u/2u on rppd 2u/140u), which lowered dI_itrim/dV_hold
at tt from 39.2 to 38.7 uA/V. lref was 13.45u before.

=================== ======= ========= ========
Figure              tt      slow_cold fast_hot
=================== ======= ========= ========
dI_itrim/dV_hold    38.7    35.7      41.4     uA/V
Iu target           96.7    89.4      103.6    nA
Iu                  96.8    79.8      115.5    nA
step at hold        2.50    2.23      2.79     mV
range at hold       +-38.8  +-34.6    +-43.2   mV
DNL                 0.0003  0.001     0.0005   step
half                0.497   0.495     0.500    step
code 16 left over   0.20    -0.64     1.11     step
=================== ======= ========= ========

Every corner meets the step and range budgets (2.5 mV and +-39 mV within 20 %)
and the DNL budget (0.5 step). The short diode does not track the long units
exactly over the corners, which moves Iu by -11 % and +11 % against the target and
leaves up to a step at code 16.

Unit mismatch was estimated by hand with the same sweep and the kit's mismatch
libraries (mos_tt_mismatch, mos_ss_mismatch), seeds 1 to 20 set by rndseed.
The largest DNL was 0.16 step at tt and 0.23 step at slow_cold, and the step
stayed within 2.46 to 2.54 mV at tt. This run is not part of a make target.

Settling results
----------------

`make trimdac-settling` runs sizing/trimdac_settling.sp on the schematic at the
three corners. iout feeds a bosc_vco whose vctl comes from bosc_follower with
1.20 V at its input (2.24 V at tt), with vbp from bosc_bias, so iout sits at the
itrim level of a running ring. The code changes every 200 ns with 0.2 ns edges
through 16, 15, 16, 16 with half, 24, 20, 18 with half, 18, 31, 0, 31 and 16.
The ring's ripple on itrim moves the DAC's output capacitance by more than a
step, so the sink current is averaged over whole ring periods. The final value at
each code is the mean over ten periods from 100 ns after the edge. The error is
taken over two periods around 50 ns after the edge (error_50ns_steps), and the
largest error of such windows from 50 to 100 ns is worst_after_steps. The step
comes from the operating points at codes 31 and 0, and offset_steps is the final
value less the operating point at that code, which is the ring's own shift of the
itrim level. The budget is 0.1 step from 50 ns on.

The table gives the largest error from 50 ns on (worst_after_steps) with the
present cell, the VCO after the matching resize and 2 fF added on each ring node
from the deck, because the cell no longer carries its ring wire loads.

==================== ======= ========= ========
Code change          tt      slow_cold fast_hot
==================== ======= ========= ========
10000 to 01111       0.014   0.045     0.016    step
01111 to 10000       0.012   0.006     0.016    step
half rising         0.005   0.021     0.003    step
10000 to 11000       0.004   0.021     0.007    step
11000 to 10100       0.019   0.056     0.016    step
10100 to 10010       0.051   0.027     0.009    step
half falling         0.020   0.015     0.032    step
10010 to 11111       0.039   0.007     0.017    step
11111 to 00000       0.008   0.010     0.032    step
00000 to 11111       0.035   0.058     0.116    step
11111 to 10000       0.015   0.045     0.026    step
offset_steps, worst  0.013   0.024     0.004    step
==================== ======= ========= ========

The full-scale rise from 00000 to 11111 misses the 0.1 step budget at fast_hot by
0.016 step at 50 ns; every other change meets it. Before the resize the same
change left 0.059 step. The resize doubled xpm, which adds gate area on itrim, and
the deck now adds the ring wire loads; which of the two slowed the change was not
separated.

One corner of the run takes about 2.5 minutes on one core.
