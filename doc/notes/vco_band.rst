VCO band and the follower level
===============================

The frequency of each VCO at mid-rail is set by the control voltage that the
source follower hands to the V-to-I transistor. The follower (xsf, an hv pmos in
its own n-well tied to out) holds vctl one source-gate voltage above hold, and
the V-to-I current is (vctl - Vgs(xvi)) / R. A change of the follower's
source-gate voltage therefore slides the whole f(v) curve along the input axis
without changing the slope at a given frequency. A smaller source-gate voltage
lowers the frequency at 1.20 V, and because Kvco rises towards lower control
voltages, it also raises the worst slope that the resolution row reads. The ring,
the V-to-I transistor, the rppd and the fixed-current units are drawn in
bosc_core, so the follower is the one block that can move the band without a
change to the drawn core.

The Budgets section of BOSC architecture sets the frequency at mid-rail to 250 to
330 MHz at tt and 200 to 450 MHz over the corners. With the 4u/1u follower on its
2u/2u source the extracted core runs at 356 MHz at tt, 400 MHz at slow_cold and
286 MHz at fast_hot.

Follower level
--------------

The source-gate voltage falls with a higher W/L or a lower current. Twice the
current or twice the length raises vctl by 140 to 245 mV, and the frequency with
it. The table gives vctl at 1.20 V on hold relative to the 4u/1u follower, from
single operating-point runs of bosc_bias and one follower on the schematic with
the corner files of the sizing decks. The current is the follower's own draw from
vddq at tt.

=============================  ========  =======  =========  ========
Follower, xsf on xcs           Current   tt       slow_cold  fast_hot
                               (uA)      (mV)     (mV)       (mV)
=============================  ========  =======  =========  ========
4u/1u on 2u/2u (cell)          10.08     2237     2283       2177
                                         (vctl)   (vctl)     (vctl)
4u/1u on 4u/2u                 19.66     +163     +139       +200
4u/2u on 2u/2u                 10.06     +199     +169       +245
5.5u/1u on 2u/2u (A)           10.09     -59      -50        -72
4u/1u on 2u/2.5u (B)           7.93      -47      -40        -57
4u/0.8u on 2u/2u (C)           10.09     -55      -46        -68
8u/1u on 2u/2u                 10.09     -118     -102       -145
=============================  ========  =======  =========  ========

The shift at fast_hot is about 1.23 times that at tt, and at slow_cold about 0.86
times. Read along the curves that the resolution bench gives for the 4u/1u
follower, this leaves a window of about -35 to -83 mV at tt: less shift keeps tt
above 330 MHz, and more takes fast_hot below 200 MHz. Inside that window tt can go
no lower than about 292 MHz. The band at tt and the lower edge at fast_hot bind,
and slow_cold stays well inside 450 MHz.

Attempts
--------

Each attempt changes one follower parameter and keeps the other sizes of the
cell. They are run on the extracted core with the schematic follower, in a copy
of the tree whose bosc_follower holds the attempt, with
`signoff sim signoff/bosc.toml resolution --corner CORNER` at tt, slow_cold and
fast_hot, `signoff sim signoff/bosc.toml droop --corner fast_hot` and
`signoff sim signoff/bosc.toml tracking --corner slow_cold`. The row for the cell
as it stands was run in the same copy with the 4u/1u follower.

=========================  ======  ======  ======  ======
Figure                     4u/1u   A       B       C
=========================  ======  ======  ======  ======
f_mid_mhz, tt              356.1   314.8   322.0   315.5
f_mid_mhz, slow_cold       400.4   374.2   379.1   375.7
f_mid_mhz, fast_hot        286.1   227.6   237.4   227.4
resolution_mv, tt          1.78    1.56    1.60    1.58
resolution_mv, slow_cold   2.21    2.06    2.08    2.07
resolution_mv, fast_hot    1.41    1.52    1.46    1.53
f_low_mhz, fast_hot        186.1   139.5   146.7   139.7
core_iddq_ua, tt           517     474     480     472
droop_mv, fast_hot         0.519   0.606   0.659   0.461
droop_still_mv, fast_hot   0.027   0.077   0.076   0.048
pedestal_mv, fast_hot      64.4    61.5    64.0    66.6
feedthrough_pct, fast_hot  10.7    10.7    10.9    10.5
bw_ghz, slow_cold          1.273   1.252   1.272   1.286
=========================  ======  ======  ======  ======

core_iddq_ua is the vddq current of the core alone in the resolution bench. It
falls by 38 to 45 uA at tt because the V-to-I transistors of both channels carry
less current at the same input. The followers draw from a separate source in that
bench, so their own current is taken from the operating points above.

