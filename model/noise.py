"""kT/C noise on the held level, an estimate from the sampler's .noise in track.

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
sampled noise is estimated from the noise integrated on hold while the switch is on.
"""


def held_noise(parameters, generator):
    """One seeded Gaussian draw with the sigma of the kT/C estimate."""
    return generator.gauss(0.0, parameters.ktc_v)
