"""HOLSI error and noise model: the injected current at every code from a few simulated parameters."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.linearity import CODES, SweepError, endpoint_fit, read_sweep, worst  # noqa: E402
from model.trim import TrimError, search, trim_factor  # noqa: E402

BITS = 8
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The pixel's matched devices are found by their nets, because a drawn block's devices are
# renumbered. The periphery's unit is still read by name.
PIXEL = ROOT / "spice" / "pixel.spice"
MIRROR = ROOT / "spice" / "pix_mirror.spice"
PULSER = ROOT / "spice" / "pulser.spice"
MIRROR_NETS = {"input": "A", "output": "B", "gate": "IN", "source": "VSSL"}
PULSER_NETS = {"input": "A", "output": "B", "gate": "IN", "source": "VDDP"}
LAST_PIXEL = "xpixel_last"
UNIT = ROOT / "spice" / "dac_unit.spice"
UNIT_SOURCE = "XM1"
UNIT_CASCODE = "XM2"

DECK = ROOT / "benches" / "model.sp"
NOISE_DECK = ROOT / "benches" / "model_noise.sp"
COLUMN = ROOT / "benches" / "lib" / "column_last_only.inc"
KIT_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
KIT_FETS = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# slots of the parameter run: code 0, each bit alone, full scale, then code 0 in low gain
SLOT_CODE0 = 0
SLOT_LOW_GAIN = 10
SLOTS = 11
SLOT_CODES = [0] + [2 ** bit for bit in range(BITS)] + [CODES - 1]
READS_PER_SLOT = 4
LOWEST_SLOTS = 3
SWEEP_POINTS = READS_PER_SLOT * (CODES + 1) + 1


class ModelError(ValueError):
    """A parameter is missing or garbled, or a simulation failed."""


# ---------------------------------------------------------------- device laws

class Curve:
    """A smooth function of ln(current) through values read at a few currents.

    Piecewise cubic Hermite with three-point slopes, held at its end values outside the knots.
    """

    def __init__(self, currents, values):
        order = np.argsort(np.log(np.abs(np.asarray(currents, dtype=float))))
        self.knots = np.log(np.abs(np.asarray(currents, dtype=float)))[order]
        self.values = np.asarray(values, dtype=float)[order]
        if self.knots.size < 2 or np.any(np.diff(self.knots) <= 0):
            raise ModelError("a curve needs two or more distinct currents")
        steps = np.diff(self.values) / np.diff(self.knots)
        slopes = np.empty_like(self.values)
        slopes[0], slopes[-1] = steps[0], steps[-1]
        widths = np.diff(self.knots)
        slopes[1:-1] = (steps[:-1] * widths[1:] + steps[1:] * widths[:-1]) / (widths[:-1] + widths[1:])
        self.slopes = slopes

    def __call__(self, current):
        x = np.clip(np.log(np.abs(np.asarray(current, dtype=float))), self.knots[0], self.knots[-1])
        index = np.clip(np.searchsorted(self.knots, x) - 1, 0, self.knots.size - 2)
        width = self.knots[index + 1] - self.knots[index]
        t = (x - self.knots[index]) / width
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * self.values[index]
                + (t ** 3 - 2 * t ** 2 + t) * width * self.slopes[index]
                + (-2 * t ** 3 + 3 * t ** 2) * self.values[index + 1]
                + (t ** 3 - t ** 2) * width * self.slopes[index + 1])

    def scaled(self, factor):
        curve = Curve.__new__(Curve)
        curve.knots, curve.values, curve.slopes = self.knots, self.values * factor, self.slopes * factor
        return curve


def constant(value):
    """A curve that is value at every current."""
    return Curve([1e-9, 1e-3], [value, value])


def offset_ratio(gm_over_id, offsets_in, offset_out):
    """Output over mean input current of a mirror whose devices share one gate.

    Each device carries exp(-offset gm/Id) of its nominal current, which is exact in weak
    inversion and right to first order elsewhere. gm_over_id is that of the devices at the
    current in question. A second axis of offsets_in (and an array offset_out) gives one mirror
    per element of gm_over_id.
    """
    gm_over_id = np.asarray(gm_over_id, dtype=float)
    offsets = np.asarray(offsets_in, dtype=float)
    if offsets.ndim == 1:
        offsets = offsets.reshape(-1, *([1] * gm_over_id.ndim))
    inputs = np.mean(np.exp(-offsets * gm_over_id), axis=0)
    return np.exp(-np.asarray(offset_out) * gm_over_id) / inputs


def fit_ekv(currents, gm, sizes, thermal_voltage):
    """Slope factor n and specific current per square from gm/Id at several currents.

    sizes holds each point's W/L. Returns (slope, specific_per_square).
    """
    currents = np.asarray(currents, dtype=float)
    measured = np.asarray(gm, dtype=float) / currents * thermal_voltage
    sizes = np.asarray(sizes, dtype=float)
    if currents.size < 2 or np.any(currents <= 0) or np.any(~np.isfinite(measured)):
        raise ModelError("the EKV fit needs two or more positive currents with finite gm")

    def residual(log_specific):
        root = np.sqrt(currents / (np.exp(log_specific) * sizes))
        shape = -np.expm1(-root) / root
        inverse_slope = np.dot(measured, shape) / np.dot(shape, shape)
        return np.sum((measured - inverse_slope * shape) ** 2), inverse_slope

    grid = np.linspace(math.log(1e-10), math.log(1e-4), 241)
    errors = [residual(value)[0] for value in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    log_specific = (low + high) / 2
    inverse_slope = residual(log_specific)[1]
    if not inverse_slope > 0:
        raise ModelError("the EKV fit gave no positive slope factor")
    return 1.0 / inverse_slope, math.exp(log_specific)


def thermal_noise(current, gm, specific, slope, temperature):
    """Channel thermal noise current density (A^2/Hz), EKV interpolation of gamma."""
    inversion = np.asarray(current, dtype=float) / specific
    gamma = (0.5 + 2.0 / 3.0 * inversion) / (1.0 + inversion)
    return 4 * BOLTZMANN * temperature * slope * gamma * np.asarray(gm, dtype=float)


# ---------------------------------------------------------------- netlists

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float
    length: float

    @property
    def squares(self) -> float:
        return self.width / self.length


def netlist_lines(path):
    """Lines of a netlist with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def read_devices(path):
    devices = {}
    for line in netlist_lines(path):
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        if not fields[5].startswith("sky130_fd_pr__"):
            continue
        values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise ModelError(f"{path}: {fields[0]} has no readable w and l") from None
        if not (width > 0 and length > 0):
            raise ModelError(f"{path}: {fields[0]} has no positive w and l")
        devices[fields[0].upper()] = Device(fields[0].upper(), fields[1].upper(), fields[2].upper(),
                                            fields[3].upper(), fields[5], width, length)
    return devices


