Core layout
===========

bosc_core is drawn by layout/core.py, a KLayout script that places the kit's
PCells (library SG13_dev, thick-oxide sg13_hv devices) and writes every wire
explicitly. `make layout` writes build/gds/bosc_core.gds, and
`make layout-picture` draws doc/core_layout.png from it. All device sizes sit in
two tables at the top of the script, named as in cells/bosc_sampler.spice and
cells/bosc_vco.spice, and must be copied there whenever those cells change. LVS
reports any size that differs. The cell measures 117.01 um by 101.13 um
(11833 um2). The header row of the matching array sets the width.

.. image:: ../core_layout.png

The picture is drawn from the GDS that `make layout` writes.

Floorplan
---------

The core is mirrored about a vertical axis, channel A on the left and channel B on
the right. From top to bottom it holds the two samplers with their hold
capacitors, the matching array of both VCOs, and the two rings.

The samplers are one cell, placed once and once mirrored. The two hold capacitors
(cap_cmim, 8.16 um square) sit side by side on the axis between the two switches.
Their bottom plates are joined in Metal5, and a TopMetal1 strip at vss runs
between the top plates. Each switch (52u/0.5u) is drawn as four 13 um fingers, so
the two hold-side drains are the inner strips and in takes the three outer ones.
The switch has its own n-well with a well tie along its top. The tie is joined to
in by a short Metal2 link drawn in the top cell rather than in the sampler cell, so
each channel's link can be changed on its own. The dummy (8u/0.5u) is in its own
n-well, 1.8 um from the switch well, with its well tie, source and drain all on
hold. The two driver inverters sit under the switch and the dummy, with their pmos
devices in a vddq well between the nmos devices.

The matching array holds the V-to-I transistor, the rppd, the pmos diode xpd, the
five ring supply headers xph1 to xph5 and the fixed-current units of both channels.
Each of these is drawn as two equal halves placed mirror-symmetric about the axis,
so both channels share one centroid, and A and B alternate along each row. A half
is split into fingers of at most 6.5 um. LVS merges the halves back into the
schematic's devices, and the three parallel fixed-current units of a channel are
drawn as two halves of their summed width. Every header is a pair of its own
4u/2u halves, so each channel has ten header halves and two diode halves of the
same size in one row. The ratio of the headers to xpd sets the channel's gain.

==========  ====================================================================
Row         Order from the axis outwards, the same on both sides (D is a dummy)
==========  ====================================================================
pmos        hb, ha, hb, ha, db, da, hb, ha, hb, ha, hb, ha, fb, fa, D
nmos        vb, va, D
rppd        35 um segments in rows, top to bottom: D, then A, B, B, A for every
            70 um of the resistor, then D
==========  ====================================================================

Here h is a header half (xph1 to xph5), d a pmos diode half (xpd), f a
fixed-current half (gate vbp) and v a V-to-I half. Every terminal of a dummy is on
its row's rail, so LVS drops it. The segments of one channel's rppd are in series,
joined alternately at the left and right ends. Channel A is fed at the left end
and channel B at the right.

The buses run in Metal2. Channel A's pmos gates and drains go up to the buses
over the pmos row (vp_a, itrim_a and the vbp gate bus), and channel B's go down to
those under it (vp_b and itrim_b, then vss and the itrim_a bus of A's V-to-I
drains). The two vp buses are then on opposite sides of the row, and no wire of
one channel's vp crosses a wire of the other channel. The fixed-current gates of
both channels go up to vbp.

Each ring is one cell in its own n-well and substrate guard ring, placed once and
once mirrored, with a grounded shield (substrate tie, Metal1 to Metal3 at vss) on
the axis between the two. The ring runs in eight columns 2.6 um apart: the run
inverter next to the axis, the five stages, and the two output inverters. The two
buffer supply devices xpbh1 and xpbh2 follow at the outer edge, inside the same
well. In every column the pmos sits above a 1.6 um gap and the nmos below it,
drains joined by one Metal1 strip across the gap, where the stage's gate contact
meets the previous output on Metal2. The return from n5 to the first stage runs in
Metal3. The ring pmos sources join vp on a Metal2 bus over the stages, and the
buffer pmos sources and the supply device drains join vpb on a Metal2 bus over the
short buffer devices. The supply device gates take itrim on a Metal2 wire under
them.

