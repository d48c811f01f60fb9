#!/usr/bin/env python3
"""Velsel switch model"""

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCE_OHM = 1e3
LOAD_OHM = 10e3
LOAD_FARAD = 5e-12
SIGNAL_HZ = 20e3
CENTRE_V = 1.65
AMPLITUDE_V = 1.0
SETTLE_FRACTION = 1e-4
REFERENCE_KELVIN = 300.15
ZERO_CELSIUS = 273.15
CHARGE_LEVELS = {"low": 0.2, "mid": 1.65, "high": 3.1}

# One period on the grid that measure.harmonics resamples to, so it reads the samples unchanged
PERIOD_POINTS = 4096


# Tables

def sweep(voltage, value, name):
    """A checked table of value against a rising voltage sweep."""
    try:
        voltage = np.asarray(voltage, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a table of numbers") from None
    if voltage.ndim != 1 or voltage.shape != value.shape or len(voltage) < 2:
        raise MeasureError(f"{name}: voltage and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: a value is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError(f"{name}: the sweep does not rise strictly")
    return voltage, value


def lookup(table, voltage, name):
    """Linear interpolation that refuses to extrapolate."""
    axis, value = table
    voltage = np.asarray(voltage, dtype=float)
    if not np.all(np.isfinite(voltage)):
        raise MeasureError(f"{name}: asked at a voltage that is not finite")
    low, high = float(np.min(voltage)), float(np.max(voltage))
    if low < axis[0] - 1e-9 or high > axis[-1] + 1e-9:
        raise MeasureError(f"{name}: asked at {low:.3f} to {high:.3f} V, table covers {axis[0]:.3f} to {axis[-1]:.3f} V")
    return np.interp(voltage, axis, value)


def read_sweep(path, name):
    """(voltage, value) from an ngspice wrdata file of two columns."""
    data = measure.read_columns(path, 2)
    if data.shape[1] != 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns, 2 expected")
    return sweep(data[:, 0], data[:, 1], name)


def ron_from_probe(path, probe_v):
    """Ron against the switch's common-mode voltage from a sweep with probe_v across the switch."""
    voltage, current = read_sweep(path, str(path))
    conductance = -current / probe_v
    if np.any(conductance <= 0):
        raise MeasureError(f"{path}: the switch does not conduct at every point")
    return sweep(voltage, 1 / conductance, str(path))


# On-resistance against voltage and temperature

@dataclass
class Device:
    """Triode conductance of one switch device with both gates at the rails.

    cutoff is the terminal voltage at which the channel pinches off, body effect included.
    The nMOS conducts below it, the pMOS above it."""
    polarity: int
    beta: float
    mobility_exponent: float
    cutoff: float
    cutoff_drift: float
    degradation: float
    smoothing: float

    def cutoff_at(self, celsius):
        kelvin = np.asarray(celsius, dtype=float) + ZERO_CELSIUS
        return self.cutoff + self.cutoff_drift * (kelvin - REFERENCE_KELVIN)

    def conductance(self, voltage, celsius):
        kelvin = np.asarray(celsius, dtype=float) + ZERO_CELSIUS
        ratio = kelvin / REFERENCE_KELVIN
        cutoff = self.cutoff_at(celsius)
        drive = (cutoff - np.asarray(voltage, dtype=float)) * self.polarity
        width = self.smoothing * ratio
        overdrive = width * np.logaddexp(0.0, drive / width)
        return self.beta * ratio ** -self.mobility_exponent * overdrive / (1 + self.degradation * overdrive)


def ron_equation(nmos, pmos, voltage, celsius):
    return 1.0 / (nmos.conductance(voltage, celsius) + pmos.conductance(voltage, celsius))


def fit_device(polarity, voltage, celsius, conductance):
    """Fit one device to conductance rows taken at several temperatures."""
    voltage, celsius, conductance = (np.asarray(x, dtype=float).ravel() for x in (voltage, celsius, conductance))
    if not (len(voltage) == len(celsius) == len(conductance)) or len(voltage) < 8:
        raise MeasureError("the device fit needs equal rows of voltage, temperature and conductance")
    if len(np.unique(celsius)) < 2:
        raise MeasureError("the device fit needs two or more temperatures")
    peak = float(np.max(conductance))
    if not np.all(np.isfinite(conductance)) or peak <= 0:
        raise MeasureError("the device never conducts")

    # Start from where the conductance falls to a tenth of its peak
    at_peak = float(voltage[np.argmax(conductance)])
    away = (voltage - at_peak) * polarity > 0
    faint = away & (conductance < 0.1 * peak)
    cutoff = float(voltage[faint][np.argmin(np.abs(voltage[faint] - at_peak))]) if faint.any() else float(
        voltage.max() if polarity > 0 else voltage.min())
    span = max(abs(cutoff - at_peak), 0.2)
    start = [math.log(peak * (1 + 0.3 * span) / span), 1.5, cutoff, 0.0, math.log(0.3), math.log(0.05)]

    # Fit beta, degradation and smoothing by their logarithms, so they stay positive
    def device(point):
        beta, degradation, smoothing = (float(x) for x in np.exp(np.clip(point[[0, 4, 5]], -50, 50)))
        return Device(polarity, beta, float(point[1]), float(point[2]), float(point[3]) * 1e-3,
                      degradation, smoothing)

    def residual(point):
        return (device(point).conductance(voltage, celsius) - conductance) / peak

    if not np.all(np.isfinite(residual(np.array(start)))):
        raise MeasureError("the fit starts at a residual that is not finite")
    found = optimize.least_squares(residual, start, method="lm", x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                   max_nfev=20000)
    if not np.all(np.isfinite(found.x)):
        raise MeasureError(f"the device fit failed: {found.message}")
    return device(found.x)


# Divider of source, switch and load

@dataclass
class Divider:
    """Source resistor, switch and load, with the bus charge as a function of the bus voltage."""
    ron: object
    bus_charge: object = None
    source_ohm: float = SOURCE_OHM
    load_ohm: float = LOAD_OHM
    load_farad: float = LOAD_FARAD

    def charge(self, voltage):
        charge = self.load_farad * voltage
        if self.bus_charge is not None:
            charge = charge + self.bus_charge(voltage)
        return charge

    def branch_current(self, source, out):
        """Current from the source through the switch, with Ron taken at the switch's midpoint."""
        source, out = np.asarray(source, dtype=float), np.asarray(out, dtype=float)
        ron = np.asarray(self.ron(out), dtype=float)
        for _ in range(4):
            current = (source - out) / (self.source_ohm + ron)
            ron = np.asarray(self.ron(out + current * ron / 2), dtype=float)
        if np.any(ron <= 0):
            raise MeasureError("Ron is not positive along the swing")
        return (source - out) / (self.source_ohm + ron)

    def out_voltage(self, source):
        """Bus voltage with the source held at each given level."""
        source = np.asarray(source, dtype=float)
        out = source * self.load_ohm / (self.source_ohm + self.load_ohm)
        for _ in range(50):
            ron = (source - out) / self.branch_current(source, out) - self.source_ohm
            updated = source * self.load_ohm / (self.source_ohm + ron + self.load_ohm)
            change = float(np.max(np.abs(updated - out)))
            out = updated
            if change < 1e-13:
                return out
        raise MeasureError("the divider does not converge")

    def switch_voltage(self, source, out):
        current = self.branch_current(source, out)
        return out + current * ((source - out) / current - self.source_ohm) / 2

    def operating_point(self, source=CENTRE_V):
        """(bus voltage, switch voltage) with the source held at its DC level."""
        out = float(self.out_voltage(source))
        return out, float(self.switch_voltage(source, out))

    def periodic(self, frequency=SIGNAL_HZ, centre=CENTRE_V, amplitude=AMPLITUDE_V, points=PERIOD_POINTS):
        """One whole period of the bus voltage in steady state, with both ends of the period.

        Each pass corrects the waveform by the current left over at the bus node, divided harmonic
        by harmonic by the bus admittance with Ron and the capacitance held at their mean values."""
        period = 1.0 / frequency
        time = np.arange(points + 1) * (period / points)
        source = centre + amplitude * np.sin(2 * np.pi * frequency * time[:-1])
        omega = 2 * np.pi * frequency * np.arange(points // 2 + 1)

        # Give the Nyquist bin no derivative, since its phase is unknown
        if points % 2 == 0:
            omega[-1] = 0.0

        # Start from the resistive divider, with the linear parts at their mean values
        out = self.out_voltage(source)
        ron = float(np.mean((source - out) / self.branch_current(source, out))) - self.source_ohm
        admittance = 1 / (self.source_ohm + ron) + 1 / self.load_ohm + 1j * omega * float(
            np.mean(self.capacitance(out)))

        for _ in range(200):
            charge_rate = np.fft.irfft(1j * omega * np.fft.rfft(self.charge(out)), points)
            leftover = self.branch_current(source, out) - out / self.load_ohm - charge_rate
            correction = np.fft.irfft(np.fft.rfft(leftover) / admittance, points)
            out = out + correction
            if float(np.max(np.abs(correction))) < 1e-13:
                return time, np.append(out, out[0])
        raise MeasureError("the periodic solve does not converge")

    def distortion(self, frequency=SIGNAL_HZ, centre=CENTRE_V, amplitude=AMPLITUDE_V, count=9):
        """(THD in dBc, harmonic amplitudes) by the thd bench's own DFT over one period."""
        time, out = self.periodic(frequency, centre, amplitude)
        return measure.thd_dbc(time, out, frequency, periods=1, count=count)

    def step_settling(self, start, final, fraction=SETTLE_FRACTION, points=2000):
        """Time for the bus to come within fraction of the step of its final value after a source step.

        The bus is one node, so dt = C(v) dv / i(v) along the way. Integrating over ln|v_final - v|
        keeps the last, logarithmic part of the approach exact."""
        begin = float(self.out_voltage(start))
        end = float(self.out_voltage(final))
        step = end - begin
        if abs(step) < 1e-6:
            raise MeasureError("the source step does not move the bus")
        distance = np.exp(np.linspace(math.log(abs(step)), math.log(fraction * abs(step)), points))
        out = end - np.sign(step) * distance
        capacitance = self.capacitance(out)
        current = self.branch_current(final, out) - out / self.load_ohm
        if np.any(current * np.sign(step) <= 0):
            raise MeasureError("the bus does not move towards its final value")
        resistance = np.abs(end - out) / np.abs(current)
        integrand = capacitance * resistance
        return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * -np.diff(np.log(distance))))

    def capacitance(self, voltage, delta=1e-4):
        return (self.charge(voltage + delta) - self.charge(voltage - delta)) / (2 * delta)

    def time_constant(self, source):
        """Single-pole time constant of the bus at the DC point of the given source voltage."""
        out = float(self.out_voltage(source))
        branch = (source - out) / float(self.branch_current(source, out))
        return float(self.capacitance(out)) * branch * self.load_ohm / (branch + self.load_ohm)


def settling_time(time_constant, fraction=SETTLE_FRACTION):
    """Settling of a single pole to within fraction of its step."""
    return time_constant * math.log(1 / fraction)


def harmonic_dbc(amplitudes, order):
    return 20 * math.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0])