def connected(devices, drain, gate, source, path):
    """The devices with exactly this drain, gate and source, in netlist order."""
    found = [device for device in devices.values()
             if (device.drain, device.gate, device.source) == (drain.upper(), gate.upper(), source.upper())]
    if not found:
        raise ModelError(f"{path}: no device with drain {drain}, gate {gate} and source {source}")
    return found


def instance_ports(parent, cell):
    """(instance name, its nets) of the one instance of cell in parent."""
    found = [line.split() for line in netlist_lines(parent)
             if line.split()[0].upper().startswith("X") and line.split()[-1] == cell]
    if len(found) != 1:
        raise ModelError(f"{parent}: expected one instance of {cell}, found {len(found)}")
    return found[0][0].lower(), [net.lower() for net in found[0][1:-1]]


def subcircuit_ports(path, cell):
    for line in netlist_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 2 and fields[1] == cell:
            return [port.upper() for port in fields[2:]]
    raise ModelError(f"{path}: no subcircuit {cell}")


def mid_source(parent, mirror_out, pulser_in):
    """Name of the 0 V source between two nets and the sign that makes its current positive.

    The current flows from the pulser's input into the mirror's output. ngspice gives a source's
    current from its first node to its second.
    """
    found = []
    for line in netlist_lines(parent):
        fields = line.split()
        if not fields[0].upper().startswith("V") or len(fields) < 4:
            continue
        nodes = [fields[1].lower(), fields[2].lower()]
        if set(nodes) == {mirror_out, pulser_in}:
            try:
                level = float(fields[-1])
            except ValueError:
                raise ModelError(f"{parent}: {fields[0]} is not a plain DC source") from None
            if level != 0:
                raise ModelError(f"{parent}: {fields[0]} is {level} V, not 0 V")
            found.append((fields[0].lower(), 1.0 if nodes[0] == pulser_in else -1.0))
    if len(found) != 1:
        raise ModelError(f"{parent}: expected one 0 V source between {mirror_out} and {pulser_in}, found {len(found)}")
    return found[0]


@dataclass
class InjectionPath:
    mirror_inputs: list
    mirror_output: Device
    pulser_input: Device
    pulser_output: Device
    unit_source: Device
    unit_cascode: Device
    mirror: str
    pulser: str
    source: str
    source_sign: float
    pulser_gate: str


def equivalent(devices, path):
    """One device for parallel fingers of one model and length, their widths summed."""
    if len({(device.model, device.length) for device in devices}) != 1:
        raise ModelError(f"{path}: {', '.join(device.name for device in devices)} differ in model or length")
    first = devices[0]
    name = first.name if len(devices) == 1 else "+".join(device.name for device in devices)
    return Device(name, first.drain, first.gate, first.source, first.model,
                  sum(device.width for device in devices), first.length)


def injection_path(pixel=PIXEL, mirror=MIRROR, pulser=PULSER, unit=UNIT):
    """The matched devices of the pixel, found by their nets, and the instances that hold them."""
    mirror_devices = read_devices(mirror)
    pulser_devices = read_devices(pulser)
    inputs = connected(mirror_devices, MIRROR_NETS["input"], MIRROR_NETS["gate"], MIRROR_NETS["source"], mirror)
    outputs = connected(mirror_devices, MIRROR_NETS["output"], MIRROR_NETS["gate"], MIRROR_NETS["source"], mirror)
    sizes = {(device.model, device.width, device.length) for device in inputs}
    if len(sizes) != 1:
        raise ModelError(f"{mirror}: the mirror's input units differ in model or size")
    pulser_inputs = connected(pulser_devices, PULSER_NETS["input"], PULSER_NETS["gate"], PULSER_NETS["source"], pulser)
    pulser_outputs = connected(pulser_devices, PULSER_NETS["output"], PULSER_NETS["gate"], PULSER_NETS["source"],
                               pulser)
    mirror_instance, mirror_nets = instance_ports(pixel, "pix_mirror")
    pulser_instance, pulser_nets = instance_ports(pixel, "pulser")
    mirror_port = subcircuit_ports(mirror, "pix_mirror")
    pulser_port = subcircuit_ports(pulser, "pulser")
    if len(mirror_nets) != len(mirror_port) or len(pulser_nets) != len(pulser_port):
        raise ModelError(f"{pixel}: an instance's nets do not match its subcircuit's ports")
    source, sign = mid_source(pixel, mirror_nets[mirror_port.index("OUT")], pulser_nets[pulser_port.index("IN")])
    units = read_devices(unit)
    try:
        unit_source, unit_cascode = units[UNIT_SOURCE], units[UNIT_CASCODE]
    except KeyError as missing:
        raise ModelError(f"device {missing} is not in the unit's netlist") from None
    return InjectionPath(inputs, equivalent(outputs, mirror), equivalent(pulser_inputs, pulser),
                         equivalent(pulser_outputs, pulser), unit_source, unit_cascode, mirror_instance,
                         pulser_instance, source, sign, pulser_nets[pulser_port.index(PULSER_NETS["gate"])])


def pixel_ports(column=COLUMN, pixel=PIXEL):
    """Bench nets of the last pixel's supply and local ground."""
    instance = [line.split() for line in netlist_lines(column) if line.split()[0].lower() == LAST_PIXEL]
    if len(instance) != 1:
        raise ModelError(f"{column}: expected one {LAST_PIXEL}")
    nets = instance[0][1:-1]
    ports = subcircuit_ports(pixel, instance[0][-1])
    if len(nets) != len(ports):
        raise ModelError(f"{column}: {LAST_PIXEL} does not match the ports of {instance[0][-1]}")
    named = dict(zip(ports, (net.lower() for net in nets)))
    return named["VDDP"], named["VSSL"]


def net_probes(path, column=COLUMN, pixel=PIXEL):
    """(key, ngspice vector) of every quantity that the model reads."""
    supply, ground = pixel_ports(column, pixel)
    mirror = f"{LAST_PIXEL}.{path.mirror}"
    pulser = f"{LAST_PIXEL}.{path.pulser}"
    keep = "xperiphery.xkeep"
    probes = [("column", "i(vcol_last)"), ("front", "i(vfe_last)"), ("mid", f"i(v.{LAST_PIXEL}.{path.source})"),
              ("x", "v(xperiphery.x)"), ("ground", f"v({ground})"), ("supply", f"v({supply})"),
              ("mirror_gate", f"v({mirror}.{MIRROR_NETS['gate'].lower()})"),
              ("mirror_drain_in", f"v({mirror}.{MIRROR_NETS['input'].lower()})"),
              ("mirror_drain_out", f"v({mirror}.{MIRROR_NETS['output'].lower()})"),
              ("pulser_gate", f"v({LAST_PIXEL}.{path.pulser_gate})"),
              ("pulser_drain_in", f"v({pulser}.{PULSER_NETS['input'].lower()})"),
              ("pulser_drain_out", f"v({pulser}.{PULSER_NETS['output'].lower()})")]
    for parameter in ("gm", "gds", "id"):
        probes.append((f"unit_source_{parameter}", device_probe(keep, path.unit_source, parameter)))
    for parameter in ("gm", "gds"):
        probes.append((f"unit_cascode_{parameter}", device_probe(keep, path.unit_cascode, parameter)))
    return probes