The devices that act only while the ring is stopped sit in the same cell. The stop
switches xstop, xstop3 and xstop5 stand under stages 1, 3 and 5, in line with the
stage's nmos, so that each drain meets its ring node through a 0.9 um Metal1 strip
and each source shares the stage's source strip. Their gates take run_b on a Metal2
wire under them, which the run inverter's output reaches by its own Metal1 strip.
xsw stands in the well over the output inverters, its source on the vp bus above it
and its drain on the vpb bus below it. vp drops in Metal3 between the output
inverters and the supply devices to xsl, which stands with the diode xsd under the
supply devices, outside the well. run continues from the ring's run input in Metal3
up the axis side and along the vddq rail to the gate of xsw.

The 20 um cap_cmim xdb of each channel sits beside its ring, outside the guard
ring on the outer side. Its top plate meets vpb through a TopMetal1 link, and its
bottom plate sits on the ring's vss rail, which runs under it. Beyond the cap
itrim, vp and the ring's vddq and vss straps (Metal3, the straps 1 um wide) leave
upwards, outside the reach of every bus of the array, so they cross none. The
straps also feed the array and the samplers. No wire of a ring runs beside or
across a wire of the other channel. run, the one net that the two rings share,
reaches both from below, and osc leaves each ring downwards in Metal3.

Ports
-----

Every port is labelled on Metal2 in the top cell.

==============  ============================================================
Port            Place
==============  ============================================================
in_a, in_b      the bar over the switch's outer strips, top of each sampler
samp_a, samp_b  the outer end of the sampler's samp wire
hold_a, hold_b  the hold bar next to the capacitor's TopMetal1 link
vctl_a, vctl_b  the outer ends of the V-to-I gate buses under the nmos row
itrim_b         the right end of channel B's itrim bus under the pmos row
vbp             the left end of the fixed-current gate bus over the pmos row
osc_a, osc_b    the end of each ring's output wire, under its output inverter
run             the wire between the two rings' run inputs, under the rings
vddq, vss       the rails under channel A's sampler
==============  ============================================================

Checks and extracted figures
----------------------------

