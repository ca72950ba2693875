Sampler and track path
======================

bosc_sampler is a PMOS switch (52u/0.5u, four fingers with the two hold-side
drains inside) whose n-well is tied to in, a 100 fF cap_cmim from hold to vss and
a PMOS dummy (7.5u/0.5u) on hold in its own n-well tied to hold. Two VDDQ inverters
in series drive them. The first drives the switch gate, the second drives the
dummy gate, so the dummy turns on only after the switch gate has passed the second
inverter's threshold and the switch has opened.

The first inverter is deliberately lopsided. Its 2u pull-up opens the switch
slowly, so most of the channel charge leaves through in, which the mux holds at
low impedance, instead of landing on hold. The pedestal then hardly depends on the
rail level. Its 32u pull-down holds the gate at vss in track, because the gate
node is not an AC ground otherwise and the switch's gate capacitance costs
bandwidth through it.

The dummy is much smaller than half the switch. In track its gate sits at vddq
over a well at the hold level, so it is accumulated, and in hold it is inverted.
The full vddq swing therefore moves its whole oxide charge off hold, while the
switch leaves only a small part of its channel charge there. The width is set on
the extracted core and not by the half-size rule, because the extracted pedestal
at fast_hot reads about 45 mV more negative than the schematic (Hold droop on the
extracted core, section Pedestal on the extracted core). The earlier 26u dummy
gave a pedestal of about -625 mV at fast_hot and put 54 fF on hold.

bosc_mux carries the path on 48u/0.6u NMOS devices, gates driven to vddq. The
PMOS devices stay at 2u with their wells at vddq.

Sizing
------

The decks are run by make targets in sizing/sampler.mk, on the schematic except
sampler-droop, which draws and extracts the core first. Logs go to
build/sizing/sampler/.

==================  ===================  =================================================
Target              Deck                 Sweep
==================  ===================  =================================================
sampler-sizing      sampler_switch.sp    switch on-resistance and capacitance, 1.08 V,
                                         slow_cold
sampler-sizing      mux_switch.sp        mux NMOS on-resistance at 1.08 and 1.32 V,
                                         slow_cold
sampler-tracking    sampler_tracking.sp  AC bandwidth against switch, gate pull-down and
                                         mux widths, slow_cold
sampler-pedestal    sampler_pedestal.sp  pedestal and feedthrough against dummy width,
                                         gate pull-up width and switch width, at tt,
                                         slow_cold and fast_hot
sampler-droop       sampler_droop.sp     pedestal, hold settling and follower gate
                                         current on the extracted core, against the
                                         follower, at tt, slow_cold and fast_hot
==================  ===================  =================================================

On the schematic the pedestal moves by about -40 mV for each micron of dummy width
(-34 mV at slow_cold, -49 mV at fast_hot). With the 7.5u dummy and the 2u pull-up,
`make sampler-pedestal` and `make sampler-droop` read:

===========  ====================  ====================  =====================
Corner       Pedestal, schematic   Pedestal, extracted   Feedthrough (1.20 V),
                                                         schematic
===========  ====================  ====================  =====================
tt           +4 to +9 mV           -26 to -33 mV         7.3 %
slow_cold    +16 to +18 mV         -14 to -25 mV         7.1 %
fast_hot     -10 to -20 mV         -45 to -48 mV         7.6 %
===========  ====================  ====================  =====================

The range covers the rail at 1.08, 1.20 and 1.32 V on the schematic, and 1.08 and
1.32 V with both channels on the extracted core. With a 16u pull-up the
pedestal spreads over 69 mV across the rail at tt, against 5 mV at 2u. The fast_hot
pedestal is left negative on purpose. A negative pedestal reverse-biases the
switch's hold-side drain against the well at in, which offsets part of the forward
bias when the rail falls during hold.

Benches
-------

The tracking bench runs an AC analysis from the 5 ohm source through mux and
switch, with the follower as load, at 1.08, 1.20 and 1.32 V, and prints the worst
bw_ghz.

