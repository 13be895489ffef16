"""Delay model of the level shifter.

Each edge of OUT follows its edge of IN after four stages in series:

    t_edge = t_generator + t_sink + t_flip + t_buffer

    t_generator = a_g * VDDL / (VDDL - V_g)^1.3  [+ t_filter]         static gates on VDDL
    t_filter    = q_f * VDDL / IREF                                   deglitch ramp, DGL high only
    V_gate      = b * VDDL                                            bootstrapped gate level
    t_sink      = a_s / V_gate^p * (1 + h_s*dVH) * w_s(VSSH)           surge discharging D
    t_flip      = Q_f * VH/VH0 / (K * (I_s + N*IREF)) * (1 + h_f*dVH) * w_f(VSSH)
                                                                      mirror output pulling a latch node up
    w(VSSH)     = (1 + s * exp(-VSSH/V_w)) / (1 + s)                 the pulse transistor leaving triode
    t_buffer    = (d_b + R_b*C_load) * VH/VH0 * ((VH0 - V_b) / (VH - V_b))^1.6   tapered buffer

and every stage carries (1 + c*(T - T0)). The set path gives the rising edge and the reset path
the falling one, each with its own parameters. With DGL high the edge waits for the deglitch
filter's plate, charged by a copy of IREF to a trip that is a fraction of VDDL, so t_filter joins
the generator stage. Each edge follows the latch node that a ratio-K
output pulls up (Q rising for OUT rising, QB rising for OUT falling), because the buffer's edge
detectors act on whichever node rises first. T0 and VH0 are the temperature and VH at which the
parameters were fitted, so a set of parameters belongs to one process corner.

With VSSH low the cascode's gate VB, half of VSSH + VH, leaves the pulse transistor in triode and
the surge is weaker. Once VSSH is above about 1 V the transistor saturates, which w(VSSH) follows
with a scale s and a voltage V_w.
"""
import math
from dataclasses import dataclass, asdict, fields

import numpy as np

# floating mirror output to diode ratio, and Wilson sink output ratio
K_MIRROR = 6
N_SINK = 10

# velocity saturation index of the 1.8 V logic and of the g5v0d10v5 devices
ALPHA_LOGIC = 1.3
ALPHA_THICK = 1.6

EDGES = ("rise", "fall")
STAGES = ("generator", "sink", "flip", "buffer")


class ModelError(Exception):
    pass


def generator_law(vddl, threshold):
    """VDDL / (VDDL - V_g)^1.3, the supply shape of the generator's static gates."""
    return vddl / (vddl - threshold) ** ALPHA_LOGIC


def buffer_law(vh, vh0, threshold):
    """VH/VH0 ((VH0 - V_b) / (VH - V_b))^1.6, the buffer's delay relative to VH0."""
    return (vh / vh0) * ((vh0 - threshold) / (vh - threshold)) ** ALPHA_THICK


def switch_node(vssh, scale, voltage):
    """w(VSSH): 1 at VSSH 0 V, falling to 1/(1 + scale) as VSSH rises well above voltage."""
    return (1 + scale * math.exp(-vssh / voltage)) / (1 + scale)