`signoff run signoff/bosc_core.toml --only drc,lvs` reports no violation in the
kit's DRC deck and an LVS match of 86 devices and 15 ports. `signoff extract
signoff/bosc_core.toml bosc_core` writes the extracted netlist (capacitance only)
to build/extracted/. `make core-parasitics` runs both and then layout/coupling.py,
which prints each ring node's wiring capacitance and its capacitance to nets of the
other channel. It lists vp, vpb and nl as well wherever the netlist has them.

From `make core-parasitics`, extracted layout:

===========  ============  ==========================
Ring node    Wiring (fF)   To the other channel (fF)
===========  ============  ==========================
n1, n3       3.67, 3.68    none
n2, n4       3.49, 3.50    none
n5           5.57          none
buf          2.22          none
vp           55.91, 54.12  1.25, 0.85
vpb          8.74          none
nl           0.73          none
===========  ============  ==========================

Where the two channels differ, A is given first. n1, n3 and n5 each carry a stop
switch's drain strip, about 0.18 fF over n2 and n4, and n5 carries the return wire
as well. n1 is 0.32 fF lower than with its stop switch under the run inverter,
where its drain reached n1 by a Metal2 wire. vp gained 1.6 fF from the source of
xsw, the drop to xsl and the run wire, and meets run through 0.51 fF and vpb
through 0.44 fF. No capacitor in the extracted netlist joins n1 to n5, buf, vpb or
nl to a net of the other channel, while it keeps capacitors down to about 1 aF. vp
is the exception. Its coupling comes from the header row, where every header half
of one channel stands between two of the other. vp_a meets vp_b through 0.54 fF and
itrim_b through 0.71 fF, and vp_b meets itrim_a through 0.30 fF. The other
couplings between the channels are on static nets of the array: 0.46 fF between
src_a and src_b, 0.27 fF from vctl_b to src_a and 0.23 fF between itrim_a and
itrim_b. itrim_a carries 110.7 fF and itrim_b 90.3 fF, because A's itrim has a bus
on each side of the pmos row.

Per channel the hold node carries 8.0 fF of wiring, 3.1 fF of it to in, mostly
between the switch's own interleaved Metal1 strips. in carries 7.1 fF and the
switch gate 13.1 fF.

`signoff run signoff/bosc_core.toml`, run whole on this drawing, gives SIGNOFF
PASS: DRC without violation, LVS with 86 devices and 15 ports matched, the
extraction, the tracking bench and the layout fault switch_well_vddq, which LVS
catches as the switch's body moved from in_a to vddq. The tracking bench of this
configuration (benches/core_tracking.sp, the tracking deck with the mux, level
shifters, followers and bias as schematic includes) reads, on the extracted core:

==========  ==================
Corner      bw_ghz, extracted
==========  ==================
tt          1.548
slow_cold   1.287
fast_hot    1.709
==========  ==================

The schematic column of this bench was not rerun for this drawing. The sampler is
the same as before, and the figures equal those of the tracking row of
signoff/bosc.toml without the wells below.

The extracted netlist has no n-well junction capacitance. The kit's Magic
extraction gives the wells no device and no capacitance, and its KLayout LVS
extracts no n-well diode, so the switch well on in and the dummy well on hold add
nothing there. The bench tracking_wells (benches/tracking_wells.sp) stands in for
them. It is the tracking deck with one kit junction per well, ddnwpsub (the n-well
to substrate diode of the kit's isolation box, n-well to vss), given the drawn area
as ab and the drawn perimeter as pb. `make core-wells`, which `make all` reaches,
runs layout/wells.py on build/gds/bosc_core.gds. The script traces every n-well
through its tie, contacts and metal to a labelled port, skips the wells on vddq,
and writes the subcircuit bosc_core_wells to build/gds/bosc_core_wells.spice, which
the deck includes. A well on a net without a label stops it.

==========  ============  ==========  ===================  ===================
Well        Net           Area (um2)  Perimeter (um)       At 0 V and 1.20 V
==========  ============  ==========  ===================  ===================
switch      in_a, in_b    77.11       40.60                30.2 fF, 21.1 fF
dummy       hold_a,       23.57       24.32                18.7 fF, 13.3 fF
            hold_b
==========  ============  ==========  ===================  ===================

The capacitances are from a one-off ngspice run of the kit's device at tt. They
include the device's fixed corner term of about 5.6 fF at zero bias. `make
core-wells` on this drawing finds the same four wells with the same areas and
perimeters, and skips the ring and array wells, which are on vddq.

From `signoff sim signoff/bosc.toml tracking_wells --corner CORNER` and, for the
column without the wells, `signoff sim signoff/bosc.toml tracking --corner CORNER`,
one corner at a time on the extracted core:

==========  ===================  ===================
Corner      bw_ghz, with wells   bw_ghz, without
==========  ===================  ===================
tt          1.442                1.547
slow_cold   1.205                1.287
fast_hot    1.588                1.709
==========  ===================  ===================

The row tracking_wells holds the figure with the wells to at least 1 GHz at every
corner. These two columns come from the drawing before the present ring and were
not rerun for it. The samplers and their wells did not change.

The resolution and pulling figures below come from the drawing before the stop
switches on n3 and n5, xsw and the stopped load were added, and were not rerun on
the present one. The resolution bench (`signoff sim signoff/bosc.toml resolution
--corner tt`, bosc_core from its extracted layout, and again with --schematic) and
the pulling bench (`signoff sim signoff/bosc.toml pulling --corner tt`, extracted
core) read:

=================  =========  =========
Figure             Extracted  Schematic
=================  =========  =========
f_mid_mhz          335.56     307.04
kvco_mhz_per_v     406.73     333.07
resolution_mv      2.459      3.002
core_iddq_ua       405.8      437.9
=================  =========  =========

The extracted ring runs faster than the schematic, which carries no wire loads.
The difference was not traced. The likely cause is that the extracted netlist
gives each device its drawn source and drain areas, while the schematic leaves
them to the model's estimate from w and ng, and the junctions of the 8u and 4u
ring devices are a large part of each ring node.

=================  =========
Pulling, tt        Extracted
=================  =========
lock_mv            0
split_error_pct    3.76
kvco_mhz_per_v     423.1
split_0_ppm        573
f_a_mhz            348.1
=================  =========

lock_mv is within its 1.25 mV limit: no pair of points lies within 0.01 % of each
other. The splits from -5 to +5 mV are -2.061, -1.055, -0.522, 0, +0.509, +1.066
and +2.073 MHz about the 0 mV point. They are not compressed near zero, as a
pull would compress them, and the split error of 3.76 % is the +1.25 mV point,
0.02 MHz short of the bench's mean slope, which is taken from 1.195 to 1.205 V.
Neither bench was run at slow_cold or fast_hot.

Failures met
------------

Each of these came from the kit's DRC deck run on the GDS
(`python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --no_density`),
from the LVS in `signoff run signoff/bosc_core.toml --only drc,lvs`, or from the
netlist that `signoff extract signoff/bosc_core.toml bosc_core` writes.

- Minimum metal area (M1.d to M4.d). A lone 0.29 um via pad has 0.084 um2 against
  0.09 um2 on Metal1 and 0.144 um2 above. Pads that no wire covers are now
  0.29 um by 0.52 um, and so is a pad that only a wire of another metal covers,
  such as the Metal2 pad under the Metal3 run wire at the gate of xsw.
- Well tie enclosure (NW.e1). A tie inside a thick-oxide n-well needs 0.62 um of
  well around it. Every well tie now draws its own well at that margin.
- Metal2 notch (M2.b). Pads longer than the 0.29 um wire under them left 0.11 um
  gaps between neighbouring vias. Pads on a wire now run along it.
- pSD spacing (pSD.b). The pSD of neighbouring pmos PCells ended 0.28 um apart.
  One pSD now covers each row of pmos devices.
- Guard ring corners (CntB). The contacts of the crossing strips overlapped. The
  side strips now stop at the horizontal ones.
- Substrate tie to well (NW.f1). The ring's top guard strip sat 0.28 um from the
  ring's well against 0.62 um. It moved up.
- LVS, nb open. The nb buses ended short of the Metal2 wire from the ring, and the
  nmos dummies' gates floated. The wires now reach the axis, and the dummy gates
  go to vss.
- hold_a to hold_b. With the two top plates 2.8 um apart the extracted netlist
  coupled the two held samples by 0.39 fF. The capacitors moved 1.1 um apart each
  and the grounded TopMetal1 strip went between them. The netlist then holds no
  capacitor between them.
- n5 return. In Metal2 it ran 0.36 um beside the stage-to-stage wires and gave n5
  4.91 fF and n2 to n4 1.80 fF. In Metal3 it gives the values above.
- vp crossing. With both vp buses under the pmos row, channel B's header drains
  crossed vp_a in Metal1, and vp_a met vp_b through 0.73 fF. Channel A's gates and
  drains now go up and channel B's down, which leaves 0.54 fF between them.

Open items
----------

The n-well junctions are missing from the extracted netlist, as above, so every
bench on the extracted core other than tracking_wells runs without them.

The resolution, pulling and tracking_wells benches have not been run on the
drawing with the stop switches on n3 and n5, xsw and the stopped load.

The hold-to-in coupling of 3.1 fF adds to the rail feedthrough in hold.

The rppd dominates the height. At w=2u and l=140u it takes ten rows of 3 um.
The header row, 112 um long, sets the width, and the areas beside the rppd are
empty.

vp of each channel still meets the other channel's vp and itrim through 0.3 to
0.7 fF inside the header row, where the halves of A and B alternate. Pairs of
mirrored halves, drain against drain within one channel, would put a source on
vddq between the channels at every boundary. The pulling bench shows no lock at
tt with the present row, and it was not run at the other corners.
