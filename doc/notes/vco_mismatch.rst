Channel matching of the VCO and follower
========================================

Two groups of devices set how well the channels match. Everything ahead of the
itrim node (the follower, the V-to-I transistor, its rppd and the three
fixed-current units) adds a current at itrim, which the trim DAC cancels at every
level, so it moves the untrimmed offset but hardly the gain. Everything after
itrim (the pmos diode xpd, the header copies xph1 to xph5 and the ring inverters)
scales the ring's supply current or the charge it takes per period, so it moves the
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
The sweep takes every transistor and rppd of the follower and of the VCO cell from the
cells themselves, and a trial cell runs in its own folder with MISMATCH_VCO and
VCO_MISMATCH_RUN set on the make command line.

The deck drives one channel (bias, follower, VCO, down-shifter as load) from an
ideal hold source at 1.08, 1.12, 1.20 and 1.32 V, 80 ns each, and measures the
frequency over whole periods of the down-shifter's output at vdd/2 in the last 30 ns
of each level, because osc no longer swings to vddq. The cell no longer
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

From `make -j3 vco-mismatch` on the schematic of the present cell, whose ring is
candidate A2 of Ring on a shared supply below. Each entry is one channel's
one-sigma figure of a device group, the root sum of squares over its devices and
both terms.

=================== ========= ======== ========
Group at tt         offset_mv gain_pct rail_mv
=================== ========= ======== ========
pmos diode xpd      2.16      0.24     0.45
headers xph1-5      1.01      0.11     0.20
ring pmos xpi1-5    0.35      0.09     0.19
rppd xrd            1.09      0.07     0.14
ring nmos xni1-5    0.17      0.06     0.12
buffer headers      0.04      0.03     0.05
buffer xpb to xno   0.06      0.03     0.06
V-to-I xvi          1.30      0.02     0.05
follower xsf        2.68      0.01     0.04
follower xcs        1.13      0.01     0.03
fixed units xf1-3   1.35      0.01     0.03
stop devices        0.01      0.01     0.03
=================== ========= ======== ========

===================== ======== ========= ========
Pair, one sigma       tt       slow_cold fast_hot
===================== ======== ========= ========
offset_mv             6.19     6.48      6.00
gain_pct              0.43     0.40      0.41
rail_mv               0.83     0.87      0.83
f_mid_mhz             284      292       266
Kvco 1.08, 1.32 MHz/V 368, 319 347, 306  379, 319
duty at vco, %        55       51        58
===================== ======== ========= ========

The table is from the cell as it stands, with the stop devices on n3 and n5 and the
stopped load (Start-up). Without them the same sweep gave 6.17, 6.51 and 5.89 mV of
pair offset, 0.42, 0.42 and 0.44 % of gain and f_mid 286, 294 and 268 MHz. The
starved ring of trial K gave 7.84, 9.37 and 6.51 mV of pair offset, 1.43, 1.51
and 1.28 % of gain and 2.95, 3.01 and 2.70 mV over the rail at the same corners.
The present cell draws 248.5 uA of vddq per channel at tt, bias included.

xpd now sets two thirds of the gain variance, and it stays as it is because the
trim DAC's step referred to hold depends on it. The untrimmed offset is led by the
follower and xpd.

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
         fixed units at 0.75u/2u                                         0.2 mV and Kvco short at the corners
K        E with xvi 16u/2u, rppd 2u/140u,          294       559 to 409  kept but for the follower: offset 7.9 mV
         follower 8u/2u on a 4.3u/4u source,                             pair, gain 1.49 % pair
         fixed units 4.3u/4u
L        K with xpm 24u/2u ng=3, xnd 12u/2u ng=3   294       558 to 409  gain 1.36 %, 26 uA more and itrim settles
                                                                         a quarter slower, not kept
P        K with pmos starvers 4u/2u                171       319 to 342  pmos side sets the delay: gain near 0.7 %,
                                                                         but f far too low
Q        P with xpm, xnd as first cut and the      335       291 to 237  the nmos ring devices take over (xni1 0.72 mV
         fixed units at 1.4u/4u                                          over the rail) and Kvco falls below 250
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

Ring on a shared supply
-----------------------

Each candidate below ran `make -j3 vco-mismatch` with MISMATCH_VCO on its own copy
of the cell at tt, slow_cold and fast_hot, with the whole device list of that
copy. Everything up to and including itrim is the same as in the first cut. In the
same deck the cell before this change gave f_mid 249 MHz and 258.8 uA of vddq per
channel, bias included, at tt (one nominal run).

Candidate A feeds every ring pmos source from one node vp, supplied by pmos copies
of xpd from vddq, and takes the ring nmos straight to vss. The frequency then follows
the header current over the charge the ring takes per period, and a ring device
moves it only through vp. Candidate B keeps the starved ring and scales the ring
inverters and every starving current by 1.4, which costs 51 uA more per channel at
tt against the 70 uA allowed.

