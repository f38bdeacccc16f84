"""Small-signal model of the Pierce amplifier as built, with its start-up, amplitude and noise estimates."""
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize, special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
F0 = 39e6


def rn_published(gm, c1, c2, cp, f=F0):
    """R_N of the lossless Pierce stage: the specification's formula."""
    w = 2 * math.pi * f
    return gm * c1 * c2 / ((gm * cp) ** 2 + w ** 2 * (c1 * c2 + cp * c2 + cp * c1) ** 2)


@dataclass(frozen=True)
class Transistor:
    """Gate and drain of a device whose source and bulk sit at AC ground.

    The capacitances are positive and include overlap and junction parts. c_gd is the gate
    charge's response to the drain and c_dg the drain charge's response to the gate, which
    differ in a charge-based model.
    """
    gm: float
    gds: float
    c_gg: float = 0.0
    c_gd: float = 0.0
    c_dg: float = 0.0
    c_dd: float = 0.0
    id: float = 0.0

    def __add__(self, other):
        return Transistor(*(getattr(self, name) + getattr(other, name) for name in FIELDS))

    def scaled(self, factor):
        """The same device with its transconductance scaled, as by a large drive."""
        return replace(self, gm=self.gm * factor)


FIELDS = ("gm", "gds", "c_gg", "c_gd", "c_dg", "c_dd", "id")
OFF = Transistor(0.0, 0.0)


@dataclass(frozen=True)
class Ladder:
    """A resistor as its segments: the capacitance to ground at each of its nets from one end to the
    other, and the resistance of each segment between two nets."""
    resistances: tuple = ()
    capacitances: tuple = (0.0,)

    @classmethod
    def lumped(cls, resistance):
        return cls((resistance,), (0.0, 0.0))

    @property
    def resistance(self):
        return sum(self.resistances) if self.resistances else math.inf

    def reversed(self):
        return Ladder(self.resistances[::-1], self.capacitances[::-1])

    def two_port(self, f=F0):
        """y11, y12 (= y21) and y22 from the chain matrix of shunts and series segments."""
        if not self.resistances:
            return 0.0, 0.0, 0.0
        jw = 2j * math.pi * f
        chain = np.eye(2, dtype=complex)
        for resistance, capacitance in zip(self.resistances, self.capacitances):
            chain = chain @ np.array([[1, 0], [jw * capacitance, 1]]) @ np.array([[1, resistance], [0, 1]])
        chain = chain @ np.array([[1, 0], [jw * self.capacitances[-1], 1]])
        (a, b), (_, d) = chain
        return d / b, -1 / b, a / b


OPEN = Ladder()


@dataclass(frozen=True)
class Plate:
    """Bottom plate of a group of load-trim units: c_pin to its pin, g and c to AC ground.

    bit is the trim bit whose switch holds the plate, or None for a plate that no bit switches.
    g and c are those of one state, the switch on or off, from the operating point at that state.
    """
    name: str
    pin: str
    c_pin: float
    g: float = 0.0
    c: float = 0.0
    bit: int | None = None

    def to_ground(self, f=F0):
        return self.g + 2j * math.pi * f * self.c

    def branch(self, f=F0):
        """Admittance that the plate adds to its pin when nothing else reaches the plate."""
        units, ground = 2j * math.pi * f * self.c_pin, self.to_ground(f)
        return units * ground / (units + ground)


