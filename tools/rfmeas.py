import math
import re
import struct

import numpy as np


class WaveformError(ValueError):
    pass


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


# READING RUNS

def read_raw(path):
    """Read an ngspice raw file (binary or ASCII) into a dict of arrays keyed by lower-case name."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform ({error.strerror})") from None
    if not blob:
        raise WaveformError(f"{path}: empty waveform file")

    header = {}
    names = []
    position = 0
    mode = None
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends without data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:"):
            mode = "binary"
            break
        if line.startswith("Values:"):
            mode = "ascii"
            break
        if line.startswith("Variables:"):
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise WaveformError(f"{path}: variable list is cut short")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveformError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if mode is None:
        raise WaveformError(f"{path}: no Binary: or Values: section")
    if not names:
        raise WaveformError(f"{path}: no variables listed")
    if "complex" in header.get("flags", "").lower():
        raise WaveformError(f"{path}: complex data is not a transient")
    points = _header_int(header, "no. points", path)

    if mode == "binary":
        need = points * len(names) * 8
        data = blob[position:position + need]
        if len(data) < need:
            raise WaveformError(
                f"{path}: truncated, {len(data)} of {need} data bytes")
        values = np.frombuffer(data, dtype="<f8").reshape(points, len(names))
    else:
        values = _read_ascii_values(blob[position:].decode("latin-1"), points, len(names), path)

    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: data holds NaN or infinity")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: header has no valid '{key}'") from None


def _read_ascii_values(text, points, count, path):
    tokens = text.split()
    values = np.empty((points, count))
    index = 0
    for point in range(points):
        if index >= len(tokens) or tokens[index] != str(point):
            raise WaveformError(f"{path}: point {point} is missing or garbled")
        index += 1
        for column in range(count):
            if index >= len(tokens):
                raise WaveformError(f"{path}: truncated at point {point}")
            try:
                values[point, column] = float(tokens[index].split(",")[0])
            except ValueError:
                raise WaveformError(f"{path}: garbled value '{tokens[index]}' at point {point}") from None
            index += 1
    return values


def signal(wave, name, path="waveform"):
    """One named vector, with a clear error when the run did not save it."""
    key = name.lower()
    if key not in wave:
        raise WaveformError(f"{path}: no vector '{name}' (saved: {', '.join(sorted(wave)[:12])})")
    return wave[key]


def time_axis(wave, path="waveform"):
    time = signal(wave, "time", path)
    if len(time) < 3:
        raise WaveformError(f"{path}: only {len(time)} time points")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return np.abs(time)


# WINDOWS AND FUNDAMENTALS

def last_windows(time, period, cycles, count=1):
    """Edges of the last `count` windows of `cycles` whole periods, oldest first."""
    width = period * cycles
    end = time[-1]
    start = end - count * width
    if start < time[0] - 1e-3 * period:
        raise WaveformError(
            f"run covers {time[-1] - time[0]:.3e} s, {count} windows of {width:.3e} s need more")
    return [(start + k * width, start + (k + 1) * width) for k in range(count)]


def _resample(time, values, start, stop, per_period, period):
    samples = max(64, int(round((stop - start) / period * per_period)))
    grid = np.linspace(start, stop, samples + 1)
    return grid, np.interp(grid, time, values)


def mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(_trapezoid(samples, grid) / (stop - start))


def phasor(time, values, frequency, start, stop):
    """Complex peak amplitude of the fundamental over a window of whole periods."""
    period = 1.0 / frequency
    cycles = (stop - start) / period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveformError(f"window of {cycles:.4f} periods is not a whole number of cycles")
    grid, samples = _resample(time, values, start, stop, 400, period)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return complex(2.0 * _trapezoid(samples * kernel, grid) / (stop - start))


# PORT

def dbm_to_watt(dbm):
    return 1e-3 * 10.0 ** (dbm / 10.0)


def source_amplitude(pin_dbm, rs):
    """Open-circuit peak voltage of a source of resistance rs whose available power is pin_dbm."""
    return math.sqrt(8.0 * rs * dbm_to_watt(pin_dbm))


def available_power(vs_peak, rs):
    return vs_peak ** 2 / (8.0 * rs)


def efficiency_pct(p_dc, vs_peak, rs):
    """DC output power over the source's available power."""
    return 100.0 * p_dc / available_power(vs_peak, rs)


