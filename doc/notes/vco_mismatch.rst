Channel matching of the VCO and follower
========================================

Two groups of devices set how well the channels match. Everything ahead of the
itrim node (the follower, the V-to-I transistor, its rppd and the three
fixed-current units) adds a current at itrim, which the trim DAC cancels at every
level, so it moves the untrimmed offset but hardly the gain. Everything after
itrim (the pmos diode xpd, the mirror xpm, the nmos diode xnd, the starvers and the
ring inverters) scales the starving currents or the stage delay, so it moves the
gain as well, and a trim at cal_lo leaves its error at the other levels.

Mismatch data
-------------

The sizing deck takes each device's one-sigma deviation from the kit's own
mismatch libraries in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/.

================================= ============================================ =================
Parameter                         Value                                        File
================================= ============================================ =================
sg13g2_hv_nmos_delvto_mm          7 mV um (A_VT, over sqrt(w l) in um2)        sg13g2_moshv_mismatch.lib
sg13g2_hv_pmos_delvto_mm          4.5 mV um                                    sg13g2_moshv_mismatch.lib
sg13g2_hv_nmos_factuo_mm          0.5 % um (current factor)                    sg13g2_moshv_mismatch.lib
sg13g2_hv_pmos_factuo_mm          0.4 % um                                     sg13g2_moshv_mismatch.lib
sg13g2_hv_*_dw_mm, _dl_mm         3 nm on the total w and on l                 sg13g2_moshv_mismatch.lib
rppd smm_rsh                      1.5 % over sqrt(w l) in um2                  resistors_mod_mismatch.lib
rppd smm_w, smm_l                 0.01 um                                      resistors_mod_mismatch.lib
================================= ============================================ =================

sg13g2_moshv_mod_mismatch.lib applies the first two as agauss terms on the PSP
instance parameters delvto and factuo, with w the total width of all fingers, so
fingers do not average the 3 nm length term. An rppd of w=1u l=70u moves by 0.18 %
for one sigma of sheet resistance (single runs of the r3_cmc instance with
sw_mman=1 and nsmm_rsh=1).

Sizing deck
-----------

`make -j3 vco-mismatch` runs sizing/vco_mismatch.sp on the schematic at tt,
slow_cold and fast_hot side by side and writes build/sizing/vco_mismatch/CORNER.txt,
with the devices sorted by offset. One corner takes about 14 minutes on one core.

The deck drives one channel (bias, follower, VCO, down-shifter as load) from an
ideal hold source at 1.08, 1.12, 1.20 and 1.32 V, 80 ns each, and measures the
frequency over whole periods in the last 30 ns of each level. The cell no longer
carries the ring wire loads, so the deck adds the same 2 fF on each ring node
from outside. A first run holds every level 20 mV higher and gives the local
slopes. Each device then gets one run with delvto at one sigma and one with factuo
at one sigma (the 3 nm terms are added to the current factor); the rppd gets one
with its sheet term and one with its width and length terms. The shared bias is
left out, because both channels see it.

================ =====================================================================
Figure           Meaning
================ =====================================================================
offset_mv        frequency shift at cal_lo over the local slope, at the hold node
gain_pct         slope of the input-referred shift from 1.08 to 1.32 V, in percent
rail_mv          input-referred shift at 1.08, 1.20 or 1.32 V less that at cal_lo,
                 the largest of the three: what a trim at cal_lo leaves
sigma channel    root sum of squares over every run
sigma pair       the same times sqrt(2), the difference of two channels
================ =====================================================================

A pure input offset moves no gain_pct and no rail_mv, because the trim adds its
current at itrim, where the V-to-I adds its own.

Results
-------

From `make -j3 vco-mismatch` on the schematic with the sizes of trial K below,
which cells/ keeps except for the follower. Each entry is one channel's one-sigma
figure of a device group, the root sum of squares over its devices and both terms.

=================== ========= ======== ========
Group at tt         offset_mv gain_pct rail_mv
=================== ========= ======== ========
nmos diode xnd      3.26      0.73     1.48
nmos starvers       2.06      0.45     0.93
ring pmos xpi1-5    0.50      0.35     0.74
mirror xpm          1.26      0.30     0.60
pmos diode xpd      2.36      0.23     0.45
ring nmos xni1-5    1.26      0.15     0.35
rppd xrd            1.16      0.08     0.17
pmos starvers       0.31      0.08     0.17
V-to-I xvi          1.30      0.01     0.03
follower xsf        1.22      0.00     0.01
follower xcs        0.64      0.00     0.01
fixed units xf1-3   1.35      0.00     0.01
=================== ========= ======== ========