def device_probe(instance, device, parameter):
    """A periphery device's quantity; the pixel's devices are read only through nets."""
    return f"@m.{instance}.{device.name.lower()}.m{device.model}[{parameter}]"


# ---------------------------------------------------------------- extraction from nets

def slope_gm_over_id(currents, gate_voltages):
    """gm/Id at each current, from the slope of ln I against the gate voltage.

    The slope at a point is that of the parabola through it and its two neighbours (one-sided at
    the ends). The gate voltage is VGS for an NMOS and VSG for a PMOS, so gm/Id comes out
    positive. Returns the currents in rising order and gm/Id there.
    """
    currents = np.asarray(currents, dtype=float)
    gate_voltages = np.asarray(gate_voltages, dtype=float)
    if currents.shape != gate_voltages.shape or currents.ndim != 1 or currents.size < 3:
        raise ModelError("gm/Id needs three or more currents, each with its gate voltage")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(gate_voltages))) or np.any(currents <= 0):
        raise ModelError("gm/Id needs positive, finite currents and finite gate voltages")
    order = np.argsort(currents)
    currents, gate_voltages = currents[order], gate_voltages[order]
    if np.any(np.diff(currents) <= 0):
        raise ModelError("gm/Id needs distinct currents")
    if np.any(np.diff(gate_voltages) <= 0):
        raise ModelError("the gate voltage does not rise with the current")
    volts_per_efold = np.gradient(gate_voltages, np.log(currents), edge_order=2)
    if np.any(volts_per_efold <= 0):
        raise ModelError("the gate voltage bends too sharply against ln I for a slope at every current")
    return currents, 1.0 / volts_per_efold


def offset_from_ratio(ratios, nominal, gm_over_id):
    """Threshold offset (V) that turns the nominal ratio into the measured one, averaged over points.

    Positive for a weaker output device: ratio = nominal exp(-offset gm/Id).
    """
    ratios = np.atleast_1d(np.asarray(ratios, dtype=float))
    gm_over_id = np.broadcast_to(np.asarray(gm_over_id, dtype=float), ratios.shape)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ModelError("an offset needs positive, finite current ratios")
    if not nominal > 0 or not np.all(gm_over_id > 0):
        raise ModelError("an offset needs a positive nominal ratio and gm/Id")
    return float(np.mean(-np.log(ratios / nominal) / gm_over_id))


def saturation_margin(drain_voltages, vstar):
    """The smallest of the drain-source voltages less V* = 2 Id/gm, so the worst device speaks."""
    drain_voltages = np.atleast_1d(np.asarray(drain_voltages, dtype=float))
    if drain_voltages.size == 0 or not np.all(np.isfinite(drain_voltages)) or not vstar > 0:
        raise ModelError("a margin needs finite drain voltages and a positive V*")
    return float(np.min(drain_voltages) - vstar)


def secant_gm_over_id(low: dict, high: dict) -> dict:
    """gm/Id of the mirror and of the pulser pair between two operating points of the net probes."""
    def slope(current, gate):
        value = math.log(abs(high[current]) / abs(low[current])) / (gate(high) - gate(low))
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"no positive gm/Id from {current} between the two points")
        return value

    try:
        return {"mirror": slope("column", lambda point: point["mirror_gate"] - point["ground"]),
                "pulser": slope("mid", lambda point: point["supply"] - point["pulser_gate"])}
    except (KeyError, ValueError, ZeroDivisionError) as error:
        raise ModelError(f"an operating point lacks a net probe or a current ({error})") from None


# ---------------------------------------------------------------- parameters

SLOTTED = ("column", "x", "mid", "front", "ground", "supply", "mirror_gate", "mirror_drain_in", "mirror_drain_out",
           "pulser_gate", "pulser_drain_in", "pulser_drain_out")
REQUIRED = ("temperature",) + SLOTTED + (
    "unit_source_gm", "unit_source_gds", "unit_source_id", "unit_cascode_gm", "unit_cascode_gds",
    "mirror_inputs", "mirror_in_squares", "mirror_out_squares", "pulser_in_squares", "pulser_out_squares")


@dataclass
class Parameters:
    """What the model reads from a simulation: one value per slot of the parameter run.

    Slots are 0 (code 0), 1 to 8 (bit k alone in slot k + 1), 9 (code 255) and 10 (code 0 in low
    gain). Currents are the column into the last pixel, the mirror's output through the 0 V source
    and the front end's, voltages are the pixel's nets against the bench's ground.
    """
    temperature: float
    column: np.ndarray
    x: np.ndarray
    mid: np.ndarray
    front: np.ndarray
    ground: np.ndarray
    supply: np.ndarray
    mirror_gate: np.ndarray
    mirror_drain_in: np.ndarray
    mirror_drain_out: np.ndarray
    pulser_gate: np.ndarray
    pulser_drain_in: np.ndarray
    pulser_drain_out: np.ndarray
    unit_source_gm: float
    unit_source_gds: float
    unit_source_id: float
    unit_cascode_gm: float
    unit_cascode_gds: float
    mirror_inputs: float
    mirror_in_squares: float
    mirror_out_squares: float
    pulser_in_squares: float
    pulser_out_squares: float

    @classmethod
    def from_dict(cls, values: dict):
        missing = [name for name in REQUIRED if name not in values]
        if missing:
            raise ModelError(f"missing parameter {missing[0]}")
        converted = {}
        for name in REQUIRED:
            try:
                value = np.asarray(values[name], dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} is not a number: {values[name]!r}") from None
            if not np.all(np.isfinite(value)):
                raise ModelError(f"parameter {name} is not finite")
            converted[name] = value if value.ndim else float(value)
        parameters = cls(**converted)
        parameters.check()
        return parameters

    def check(self):
        for name in SLOTTED:
            if np.shape(getattr(self, name)) != (SLOTS,):
                raise ModelError(f"{name} needs {SLOTS} slots")
        if not self.temperature > 0:
            raise ModelError("the temperature must be above 0 K")
        if not self.column[SLOT_CODE0] > 0:
            raise ModelError("the pedestal's column current must be positive")
        for name in ("column", "mid", "front"):
            if np.any(getattr(self, name) <= 0):
                raise ModelError(f"the {name} current must be positive in every slot")
        if self.mirror_inputs < 1 or self.mirror_inputs != round(self.mirror_inputs):
            raise ModelError("the mirror needs a whole number of input units")

    def to_dict(self):
        return {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                for name, value in self.__dict__.items()}


