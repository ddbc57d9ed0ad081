#!/usr/bin/env python3
# ============================================================================
# measure.py    Figures from the benches' waveform tables
# ============================================================================

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables written by ngspice wrdata
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), by name.

    A complex vector is written as two columns of one name and comes back
    as one complex column.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(header) < 2 or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def read_raw_point(path):
    """Vectors of the first point of an ASCII raw file (ngspice write), by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing raw file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        fields = [lines[values_at].split()[1]] + [lines[values_at + index].strip() for index in range(1, count)]
        values = [float(field.split(",")[0]) for field in fields]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file ({error})") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: np.array([value]) for name, value in zip(names, values)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def window(time, value, start, stop, points=4096):
    """Uniform resampling of a waveform over [start, stop)."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s outside the record "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def tones(time, value, fundamental, start, periods, harmonics=1, points=8192):
    """Peak amplitudes of the fundamental and its harmonics over whole periods."""
    if fundamental <= 0 or periods < 1:
        raise MeasureError("fundamental and periods must be positive")
    stop = start + periods / fundamental
    grid, samples = window(time, value, start, stop, points)
    phase = 2 * math.pi * fundamental * (grid - start)
    result = []
    for order in range(1, harmonics + 1):
        component = np.mean(samples * np.exp(-1j * order * phase))
        result.append(2 * abs(component))
    return np.array(result)


def thd_dbc(time, value, fundamental, start, periods, harmonics=9):
    amplitudes = tones(time, value, fundamental, start, periods, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-300) / amplitudes[0])


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def cutoff_hz(frequency, response, drop_db=3.0):
    """First frequency where the response falls drop_db below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    target = magnitude[0] - drop_db
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"response never falls {drop_db} dB inside the sweep")
    high = below[0]
    low = high - 1
    share = (magnitude[low] - target) / (magnitude[low] - magnitude[high])
    return float(10 ** (math.log10(frequency[low]) + share *
                        (math.log10(frequency[high]) - math.log10(frequency[low]))))


def tian_loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i):
    """Loop gain from Tian's two injections.

    The probe is a zero-volt source from the driving side (node x) to the
    driven side, with the shunt current injected into x. Each run gives
    v(x) and the probe current i(probe).
    """
    v1 = np.asarray(voltage_run_v)
    i1 = np.asarray(voltage_run_i)
    v2 = np.asarray(current_run_v)
    i2 = np.asarray(current_run_i)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, loop_gain):
    """Phase margin at the first unity crossing of the loop gain, in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the first frequency")
    crossing = np.nonzero(magnitude < 1)[0]
    if crossing.size == 0:
        raise MeasureError("loop gain never falls to one inside the sweep")
    high = crossing[0]
    low = high - 1
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    phase = np.unwrap(np.angle(loop_gain))
    crossing_phase = phase[low] + share * (phase[high] - phase[low])
    unity = 10 ** (math.log10(frequency[low]) + share *
                   (math.log10(frequency[high]) - math.log10(frequency[low])))
    margin = 180 + math.degrees(crossing_phase)
    margin = (margin + 180) % 360 - 180
    return float(margin), float(unity)


# ----------------------------------------------------------------------------
# Time-domain events
# ----------------------------------------------------------------------------

def rising_crossings(time, value, level=0.0):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def oscillation_hz(time, value, start, minimum_periods=8):
    """Mean frequency of a differential oscillation from rising zero crossings."""
    keep = time >= start
    edges = rising_crossings(time[keep], value[keep])
    if edges.size < minimum_periods + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} periods after {start:.3g} s, "
                           f"need {minimum_periods}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def value_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s outside the record")
    return float(np.interp(instant, time, value))


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def differential(table, plus, minus):
    return column(table, plus) - column(table, minus)