def port(voltage, current, z0=50.0):
    """Input impedance, reflection and absorbed power from port fundamentals.

    current is the fundamental flowing from the source into the port."""
    if abs(current) == 0:
        raise WaveformError("port current fundamental is zero")
    impedance = voltage / current
    absorbed = 0.5 * (voltage * current.conjugate()).real
    if absorbed < 0:
        raise WaveformError("port absorbs negative power; the current's sign is wrong")
    gamma = (impedance - z0) / (impedance + z0)
    magnitude = abs(gamma)
    return {
        "zin": impedance,
        "gamma": gamma,
        "s11_db": 20.0 * math.log10(magnitude) if magnitude > 0 else -math.inf,
        "p_in": absorbed,
    }


# SETTLING

def remaining_error(values, resolution=None):
    """Error left after the last of three window figures, extrapolated geometrically.

    For window changes d1 then d2 it is d2^2/(d1 - d2). A change that does not shrink has no
    bound, unless it is below the resolution (by default a millionth of the figure), where the
    figure has stopped moving and the last change is returned."""
    if len(values) != 3:
        raise WaveformError(f"settling needs three windows, got {len(values)}")
    if resolution is None:
        resolution = 1e-6 * max(abs(value) for value in values)
    d1 = values[1] - values[0]
    d2 = values[2] - values[1]
    if abs(d2) <= resolution:
        return abs(d2)
    if abs(d2) >= abs(d1) * (1 - 1e-9):
        return math.inf
    return abs(d2 * d2 / (d1 - d2))


# PICKING

def largest(items):
    """Name and value of the largest entry of (name, value) pairs; ties keep the first."""
    items = list(items)
    if not items:
        raise WaveformError("nothing to pick from")
    best = items[0]
    for item in items[1:]:
        if item[1] > best[1]:
            best = item
    return best


# DEVICE STRESS

_MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


def parse_subcircuits(text):
    """Subcircuit definitions of a SPICE netlist: name -> (ports, instance lines)."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    cells = {}
    current = None
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
            cells[current[0]] = current[1:]
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[2].append(line)
    return cells


def _instance(line):
    fields = [field for field in line.split() if "=" not in field]
    return fields[0].lower(), [field.lower() for field in fields[1:-1]], fields[-1].lower()


def mos_devices(cells, top_line, kind="lv"):
    """Every MOS of one oxide kind below an instance line, as (path, {d, g, s, b: flat net})."""
    found = []

    def walk(line, prefix, netmap):
        name, nets, model = _instance(line)
        flat = [netmap.get(net, net) for net in nets]
        path = f"{prefix}{name}"
        match = _MOS.match(model)
        if match:
            if match.group(1) == kind:
                found.append((path, dict(zip("dgsb", flat))))
            return
        if model not in cells:
            return
        ports, body = cells[model]
        if len(ports) != len(flat):
            raise WaveformError(f"{path}: {len(flat)} nets for {len(ports)} ports of {model}")
        inner = dict(zip(ports, flat))
        for child in body:
            child_nets = _instance(child)[1]
            for net in child_nets:
                if net not in inner and net not in ("0", "gnd"):
                    inner[net] = f"{path}.{net}"
            walk(child, f"{path}.", inner)

    walk(top_line, "", {})
    return found


def node_voltage(wave, net):
    if net in ("0", "gnd"):
        return 0.0
    key = f"v({net})"
    if key in wave:
        return wave[key]
    if net in wave:
        return wave[net]
    raise WaveformError(f"no saved voltage for net '{net}'")


def worst_stress(wave, devices, start=None, stop=None):
    """Largest |Vgs|, |Vgd| and |Vds| over the devices, each with the device that sets it."""
    time = time_axis(wave)
    keep = (time >= (start if start is not None else time[0])) & (time <= (stop if stop is not None else time[-1]))
    result = {}
    for label, (a, b) in {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}.items():
        pairs = []
        for path, nets in devices:
            difference = np.asarray(node_voltage(wave, nets[a]) - node_voltage(wave, nets[b]))
            if difference.ndim == 0:
                continue
            pairs.append((path, float(np.max(np.abs(difference[keep])))))
        if not pairs:
            raise WaveformError(f"no device with a varying {label}")
        result[label] = largest(pairs)
    return result
