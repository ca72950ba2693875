"""Track-and-hold: the held level of one channel."""

from model.parameters import REFERENCE_V

# 0.5 ns steps over a 1 us window
WINDOW_POINTS = 2001


def pedestal(channel, level_v):
    """Held level less the input, about 1.20 V.

    The switch's charge and the dummy's both depend on the level, so the pedestal moves with it,
    and not in a straight line: a line leaves up to 0.9 mV at tt.
    """
    rise = level_v - REFERENCE_V
    return channel.pedestal_v + (channel.sampler_gain - 1) * rise + channel.pedestal_curvature_per_v * rise ** 2


def sampled(channel, level_v):
    """Held level for an input held still: the input times the sampler's gain, plus the pedestal."""
    return level_v + pedestal(channel, level_v)


def effective_instant(parameters, edge_s):
    """The switch takes the level an aperture delay after samp's 50 % falling crossing."""
    return edge_s + parameters.aperture_s


def window_mean(rail, start_s, window_s, points=WINDOW_POINTS):
    """The rail's mean over the count window, by the trapezoid rule."""
    step = window_s / (points - 1)
    values = [rail(start_s + index * step) for index in range(points)]
    return (sum(values) - 0.5 * (values[0] + values[-1])) / (points - 1)


def feedthrough(parameters, rail, edge_s, start_s, window_s, rail_mean=None):
    """Move of the held level with the rail, as the count sees it.

    The hold node follows the rail by the feedthrough share through the whole hold, and the count
    integrates the VCO's frequency over the window, so the rail's mean over the window counts.
    rail_mean(start, end), where given, is that mean in closed form.
    """
    instant = effective_instant(parameters, edge_s)
    if rail_mean is None:
        mean = window_mean(rail, start_s, window_s)
    else:
        mean = rail_mean(start_s, start_s + window_s)
    return parameters.feedthrough * (mean - rail(instant))


def held(parameters, channel, rail, edge_s, start_s, window_s, rail_mean=None):
    level = rail(effective_instant(parameters, edge_s))
    return sampled(channel, level) + feedthrough(parameters, rail, edge_s, start_s, window_s, rail_mean)