def charge_table(voltage, capacitance, name="bus capacitance"):
    """Bus charge against voltage, the running integral of the small-signal capacitance."""
    voltage, capacitance = sweep(voltage, capacitance, name)
    if np.any(capacitance < 0):
        raise MeasureError(f"{name}: a capacitance is negative")
    charge = np.concatenate(([0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(voltage))))
    return voltage, charge


# Crosstalk and charge injection

def crosstalk_db(frequency, bus_ohm, bus_farad, coupling_farad, input_farad, source_ohm=SOURCE_OHM):
    """Off input to bus: the aggressor's source drives its input node, which couples into the bus.

    bus_ohm is the resistive part of the bus node (load beside the on channel's source),
    bus_farad all its capacitance; input_farad is the off input's capacitance to ground."""
    omega = 2 * math.pi * frequency
    bus = 1 / (1 / bus_ohm + 1j * omega * bus_farad)
    coupling = 1 / (1j * omega * coupling_farad)
    node = 1 / (1j * omega * input_farad + 1 / (coupling + bus))
    gain = node / (source_ohm + node) * bus / (coupling + bus)
    return 20 * math.log10(abs(gain))


def pedestal(charge, bus_farad):
    """Bus step left by the charge that an opening switch pushes onto it."""
    if bus_farad <= 0:
        raise MeasureError("the bus capacitance must be positive")
    return charge / bus_farad


