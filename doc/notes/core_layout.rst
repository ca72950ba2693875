Core layout
===========

bosc_core is drawn by layout/core.py, a KLayout script that places the kit's
PCells (library SG13_dev, thick-oxide sg13_hv devices) and writes every wire
explicitly. `make layout` writes build/gds/bosc_core.gds, and
`make layout-picture` draws doc/core_layout.png from it. All device sizes sit in
two tables at the top of the script, named as in cells/bosc_sampler.spice and
cells/bosc_vco.spice, and must be copied there whenever those cells change. LVS
reports any size that differs. The cell measures 86.25 um by 101.68 um
(8770 um2).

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

The matching array holds the V-to-I transistor, the rppd, the pmos diode, the
fixed-current units, the starving mirror and the nmos diode of both channels.
Each of these is drawn as two equal halves placed mirror-symmetric about the axis,
so both channels share one centroid, and A and B alternate along each row. A half
is split into fingers of at most 6.5 um. LVS merges the halves back into the
schematic's devices, and the three parallel fixed-current units of a channel are
drawn as two halves of their summed width.

==========  ====================================================================
Row         Order from the axis outwards, the same on both sides (D is a dummy)
==========  ====================================================================
pmos        mb, ma, db, da, fb, fa, D
nmos        nb, na, vb, va, D
rppd        35 um segments in rows, top to bottom: D, then A, B, B, A for every
            70 um of the resistor, then D
==========  ====================================================================

Here f is a fixed-current half (gate vbp), d a pmos diode half (xpd), m a starving
mirror half (xpm), v a V-to-I half and n an nmos diode half (xnd). Every terminal
of a dummy is on its row's rail, so LVS drops it. The segments of one channel's
rppd are in series, joined alternately at the left and right ends. Channel A is fed
at the left end and channel B at the right. The buses between the rows run in
Metal2, with vss between the A and the B buses under each row and vbp between the
two itrim gate buses over the pmos row.

Each ring is one cell in its own n-well and substrate guard ring, placed once and
once mirrored, with a grounded shield (substrate tie, Metal1 to Metal3 at vss) on
the axis between the two. The ring runs in eight columns 4.2 um apart: the run
inverter with the stop switch under it next to the axis, the five stages, and the
two output inverters at the outer edge. In every column the pmos sits above a
1.6 um gap and the nmos below it, drains joined by one Metal1 strip across the
gap, where the stage's gate contact meets the previous output on Metal2. The
return from n5 to the first stage runs in Metal3. The starving pmos devices sit
above the stages with itrim along their gates, the starving nmos devices below
with nb along theirs. itrim leaves the ring upwards and nb at the outer edge, each
in Metal3, to the array. Each ring has its own vddq and vss straps (Metal3, 1 um
wide) at its outer edge, which also feed the array and the samplers. No wire of a
ring runs beside or across a wire of the other channel. run, the one net that the
two rings share, reaches both from below.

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
itrim_b         the right end of channel B's itrim bus between the rows
vbp             the left end of the fixed-current gate bus over the pmos row
osc_a, osc_b    the output wire at each ring's outer edge
run             the wire between the two rings' run inputs, under the rings
vddq, vss       the rails under channel A's sampler
==============  ============================================================

Checks and extracted figures
----------------------------

`signoff run signoff/bosc_core.toml --only drc,lvs` reports no violation in the
kit's DRC deck and an LVS match. `signoff extract signoff/bosc_core.toml
bosc_core` writes the extracted netlist (capacitance only) to build/extracted/.
`make core-parasitics` runs both and then layout/coupling.py, which prints each
ring node's wiring capacitance and its capacitance to nets of the other channel.

From `make core-parasitics`, extracted layout:

===========  ============  ==========================
Ring node    Wiring (fF)   To the other channel (fF)
===========  ============  ==========================
n1           2.24          none
n2 to n4     1.43 to 1.44  none
n5           3.52          none
buf          1.91          none
===========  ============  ==========================

The two channels give the same values. n1 carries the stop switch's drain wire
and n5 the return wire. No capacitor in the extracted netlist joins a ring node to
a net of the other channel, while it keeps capacitors down to about 1 aF, so the
coupling is far below the 0.02 fF limit. The largest couplings between the
channels are on the static nets of the array, where stubs of one channel's devices
cross the other channel's buses: 1.09 fF between itrim_a and itrim_b, 0.46 fF
between src_a and src_b, 0.36 fF from itrim_b to nb_a and 0.07 fF between vctl_a
and vctl_b. Each itrim net also carries the gates of five 8u/2u starvers.

Per channel the hold node carries 8.1 fF of wiring, 3.1 fF of it to in, mostly
between the switch's own interleaved Metal1 strips. in carries 7.1 fF and the
switch gate 13.1 fF.

The tracking bench of this configuration (benches/core_tracking.sp, the tracking
deck with the mux, level shifters, followers and bias as schematic includes), from
`signoff sim signoff/bosc_core.toml tracking --corner CORNER`, with the
schematic column from the same command with --schematic:

==========  ==================  ==================
Corner      bw_ghz, extracted   bw_ghz, schematic
==========  ==================  ==================
tt          1.363               1.267
slow_cold   1.141               1.071
fast_hot    1.497               1.375
==========  ==================  ==================

These runs used the 8u/2u follower source device then in cells/bosc_follower.spice.
The schematic no longer carries the sampler's wire loads.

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
include the device's fixed corner term of about 5.6 fF at zero bias.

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
corner.

The ring wiring slows the VCO. The resolution bench, run with bosc_core given its
layout in a copy of signoff/bosc.toml (`signoff sim signoff/bosc.toml resolution
--corner tt`, and again with --schematic), reads:

=================  =========  =========
Figure             Extracted  Schematic
=================  =========  =========
f_mid_mhz          373.3      529.3
kvco_mhz_per_v     543.1      486.8
resolution_mv      1.841      2.054
core_iddq_ua       533.0      647.8
=================  =========  =========

The schematic has no ring wire loads since the layout exists. The ring nodes carry
about 10 fF of wiring together, as much as the five 2 fF loads that it carried
before, and the nodes between the starvers and the stage inverters (ps1 to ps5,
ns1 to ns5) about 1.0 fF and 0.5 fF each.

Failures met
------------

Each of these came from the kit's DRC deck run on the GDS
(`python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --no_density`),
from the LVS in `signoff run signoff/bosc_core.toml --only drc,lvs`, or from the
netlist that `signoff extract signoff/bosc_core.toml bosc_core` writes.

- Minimum metal area (M1.d to M4.d). A lone 0.29 um via pad has 0.084 um2 against
  0.09 um2 on Metal1 and 0.144 um2 above. Pads that no wire covers are now
  0.29 um by 0.52 um.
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

Open items
----------

The n-well junctions are missing from the extracted netlist, as above, so every
bench on the extracted core other than tracking_wells runs without them.

The hold-to-in coupling of 3.1 fF adds to the rail feedthrough in hold.

The rppd dominates the height. At w=2u and l=140u it takes ten rows of 3 um.
