Sampler gain and aperture
=========================

The held level of a channel depends on the rail in three ways. It follows the rail
at the effective sampling instant with the sampler's gain, that instant lies an
aperture delay after the 50 % crossing of samp, and the rail keeps coupling into
hold afterwards (the feedthrough that the droop bench prints). The model needs all
three, in the form

    hold(t) = c + gain x rail(t_s + aperture) + feedthrough x rail(t)

where t_s is the falling 50 % crossing of samp. The sampler bench
(benches/sampler.sp) measures the first two for each channel.

Bench
-----

Both channels take the rail through their muxes and samplers, with the followers as
the hold load and both VCOs running. One transient of 186 ns samples four times,
each time on a 100 ps falling edge of samp after at least 16 ns of track.

=======  ====================================  =========================================
Sample   Rail at the edge                      Hold read over 10 ns
=======  ====================================  =========================================
20 ns    1.08 V, still                         with the rail still, then back at 1.20 V
70 ns    1.32 V, still                         with the rail still, then back at 1.20 V
120 ns   1.20 V, still                         with the rail still
160 ns   40 mV/ns ramp from 1.14 to 1.32 V,    after the rail has returned to 1.20 V
         through 1.20 V at the edge
=======  ====================================  =========================================

Each hold is averaged over 10 ns, about three ring periods, so that the rings'
ripple on hold drops out.

sampler_gain_a and sampler_gain_b are the held step between the first two samples
over the rail step, both read once the rail is back at 1.20 V. The pedestal's
dependence on the level is included, and the rail's share in hold is not. The
difference to the step read with the rail still is the feedthrough, printed as
feedthrough_a_pct and feedthrough_b_pct.

aperture_a_ps and aperture_b_ps compare the ramp's held level with the still
sample at 1.20 V, both read with the rail at 1.20 V. In the form above the
difference is gain x slope x (t_eff - t_c), where t_c is the instant at which the
ramp passes 1.20 V, so the effective instant follows from the channel's gain and
the ramp's slope. The aperture is that instant less the measured 50 % crossing of
samp_a or samp_b. A crossing that is not found leaves its aperture unprinted
(edge_a and edge_b are the bench's may_fail measures). sampler_gain and aperture_ps
are the means of the two channels.

The ramp starts 1.5 ns before the edge and ends 3 ns after it, so it covers the
whole opening of the switch. Stopping it 0.8 ns after the edge, or changing the
slope between 20 and 100 mV/ns, moved the aperture by less than 3 % at tt.

Results
-------

From `signoff sim signoff/bosc.toml sampler -j 2` on the schematic, about 25 s a
corner:

=================  =========  =========  =========
Figure             tt         slow_cold  fast_hot
=================  =========  =========  =========
sampler_gain_a     0.916      0.941      0.890
sampler_gain_b     0.916      0.941      0.890
aperture_a_ps      526        478        616
aperture_b_ps      525        478        616
feedthrough_a_pct  7.14       6.99       7.48
=================  =========  =========  =========

The cells were those with the 7.5u dummy, the 8u/2u follower and without the
sampler's own wire loads (taken out for the drawn core). With the 8u dummy the
aperture read 510, 463 and 599 ps. With the earlier 4u/1u follower and the
sampler's 18 fF of estimated wire load on in and hold, the same bench read a gain
of 0.915, 0.938 and 0.892 and an aperture of 268, 247 and 328 ps.

The aperture is long because the switch opens slowly on purpose. Its gate rises
through the 2u pull-up and passes in + |Vtp| about 0.9 ns after the edge, the dummy
then pulls hold some 60 mV below in, and hold recovers through the switch in weak
inversion for another 1.5 ns. That recovery is what keeps the pedestal small, and
it weights the held level towards the late part of the opening. Less capacitance on
hold lets it recover further, which moves the effective instant later.

Cross-check
-----------

A damped 80 MHz rail resonance of 60 mV, sampled at 12 instants over one period at
tt in 12 runs of the bench's circuit, each held level read after the resonance had
died away, was fitted with gain and aperture as free terms. With the earlier cells
the fit gave 0.916 and 272 ps (0.08 mV rms left), against 0.915 and 268 ps from the
ramp. Without the sampler's wire loads (8u dummy) it gave 487 ps against 510 ps, but a
gain of 1.03 and 0.45 mV rms left, so a single instant describes that sampler less
well.