@dataclass
class Model:
    """The model's equations with their parameters fitted.

    Offsets are thresholds in volts against the mean of the mirror's input units (the pulser's
    input device), positive for a weaker output device. The gm/Id and systematic curves are
    functions of the mirror's (the pulser's) input current.
    """
    pedestal: float
    weights: np.ndarray
    x_per_ampere: float
    unit_conductance: float
    mirror_offsets_in: np.ndarray
    mirror_offset_out: float
    mirror_ratio: float
    mirror_gm_over_id: Curve
    pulser_offset_in: float
    pulser_offset_out: float
    pulser_ratio: float
    pulser_gm_over_id: Curve
    thermal_voltage: float
    gain_low: float = 0.5
    mirror_systematic: Curve = field(default_factory=lambda: constant(0.0))
    pulser_systematic: Curve = field(default_factory=lambda: constant(0.0))
    noise_fit: dict = field(default_factory=dict)

    # column

    def column_current(self, codes):
        codes = np.asarray(codes)
        bits = (codes[..., None] >> np.arange(BITS)) & 1
        units = bits @ (2 ** np.arange(BITS)) + 1
        ideal = self.pedestal + bits @ self.weights
        # X follows the column current, and every unit on X sees it through its output conductance
        current = ideal
        for _ in range(3):
            x_shift = self.x_per_ampere * (current - self.pedestal)
            current = ideal + self.unit_conductance * units * x_shift
        return current

    # pixel

    def mirror(self, current):
        ratio = offset_ratio(self.mirror_gm_over_id(current), self.mirror_offsets_in, self.mirror_offset_out)
        return current * self.mirror_ratio * ratio * (1 + self.mirror_systematic(current))

    def pulser(self, current):
        ratio = offset_ratio(self.pulser_gm_over_id(current), [self.pulser_offset_in], self.pulser_offset_out)
        return current * self.pulser_ratio * ratio * (1 + self.pulser_systematic(current))

    def pixel_current(self, codes=None, gain_scale=1.0):
        codes = np.arange(CODES) if codes is None else codes
        return self.pulser(self.mirror(gain_scale * self.column_current(codes)))

    def gain_ratio(self):
        full = CODES - 1
        return float(self.pixel_current([full], self.gain_low)[0] / self.pixel_current([full])[0])

    def linearity(self):
        return endpoint_fit(self.pixel_current())


def inl_difference(model_inl, transistor_inl) -> float:
    """The model's largest |INL| less the transistors', so a model that reads low is negative."""
    return abs(worst(model_inl)) - abs(worst(transistor_inl))


def unit_conductance(parameters: Parameters) -> float:
    """Output conductance of a cascoded unit, gds1 gds2 / gm2."""
    return parameters.unit_source_gds * parameters.unit_cascode_gds / parameters.unit_cascode_gm


def pixel_gm_over_id(parameters: Parameters) -> dict:
    """gm/Id of the mirror's units and of the pulser pair over the high-gain slots.

    The mirror's comes from the column current against the units' gate voltage, the pulser's from
    the mirror's output current against the pair's source-gate voltage.
    """
    high = slice(0, SLOT_LOW_GAIN)
    mirror = slope_gm_over_id(parameters.column[high], (parameters.mirror_gate - parameters.ground)[high])
    pulser = slope_gm_over_id(parameters.mid[high], (parameters.supply - parameters.pulser_gate)[high])
    return {"mirror": mirror, "pulser": pulser}


def pixel_ratios(parameters: Parameters) -> dict:
    high = slice(0, SLOT_LOW_GAIN)
    return {"mirror": (parameters.column[high], parameters.mid[high] / parameters.column[high]),
            "pulser": (parameters.mid[high], parameters.front[high] / parameters.mid[high])}


def noise_fit(slopes: dict, parameters: Parameters, thermal_voltage: float) -> dict:
    """EKV slope factor and specific current of each pair from gm/Id, for the noise's gamma."""
    mirror_currents, mirror_gm_over_id = slopes["mirror"]
    pulser_currents, pulser_gm_over_id = slopes["pulser"]
    unit_currents = mirror_currents / parameters.mirror_inputs
    fits = {"mirror": fit_ekv(unit_currents, mirror_gm_over_id * unit_currents,
                              np.full(unit_currents.size, parameters.mirror_in_squares), thermal_voltage),
            "pulser": fit_ekv(pulser_currents, pulser_gm_over_id * pulser_currents,
                              np.full(pulser_currents.size, parameters.pulser_in_squares), thermal_voltage)}
    squares_of = {"mirror_in": parameters.mirror_in_squares, "mirror_out": parameters.mirror_out_squares,
                  "pulser_in": parameters.pulser_in_squares, "pulser_out": parameters.pulser_out_squares}
    return {"slope": {key: fits[key.split("_")[0]][0] for key in squares_of},
            "specific": {key: fits[key.split("_")[0]][1] * squares_of[key] for key in squares_of}}


def build_model(parameters: Parameters) -> Model:
    thermal_voltage = BOLTZMANN * parameters.temperature / CHARGE
    column = parameters.column
    x = parameters.x
    bit_slots = np.arange(1, BITS + 1)

    # bit weights at X of code 0
    conductance = unit_conductance(parameters)
    units = 2 ** np.arange(BITS) + 1
    weights = column[bit_slots] - column[SLOT_CODE0] - conductance * units * (x[bit_slots] - x[SLOT_CODE0])
    if np.any(weights <= 0):
        raise ModelError(f"bit {int(np.argmax(weights <= 0))} has no positive weight")
    currents = column[:SLOT_LOW_GAIN] - column[SLOT_CODE0]
    x_per_ampere = float(np.polyfit(currents, x[:SLOT_LOW_GAIN], 1)[0])

    # Offsets come from the ratios at the lowest codes, where the pairs sit deepest in weak
    # inversion. What the offset leaves unexplained at each slot is the systematic term.
    slopes = pixel_gm_over_id(parameters)
    ratios = pixel_ratios(parameters)
    nominal = {"mirror": parameters.mirror_out_squares / (parameters.mirror_inputs * parameters.mirror_in_squares),
               "pulser": parameters.pulser_out_squares / parameters.pulser_in_squares}
    curves, offsets, systematic = {}, {}, {}
    for pair in ("mirror", "pulser"):
        curves[pair] = Curve(*slopes[pair])
        slot_currents, slot_ratios = ratios[pair]
        lowest = np.argsort(slot_currents)[:LOWEST_SLOTS]
        offsets[pair] = offset_from_ratio(slot_ratios[lowest], nominal[pair], curves[pair](slot_currents[lowest]))
        explained = nominal[pair] * np.exp(-offsets[pair] * curves[pair](slot_currents))
        systematic[pair] = Curve(slot_currents, slot_ratios / explained - 1)

    return Model(
        pedestal=float(column[SLOT_CODE0]),
        weights=weights,
        x_per_ampere=x_per_ampere,
        unit_conductance=conductance,
        mirror_offsets_in=np.zeros(int(parameters.mirror_inputs)),
        mirror_offset_out=offsets["mirror"],
        mirror_ratio=nominal["mirror"],
        mirror_gm_over_id=curves["mirror"],
        pulser_offset_in=0.0,
        pulser_offset_out=offsets["pulser"],
        pulser_ratio=nominal["pulser"],
        pulser_gm_over_id=curves["pulser"],
        thermal_voltage=thermal_voltage,
        gain_low=float(column[SLOT_LOW_GAIN] / column[SLOT_CODE0]),
        mirror_systematic=systematic["mirror"],
        pulser_systematic=systematic["pulser"],
        noise_fit=noise_fit(slopes, parameters, thermal_voltage),
    )