@dataclass
class Pierce:
    """The amplifier between XI and XO, with the nMOS gate NG coupled from XI.

    c1, c2 and cp are the passive capacitances from XI and XO to ground and between them (load
    capacitors, wiring, buffer inputs), c0 is the crystal's shunt capacitance, and the devices'
    own capacitances stay in pmos and nmos. cg couples XI to NG, c_ng and c_ng_xo are NG's
    passive capacitances to ground and to XO, and rg holds NG from the mirror. Rf and RG are lines
    with their own capacitance to the substrate (c_rf, c_rg). g1 and g2 are the
    pins' losses to ground at the carrier, which come from the buffer inputs' bias resistors.
    """
    c1: float
    c2: float
    cp: float
    c0: float
    rf: Ladder = OPEN
    pmos: Transistor = OFF
    nmos: Transistor = OFF
    cg: float = 0.0
    c_ng: float = 0.0
    c_ng_xo: float = 0.0
    rg: Ladder = OPEN
    g1: float = 0.0
    g2: float = 0.0
    plates: tuple = ()
    links: tuple = ()

    def index(self):
        return {"xi": 0, "xo": 1, "ng": 2, **{plate.name: 3 + number for number, plate in enumerate(self.plates)}}

    def nodal(self, f=F0):
        """Admittance matrix of XI, XO, NG and the trim plates."""
        jw = 2j * math.pi * f
        index = self.index()
        y = np.zeros((len(index), len(index)), complex)
        xi, xo, ng = 0, 1, 2

        # passives
        def branch(a, b, admittance):
            y[a, a] += admittance
            if b is not None:
                y[b, b] += admittance
                y[a, b] -= admittance
                y[b, a] -= admittance

        branch(xi, None, jw * self.c1 + self.g1)
        branch(xo, None, jw * self.c2 + self.g2)
        branch(xi, xo, jw * (self.cp + self.c0))
        branch(xi, ng, jw * self.cg)
        branch(ng, None, jw * self.c_ng + self.rg.two_port(f)[0])
        branch(ng, xo, jw * self.c_ng_xo)

        # feedback resistor from XI to XO
        y11, y12, y22 = self.rf.two_port(f)
        y[xi, xi] += y11
        y[xo, xo] += y22
        y[xi, xo] += y12
        y[xo, xi] += y12

        # devices, gate then drain
        for device, gate in ((self.pmos, xi), (self.nmos, ng)):
            y[gate, gate] += jw * device.c_gg
            y[gate, xo] -= jw * device.c_gd
            y[xo, gate] += device.gm - jw * device.c_dg
            y[xo, xo] += device.gds + jw * device.c_dd

        # trim plates, each in series with its units, and any capacitance that joins a plate elsewhere
        for plate in self.plates:
            branch(index[plate.pin], index[plate.name], jw * plate.c_pin)
            branch(index[plate.name], None, plate.to_ground(f))
        for a, b, capacitance in self.links:
            branch(index[a], index[b], jw * capacitance)
        return y

    def pins(self, f=F0):
        """Two-port admittance at XI and XO, with NG and the plates eliminated (Kron reduction)."""
        y = self.nodal(f)
        inner = [node for node in range(2, len(y)) if y[node, node] != 0]
        if not inner:
            return y[:2, :2]
        return y[:2, :2] - y[:2, inner] @ np.linalg.solve(y[np.ix_(inner, inner)], y[inner, :2])

    def impedance(self, f=F0):
        """Impedance that the motional branch sees between XI and XO."""
        (y11, y12), (y21, y22) = self.pins(f)
        return (y11 + y12 + y21 + y22) / (y11 * y22 - y12 * y21)

    def rn(self, f=F0):
        return -self.impedance(f).real

    def gate_divider(self, f=F0):
        """NG over XI with XO held still."""
        y = self.nodal(f)
        return -y[2, 0] / y[2, 2] if y[2, 2] else 0.0

    def xo_over_xi(self, f=F0):
        """XO over XI with the motional current flowing between them."""
        (y11, y12), (y21, y22) = self.pins(f)
        return -(y11 + y21) / (y12 + y22)

    def loss(self, f=F0):
        """Series resistance that the circuit shows at the pins with its gm removed."""
        return -replace(self, pmos=self.pmos.scaled(0), nmos=self.nmos.scaled(0)).rn(f)

    def lumped(self, f=F0):
        """The specification formula's gm, C1, C2 and C_P seen at the pins."""
        w = 2 * math.pi * f
        (y11, y12), (y21, y22) = self.pins(f)
        return {"gm": (y21 - y12).real, "c1": (y11 + y12).imag / w, "c2": (y22 + y12).imag / w,
                "cp": -y12.imag / w, "go": (y22 + y12).real}


def at_code(low, top, code):
    """The amplifier at a trim code, from the operating points at the lowest and the top code.

    Each switched plate is taken as it is at the top code where the code sets its bit, and as at the
    lowest code elsewhere, so a plate must depend on its own bit alone.
    """
    if [(plate.name, plate.pin, plate.bit) for plate in low.plates] != [(plate.name, plate.pin, plate.bit) for plate in top.plates]:
        raise ValueError("the lowest and the top code have different trim plates")
    plates = []
    for off, on in zip(low.plates, top.plates):
        if not math.isclose(off.c_pin, on.c_pin, rel_tol=1e-3):
            raise ValueError(f"plate {off.name} has {off.c_pin:.4g} F to its pin at the lowest code and {on.c_pin:.4g} F at the top")
        if off.bit is None and not np.isclose(off.to_ground(), on.to_ground(), rtol=1e-2):
            raise ValueError(f"plate {off.name} changes with the code, and no trim bit switches it")
        plates.append(on if off.bit is not None and code >> off.bit & 1 else off)
    return replace(low, plates=tuple(plates))


