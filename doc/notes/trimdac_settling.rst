Trim DAC settling
=================

The sequencer changes the trim code after each conversion, and the next 200 ns
count window opens about 60 ns later. The DAC current must then be within 0.1 step
of its final value 50 ns after the switch gate edge, at every corner and for every
code change that the search makes: one bit set (10000 to 11000 is the largest), one
bit cleared with the next one set, half rising and falling. The MSB changes 01111
to 10000 and back are checked as well, and so are full-scale jumps, which the
search never makes.

Failure
-------

The first cut took far longer than 50 ns to settle. In a run of the settling deck
at tt with that cell, taking the operating point as the final value, the DAC current
50 ns after the edge was 3.2 steps off after 10000 to 01111, 5.1 steps off after
10000 to 11000 and 13.5 steps off after 11111 to 00000. The deck now takes the
final value from the running ring, and with that cell it prints offset_steps of
up to 11.5, so the current had not settled 135 ns after the edge either. This
matches the hand run of the offset deck in which raising half moved channel B the
wrong way over 35 ns. There were three causes.

* A source-switched unit does not stop when its switch opens. Its own drain current
  keeps flowing while it charges the source node, which includes much of the unit's
  gate-source capacitance, and the current falls only inversely with time. For the
  16 units of bit 4 this tail is several steps after 50 ns.
* A unit that turns on takes its channel charge through the gate from ref. ref
  carried the gates of 37 long units (about 44 fF each) on four 1u/16u diodes at
  100 nA each (0.86 uS each), so its time constant was about 500 ns and a bit
  turning on pulled every other unit down for that long.
* The half step was two units in series. When half rose, the middle node had to
  discharge through one unit's current, which took more than 100 ns.

Fix
---

Each cause has its own remedy in the present cell.

* Each bit's source node has a PMOS clamp to vbn with its gate on the same code bit.
  When the bit falls the clamp pulls the sources above ref within a few ns, so the
  units stop at once and return their channel charge to ref while other bits take
  theirs. vbn serves only the DAC, and a 1.9 pF cap_cmim in the cell holds it while
  the charge is drawn. The clamp gate is above vbn whenever the bit is high, so the
  clamp adds no current to iout.
* The reference is 96 PMOS fingers (38 uA at tt) into a short 48u/2u diode, which
  brings the time constant of ref near 10 ns. The units keep their 16 um2, so the
  DNL under mismatch is unchanged.
* The half step is one 1u/32u device on its own switch and clamp.

The units' area cannot buy speed. A diode made of more long units has the same
ratio of transconductance to gate capacitance as the units, about 50 ns, and
shorter units would raise the mismatch DNL. A cap_cmim on ref helps only in
proportion to its size, because ref was already far slower than 50 ns, and would
have to be hundreds of pF. A cascode above the units isolates iout from the switch
nodes but removes neither cause, so it was not tried.

Runs
----

Hand runs of the same sequence with iout held at 2.2 V by a voltage source, at tt
and slow_cold, chose the sizes. With 48 reference fingers and a 1 um clamp on every
bit, the MSB changes were 0.17 and 0.11 step off at 50 ns and the two-unit half
stack 0.84 step at tt. Clamps of 1 um a unit and the single half device brought the
MSB changes to 0.05 step and half to 0.005, and the cap on vbn took the MSB changes
on to 0.005. The reference current then set the large jumps at slow_cold. 10010 to
11111 was 0.24 step off with 48 fingers and 0.06 with 64, and 00000 to 11111 was
0.16 step off with 64 fingers, 0.04 with 80 and 0.013 with 96.

The trimdac-settling run with 64 fingers gave at most 0.05 step at 50 ns for the
search's changes at every corner, but 00000 to 11111 stayed at 0.14 step at tt
and 0.26 at slow_cold and fast_hot. The present cell has 96 fingers. Its figures
are in trimdac_design.rst.

The offset bench still sets half before each run starts and refuses a change of
half within a run. That restriction came from this failure.

Larger unit devices
-------------------

The trim DAC's DNL limits the offset left by the search, because a step next to
a carry can be 0.3 step larger than its neighbours (in one offset-bench sample at
tt, codes 18, 19 and 20 gave 6, 6 and 8 counts per step at 4 us). Units of four
times the area at the same W/L (2u/32u, half 2u/64u) were tried in a copy of the
cell to halve it. `make trimdac-sizing` in that copy gave 104.9 nA a unit at tt
against 96.3 nA and put code 16 1.43 steps away from the fixed source, against
0.18. `make trimdac-settling` gave 2.06 steps of error 50 ns after a change to code
24 and 13.2 steps after 00000 to 11111 at tt, against at most 0.05 and 0.14 with
the present cell, because every switched source node now charges four times the
gate area through the clamp. The larger units were not kept.