def integral(function, low, high, points=101):
    """Trapezoidal integral of a capacitance table over a voltage span."""
    if high <= low:
        return 0.0
    axis = np.linspace(low, high, points)
    value = function(axis)
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(axis)))


def channel_charge(channel_farad, cutoff, level, polarity, slope=1.0):
    """Inversion charge of one closed device at the input level: electrons in the nMOS, holes in the pMOS.

    The overdrive grows from zero at the device's cutoff by slope per volt of input, where slope is
    1 + Cbc / Cgc for a device whose body stays put, and 1 for one whose body follows the input."""
    overdrive = slope * np.maximum(0.0, polarity * (cutoff - np.asarray(level, dtype=float)))
    return -polarity * channel_farad * overdrive


def gate_charge(nmos_overlap, pmos_overlap, level, supply):
    """Charge through the bus-side overlaps as the nMOS gate falls and the pMOS gate rises by the supply.

    Each overlap is a function of the input level with the switch open, that is of a gate-to-drain
    bias from 0 to -supply for the nMOS and from -supply to 0 for the pMOS. Where the gate sits on the
    other side of the drain, the overlap region is inverted and keeps its value at zero bias."""
    level = float(level)
    nmos = integral(nmos_overlap, 0.0, level) + (supply - level) * float(nmos_overlap(0.0))
    pmos = integral(pmos_overlap, level, supply) + level * float(pmos_overlap(supply))
    return pmos - nmos