def compression(x):
    """Fundamental transconductance over small-signal gm of an exponential device at a drive of
    x = amplitude / (n U_T), with its mean current held (Vittoz)."""
    x = np.maximum(np.asarray(x, float), 1e-9)
    return 2 * special.i1e(x) / (x * special.i0e(x))


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def slope(device, temp_c):
    """n of a device from its gm over Id."""
    return device.id / (device.gm * thermal_voltage(temp_c))


def driven(amp, amplitude, temp_c, f=F0):
    """The amplifier with each device's gm compressed at an XI amplitude (peak volts)."""
    ut = thermal_voltage(temp_c)

    def compressed(device, drive):
        if device.gm == 0:
            return device
        return device.scaled(float(compression(drive / (slope(device, temp_c) * ut))))

    return replace(amp, pmos=compressed(amp.pmos, amplitude),
                   nmos=compressed(amp.nmos, abs(amp.gate_divider(f)) * amplitude))


def running_amplitude(amp, rs, temp_c, f=F0):
    """XI amplitude (peak volts) at which the compressed R_N falls to R_S, or None."""
    def excess(amplitude):
        return driven(amp, amplitude, temp_c, f).rn(f) - rs

    if excess(1e-4) <= 0:
        return None
    return optimize.brentq(excess, 1e-4, 10.0, xtol=1e-6)


def running_point(amp, rs, temp_c, vdd, f=F0):
    """XI and XO amplitudes (peak volts) of the running oscillator, or None if it cannot start.

    The devices compress until R_N falls to R_S. Where that would swing XO past the rails, XO is
    held at half the supply and XI follows from the pin ratio at the sustaining gm.
    """
    amplitude = running_amplitude(amp, rs, temp_c, f)
    if amplitude is None:
        return None
    ratio = abs(driven(amp, amplitude, temp_c, f).xo_over_xi(f))
    if ratio * amplitude > vdd / 2:
        amplitude = vdd / 2 / ratio
    return amplitude, ratio * amplitude


def flicker_corner(frequencies, density):
    """Offset below which a drain-noise spectrum rises above twice its white level."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    white = density[-1]
    decade = density[np.searchsorted(frequencies, frequencies[-1] / 10)]
    if abs(decade / white - 1) > 0.2:
        raise ValueError("the spectrum's last decade is not flat, so it has no white level to measure against")
    above = np.nonzero(density > 2 * white)[0]
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last + 1 >= len(density):
        raise ValueError("the spectrum has no white part to measure the flicker corner against")
    # log-log interpolation between the two points that bracket twice the white level
    f1, f2 = np.log(frequencies[last:last + 2])
    d1, d2 = np.log(density[last:last + 2])
    return float(np.exp(f1 + (np.log(2 * white) - d1) * (f2 - f1) / (d2 - d1)))


def startup_tau(lm, rn, rs):
    """Envelope time constant of the crystal current at start-up."""
    return 2 * lm / (rn - rs) if rn > rs else math.inf


def thermal_amplitude(lm, c1, temp_c, f=F0):
    """XI amplitude of the motional branch's thermal current, sqrt(kT / Lm), through C1."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / lm) / (2 * math.pi * f * c1)


def ready_time(lm, rn, rs, start, toggle, edges, f=F0):
    """Time from a crystal amplitude start to READY: growth to the amplitude at which CLK_RAW toggles, then
    the ctrl's count of edges."""
    return startup_tau(lm, rn, rs) * math.log(toggle / start) + edges / f


def loaded_q(lm, rs, loss, f=F0):
    return 2 * math.pi * f * lm / (rs + loss)


def leeson(noise_density, amplitude, q_loaded, offset, f=F0, flicker_corner=0.0):
    """Single-sideband phase noise in dBc/Hz (Leeson) from the amplifier's noise at the pin.

    noise_density is in V^2/Hz at the carrier and amplitude is the carrier's peak there, so the
    white floor is noise_density / amplitude^2.
    """
    floor = noise_density / amplitude ** 2
    shaping = 1 + (f / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(floor * shaping * (1 + flicker_corner / offset))