def func_figures(folder):
    table = read_table(os.path.join(folder, "func.txt"))
    time = column(table, "time")
    source = differential(table, "v(src_p)", "v(src_n)")
    output = differential(table, "v(outp)", "v(outn)")
    start = time[-1] - 1e-6
    source_tones = tones(time, source, 1e6, start, 1, 30)
    output_tones = tones(time, output, 1e6, start, 1, 30)
    gain = 20 * math.log10(output_tones[0] / source_tones[0])
    reject = 20 * math.log10(output_tones[0] / output_tones[29])
    common = float(np.mean((column(table, "v(outp)") + column(table, "v(outn)"))[time >= start])) / 2
    return {"gain_1mhz_db": gain, "reject_30mhz_db": reject,
            "gain_30mhz_db": 20 * math.log10(output_tones[29] / source_tones[29]),
            "out_cm_v": common}


def thd_figures(folder):
    table = read_table(os.path.join(folder, "thd.txt"))
    time = column(table, "time")
    output = differential(table, "v(outp)", "v(outn)")
    fundamental = 797e3
    start = time[-1] - 2 / fundamental
    amplitudes = tones(time, output, fundamental, start, 2, 1)
    return {"thd_dbc": thd_dbc(time, output, fundamental, start, 2),
            "out_peak_mv": 1e3 * amplitudes[0]}


# The record's last point must lie this close to the settled point, or the
# operating point is not the state that the wake-up approaches.
STATE_CM_MV = 20
STATE_DIFF_PCT = 5


def settled_point(folder, name):
    """Output common mode and difference of the awake operating point."""
    point = read_raw_point(os.path.join(folder, f"{name}_settled.raw"))
    plus = float(column(point, "v(outp)")[0])
    minus = float(column(point, "v(outn)")[0])
    if float(column(point, "v(vdda)")[0]) < 2.5:
        raise MeasureError(f"{name}: the settled point has no analog supply")
    if abs(plus - minus) < 1e-3:
        raise MeasureError(f"{name}: no differential response to the held input")
    return (plus + minus) / 2, plus - minus


class Reading:
    """Output of a transient record against the settled point."""

    def __init__(self, folder, name):
        table = read_table(os.path.join(folder, f"{name}.txt"))
        self.time = column(table, "time")
        plus = column(table, "v(outp)")
        minus = column(table, "v(outn)")
        self.common = (plus + minus) / 2
        self.difference = plus - minus
        self.settled_cm, self.settled_diff = settled_point(folder, name)
        end_cm, end_diff = self.errors(self.time[-1])
        if end_cm > STATE_CM_MV or end_diff > STATE_DIFF_PCT:
            raise MeasureError(f"{name}: the record ends {end_cm:.3g} mV and {end_diff:.3g}% "
                               "from the settled point, which is another state")

    def errors(self, instant):
        """Common-mode error in mV and differential error in %."""
        common = value_at(self.time, self.common, instant)
        difference = value_at(self.time, self.difference, instant)
        return (1e3 * abs(common - self.settled_cm),
                100 * abs(difference - self.settled_diff) / abs(self.settled_diff))


def wake_figures(folder, fall=1.0e-6):
    """Output 2 us after PD falls, and at 10 us, against the settled point."""
    reading = Reading(folder, "wake")
    cm_err, settle_err = reading.errors(fall + 2e-6)
    late_cm, late_settle = reading.errors(fall + 10e-6)
    return {"cm_err_mv": cm_err, "settle_err_pct": settle_err,
            "late_cm_err_mv": late_cm, "late_settle_err_pct": late_settle,
            "final_cm_v": reading.settled_cm,
            "final_diff_mv": 1e3 * reading.settled_diff}


def startup_figures(folder, ramp=2e-6, wake=21e-6):
    """Output after a supply ramp with PD low, and after a wake, against the settled point.

    The ramped state is read 16 us after the ramp ends, the woken state
    2 us and 10 us after PD falls at wake.
    """
    reading = Reading(folder, "startup")
    cm_err, diff_err = reading.errors(ramp + 16e-6)
    early_cm, early_diff = reading.errors(ramp + 2e-6)
    wake_cm, wake_diff = reading.errors(wake + 2e-6)
    late_cm, late_diff = reading.errors(wake + 10e-6)
    return {"cm_err_mv": cm_err, "diff_err_pct": diff_err,
            "early_cm_err_mv": early_cm, "early_diff_err_pct": early_diff,
            "wake_cm_err_mv": wake_cm, "wake_diff_err_pct": wake_diff,
            "late_cm_err_mv": late_cm, "late_diff_err_pct": late_diff,
            "final_cm_v": reading.settled_cm,
            "final_diff_mv": 1e3 * reading.settled_diff}