def _finite(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


@dataclass
class Generator:
    scale: float
    threshold: float
    boost: float
    tempco: float
    filter_scale: float
    filter_tempco: float

    def delay(self, vddl, temp, temp0, iref=10e-6, dgl=False):
        overdrive = vddl - self.threshold
        if overdrive <= 0:
            raise ModelError(f"VDDL {vddl} V is below the generator's threshold {self.threshold:.3f} V")
        delay = self.scale * generator_law(vddl, self.threshold) * (1 + self.tempco * (temp - temp0))
        if dgl:
            if iref <= 0:
                raise ModelError(f"no reference current for the deglitch filter at IREF {iref:.3g} A")
            delay += self.filter_scale * vddl / iref * (1 + self.filter_tempco * (temp - temp0))
        return delay

    def gate(self, vddl):
        return self.boost * vddl


@dataclass
class Sink:
    scale: float
    exponent: float
    vh_slope: float
    vssh_scale: float
    vssh_voltage: float
    tempco: float

    def delay(self, gate, vh, vssh, temp, vh0, temp0):
        if gate <= 0:
            raise ModelError(f"no gate drive ({gate} V)")
        return (self.scale / gate**self.exponent * (1 + self.vh_slope * (vh - vh0))
                * switch_node(vssh, self.vssh_scale, self.vssh_voltage) * (1 + self.tempco * (temp - temp0)))


@dataclass
class Flip:
    charge: float
    surge: float
    vh_slope: float
    vssh_scale: float
    vssh_voltage: float
    tempco: float

    def delay(self, vh, iref, vssh, temp, vh0, temp0):
        drive = K_MIRROR * (self.surge + N_SINK * iref)
        if drive <= 0:
            raise ModelError(f"no mirror current to flip the latch at IREF {iref:.3g} A")
        return (self.charge * (vh / vh0) / drive * (1 + self.vh_slope * (vh - vh0))
                * switch_node(vssh, self.vssh_scale, self.vssh_voltage) * (1 + self.tempco * (temp - temp0)))


@dataclass
class Buffer:
    intrinsic: float
    resistance: float
    threshold: float
    tempco: float

    def delay(self, vh, cload, temp, vh0, temp0):
        if vh <= self.threshold:
            raise ModelError(f"VH {vh} V is below the buffer's threshold {self.threshold:.3f} V")
        return ((self.intrinsic + self.resistance * cload) * buffer_law(vh, vh0, self.threshold)
                * (1 + self.tempco * (temp - temp0)))


@dataclass
class Path:
    generator: Generator
    sink: Sink
    flip: Flip
    buffer: Buffer


STAGE_CLASSES = {"generator": Generator, "sink": Sink, "flip": Flip, "buffer": Buffer}


@dataclass
class Model:
    temp0: float
    vh0: float
    rise: Path
    fall: Path

    def stages(self, edge, vddl, vh, vssh=0.0, temp=None, iref=10e-6, cload=1e-12, dgl=False):
        """The four stage delays of one edge, in seconds."""
        if edge not in EDGES:
            raise ModelError(f"no edge {edge!r}")
        temp = self.temp0 if temp is None else temp
        path = getattr(self, edge)
        gate = path.generator.gate(vddl)
        return {
            "generator": path.generator.delay(vddl, temp, self.temp0, iref, dgl),
            "sink": path.sink.delay(gate, vh, vssh, temp, self.vh0, self.temp0),
            "flip": path.flip.delay(vh, iref, vssh, temp, self.vh0, self.temp0),
            "buffer": path.buffer.delay(vh, cload, temp, self.vh0, self.temp0),
        }

    def delay(self, edge, **point):
        return sum(self.stages(edge, **point).values())

    def skew(self, **point):
        return abs(self.delay("rise", **point) - self.delay("fall", **point))

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        """A model from its parameters, each one present and finite."""
        if not isinstance(data, dict):
            raise ModelError("model parameters are not a table")
        try:
            paths = {}
            for edge in EDGES:
                stages = {}
                for stage in STAGES:
                    values = data[edge][stage]
                    names = [field.name for field in fields(STAGE_CLASSES[stage])]
                    extra = set(values) - set(names)
                    if extra:
                        raise ModelError(f"{edge}.{stage} has unknown parameters {sorted(extra)}")
                    stages[stage] = STAGE_CLASSES[stage](
                        **{name: _finite(f"{edge}.{stage}.{name}", values[name]) for name in names})
                paths[edge] = Path(**stages)
            return cls(_finite("temp0", data["temp0"]), _finite("vh0", data["vh0"]), **paths)
        except (KeyError, TypeError) as error:
            raise ModelError(f"model parameters are incomplete: {error}") from None


# fitting

def _slope(points, value, key):
    """Slope of value/value(first point) - 1 against the change of key, through the origin."""
    reference = value(points[0])
    others = points[1:]
    if not others:
        raise ModelError(f"no points away from the center in {key}")
    change = np.array([point[key] - points[0][key] for point in others])
    ratio = np.array([value(point) / reference - 1 for point in others])
    return float(change @ ratio / (change @ change))


def _through(x, y, x0, y0):
    """Slope of the least-squares line through (x0, y0)."""
    dx, dy = np.asarray(x, float) - x0, np.asarray(y, float) - y0
    if not np.any(dx):
        raise ModelError("a slope needs two or more distinct points")
    return float(dx @ dy / (dx @ dx))


def _switch_node(points, value):
    """scale and voltage of w(VSSH) from the center and two or more VSSH points."""
    vssh = np.array([point["vssh"] for point in points])
    ratio = np.array([value(point) / value(points[0]) for point in points])
    if len(points) < 3 or vssh[0] != 0 or len(set(vssh)) < 3:
        raise ModelError("w(VSSH) needs the center at 0 V and two other VSSH points")
    best = None
    for voltage in np.geomspace(0.05, 20, 600):
        shape = np.exp(-vssh[1:] / voltage)
        # ratio (1 + s) = 1 + s shape, so s (ratio - shape) = 1 - ratio
        a, b = ratio[1:] - shape, 1 - ratio[1:]
        scale = float(a @ b / (a @ a))
        if scale <= -1:
            continue
        error = float(np.sum((np.array([switch_node(v, scale, voltage) for v in vssh]) - ratio) ** 2))
        if best is None or error < best[0]:
            best = (error, scale, float(voltage))
    if best is None:
        raise ModelError("no w(VSSH) fits the VSSH points")
    return best[1], best[2]


CONDITIONS = ("vddl", "vh", "vssh", "iref", "temp", "cload")


def _same(point, center, keys):
    return all(math.isclose(point[name], center[name], rel_tol=1e-9, abs_tol=1e-18) for name in keys)


def _center(points, center):
    """The point simulated at the center conditions."""
    for point in points:
        if _same(point, center, CONDITIONS):
            return point
    raise ModelError("no point at the center conditions")


def _only(points, center, key):
    """The center point first, then the points that differ from it in key alone."""
    middle = _center(points, center)
    keys = [name for name in CONDITIONS if name != key]
    return [middle] + [point for point in points if point is not middle and _same(point, center, keys)]


def fit_filter(points, center, edge):
    """q_f and its tempco from the generator delay with DGL high less that with DGL low, at the
    center and at its other temperatures."""
    low = [point for point in points if not point.get("dgl")]
    high = [point for point in points if point.get("dgl")]
    if not high:
        raise ModelError("the generator has no point with DGL high")

    def added(point):
        same = [other for other in low if other["vddl"] == point["vddl"] and other["temp"] == point["temp"]]
        if not same:
            raise ModelError(f"no DGL-low generator point at {point['vddl']} V, {point['temp']} C")
        extra = point[f"{edge}_generator"] - same[0][f"{edge}_generator"]
        if extra <= 0:
            raise ModelError("the deglitch filter adds no delay")
        return extra

    temps = _only(high, center, "temp")
    scale = added(temps[0]) * temps[0]["iref"] / temps[0]["vddl"]
    return float(scale), _slope(temps, added, "temp")


def fit_generator(points, center, edge):
    """points: conditions with '<edge>_generator' delays and '<edge>_gate' levels, those with DGL
    high marked with dgl."""
    filter_scale, filter_tempco = fit_filter(points, center, edge)
    points = [point for point in points if not point.get("dgl")]
    delay = lambda point: point[f"{edge}_generator"]
    tempco = _slope(_only(points, center, "temp"), delay, "temp")
    supply = _only(points, center, "vddl")
    vddl = np.array([point["vddl"] for point in supply])
    times = np.array([delay(point) for point in supply])
    if np.ptp(vddl) == 0:
        raise ModelError("the generator needs two or more VDDL points")

    # threshold on a grid, scale so that the center is exact
    best = None
    for threshold in np.linspace(0.0, vddl.min() - 0.2, 300):
        shape = generator_law(vddl, threshold)
        scale = times[0] / shape[0]
        error = float(np.sum((scale * shape / times - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, float(scale), float(threshold))
    gates = np.array([point[f"{edge}_gate"] for point in supply])
    boost = float(gates @ vddl / (vddl @ vddl))
    return Generator(best[1], best[2], boost, tempco, filter_scale, filter_tempco)


def fit_sink(points, center, edge, generator):
    delay = lambda point: point[f"{edge}_sink"]
    tempco = _slope(_only(points, center, "temp"), delay, "temp")
    supply = _only(points, center, "vddl")
    gates = np.log([generator.gate(point["vddl"]) for point in supply])
    times = np.log([delay(point) for point in supply])
    exponent = -_through(gates, times, gates[0], times[0])
    scale = float(np.exp(times[0] + exponent * gates[0]))
    vh_slope = _slope(_only(points, center, "vh"), delay, "vh")
    vssh_scale, vssh_voltage = _switch_node(_only(points, center, "vssh"), delay)
    return Sink(scale, exponent, vh_slope, vssh_scale, vssh_voltage, tempco)


def fit_flip(points, center, edge):
    delay = lambda point: point[f"{edge}_flip"]
    tempco = _slope(_only(points, center, "temp"), delay, "temp")
    vssh_scale, vssh_voltage = _switch_node(_only(points, center, "vssh"), delay)

    # 1/t = K*(I_s + N*IREF) / Q_f, a straight line in IREF
    currents = _only(points, center, "iref")
    iref = [point["iref"] for point in currents]
    rate = [1 / delay(point) for point in currents]
    slope = _through(iref, rate, iref[0], rate[0])
    if slope <= 0:
        raise ModelError("the flip does not speed up with IREF")
    charge = K_MIRROR * N_SINK / slope
    surge = charge * rate[0] / K_MIRROR - N_SINK * iref[0]

    # what the charge's own VH/VH0 leaves of the VH points
    supply = _only(points, center, "vh")
    scaled = lambda point: delay(point) * center["vh"] / point["vh"]
    vh_slope = _slope(supply, scaled, "vh")
    return Flip(float(charge), float(surge), vh_slope, vssh_scale, vssh_voltage, tempco)


def fit_buffer(points, center, edge):
    delay = lambda point: point[f"{edge}_buffer"]
    tempco = _slope(_only(points, center, "temp"), delay, "temp")
    loads = _only(points, center, "cload")
    cload = [point["cload"] for point in loads]
    times = [delay(point) for point in loads]
    resistance = _through(cload, times, cload[0], times[0])
    intrinsic = times[0] - resistance * cload[0]

    supply = _only(points, center, "vh")
    vh = np.array([point["vh"] for point in supply])
    ratio = np.array([delay(point) / delay(supply[0]) for point in supply])
    if np.ptp(vh) == 0:
        raise ModelError("the buffer needs two or more VH points")
    best = None
    for threshold in np.linspace(0.0, vh.min() - 0.5, 400):
        shape = buffer_law(vh, vh[0], threshold)
        error = float(np.sum((shape - ratio) ** 2))
        if best is None or error < best[0]:
            best = (error, float(threshold))
    return Buffer(float(intrinsic), float(resistance), best[1], tempco)


def fit(generator_points, core_points, buffer_points, center):
    """Parameters of both paths from the stage benches at one corner."""
    paths = {}
    for edge in EDGES:
        generator = fit_generator(generator_points, center, edge)
        paths[edge] = Path(generator, fit_sink(core_points, center, edge, generator),
                           fit_flip(core_points, center, edge), fit_buffer(buffer_points, center, edge))
    return Model(center["temp"], center["vh"], **paths)


# jitter estimate

def jitter(contributions):
    """RMS jitter from (noise voltage, slope at the crossing) of each switching node, in seconds."""
    total = 0.0
    for name, (noise, slope) in contributions.items():
        noise, slope = _finite(f"{name} noise", noise), _finite(f"{name} slope", slope)
        if noise < 0 or slope <= 0:
            raise ModelError(f"{name}: noise {noise} V and slope {slope} V/s make no jitter")
        total += (noise / slope) ** 2
    if not contributions:
        raise ModelError("no switching node for the jitter estimate")
    return math.sqrt(total)
