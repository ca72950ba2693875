"""Per-corner terms of the model, as the block runs fit them."""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

# the sampler and the VCO are both referred to this level
REFERENCE_V = 1.20


@dataclass(frozen=True)
class Channel:
    sampler_gain: float
    pedestal_v: float
    pedestal_curvature_per_v: float
    f0_hz: float
    k1_hz_per_v: float
    k2_hz_per_v2: float
    k3_hz_per_v3: float
    k4_hz_per_v4: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    a: Channel
    b: Channel
    aperture_s: float
    feedthrough: float
    trim_step_hz: float
    half_step_hz: float
    ktc_v: float

    def channel(self, name):
        if name not in ("a", "b"):
            raise ValueError(f"no channel {name!r}")
        return self.a if name == "a" else self.b

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        fields = dict(values)
        try:
            fields["a"] = Channel(**fields["a"])
            fields["b"] = Channel(**fields["b"])
            return cls(**fields)
        except (KeyError, TypeError) as failure:
            raise ValueError(f"parameters are incomplete: {failure}") from None


def load(path):
    """Parameters from a model.json that the model bench wrote."""
    return Parameters.from_dict(json.loads(Path(path).read_text())["parameters"])