def cmfb_figures(folder):
    """Margin, unity-gain frequency and DC gain of each common-mode loop.

    Each loop has its own pair of runs, with v(x) on the CMFB side of the
    cut as x and the probe current as probe.
    """
    figures = {}
    for node in ("n1", "bp", "lp"):
        voltage_run = read_table(os.path.join(folder, f"cmfb_{node}_v.txt"))
        current_run = read_table(os.path.join(folder, f"cmfb_{node}_i.txt"))
        frequency = np.real(column(voltage_run, "frequency"))
        if not np.array_equal(frequency, np.real(column(current_run, "frequency"))):
            raise MeasureError(f"the two runs of the {node} loop have different frequencies")
        loop = tian_loop_gain(column(voltage_run, "x"), column(voltage_run, "probe"),
                              column(current_run, "x"), column(current_run, "probe"))
        margin, unity = phase_margin(frequency, loop)
        figures[f"pm_{node}_deg"] = margin
        figures[f"ugf_{node}_mhz"] = unity / 1e6
        figures[f"dc_gain_{node}_db"] = 20 * math.log10(abs(loop[0]))
    return figures


def trim_law(cutoffs, nominal=12):
    """Span and worst adjacent step of the cutoff over the trim codes, in %."""
    cutoffs = np.asarray(cutoffs, dtype=float)
    if cutoffs.size != 32 or np.any(cutoffs <= 0):
        raise MeasureError("need 32 positive cutoffs")
    reference = cutoffs[nominal]
    steps = np.abs(np.diff(cutoffs)) / np.minimum(cutoffs[:-1], cutoffs[1:])
    worst = int(np.argmax(steps))
    return {"span_down_pct": 100 * (reference - cutoffs.min()) / reference,
            "span_up_pct": 100 * (cutoffs.max() - reference) / reference,
            "step_max_pct": 100 * float(steps[worst]),
            "step_max_code": worst,
            "monotonic": int(bool(np.all(np.diff(cutoffs) < 0)))}


def trimrange_figures(folder):
    cutoffs = []
    for code in range(32):
        table = read_table(os.path.join(folder, f"trimrange_{code}.txt"))
        cutoffs.append(cutoff_hz(np.real(column(table, "frequency")), column(table, "out")))
    figures = trim_law(cutoffs)
    figures["cutoff_code0_mhz"] = cutoffs[0] / 1e6
    figures["cutoff_code12_mhz"] = cutoffs[12] / 1e6
    figures["cutoff_code31_mhz"] = cutoffs[31] / 1e6
    return figures


NOISE_ROLES = (
    ("source", ("rsrcp", "rsrcn")),
    ("r_s", ("xrsa", "xrsb")),
    ("r_c", ("xrc", "xrr")),
    ("mc", ("xmc",)),
    ("replica", ("xmr", "xmrc")),
    ("follower", ("xm1",)),
    ("mirror", ("xmn1", "xmn2", "xmnc", "xrd1", "xrd2", "xml")),
    ("r_b", ("xrb",)),
    ("cm_control", ("xmcp", "xmcn", "xmsp", "xmsn", "xmcpc", "xmcnc", "xmspc", "xmsnc")),
    ("cmfb", ("xcmn1", "xcmbp", "xcmlp")),
)


def noise_device_totals(table):
    """Output noise density of each device, its parts (thermal, flicker) left out."""
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = float(np.real(table[name][0]))
    if not totals:
        raise MeasureError("no device noise in the table (is the summary point count set?)")
    return totals


def noise_role(device, drawn=None):
    path = device.lower().split(".")
    for index, part in enumerate(path[:-1]):
        if drawn and part in drawn:
            return drawn[part].get(path[index + 1], "other")
    for role, leaves in NOISE_ROLES:
        if any(part in leaves for part in path):
            return role
    return "other"


def noise_shares(totals, output_total, drawn=None):
    """Share of the output noise power by device role, in %."""
    shares = {}
    for device, density in totals.items():
        role = noise_role(device, drawn)
        shares[role] = shares.get(role, 0.0) + density ** 2
    return {role: 100 * power / output_total ** 2 for role, power in shares.items()}