The droop bench makes three 1015 ns transients with both VCOs running. Channel A
is on the rail and channel B on cal_lo through its own mux. Both sample at 5 ns,
and the rail falls 5 ns later.

===  =============================  ============================
Run  Channel A (rail)               Channel B (cal_lo)
===  =============================  ============================
1    1.32 V, falls to 1.08 V        1.32 V, still
2    1.20 V, falls to 1.10 V        1.20 V, still
3    1.08 V, still                  1.08 V, still
===  =============================  ============================

Droop is taken from 15 ns to 1015 ns, which leaves out the capacitive step of the
fall. droop_mv is the largest of the six holds, droop_rail_fall_mv comes from run
2, and droop_rail_full_fall_mv from run 1. feedthrough_pct is the hold step over
the input step in run 2, pedestal_mv the largest magnitude of the six pedestals,
and pedestal_diff_mv the largest A to B difference of one run.
forward_full_fall_mv is hold minus in after the fall of run 1, the forward bias on
the hold-side junction. Every figure starts at 1e6 in the deck, so a measure that
fails also fails its row.

Results
-------

From `signoff sim signoff/bosc.toml tracking` and `... droop` on the first-cut
schematic, with the 8u dummy, the sampler's wire loads and the 4u/1u follower. The
extracted core's droop figures are in Hold droop on the extracted core.

=========================  =========  =========  =========
Figure                     tt         slow_cold  fast_hot
=========================  =========  =========  =========
bw_ghz (at 1.08 V)         1.342      1.126      1.468
droop_mv                   0.036      0.061      0.523
droop_still_mv             0.029      0.049      0.051
droop_rail_fall_mv         0.022      0.061      0.044
droop_rail_full_fall_mv    0.036      0.015      0.523
pedestal_mv                11.63      5.005      38.98
pedestal_diff_mv           0.058      0.055      0.103
feedthrough_pct            6.75       6.52       7.06
forward_full_fall_mv       211.8      227.0      183.6
droop bench run time       249 s      295 s      198 s
=========================  =========  =========  =========

The budgets of the track path at slow_cold and 1.08 V compare as follows. The node
capacitances are summed from the device capacitances at the operating point of
the tracking bench.

===========================  ==========  ==================
Quantity                     Budget      Schematic
===========================  ==========  ==================
mux on-resistance            <= 100 ohm  63 ohm (86 at 1.32 V)
switch on-resistance         <= 550 ohm  547 ohm
hold node in track           185 fF      about 190 fF
mux node                     <= 100 fF   about 195 fF
bandwidth                    1.25 GHz    1.126 GHz
===========================  ==========  ==================

Open items
----------

The bandwidth at slow_cold is 1.126 GHz against the 1.25 GHz target. The switch
width trades it against feedthrough, because both grow with the switch width over
the hold capacitance. The kit's junction estimate gives the hold-side drains about
0.19 um2 per micron of width, about 10 fF at 52u, against about 150 fF on hold
when the switch is open. A 64u switch reaches 1.247 GHz in sampler_tracking but
raises the feedthrough to 8.3 to 8.6 % (sampler_pedestal). The 52u switch keeps
the 550 ohm budget and the feedthrough near 7 % on the schematic.

Feedthrough is 7.1 to 7.6 % on the schematic and about 11 % on the extracted core
against the 5 % target at every corner. The extracted hold node carries 3.1 fF of
wiring to in, mostly between the switch's own interleaved Metal1 strips. At a Kvco
of 250 MHz/V a 100 mV step still gives 22 counts in 1 us at 11 %.

The mux node is about twice its budget. The selected NMOS puts about 65 fF on it,
each deselected leg about 23 fF, and the switch's own half channel and in-side
junction about 62 fF. The bandwidth row is met with it.

The droop bench runs longer than 3 minutes. Nearly all of its time goes to the two
oscillating VCOs, and five 1 us holds (three still levels and two falls) need at
least three runs of two channels.

hold_droop is not met on the extracted core (Hold droop on the extracted core).

Not run yet: mismatch, the samp fall times of 50 and 300 ps and the corner
crossings.