def margins(parameters: Parameters, model: Model, slot: int = SLOTS - 2) -> dict:
    """Saturation margins at one slot (default code 255), each VDS less V* = 2 Id/gm of its pair.

    The output cascode is held to the units' V*, which covers its own while it runs at least as
    deep in weak inversion.
    """
    ground, supply = parameters.ground[slot], parameters.supply[slot]
    mirror_vstar = 2 / float(model.mirror_gm_over_id(parameters.column[slot]))
    pulser_vstar = 2 / float(model.pulser_gm_over_id(parameters.mid[slot]))
    units = [parameters.mirror_drain_in[slot] - ground, parameters.mirror_drain_out[slot] - ground]
    cascode = parameters.pulser_gate[slot] - parameters.mirror_drain_out[slot]
    pair = [supply - parameters.pulser_drain_in[slot], supply - parameters.pulser_drain_out[slot]]
    return {"mirror_units": saturation_margin(units, mirror_vstar),
            "mirror_cascode": saturation_margin([cascode], mirror_vstar),
            "pulser_pair": saturation_margin(pair, pulser_vstar)}


# ---------------------------------------------------------------- noise

def noise_density(point: dict, model: Model, column_noise: float, temperature: float) -> dict:
    """Front-end current noise at 1 MHz (A/rtHz) from one operating point at full scale.

    point holds the column, mirror output and front-end currents. Each matched device contributes
    its channel thermal noise at gm = gm/Id x Id, and the column contributes its .noise density as
    seen at the pixel's input. Flicker noise is left out.
    """
    try:
        column, mid, front = abs(point["column"]), abs(point["mid"]), abs(point["front"])
    except KeyError as missing:
        raise ModelError(f"the operating point has no {missing} current") from None
    if not (column > 0 and mid > 0 and front > 0):
        raise ModelError("the operating point's currents must be positive")
    inputs = len(model.mirror_offsets_in)
    mirror_gm_over_id = float(model.mirror_gm_over_id(column))
    pulser_gm_over_id = float(model.pulser_gm_over_id(mid))
    specific, slope = model.noise_fit["specific"], model.noise_fit["slope"]

    def density(key, current, gm_over_id):
        return thermal_noise(current, gm_over_id * current, specific[key], slope[key], temperature)

    mirror_gain = mid / column
    pulser_gain = front / mid
    parts = {
        "column": pulser_gain ** 2 * mirror_gain ** 2 * column_noise ** 2,
        "mirror_inputs": pulser_gain ** 2 * mirror_gain ** 2 * inputs * density(
            "mirror_in", column / inputs, mirror_gm_over_id),
        "mirror_output": pulser_gain ** 2 * density("mirror_out", mid, mirror_gm_over_id),
        "pulser_input": pulser_gain ** 2 * density("pulser_in", mid, pulser_gm_over_id),
        "pulser_output": density("pulser_out", front, pulser_gm_over_id),
    }
    return {name: math.sqrt(value) for name, value in parts.items()} | {
        "total": math.sqrt(sum(parts.values()))}


# ---------------------------------------------------------------- simulation

def run_ngspice(deck: Path, workdir: Path) -> str:
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=workdir, timeout=3600)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice timed out on {deck.name}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|interrupted", output, re.M | re.I)
    if result.returncode != 0 or failed:
        raise ModelError(f"ngspice failed on {deck.name}, see {log}")
    return output


def write_deck(template: Path, header: str, netlist: str, workdir: Path, probes, extra=None) -> Path:
    body = template.read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    body = rest.replace("PROBE_VECTORS", " ".join(vector for _, vector in probes))
    body = body.replace("PROBES", "save " + " ".join(vector for _, vector in probes))
    for token, text in (extra or {}).items():
        body = body.replace(token, text)
    deck = workdir / template.name
    deck.write_text(f"{title}\n{header}.include {netlist}\n{body}")
    return deck


def read_table(path: Path, probes) -> dict:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by probe key."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or len(lines[0]) != len(probes) + 1:
        raise ModelError(f"{path.name}: expected a header and {len(probes) + 1} columns")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path.name}: a value is not a number") from None
    if rows.shape[1] != len(probes) + 1 or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path.name}: ragged or not finite")
    return {key: rows[:, index + 1] for index, (key, _) in enumerate(probes)}


def collect(table: dict, path_: InjectionPath, rows, temperature: float) -> dict:
    values = {"temperature": temperature}
    for key in SLOTTED:
        values[key] = table[key][rows]
    values["mid"] = path_.source_sign * values["mid"]
    for key in ("unit_source_gm", "unit_source_gds", "unit_source_id", "unit_cascode_gm", "unit_cascode_gds"):
        values[key] = float(np.median(np.abs(table[key][rows])))
    values["mirror_inputs"] = len(path_.mirror_inputs)
    values["mirror_in_squares"] = path_.mirror_inputs[0].squares
    values["mirror_out_squares"] = path_.mirror_output.squares
    values["pulser_in_squares"] = path_.pulser_input.squares
    values["pulser_out_squares"] = path_.pulser_output.squares
    return values


def echoed(output: str, name: str) -> float:
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    if not match:
        raise ModelError(f"the noise deck printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ModelError(f"{name} is not a number: {match.group(1)}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} is not a positive number: {value}")
    return value


def idle_sinks():
    names = re.findall(r"^(ife\d+)\s", COLUMN.read_text(), re.M)
    if not names:
        raise ModelError(f"{COLUMN}: no front-end sinks")
    return names


def mismatch_sample(header: str) -> bool:
    match = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.M | re.I)
    if not match:
        raise ModelError("the corner header does not say whether mismatch is on (MC_MM_SWITCH)")
    return float(match.group(1)) != 0


def slot_ends(values):
    """Each slot's last reading: code 0 in low gain, then codes 0 to 255."""
    return np.asarray(values)[READS_PER_SLOT::READS_PER_SLOT]


def slot_rows(codes):
    """Rows of the table that end the slots of these codes in high gain."""
    return READS_PER_SLOT * (np.asarray(codes) + 2)


def transistor_sweep(table: dict, workdir: Path):
    """The front-end current at codes 0 to 255, also written as code and current for the record.

    Returns the endpoint fit and the largest change over each slot's last quarter, in LSB.
    """
    points = table["front"].size
    if points != SWEEP_POINTS:
        raise ModelError(f"model_slots.txt has {points} points, not {SWEEP_POINTS}")
    ends = slot_ends(table["front"])
    earlier = np.asarray(table["front"])[READS_PER_SLOT - 1::READS_PER_SLOT]
    currents = ends[1:]
    (workdir / "model_sweep.txt").write_text(
        "".join(f"{code} {current:.10e}\n" for code, current in enumerate(currents)))
    result = endpoint_fit(read_sweep(str(workdir / "model_sweep.txt")))
    return result, float(np.max(np.abs(ends - earlier)) / result.lsb)