def well_charge(junction, level, start, supply):
    """Charge through the pMOS's bus-side drain junction as its well rises from start to the supply.

    junction(v) is the junction's capacitance with the bus at v and the well at the supply, that is at a
    reverse bias of supply - v. With the bus held at level, a well at w is at bias w - level, which the
    table gives at v = supply + level - w, so the swing integrates the table from level to
    level + supply - start."""
    level, start = float(level), float(start)
    if start < level - 1e-9:
        raise MeasureError("the well cannot start below the input")
    return integral(junction, level, level + supply - start)


@dataclass
class Opening:
    """Small-signal terms of one switch, as the bus sees them, for its opening edge.

    The overlaps and the junction are tabulated against the input level with the switch open and the
    well at the supply. The channel capacitances are W L Cox of each device, from its gate's
    capacitance to both terminals, closed less open; the slopes carry the body effect. bus_share is
    the part of each channel's charge that leaves through the bus."""
    supply_v: float
    level_v: list
    nmos_overlap_farad: list
    pmos_overlap_farad: list
    junction_farad: list
    nmos_channel_farad: float
    pmos_channel_farad: float
    nmos_slope: float = 1.0
    pmos_slope: float = 1.0
    bus_share: float = 0.5

    def __post_init__(self):
        for name in ("supply_v", "nmos_channel_farad", "pmos_channel_farad", "nmos_slope", "pmos_slope",
                     "bus_share"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"opening: {name} is not a positive finite number")
        if self.bus_share >= 1:
            raise MeasureError("opening: bus_share must lie between 0 and 1")
        if not (1 <= self.nmos_slope < 2 and 1 <= self.pmos_slope < 2):
            raise MeasureError("opening: a slope lies outside 1 to 2")
        self.tables = {}
        for name in ("nmos_overlap_farad", "pmos_overlap_farad", "junction_farad"):
            table = sweep(self.level_v, getattr(self, name), f"opening {name}")
            if np.any(table[1] <= 0):
                raise MeasureError(f"opening {name}: a capacitance is not positive")
            self.tables[name] = table
        if self.level_v[0] > 1e-6 or self.level_v[-1] < self.supply_v - 1e-6:
            raise MeasureError(f"opening: the levels cover {self.level_v[0]:.3f} to {self.level_v[-1]:.3f} V, "
                               f"not 0 to the supply")

    def table(self, name):
        return lambda level: lookup(self.tables[name], level, f"opening {name}")

    def terms(self, level, nmos_cutoff, pmos_cutoff, held=None):
        """Charge into the held bus from each part of the opening edge, as a dict in coulomb.

        held is the well's level before the edge. The follower stops where the pMOS switch does, since
        its well sits at its source too, so the well is taken to keep the pMOS's cutoff unless given."""
        level = float(level)
        start = max(level, pmos_cutoff if held is None else float(held))
        return {
            "nmos_channel": self.bus_share * float(channel_charge(
                self.nmos_channel_farad, nmos_cutoff, level, 1, self.nmos_slope)),
            "pmos_channel": self.bus_share * float(channel_charge(
                self.pmos_channel_farad, pmos_cutoff, level, -1, self.pmos_slope)),
            "gates": gate_charge(self.table("nmos_overlap_farad"), self.table("pmos_overlap_farad"),
                                 level, self.supply_v),
            "well": well_charge(self.table("junction_farad"), level, start, self.supply_v),
        }

    def charge(self, level, nmos_cutoff, pmos_cutoff, held=None):
        return sum(self.terms(level, nmos_cutoff, pmos_cutoff, held).values())


# Parameters of one corner

