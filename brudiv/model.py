import math
from dataclasses import dataclass

from brudiv import trim

WINDOW = (4.76e9, 4.84e9)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Tank:
    """The disabled divider's tank in a small-signal run (benches/tank_ac.spice)."""

    resonance: float  # Hz, where the tank's susceptance crosses zero
    conductance: float  # S, the tank's loss there
    q: float  # (f0 / 2G) dB/df at f0


@dataclass(frozen=True)
class Injection:
    """The tank held at its free-running swing while the injection phase turns (benches/held_tank.spice).

    Currents are those that the divider draws from the holding source, so a positive quadrature
    part is capacitive and lowers the frequency.
    """

    swing: float  # V, differential peak of the free-running tank
    current: float  # A, peak of the injected quadrature current's first harmonic over the injection phase
    pull: float  # A, the injected quadrature current's mean over the injection phase


@dataclass(frozen=True)
class Lock:
    low: float
    high: float

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def percent(self):
        return 100 * (self.high - self.low) / self.centre

    def margins_pct(self, window=WINDOW):
        """How far each window edge lies inside the lock range, in % of that edge (negative outside)."""
        low, high = window
        return 100 * (low - self.low) / low, 100 * (self.high - high) / high


def _check(tank, injection):
    for name, value in (("resonance", tank.resonance), ("conductance", tank.conductance), ("q", tank.q),
                        ("swing", injection.swing)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} must be finite and positive")
    for name, value in (("current", injection.current), ("pull", injection.pull)):
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} must be finite")


def oscillator_current(tank, injection):
    """I_osc = G V: at a steady swing the core's fundamental current makes up the tank's loss."""
    _check(tank, injection)
    return tank.conductance * injection.swing


def injection_ratio(tank, injection):
    """eta = I_inj / I_osc."""
    eta = abs(injection.current) / oscillator_current(tank, injection)
    if eta >= 1:
        raise ModelError(f"eta = {eta:.3f}: the injection outweighs the oscillator, and Adler's bound no longer holds")
    return eta


def lock_range(tank, injection):
    """Adler's bound, full range over the free-running frequency: eta / (Q sqrt(1 - eta^2))."""
    eta = injection_ratio(tank, injection)
    return eta / (tank.q * math.sqrt(1 - eta**2))


def centre_shift(tank, injection):
    """The injection's mean quadrature current adds susceptance to the tank: shift = -eta_pull / 2Q."""
    return -injection.pull / oscillator_current(tank, injection) / (2 * tank.q)


def lock(free_running, tank, injection):
    """Input frequencies at the two lock edges, 2 f_free (1 + shift -/+ range / 2)."""
    if not (math.isfinite(free_running) and free_running > 0):
        raise ModelError(f"free-running frequency {free_running!r} must be finite and positive")
    centre = 2 * free_running * (1 + centre_shift(tank, injection))
    half = lock_range(tank, injection) / 2
    return Lock(centre * (1 - half), centre * (1 + half))


# production procedure

@dataclass(frozen=True)
class Setting:
    fit: trim.Fit
    code: int
    frequency: float
    within_range: bool


def procedure(f_low_code, f_high_code, codes=trim.CODES):
    """1/f^2 is linear in the code: the line through codes 8 and 24 gives the code nearest 2.40 GHz."""
    line = trim.fit(f_low_code, f_high_code, codes)
    choice = trim.choose(line)
    return Setting(line, choice.code, choice.frequency, choice.within_range)


# noise estimate

def phase_noise_dbc(noise_current, tank_capacitance, swing, offset):
    """Free-running phase noise from a white tank noise current (A/sqrt(Hz)) in the linear time-variant
    form, with a sinusoidal impulse sensitivity (Gamma_rms^2 = 1/2):
    L = i_n^2 / (4 C^2 V^2 (2 pi offset)^2).
    """
    for name, value in (("noise_current", noise_current), ("tank_capacitance", tank_capacitance),
                        ("swing", swing), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} must be finite and positive")
    charge = tank_capacitance * swing
    return 10 * math.log10(noise_current**2 / (4 * charge**2 * (2 * math.pi * offset) ** 2))