Attempt A widens xsf to 5.5u at 1u. The larger gate area lowers the follower's
threshold term (A_VT 4.5 mV um, Channel matching of the VCO and follower) from
2.25 to 1.92 mV per sigma, which takes an estimated 0.16 mV off the pair's
untrimmed offset sigma at tt. It also couples more of the settling of vctl into
hold, so the droop grows by 0.09 mV, and the tracking bandwidth at slow_cold falls
to 1.252 GHz, just above the 1.25 GHz target.

Attempt B lengthens the current source to 2u/2.5u, which cuts the follower
current from 10.1 to 7.9 uA at tt and saves 4.3 uA of vddq for the two channels.
The follower's transconductance falls with its current. The droop, which is the
tail of the settling of vctl coupled into hold (Hold droop on the extracted core),
reads 0.659 mV, the highest of the three, and tt sits 8 MHz under the band's upper
edge.

Attempt C shortens xsf to 4u/0.8u. It has the least gate area of the three, so
the droop falls to 0.461 mV and the tracking bandwidth rises by 13 MHz. Its
threshold term grows to 2.52 mV per sigma, which adds an estimated 0.15 mV to the
pair's untrimmed offset sigma at tt, and the pedestal at fast_hot grows by 2.2 mV.

With the follower of attempt C, the pulling bench on the extracted core
(`signoff sim signoff/bosc.toml pulling --corner tt`) gives lock_mv 0. Its f_a,
337.7 MHz, is taken with both samplers in track at 1.20 V, so it carries no
pedestal and reads higher than f_mid, which the resolution bench takes in hold.

The whole-circuit bench (`signoff sim signoff/bosc.toml system --corner tt`) did
not finish within its 30 minutes in the copy, with the 4u/1u follower as well as
with attempt C, so the vddq_current row was not rerun. From the figures above, A
and C leave the followers' 20.2 uA unchanged and B lowers it to 15.9 uA, while the
core draws 38 to 45 uA less at tt in every attempt. None of the three can
therefore raise the 0.592 mA that the vddq_current row last read.

Conclusion
----------

Each of the three attempts brings the frequency at mid-rail into 250 to 330 MHz at
tt and into 200 to 450 MHz at slow_cold and fast_hot, and meets the resolution,
hold_droop and tracking_bw rows where they were run. Attempt C gives the most
margin on the droop and tracking rows, at a small cost in untrimmed offset and
pedestal. Attempt A is the choice if the untrimmed offset or the pedestal budget
matters more than the tracking target.

The margin that any follower can give is set by the spread of the VCO over the
corners and by the follower's own shift, which is larger at fast_hot. The lower
edge at fast_hot is 27 MHz away with A and C, and the corner crossings (VCO and
follower in Corner crossings) have not been rerun with any of them. A wider window
needs a flatter f over the corners, which lies in the drawn core.

Attempt C is in cells/bosc_follower.spice. With it the offset bench's 20 samples at
tt on the extracted core (`signoff sim signoff/bosc.toml offset --corner tt
--samples 20`) give an untrimmed sigma of 9.63 mV, against 9.09 mV on the same
samples with the 4u/1u follower (the sign-off run before the change), which is
0.13 mV over the 9.5 mV target. Attempt A would trade that back at the cost of
the tracking margin. The whole-circuit bench at tt (`signoff sim signoff/bosc.toml
system --corner tt`) gives a vddq current of 0.552 mA with C.

Band of the ring on a shared supply
-----------------------------------

With the ring on its shared supply node the resolution bench reads f_mid 307.0 MHz
at tt with the whole core on the schematic and 335.6 MHz on the redrawn core
(`signoff sim signoff/bosc.toml resolution --corner tt`, with and without
--schematic), 5.6 MHz above the 250 to 330 MHz band. The extracted ring nodes
carry less diffusion than the schematic's default source and drain areas, which is
the likely cause; it was not traced further. The counters are timed at 450 MHz, so
the miss costs no margin there, and the row stays in signoff/pending (vco_band_tt).
Larger ring inverters would bring it back and move the sizes that the sweep froze,
so they wait for the next change of the cell.

With the stop devices on n3 and n5 and the stopped load added, the same bench on the
core redrawn with them reads f_mid 333.8 MHz at tt, kvco_mhz_per_v 401.3 and
resolution_mv 2.49 (`signoff sim signoff/bosc.toml resolution --corner tt`,
extracted core). The two stop drains lower the band by 0.6 %, and f_mid stays
3.8 MHz above its band.
