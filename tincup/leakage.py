import math
from dataclasses import dataclass

import numpy

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
WEAK_INVERSION = 0.1  # V below the device's own threshold, for a point to enter the fit
MIN_POINTS = 20  # below-threshold points that a fit needs
MIN_LEVELS = 3  # distinct values of each of V_GS, V_DS and V_SB that a fit needs
CRITICAL_CURRENT = 100e-9  # A per square, the constant-current threshold that fixes A


class LeakageError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# SUBTHRESHOLD EQUATION
@dataclass
class Fit:
    """Equation 1 of the review, I = A exp((V_GS - V_to - lambda V_SB + eta V_DS) / (n vt)) (1 - exp(-V_DS / vt)).

    A is fixed at CRITICAL_CURRENT W/L, so V_to is the constant-current threshold of the extrapolated
    exponential. Voltages are magnitudes in the device's own frame (a PMOS has V_SG, V_SD and V_BS)."""
    model: str
    width: float  # um
    length: float  # um
    temp: float  # C
    vto: float
    slope: float  # n'
    body: float  # lambda'
    dibl: float  # eta
    points: int = 0

    @property
    def a(self):
        return CRITICAL_CURRENT * self.width / self.length

    def current(self, vgs, vds, vsb):
        vt = thermal_voltage(self.temp)
        exponent = (vgs - self.vto - self.body * vsb + self.dibl * vds) / (self.slope * vt)
        return self.a * math.exp(exponent) * (1.0 - math.exp(-vds / vt))


def fit(points, model, width, length, temp):
    """Fit equation 1 to (V_GS, V_DS, V_SB, I_channel, V_th) points of one device.

    Only points at least WEAK_INVERSION below the device's threshold enter, with a positive current
    and V_DS above zero. The fit is a least-squares line in log current, so every point weighs by its
    relative error."""
    vt = thermal_voltage(temp)
    rows, targets = [], []
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 5 \
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in point):
            raise LeakageError(f"a sweep point must be five finite numbers, not {point!r}")
        vgs, vds, vsb, current, vth = point
        if vgs > vth - WEAK_INVERSION or current <= 0 or vds <= 0:
            continue
        rows.append((1.0, vgs, vsb, vds))
        targets.append(math.log(current) - math.log(1.0 - math.exp(-vds / vt)))
    if len(rows) < MIN_POINTS:
        raise LeakageError(f"{model} {width:g}/{length:g}: {len(rows)} sweep points lie below threshold, "
                           f"the fit needs {MIN_POINTS}")
    for index, name in ((1, "V_GS"), (2, "V_SB"), (3, "V_DS")):
        levels = {round(row[index], 6) for row in rows}
        if len(levels) < MIN_LEVELS:
            raise LeakageError(f"{model} {width:g}/{length:g}: the points below threshold hold {len(levels)} "
                               f"values of {name}, the fit needs {MIN_LEVELS}")
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    if rank < 4:
        raise LeakageError(f"{model} {width:g}/{length:g}: the sweep does not separate the four parameters")
    offset, gate, body, drain = (float(value) for value in solution)
    if gate <= 0:
        raise LeakageError(f"{model} {width:g}/{length:g}: the current falls as V_GS rises")
    slope = 1.0 / (gate * vt)
    vto = (math.log(CRITICAL_CURRENT * width / length) - offset) / gate
    return Fit(model, width, length, temp, vto, slope, -body / gate, drain / gate, len(rows))


# DEVICE FRAME
def frame(model, drain, gate, source, bulk):
    """(V_GS, V_DS, V_SB) as magnitudes, with the source at the lower terminal of an NMOS and the higher
    of a PMOS, so a device conducts the same way whichever terminal the netlist calls its drain."""
    if model.endswith("nmos"):
        low, high = sorted((drain, source))
        return gate - low, high - low, low - bulk
    if model.endswith("pmos"):
        low, high = sorted((drain, source))
        return high - gate, high - low, bulk - high
    raise LeakageError(f"no frame for the model {model}")


# SUMMARIES
def kind(model, width, length):
    return model, round(width, 4), round(length, 4)


def fitted_ratio(devices, fits):
    """(simulated, fitted, simulated / fitted) subthreshold current of a case's off devices.

    Each device is a mapping with model, width, length, vgs, vds, vsb and channel (its simulated
    channel current); `fits` maps kind() to a Fit."""
    simulated = fitted = 0.0
    for device in devices:
        key = kind(device["model"], device["width"], device["length"])
        if key not in fits:
            raise LeakageError(f"no fit for {key[0]} {key[1]:g}/{key[2]:g}")
        simulated += device["channel"]
        fitted += fits[key].current(device["vgs"], device["vds"], device["vsb"])
    if fitted <= 0:
        raise LeakageError("no device below threshold to compare")
    return simulated, fitted, simulated / fitted


def extremes(ratios):
    """((case, largest), (case, least)) of a mapping of case to ratio."""
    if not ratios:
        raise LeakageError("no ratio to pick from")
    for case, value in ratios.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LeakageError(f"{case}: the ratio {value!r} is not a positive number")
    largest = max(ratios.items(), key=lambda item: item[1])
    least = min(ratios.items(), key=lambda item: item[1])
    return largest, least


# ASCII RAW FILES
def read_raw(text):
    """Every plot of an ngspice ASCII raw file, as a list of {vector: [values]}."""
    lines = text.splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise LeakageError("the raw file has a plot without its variable and point counts") from None
        if index >= len(lines):
            raise LeakageError("the raw file ends before its variables")
        index += 1
        names = []
        for _ in range(count):
            words = lines[index].split() if index < len(lines) else []
            if len(words) < 3 or words[0] != str(len(names)):
                raise LeakageError(f"cannot read the variable line {lines[index] if index < len(lines) else ''!r}")
            names.append(words[1])
            index += 1
        if index >= len(lines) or lines[index].strip() != "Values:":
            raise LeakageError("the raw file has no Values section")
        index += 1
        values = []
        while len(values) < count * points and index < len(lines):
            words = lines[index].split()
            index += 1
            if not words:
                continue
            if len(values) % count == 0:
                if len(words) != 2 or words[0] != str(len(values) // count):
                    raise LeakageError(f"cannot read the point line {lines[index - 1]!r}")
                words = words[1:]
            if len(words) != 1:
                raise LeakageError(f"cannot read the value line {lines[index - 1]!r}")
            try:
                values.append(float(words[0]))
            except ValueError:
                raise LeakageError(f"cannot read {words[0]!r} as a number") from None
        if len(values) != count * points:
            raise LeakageError(f"the raw file holds {len(values)} of {count * points} values")
        plots.append({name: values[position::count] for position, name in enumerate(names)})
    if not plots:
        raise LeakageError("the raw file holds no plot")
    return plots