OPERATING_POINTS = ("corner", "corner_low", "supply", "ground", "tester", "tester_low")


def corner_figures(header, netlist, workdir, probes, model, temperature) -> dict:
    """Noise at 1 MHz and the sensitivities at full scale, from the operating-point deck."""
    sinks = idle_sinks()
    extra = {"SINKS_OFF": "\n".join(f"alter {name} dc = 0" for name in sinks),
             "SINKS_ON": "\n".join(f"alter {name} dc = 40u" for name in sinks)}
    output = run_ngspice(write_deck(NOISE_DECK, header, netlist, workdir, probes, extra), workdir)
    points = {name: {key: float(value[0]) for key, value in
                     read_table(workdir / f"model_op_{name}.txt", probes).items()}
              for name in OPERATING_POINTS}
    front_noise = echoed(output, "front_noise")
    column_noise = echoed(output, "column_noise")
    noise = noise_density(points["corner"], model, column_noise, temperature)
    corner = points["corner"]
    ground_drop = corner["ground"] - points["ground"]["ground"]
    if not ground_drop > 0:
        raise ModelError(f"the idle front ends moved the last pixel's ground by {ground_drop * 1e3:.3f} mV")
    return {"points": points, "front_noise": front_noise, "column_noise": column_noise, "noise": noise,
            "supply": (points["supply"]["front"] / corner["front"] - 1) * 100 / 0.05,
            "ground": (corner["front"] / points["ground"]["front"] - 1) * 100 / (ground_drop * 1e3),
            "drift": (corner["front"] / points["tester"]["front"] - 1) * 100}


def run_bench() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError, OSError) as error:
        print(f"model: {error} is not set or not readable; run this through signoff", file=sys.stderr)
        return 2
    try:
        sampled = mismatch_sample(header)
        path_ = injection_path()
        probes = net_probes(path_)

        # transistors' sweep and the model's parameters from the same run
        run_ngspice(write_deck(DECK, header, netlist, workdir, probes), workdir)
        table = read_table(workdir / "model_slots.txt", probes)
        transistors, settling = transistor_sweep(table, workdir)
        rows = np.append(slot_rows(SLOT_CODES), READS_PER_SLOT)
        parameters = Parameters.from_dict(collect(table, path_, rows, temperature))
        model = build_model(parameters)
        predicted = model.linearity()
        record = {"parameters": parameters.to_dict()}

        # The noise and sensitivities do not depend on the draws, so only a nominal run makes them.
        figures = None
        if not sampled:
            figures = corner_figures(header, netlist, workdir, probes, model, temperature)
            record |= {name: figures["points"][name] for name in ("corner", "corner_low", "tester", "tester_low")}
            record |= {"column_noise": figures["column_noise"], "front_noise": figures["front_noise"]}
        (workdir / "model_parameters.json").write_text(json.dumps(record, indent=1))
    except (ModelError, SweepError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    full_scale = model.column_current([CODES - 1])[0]
    print(f"inl_diff_lsb = {inl_difference(predicted.inl, transistors.inl):.4f}")
    print(f"inl_model_lsb = {predicted.worst_inl:.4f}")
    print(f"inl_model_code = {int(np.argmax(np.abs(predicted.inl)))}")
    print(f"inl_transistors_lsb = {transistors.worst_inl:.4f}")
    print(f"inl_transistors_code = {int(np.argmax(np.abs(transistors.inl)))}")
    print(f"dnl_model_lsb = {predicted.worst_dnl:.4f}")
    print(f"dnl_transistors_lsb = {transistors.worst_dnl:.4f}")
    print(f"last_quarter_slot_change_lsb = {settling:.5f}")
    print(f"gain_ratio = {model.gain_ratio():.4f}")
    print(f"mirror_offset_mv = {model.mirror_offset_out * 1e3:.3f}")
    print(f"pulser_offset_mv = {model.pulser_offset_out * 1e3:.3f}")
    print(f"mirror_systematic_code0_pct = {model.mirror_systematic(model.pedestal) * 100:.4f}")
    print(f"mirror_systematic_full_scale_pct = {model.mirror_systematic(full_scale) * 100:.4f}")
    print(f"mirror_gm_over_id_full_scale = {model.mirror_gm_over_id(full_scale):.3f}")
    pulser_full = model.mirror(np.array([full_scale]))[0]
    print(f"pulser_gm_over_id_full_scale = {model.pulser_gm_over_id(pulser_full):.3f}")
    for name, value in margins(parameters, model).items():
        print(f"{name}_margin_v = {value:.4f}")
    print(f"x_move_mv = {model.x_per_ampere * (full_scale - model.pedestal) * 1e3:.4f}")
    if figures:
        noise = figures["noise"]
        print("Output noise at 1 MHz: the model's channel thermal noise against an estimate from .noise")
        print(f"noise_model_pa = {noise['total'] * 1e12:.3f}")
        for name in ("column", "mirror_inputs", "mirror_output", "pulser_input", "pulser_output"):
            print(f"noise_model_{name}_pa = {noise[name] * 1e12:.3f}")
        print(f"noise_estimate_from_noise_pa = {figures['front_noise'] * 1e12:.3f}")
        print(f"column_noise_estimate_from_noise_pa = {figures['column_noise'] * 1e12:.3f}")
        print(f"supply_sensitivity_pct_per_v = {figures['supply']:.4f}")
        print(f"ground_sensitivity_pct_per_mv = {figures['ground']:.5f}")
        print(f"drift_from_tester_pct = {figures['drift']:.4f}")
    else:
        print("Mismatch sample: the noise and sensitivities come from the nominal run at this corner.")
    print(f"cpu_min = {children_cpu() / 60:.2f}")
    return 0


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- records

def kit_sigma(model_name: str, width: float, length: float, pdk_root: str) -> float:
    """Threshold sigma (V) of one device, from the mismatch terms of the kit's model files."""
    constants = {}
    for match in re.finditer(r"(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", (Path(pdk_root) / KIT_GLOBAL).read_text()):
        constants[match.group(1).lower()] = float(match.group(2))
    text = (Path(pdk_root) / KIT_FETS).read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(model_name)}\s", text, re.M | re.I)
    if not start:
        raise ModelError(f"the kit has no subcircuit {model_name}")
    block = text[start.end():text.index(".ends", start.end())]
    expressions = {}
    for name in ("swx_vth", "delvto"):
        match = re.search(rf"^\+\s*{name}\s*=\s*[{{']([^}}']*)[}}']", block, re.M | re.I)
        if match:
            expressions[name] = match.group(1)
    if "delvto" not in expressions:
        raise ModelError(f"{model_name}: no delvto in the kit's model")

    def evaluate(switch):
        names = {"l": length, "w": width, "mult": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": switch,
                 "agauss": lambda *arguments: 1.0, "sqrt": math.sqrt}
        for name in ("swx_vth", "delvto"):
            if name not in expressions:
                continue
            expression = expressions[name].lower()
            for identifier in set(re.findall(r"[a-z_]\w*", expression)) - set(names):
                names[identifier] = constants.get(identifier, 0.0)
            names[name] = eval(expression, {"__builtins__": {}}, names)  # noqa: S307
        return names["delvto"]

    sigma = evaluate(1.0) - evaluate(0.0)
    if not sigma > 0:
        raise ModelError(f"{model_name}: the kit gives no threshold mismatch")
    return sigma


