# ----------------------------------------------------------------------------
# noise_data.py  Measured VCO sensitivities and device noise
# ----------------------------------------------------------------------------
# Phases are in radians over one VCO cycle, from the rising zero crossing of
# v(outp) - v(outn). Noise densities are single-sided. A flicker term is the
# numerator K of S(f) = K / f.
import dataclasses

import numpy as np


@dataclasses.dataclass
class NodeIsf:
    """Normalised impulse sensitivity of one node, delta phase * q_max / delta q."""

    node: str
    phase_rad: np.ndarray
    gamma: np.ndarray
    q_max_c: float


@dataclasses.dataclass
class DeviceNoise:
    """Drain current noise of one core device at frozen points over one cycle."""

    name: str
    node: str
    phase_rad: np.ndarray
    white_a2_per_hz: np.ndarray
    flicker_a2: np.ndarray


@dataclasses.dataclass
class BiasNoise:
    """Noise at a bias node and the VCO frequency's gain from it.

    The density falls above pole_hz as through one pole, infinite where nothing filters it.
    """

    name: str
    gain_hz_per_v: float
    white_v2_per_hz: float
    flicker_v2: float
    pole_hz: float


@dataclasses.dataclass
class VcoNoiseData:
    """Everything the budget needs of the free-running VCO at one band and vctrl."""

    carrier_hz: float
    power_w: float
    nodes: list
    devices: list
    bias: list