# ----------------------------------------------------------------------------
# Roles of extracted devices
# ----------------------------------------------------------------------------
# An extracted netlist numbers its devices, so the role of each one is read
# from the nets that it joins. Cell nets are named xg<n>_<net> and side nets
# xg<n>_x<pair><half>_<net>, as the layout flattens the schematic's names.

CELL_NET = re.compile(r"xg\d_(\w+)$")
SIDE_NET = re.compile(r"xg\d_x[ab][pn]_(\w+)$")
FOLLOWER_SOURCES = {"sap", "san", "sbp", "sbn"}
CONTROL_SOURCES = {"sp", "sn"}


def side(net):
    match = SIDE_NET.match(net)
    return match.group(1) if match else None


def cell(net):
    match = CELL_NET.match(net) if not SIDE_NET.match(net) else None
    return match.group(1) if match else None


def mos_role(drain, gate, source):
    ends = {drain, source}
    sides = {side(net) for net in ends}
    cells = {cell(net) for net in ends}
    if side(gate) == "gc":
        return "replica" if "cr" in sides else "mc"
    if gate == "vcp" and "cr" in sides:
        return "replica"
    if side(gate) is None and "x" in sides and cells & FOLLOWER_SOURCES:
        return "follower"
    if side(gate) == "gn" or (gate == "vcn" and "kn" in sides and "gn" not in sides):
        return "mirror"
    if gate.startswith("cmc") or (gate in ("vbp", "vcp") and cells & CONTROL_SOURCES):
        return "cm_control"
    return "other"


def resistor_role(ends):
    sides = {side(net) for net in ends}
    cells = {cell(net) for net in ends}
    if sides & {"rc", "rr"}:
        return "r_c"
    if sides >= {"gc", "gm"}:
        return "r_b"
    if sides & {"dn1", "dn2"}:
        return "mirror"
    if len(cells & FOLLOWER_SOURCES) == 2:
        return "r_s"
    return "other"


def device_role(model, nets):
    nets = [net.lower() for net in nets]
    if any(net.startswith("xcm") for net in nets):
        return "cmfb"
    if "mos" in model:
        if len(nets) != 4:
            raise MeasureError(f"MOS with {len(nets)} nets")
        return mos_role(nets[0], nets[1], nets[2])
    if model.startswith("r"):
        return resistor_role(set(nets[:2]))
    return "other"


def spice_lines(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing netlist {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def extracted_roles(cells_path, root):
    """{instance of an extracted cell: {device: role}}, from the run's cells.spice
    and the instances of those cells in the project's own netlists."""
    roles, name = {}, None
    for line in spice_lines(cells_path):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f"{cells_path}: .subckt without a name")
            name = fields[1]
            roles[name] = {}
        elif fields[0] == ".ends":
            name = None
        elif name and fields[0].startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise MeasureError(f"{cells_path}: device {fields[0]} without nets")
            roles[name][fields[0]] = device_role(positional[-1], positional[:-1])
    drawn = {}
    for path in sorted(os.listdir(os.path.join(root, "spice"))):
        if path.endswith(".spice"):
            for line in spice_lines(os.path.join(root, "spice", path)):
                fields = [field for field in line.lower().split() if "=" not in field]
                if fields[0].startswith("x") and fields[-1] in roles:
                    drawn[fields[0]] = roles[fields[-1]]
    return drawn


def noise_figures(folder):
    table = read_raw_point(os.path.join(folder, "noise_devices.raw"))
    output = float(np.real(column(table, "onoise_spectrum")[0]))
    cells_path = os.path.join(folder, "cells.spice")
    drawn = extracted_roles(cells_path, ROOT) if os.path.isfile(cells_path) else None
    figures = {}
    for role, share in sorted(noise_shares(noise_device_totals(table), output, drawn).items()):
        figures[f"share_{role}_pct"] = share
    return figures


BENCHES = {"func": func_figures, "noise": noise_figures, "trimrange": trimrange_figures, "thd": thd_figures, "wake": wake_figures,
           "startup": startup_figures, "cmfb": cmfb_figures}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