@dataclass
class Corner:
    name: str
    model: Model
    parameters: Parameters
    front: float
    front_tester: float
    column_tester: float
    column: float
    tester_scale: dict = field(default_factory=dict)


def load_corner(name: str, path: Path) -> Corner:
    try:
        record = json.loads(path.read_text())
        parameters = Parameters.from_dict(record["parameters"])
        corner, tester = record["corner"], record["tester"]
        values = corner["front"], tester["front"], corner["column"], tester["column"]
        at_corner = secant_gm_over_id(record["corner_low"], corner)
        at_tester = secant_gm_over_id(record["tester_low"], tester)
    except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError) as error:
        raise ModelError(f"{path}: no usable parameters ({error})") from None
    scale = {key: at_tester[key] / at_corner[key] for key in at_corner}
    return Corner(name, build_model(parameters), parameters, abs(values[0]), abs(values[1]),
                  abs(values[3]), abs(values[2]), scale)


class Draws:
    """Threshold offsets of the injection path and unit currents, one row per sample."""

    def __init__(self, injection: InjectionPath, corner: Corner, pdk_root: str, generator):
        self.generator = generator
        self.corner = corner
        self.mirror_in = kit_sigma(injection.mirror_inputs[0].model, injection.mirror_inputs[0].width,
                                   injection.mirror_inputs[0].length, pdk_root)
        self.mirror_out = kit_sigma(injection.mirror_output.model, injection.mirror_output.width,
                                    injection.mirror_output.length, pdk_root)
        self.pulser_in = kit_sigma(injection.pulser_input.model, injection.pulser_input.width,
                                   injection.pulser_input.length, pdk_root)
        self.pulser_out = kit_sigma(injection.pulser_output.model, injection.pulser_output.width,
                                    injection.pulser_output.length, pdk_root)
        unit = kit_sigma(injection.unit_source.model, injection.unit_source.width,
                         injection.unit_source.length, pdk_root)
        parameters = corner.parameters
        self.unit = unit * parameters.unit_source_gm / abs(parameters.unit_source_id)
        self.inputs = len(injection.mirror_inputs)

    def pixel(self, model: Model, count: int) -> Model:
        """The model with count pixels' own offsets on top of the nominal ones, one per column."""
        draw = self.generator.standard_normal
        pixel = Model(**{**model.__dict__})
        pixel.mirror_offsets_in = model.mirror_offsets_in[:, None] + self.mirror_in * draw((self.inputs, count))
        pixel.mirror_offset_out = model.mirror_offset_out + self.mirror_out * draw(count)
        pixel.pulser_offset_in = model.pulser_offset_in + self.pulser_in * draw(count)
        pixel.pulser_offset_out = model.pulser_offset_out + self.pulser_out * draw(count)
        return pixel

    def array(self, model: Model) -> Model:
        """The model with each bit's weight and the pedestal drawn from their units' spread."""
        units = 2.0 ** np.arange(BITS)
        drawn = Model(**{**model.__dict__})
        drawn.weights = model.weights * (1 + self.unit * self.generator.standard_normal(BITS) / np.sqrt(units))
        drawn.pedestal = model.pedestal * (1 + self.unit * self.generator.standard_normal())
        return drawn


def at_tester(model: Model, corner: Corner) -> Model:
    """The model at the tester's condition: gm/Id scaled as the two operating points at full scale."""
    moved = Model(**{**model.__dict__})
    moved.mirror_gm_over_id = model.mirror_gm_over_id.scaled(corner.tester_scale["mirror"])
    moved.pulser_gm_over_id = model.pulser_gm_over_id.scaled(corner.tester_scale["pulser"])
    return moved


def record_linearity(corners, injection, pdk_root, samples, seed):
    rows = []
    for corner in corners:
        draws = Draws(injection, corner, pdk_root, np.random.default_rng(seed))
        dnl, inl = np.empty(samples), np.empty(samples)
        for sample in range(samples):
            model = draws.pixel(draws.array(corner.model), 1)
            result = model.linearity()
            dnl[sample], inl[sample] = abs(result.worst_dnl), abs(result.worst_inl)
        rows.append((corner.name, samples, seed, draws.unit * 100, np.percentile(dnl, 99), dnl.max(),
                     np.mean(dnl <= 0.5) * 100, np.mean(dnl <= 0.25) * 100, np.percentile(inl, 99),
                     inl.max(), np.mean(inl <= 1.0) * 100))
    print("DNL and INL over mismatch samples (model, high gain, endpoint fit)")
    print("| corner | samples | seed | unit sigma (%) | DNL 99th pct (LSB) | DNL worst (LSB) | dnl yield (0.5 LSB, %) "
          "| dnl_stretch yield (0.25 LSB, %) | INL 99th pct (LSB) | INL worst (LSB) | inl yield (1 LSB, %) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| {} | {} | {} | {:.3f} | {:.3f} | {:.3f} | {:.1f} | {:.1f} | {:.3f} | {:.3f} | {:.1f} |".format(*row))


def record_trim(corners, injection, pdk_root, samples, seed, ibias_low, ibias_high):
    low, high = 24.99, 26.01
    rows = []
    for corner in corners:
        generator = np.random.default_rng(seed)
        draws = Draws(injection, corner, pdk_root, generator)
        nominal_corner = corner.model.pixel_current([CODES - 1])[0]
        nominal_tester = at_tester(corner.model, corner).pixel_current([CODES - 1])[0]
        held, refused = [], 0
        for _ in range(samples):
            scale = generator.uniform(1 - ibias_low, 1 + ibias_high)
            model = draws.pixel(draws.array(corner.model), 1)
            tester_ratio = at_tester(model, corner).pixel_current([CODES - 1])[0] / nominal_tester
            at_corner = model.pixel_current([CODES - 1])[0] / nominal_corner
            untrimmed_tester = corner.front_tester * 1e6 * scale * tester_ratio / trim_factor(16)
            untrimmed_corner = corner.front * 1e6 * scale * at_corner / trim_factor(16)
            try:
                code, _ = search(lambda trim: untrimmed_tester * trim_factor(trim))
            except TrimError:
                refused += 1
                continue
            held.append(untrimmed_corner * trim_factor(code))
        held = np.array(held)
        inside = np.sum((held >= low) & (held <= high))
        rows.append((corner.name, samples, seed, -ibias_low * 100, ibias_high * 100,
                     (corner.front / corner.front_tester - 1) * 100,
                     held.min(), held.max(), refused, inside / samples * 100))
    print("Production trim over mismatch and IBIAS spread (model; code picked at 27 C and 1.8 V, held at the corner)")
    print("| corner | samples | seed | IBIAS from (%) | IBIAS to (%) | drift tester to corner (%) | held min (uA) "
          "| held max (uA) | refused | fs_trimmed yield (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| {} | {} | {} | {:+.0f} | {:+.0f} | {:+.3f} | {:.3f} | {:.3f} | {} | {:.1f} |".format(*row))