@dataclass
class Parameters:
    corner: str
    celsius: float
    ron_voltage: list
    ron_ohm: list
    bus_voltage: list
    bus_farad: list
    nmos: dict
    pmos: dict
    off_bus_farad: float
    coupling_farad: float
    input_farad: float
    injected_coulomb: float
    opening: dict = None

    def __post_init__(self):
        self.ron_table = sweep(self.ron_voltage, self.ron_ohm, "Ron table")
        if np.any(self.ron_table[1] <= 0):
            raise MeasureError("Ron table: a value is not positive")
        self.charge = charge_table(self.bus_voltage, self.bus_farad)
        for name in ("celsius", "off_bus_farad", "coupling_farad", "input_farad", "injected_coulomb"):
            if not isinstance(getattr(self, name), (int, float)) or not math.isfinite(getattr(self, name)):
                raise MeasureError(f"{name} is not a finite number")
        for name in ("off_bus_farad", "coupling_farad", "input_farad"):
            if getattr(self, name) <= 0:
                raise MeasureError(f"{name} is not positive")
        if self.input_farad <= self.coupling_farad:
            raise MeasureError("the off input's capacitance must exceed its coupling to the bus")
        try:
            self.nmos_device = Device(**self.nmos)
            self.pmos_device = Device(**self.pmos)
        except TypeError as error:
            raise MeasureError(f"device parameters: {error}") from None
        self.opening_terms = None
        if self.opening is not None:
            try:
                self.opening_terms = Opening(**self.opening)
            except TypeError as error:
                raise MeasureError(f"opening terms: {error}") from None

    def ron(self, voltage):
        return lookup(self.ron_table, voltage, "Ron table")

    def bus_charge(self, voltage):
        return lookup(self.charge, voltage, "bus capacitance")

    def divider(self):
        return Divider(self.ron, self.bus_charge)

    def ron_equation(self, voltage, celsius=None):
        return ron_equation(self.nmos_device, self.pmos_device, voltage,
                            self.celsius if celsius is None else celsius)

    def cutoffs(self):
        return (float(self.nmos_device.cutoff_at(self.celsius)), float(self.pmos_device.cutoff_at(self.celsius)))

    def opening_charge(self, level, held=None):
        """Charge that the opening edge pushes into the held bus at an input level."""
        if self.opening_terms is None:
            raise MeasureError("the parameters hold no opening terms")
        return self.opening_terms.charge(level, *self.cutoffs(), held)

    def opening_parts(self, level, held=None):
        if self.opening_terms is None:
            raise MeasureError("the parameters hold no opening terms")
        return self.opening_terms.terms(level, *self.cutoffs(), held)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            fields = json.loads(Path(path).read_text())
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
        except ValueError as error:
            raise MeasureError(f"{path}: not JSON: {error}") from None
        try:
            return cls(**fields)
        except TypeError as error:
            raise MeasureError(f"{path}: {error}") from None


def figures(parameters):
    """The model's figures at its corner, as (name, value) pairs."""
    divider = parameters.divider()
    out, switch = divider.operating_point()
    thd, amplitudes = divider.distortion()
    tau = divider.time_constant(3.1)
    rise = divider.step_settling(0.2, 3.1)
    fall = divider.step_settling(3.1, 0.2)

    # Crosstalk at mid-rail: the load beside the on channel's branch, the on node's own capacitance
    bus_ohm = 1 / (1 / LOAD_OHM + 1 / (SOURCE_OHM + float(parameters.ron(switch))))
    bus_farad = float(divider.capacitance(out))
    xtalk = crosstalk_db(1e6, bus_ohm, bus_farad, parameters.coupling_farad,
                         parameters.input_farad - parameters.coupling_farad)

    inside = (parameters.ron_table[0] >= 0.2) & (parameters.ron_table[0] <= 3.1)
    fitted = parameters.ron_equation(parameters.ron_table[0][inside])

    # Parameter files without the opening terms carry only the measured mid-rail charge
    if parameters.opening_terms is None:
        charge = parameters.injected_coulomb
    else:
        charge = parameters.opening_charge(CENTRE_V)
    return [
        ("switch_dc_v", switch),
        ("ron_dc_ohm", float(parameters.ron(switch))),
        ("thd_model_dbc", thd),
        ("hd2_model_dbc", harmonic_dbc(amplitudes, 2)),
        ("hd3_model_dbc", harmonic_dbc(amplitudes, 3)),
        ("tau_model_ns", tau * 1e9),
        ("settle_model_ns", max(rise, fall) * 1e9),
        ("xtalk_model_db", xtalk),
        ("charge_model_mv", pedestal(charge, LOAD_FARAD + parameters.off_bus_farad) * 1e3),
        ("ron_fit_error_ohm", float(np.max(np.abs(fitted - parameters.ron_table[1][inside])))),
    ]