=================== ======== ========= ========
Pair, one sigma     tt       slow_cold fast_hot
=================== ======== ========= ========
offset_mv           7.84     9.37      6.51
gain_pct            1.43     1.51      1.28
rail_mv             2.95     3.01      2.70
f_mid_mhz           294      308       269
Kvco 1.08 to 1.32   559-409  459-332   602-469  MHz/V
=================== ======== ========= ========

The follower is back at the first cut's 4u/1u on a 2u/2u source, because the
8u/2u follower slowed the settling of hold on the extracted core, as described in
Hold droop on the extracted core. Its devices then give 2.42 and 1.26 mV (the
first-cut run of the deck), which raises the pair offset sigma at tt to 8.5 mV by
the same root sum.

An earlier version of the deck, with the inverters of two of the five stages, gave
the first cut 11.0 mV of pair offset and 3.6 mV over the rail at tt, which is
1.8 % of gain over the 0.2 V from cal_lo to 1.32 V. The untrimmed offset target
(9.5 mV) is met by the VCO and follower alone at tt and fast_hot and missed at
slow_cold, before the sampler, mux and trim DAC add their share. The gain target
(0.6 %) is missed at every corner. Of the pair sigma at tt the nmos diode alone
gives 1.0 %, the nmos starvers 0.64 % and the ring pmos devices 0.5 %.

Attempts
--------

Each trial below ran the same deck on a copy of the cell with the sizes changed,
at tt, with the ring wire loads, over the devices named. Every trial keeps the
device list of the first cut.

======== ========================================= ========= =========== ============================================
Trial    Change from the first cut                 f_mid     Kvco 1.08   Result
                                                   MHz       to 1.32
======== ========================================= ========= =========== ============================================
first    none                                      290       567 to 417  gain 1.8 % pair, offset 11.0 mV pair
E        xpm 16u/2u ng=2, xnd 8u/2u ng=2           290       567 to 416  xnd 1.96 to 1.40 mV over the rail, 26 uA
E2       E with xnd 16u/4u, starvers 8u/4u         623       297 to 175  not starved any more: more channel charge on
                                                                       ns shares into the ring node
E3       E with xnd 8u/4u, starvers 4u/4u          526       697 to 237  the same
F        E with xnd 4u/4u, starvers 2u/4u          344       762 to 398  xnd 0.69 mV and a starver 0.09 mV, but each
                                                                       ring inverter 0.96 mV2 against 0.17
H        E with ring inverters 1.5u and 0.75u      170       322 to 356  inverters near 0.1 mV, but f far too low
J        H with xpm, xnd as first cut and the      325       317 to 260  more current undoes H: inverters back to
         fixed units at 0.75u/2u                                       0.2 mV and Kvco short at the corners
K        E with xvi 16u/2u, rppd 2u/140u, follower 294       559 to 409  kept but for the follower: offset 7.9 mV
         8u/2u on a 4.3u/4u source, fixed units                        pair, gain 1.49 % pair
         4.3u/4u
L        K with xpm 24u/2u ng=3, xnd 12u/2u ng=3   294       558 to 409  gain 1.36 %, 26 uA more and itrim settles
                                                                       a quarter slower, not kept
P        K with pmos starvers 4u/2u                171       319 to 342  pmos side sets the delay: gain near 0.7 %,
                                                                       but f far too low
Q        P with xpm, xnd as first cut and the      335       291 to 237  the nmos ring devices take over (xni1 0.72 mV
         fixed units at 1.4u/4u                                        over the rail) and Kvco falls below 250
======== ========================================= ========= =========== ============================================

A diode at a longer length than its starvers (xnd 12u/6u on 4u/2u starvers, no
wire loads) moved the mirror ratio and the ring to about 500 MHz, so every
mirror keeps the starvers' length and grows by more current instead.

The starvers limit the gain from both sides. More channel area per starver makes
the stage share charge instead of slewing on its current, and a lower w/l at the
same area pushes the inverters out of the starved regime. The ring inverters are
ring-sized because their own gates load the ring. Every trial that starved the
ring harder (H, P) made it match well but run at 170 MHz, and every way back to
250 to 330 MHz with the same device list (J, Q) brought the inverter terms back. A
gain mismatch of 0.6 % was not reached by any trial that keeps the frequency in
250 to 330 MHz at tt.