def record_pixels(corners, injection, pdk_root, samples, seed, pixels):
    rows = []
    for corner in corners:
        draws = Draws(injection, corner, pdk_root, np.random.default_rng(seed))
        column = corner.model.column_current([CODES - 1])
        drift = corner.front / corner.front_tester
        sigmas, worst_errors = np.empty(samples), np.empty(samples)
        nominal = corner.model.pixel_current([CODES - 1])[0]
        nominal_tester = at_tester(corner.model, corner).pixel_current([CODES - 1])[0]
        for sample in range(samples):
            pixel = draws.pixel(corner.model, pixels)
            full = pixel.pulser(pixel.mirror(np.full(pixels, column[0]))) / nominal
            tester = at_tester(pixel, corner)
            reading = tester.pulser(tester.mirror(np.full(pixels, column[0]))) / nominal_tester
            sigmas[sample] = np.std(full, ddof=1) / np.mean(full)
            worst_errors[sample] = np.max(np.abs(drift * full / reading - 1))
        rows.append((corner.name, pixels, samples, seed, np.mean(sigmas) * 100, np.percentile(sigmas, 95) * 100,
                     (drift - 1) * 100, np.max(worst_errors) * 100, np.mean(worst_errors <= 0.02) * 100))
    print("Pixel-to-pixel full scale (model, high gain)")
    print("| corner | pixels | samples | seed | untrimmed sigma, mean (%) | untrimmed sigma, 95th pct (%) "
          "| drift tester to corner (%) | worst pixel after its own reading (%) | columns with every pixel within 2 % (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| {} | {} | {} | {} | {:.3f} | {:.3f} | {:+.3f} | {:.3f} | {:.1f} |".format(*row))


def provenance(corners, injection, pdk_root, folder):
    print("# HOLSI error model: long records")
    print()
    print("Every figure below comes from the error model, not from a simulation of each sample.")
    print("The nominal model of each corner is built from that corner's run of the model bench with")
    print(f"mismatch off ({folder}/CORNER). In that run the DAC array, the pixel mirror and the pulser")
    print("are their extracted layouts and the rest (refgen, OTA, cascode) is schematic. It gives the bit weights,")
    print("the movement of X, and from the pixel's nets gm/Id of the mirror and pulser pair (ln I against")
    print("their gate voltage), their offsets (current ratios at the three lowest slots) and what the")
    print("offsets leave of the ratios, each read at code 0, each bit alone and code 255. Its")
    print("operating-point deck gives the full-scale current at the corner and at the tester's condition")
    print("(the corner's process, 27 C, 1.8 V).")
    print()
    print("The model's own assumptions:")
    print("- Threshold sigma of each matched device from the mismatch terms of the kit's model files, "
          "as listed below. Mismatch is a threshold term only.")
    print("- A unit's current sigma is its threshold sigma times gm/Id of the unit source at the corner. "
          "Each bit and the pedestal are drawn alone, with the unit sigma over the root of their units.")
    print("- A pixel's ratio moves by exp(-offset gm/Id). At the tester's condition the gm/Id curves "
          "are the corner's, scaled as gm/Id between codes 191 and 255 at the two conditions.")
    print("- The trim steps are ideal (0.845 + 0.01 code) and the tester's reading at DUMPP equals "
          "the front-end current at the tester's condition.")
    print("- IBIAS is drawn uniformly over the range in the trim table. The column ground drop between "
          "pixels and the extraction's gradients are left out.")
    print()
    print("| device | model | W (um) | L (um) | threshold sigma (mV) |")
    print("|---|---|---|---|---|")
    devices = [("mirror input unit", injection.mirror_inputs[0]), ("mirror output unit", injection.mirror_output),
               ("pulser input", injection.pulser_input), ("pulser output", injection.pulser_output),
               ("DAC unit source", injection.unit_source)]
    for label, device in devices:
        sigma = kit_sigma(device.model, device.width, device.length, pdk_root)
        print(f"| {label} ({device.name}) | {device.model} | {device.width:g} | {device.length:g} "
              f"| {sigma * 1e3:.3f} |")
    print()
    print("| corner | full scale at the corner (uA) | at the tester (uA) | unit current sigma (%) "
          "| mirror gm/Id, tester over corner | pulser gm/Id, tester over corner |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        draws = Draws(injection, corner, pdk_root, np.random.default_rng(0))
        print(f"| {corner.name} | {corner.front * 1e6:.3f} | {corner.front_tester * 1e6:.3f} | {draws.unit * 100:.3f} "
              f"| {corner.tester_scale['mirror']:.4f} | {corner.tester_scale['pulser']:.4f} |")
    print()


def run_records(folder: Path, which, samples, seed, ibias, pixels) -> int:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("model: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        injection = injection_path()
        corners = []
        for name in ("tt", "ss_cold", "ff_hot"):
            found = sorted(folder.glob(f"{name}/spec/model/*/model_parameters.json"))
            if len(found) != 1:
                raise ModelError(f"{folder}/{name}: expected one model_parameters.json, found {len(found)}")
            corners.append(load_corner(name, found[0]))
        provenance(corners, injection, pdk_root, folder)
        if "linearity" in which:
            record_linearity(corners, injection, pdk_root, samples, seed)
            print()
        if "trim" in which:
            record_trim(corners, injection, pdk_root, samples, seed, *ibias)
            print()
        if "pixels" in which:
            record_pixels(corners, injection, pdk_root, samples, seed, pixels)
    except (ModelError, SweepError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="store_true", help="run as the signoff command bench")
    parser.add_argument("--records", type=Path,
                        help="folder of nominal model bench runs, one per corner, to draw the records from")
    parser.add_argument("--record", action="append", choices=("linearity", "trim", "pixels"),
                        help="which record (default: all three)")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--ibias", type=float, nargs=2, default=(0.12, 0.15), metavar=("LOW", "HIGH"),
                        help="IBIAS drawn uniformly from 1 - LOW to 1 + HIGH")
    parser.add_argument("--pixels", type=int, default=64)
    args = parser.parse_args(argv)
    if args.bench:
        return run_bench()
    if args.records:
        which = args.record or ["linearity", "trim", "pixels"]
        return run_records(args.records, which, args.samples, args.seed, args.ibias, args.pixels)
    parser.print_help()
    return 2


if __name__ == "__main__":
    sys.exit(main())
