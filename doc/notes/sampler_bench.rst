Sampler gain and aperture
=========================

The held level of a channel depends on the rail in three ways. It follows the rail
at the effective sampling instant with the sampler's gain, that instant lies an
aperture delay after the 50 % falling crossing of samp, and the rail keeps coupling
into hold afterwards (the feedthrough). The model needs all three, in the form

    hold(t) = c + gain x rail(t_s + aperture) + feedthrough x (rail(t) - rail(t_s + aperture))

where t_s is the falling 50 % crossing of samp and gain is the held step over the
rail step with the rail still. The aperture is the effective sampling instant of a
linear ramp through mux and sampler, with the feedthrough fitted as its own term
from a still step. The sampler bench (benches/sampler.sp) is the one bench that
measures it, and its aperture_ps is the project's aperture figure. The model bench
runs the same deck for its internal aperture parameter and prints no aperture of
its own.

Bench
-----

Both channels take the rail through their muxes and samplers, with the followers as
the hold load and both VCOs running. One transient of 177 ns samples four times,
each time on a 100 ps falling edge of samp after at least 16 ns of track.

=======  ====================================  =========================================
Sample   Rail at the edge                      Hold read over 10 ns
=======  ====================================  =========================================
20 ns    1.08 V, still                         with the rail still, then back at 1.20 V
70 ns    1.32 V, still                         with the rail still, then back at 1.20 V
120 ns   1.20 V, still                         with the rail still
160 ns   40 mV/ns ramp from 1.14 to 1.32 V,    from 167 ns, with the rail held at 1.32 V
         through 1.20 V at the edge            since the ramp's end at 163.05 ns
=======  ====================================  =========================================

Each hold is averaged over 10 ns, about three ring periods, so that the rings'
ripple on hold drops out.

sampler_gain_a and sampler_gain_b are the held step between the first two samples
over the rail step, both read once the rail is back at 1.20 V, which is the gain
less the feedthrough. The pedestal's dependence on the level is included. The
difference to the step read with the rail still is the feedthrough, printed as
feedthrough_a_pct and feedthrough_b_pct.

For aperture_a_ps and aperture_b_ps the ramp's held level is compared with the still
sample at 1.20 V. The feedthrough of the rail's rise from 1.20 V to the read level
is taken off the held rise, and what is left, over the gain less the feedthrough,
is the rail's rise at the effective instant. The ramp's slope turns it into time
from the instant at which the ramp passes 1.20 V, and the aperture is that instant
less the measured 50 % crossing of samp_a or samp_b. The edge kicks the rail node
by about 2 mV for 100 ps, so the ramp's 1.20 V instant is taken from its crossing
30 mV lower, 0.75 ns before the edge. A crossing of samp that is not found leaves
its aperture unprinted (edge_a and edge_b are the bench's may_fail measures).
sampler_gain and aperture_ps are the means of the two channels.

The ramp starts 1.5 ns before the edge and ends 3 ns after it, so it runs through
the whole opening of the switch. The row aperture holds aperture_ps between 100 and
400 ps at every corner.

Results
-------

From `signoff sim signoff/bosc.toml sampler --corner CORNER`, one corner at a time,
with bosc_core simulated from its extracted layout as drawn with the earlier
starved ring (the samplers are drawn the same since) and the other cells on the
schematic, about 26 s a corner. The row's figures on the redrawn core are in the
results tables of the datasheet.

=================  =========  =========  =========
Figure             tt         slow_cold  fast_hot
=================  =========  =========  =========
sampler_gain_a     0.916      0.935      0.894
sampler_gain_b     0.916      0.935      0.894
feedthrough_a_pct  9.49       9.19       9.98
aperture_a_ps      262.8      241.0      310.7
aperture_b_ps      261.1      239.4      309.0
aperture_ps        261.9      240.2      309.9
=================  =========  =========  =========

The aperture is long because the switch opens slowly on purpose. In the ramp's
waveforms at tt (the bench's deck run by hand with hold_a, in_a and the rail
written out), the switch gate rising through the 2u pull-up lifts hold about
100 mV above in within 0.45 ns of the edge. The dummy then pulls hold about 90 mV
below in by 0.85 ns, and hold recovers through the switch in weak inversion by
another 28 mV over the next 2 ns. That recovery is what keeps the pedestal small,
and it weights the held level towards the late part of the opening.

Mismatch
--------

aperture_mismatch_ps is the sigma of aperture_a_ps - aperture_b_ps over 20 samples
at tt, from `signoff sim signoff/bosc.toml sampler --corner tt --samples 20` with
signoff's fixed seeds 1 to 20 and the core extracted as drawn with the earlier ring:

=====================================  ==============
Figure over the 20 samples             tt
=====================================  ==============
aperture_a_ps, sigma                   3.94 ps
aperture_b_ps, sigma                   3.61 ps
aperture_a_ps - aperture_b_ps, mean    2.39 ps
aperture_mismatch_ps                   3.67 ps
aperture_a_ps - aperture_b_ps, range   -7.5 to 7.6 ps
=====================================  ==============

The sigmas are taken with n - 1. The mean difference is close to the 1.7 ps that the
nominal run reads between the two channels of the drawn core. Both channels' gains
(sigma 0.0010 and 0.0008) and feedthroughs (sigma 0.02 points) barely move with
mismatch. The figure is not a row, and a skew between the channels' samp edges adds
to it directly.

Earlier readings
----------------

Before this definition the bench read the ramp's held level after the rail had
returned to 1.20 V. On the schematic core, with the 7.5u dummy and without the sampler's
wire loads, that gave 526, 478 and 616 ps at tt, slow_cold and fast_hot. The model
bench's own run, with the rings stopped, a ramp through 1.19 V and the rail back at
1.19 V for the reading, gave 259, 224 and 312 ps on the extracted core. Neither is
used now.

On today's cells at tt the earlier deck (run from a copy in a one-off
configuration) reads 263.9 ps on the extracted core and 300.4 ps on the schematic,
against 262.8 and 299.9 ps from this definition for channel A (the schematic from
the same command with --schematic). So the spread of the earlier figures came from
the cells that changed since and from schematic against layout, and the reading
moves the figure by about 1 ps.

A damped 80 MHz rail resonance of 60 mV, sampled at 12 instants over one period at
tt in 12 runs of the bench's circuit with the earlier cells, was fitted with gain
and aperture as free terms and gave 272 ps against 268 ps from that ramp reading.
It has not been repeated on the extracted core.