========= ==================================== ============= =========== ================ ======== =====================================
Candidate Change                               f_mid MHz     Kvco 1.32 V gain_pct pair    iq at tt Result
                                               tt, sc, fh    MHz/V, tt   tt, sc, fh       uA
========= ==================================== ============= =========== ================ ======== =====================================
A1        one header 32u/2u ng=4, ring 4u/0.5u 305, 314, 287 367         1.09, 0.58, 1.35 179.6    buffer on vp, xpb alone 0.50 % at tt
          and 2u/0.6u, pmos wells on vddq,                                                         and 0.71 % at fast_hot, dropped
          buffer on vp
B         ring inverters 1.4u/0.5u and         307, 341, 252 516         1.45, 1.50, 1.24 310.2    every term falls by only 1/sqrt(1.4),
          0.7u/0.6u, starvers, xpm and xnd                                                         dropped
          at 1.4 times
A2        five separate 8u/2u headers, ring    286, 294, 268 321         0.42, 0.42, 0.44 247.8    kept
          8u/0.6u and 4u/0.6u, buffer on its
          own supply vpb from two more copies
          with 600 fF
========= ==================================== ============= =========== ================ ======== =====================================

The figures of A2 at every corner are those of Results. On vp the output buffer draws its crowbar charge and the down-shifter's gate charge
from the ring's own supply, so its device mismatch moved the frequency (A1). A2
gives the buffer a supply of its own, vpb, held by a 600 fF cap_cmim, and its four
devices then give 0.03 % together. The pmos wells on vddq raise the ring pmos
threshold by body effect, which keeps vp near 1.8 to 2.0 V and the frequency close
to linear in the current. A ring pmos at 1u length raised vp to 2.6 V and brought
Kvco at 1.32 V down to 205 MHz/V at tt in a nominal run, so the ring keeps 0.6u.
Separate header instances average the kit's 3 nm length term, which the four
fingers of one 32u device did not (0.18 % of gain from its current factor in A1).

Start-up
--------

`make -j3 vco-startup` runs sizing/vco_startup.sp on the same channel with hold at
1.08 and 1.32 V, run low from the operating point and rising at 20 ns. While run is
low, xstop, xstop3 and xstop5 hold n1, n3 and n5 low, xsw ties vpb to vp, and xsl with
the diode xsd carries the header current of both supplies. vp then rests within
25 mV of its running level and vpb 0.15 to 0.19 V above vp.

The first table is from the ring before xstop3, xstop5, xsw, xsl and xsd were added,
the second from the cell as it stands (both schematic, `make -j3 vco-startup`).

=============================== ========== ========== ==========
Figure, hold 1.08 and 1.32 V    tt         slow_cold  fast_hot
=============================== ========== ========== ==========
n1 while stopped, V             0.19, 0.30 0.18, 0.27 0.21, 0.34
vp stopped, running at 1.08 V   1.84, 1.83 1.87, 1.86 1.80, 1.79
vpb stopped, V                  3.30, 3.30 3.14, 3.14 3.47, 3.47
vpb running, V                  2.01, 2.21 2.09, 2.25 1.90, 2.15
vpb 50 ns after run, V          2.18, 2.33 2.20, 2.28 2.12, 2.32
first vco edge after run, ns    2.8, 2.1   2.6, 2.1   3.1, 2.3
ring period within 0.5 %, ns    22, 20     21, 19     24, 21
vddq stopped, bias included, uA 175, 230   169, 220   178, 237
=============================== ========== ========== ==========

=============================== ========== ========== ==========
Figure, hold 1.08 and 1.32 V    tt         slow_cold  fast_hot
=============================== ========== ========== ==========
n1 while stopped, V             0.16, 0.30 0.16, 0.28 0.18, 0.35
vp stopped, running at 1.08 V   1.81, 1.83 1.85, 1.86 1.77, 1.79
vpb stopped, V                  1.97, 2.15 2.00, 2.17 1.93, 2.15
vpb running, V                  2.01, 2.22 2.09, 2.26 1.91, 2.16
vpb 50 ns after run, V          2.00, 2.20 2.14, 2.32 1.90, 2.17
first vco edge after run, ns    3.3, 2.4   3.1, 2.3   3.6, 2.6
ring period within 0.5 %, ns    0, 0       0, 0       0, 0
ring frequency, MHz             241, 324   252, 331   222, 306
vddq stopped, bias included, uA 212, 285   207, 275   212, 291
=============================== ========== ========== ==========

Before, vpb fell from vddq for more than 50 ns after the start, and the gate charge
of xpb that n5 sees moved the ring's period with it for about 20 ns. Now the period
holds within 0.5 % from the first edge. The drains of xstop3 and xstop5 lower the
frequency by 0.6 % (241.0 against 242.6 MHz at 1.08 V, tt). The stopped load draws
35 to 55 uA more from vddq, only while reset holds the rings. The system bench
releases reset at 22 ns, and the sequencer enables the counters for the first
conversion on the clock edge at 85 ns.
