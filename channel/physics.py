"""The bench channel, a differential FR4 trace with skin and dielectric loss and a connector at each end.

The pair is loosely coupled, so each side is its own 50 ohm line to ground, and the differential S21
and S11 between 50 ohm per side equal those of one side."""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from bench.spice import SimulationError, end_check, failures, figures

SPEED_OF_LIGHT = 299792458.0
REFERENCE_IMPEDANCE = 50.0
UI = 100e-12


@dataclass(frozen=True)
class Trace:
    """One side of the pair, per metre."""
    impedance: float = 50.0
    permittivity: float = 4.2             # real part at the reference frequency
    loss_tangent: float = 0.022
    reference_frequency: float = 1e9
    dc_resistance: float = 13.0           # 75 um by 17 um copper
    skin_resistance: float = 155.0        # at the reference frequency, strip and both planes
    relaxation_band: tuple = (1e6, 1e12)  # wideband debye laminate


@dataclass(frozen=True)
class Connector:
    impedance: float = 62.0
    delay: float = 25e-12
    via_capacitance: float = 180e-15      # launch pad and via, on the trace side


@dataclass(frozen=True)
class Channel:
    length: float
    trace: Trace = field(default_factory=Trace)
    connector: Connector = field(default_factory=Connector)


def angular(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


# trace per unit length

def relative_permittivity(frequency, trace):
    """eps' - j eps'' of a wideband debye laminate, set by eps' and tan delta at the reference frequency."""
    low, high = (2 * np.pi * f for f in trace.relaxation_band)

    def relaxation(omega):
        return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)

    at_reference = relaxation(2 * np.pi * trace.reference_frequency)
    spread = -trace.loss_tangent * trace.permittivity / at_reference.imag
    optical = trace.permittivity - spread * at_reference.real
    return optical + spread * relaxation(angular(frequency))


def external_inductance(trace):
    return trace.impedance * math.sqrt(trace.permittivity) / SPEED_OF_LIGHT


def capacitance_at_reference(trace):
    return math.sqrt(trace.permittivity) / (SPEED_OF_LIGHT * trace.impedance)


def skin_corner_frequency(trace):
    """Well above it R = Rdc sqrt(f / 2 fs), which gives skin_resistance at the reference frequency."""
    return trace.reference_frequency / 2 * (trace.dc_resistance / trace.skin_resistance) ** 2


def internal_impedance(frequency, trace):
    """Rdc sqrt(1 + j f / fs), which is causal, Rdc at dc, and has R = wL_int growing as sqrt(f) well above fs."""
    return trace.dc_resistance * np.sqrt(1 + 1j * np.asarray(frequency) / skin_corner_frequency(trace))


def series_impedance(frequency, trace):
    return 1j * angular(frequency) * external_inductance(trace) + internal_impedance(frequency, trace)


def shunt_admittance(frequency, trace):
    """G + jwC, where G = wC tan delta grows with f."""
    scale = capacitance_at_reference(trace) / trace.permittivity
    return 1j * angular(frequency) * scale * relative_permittivity(frequency, trace)


def characteristic_impedance(frequency, trace):
    return np.sqrt(series_impedance(frequency, trace) / shunt_admittance(frequency, trace))


def propagation_constant(frequency, trace):
    return np.sqrt(series_impedance(frequency, trace) * shunt_admittance(frequency, trace))


def trace_delay(channel):
    return channel.length * math.sqrt(channel.trace.permittivity) / SPEED_OF_LIGHT


# two-ports as abcd arrays of shape (frequencies, 2, 2)

def line_abcd(impedance, gamma_length):
    cosh, sinh = np.cosh(gamma_length), np.sinh(gamma_length)
    return np.stack([np.stack([cosh, impedance * sinh], -1), np.stack([sinh / impedance, cosh], -1)], -2)


def series_abcd(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def shunt_abcd(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.stack([np.stack([one, zero], -1), np.stack([admittance, one], -1)], -2)


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


def power(abcd, count):
    result = np.broadcast_to(np.eye(2, dtype=complex), abcd.shape).copy()
    while count:
        if count & 1:
            result = result @ abcd
        abcd = abcd @ abcd
        count >>= 1
    return result


def s21(abcd, reference=REFERENCE_IMPEDANCE):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def s11(abcd, reference=REFERENCE_IMPEDANCE):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a + b / reference - c * reference - d) / (a + b / reference + c * reference + d)


def decibels(ratio):
    return 20 * np.log10(np.abs(ratio))


# analytic channel

def channel_abcd(frequency, channel):
    connector = channel.connector
    omega = angular(frequency)
    body = line_abcd(np.full(omega.shape, connector.impedance, dtype=complex), 1j * omega * connector.delay)
    via = shunt_abcd(1j * omega * connector.via_capacitance)
    trace = line_abcd(characteristic_impedance(frequency, channel.trace),
                      propagation_constant(frequency, channel.trace) * channel.length)
    return cascade(body, via, trace, via, body)


def differential_s21(frequency, channel):
    return s21(channel_abcd(frequency, channel))


def differential_s11(frequency, channel):
    return s11(channel_abcd(frequency, channel))


# ladder fit

FIT_BAND = (5e7, 3e10)
START_BAND = (3e7, 8e10)


@dataclass(frozen=True)
class Ladder:
    """Elements of one side per metre."""
    inductance: float
    resistance: float
    skin_branches: tuple         # (R, L) in parallel
    capacitance: float
    dielectric_branches: tuple   # (R, C) in series


def log_frequencies(band, count):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), count)


def fit_frequencies(per_decade=40):
    return log_frequencies(FIT_BAND, int(math.log10(FIT_BAND[1] / FIT_BAND[0]) * per_decade) + 1)


def relative_least_squares(columns, target):
    """Non-negative weights of columns that best match the complex target in relative error, and the residual."""
    weight = 1 / np.abs(target)
    matrix = np.array([np.concatenate([(column * weight).real, (column * weight).imag]) for column in columns]).T
    wanted = np.concatenate([(target * weight).real, (target * weight).imag])
    weights, _ = nnls(matrix, wanted)
    return weights, matrix @ weights - wanted


def fitted_corners(basis, target, count):
    """Corner frequencies moved by least squares from a log-spaced start, with their weights."""
    def residual(log_corners):
        return relative_least_squares(basis(10 ** log_corners), target)[1]

    start = np.log10(log_frequencies(START_BAND, count))
    corners = np.sort(10 ** least_squares(residual, start).x)
    return corners, relative_least_squares(basis(corners), target)[0]


def skin_branch_impedance(frequency, branches):
    omega = angular(frequency)
    return sum((1j * omega * l * r / (r + 1j * omega * l) for r, l in branches), np.zeros(omega.shape, complex))


def dielectric_branch_admittance(frequency, branches):
    omega = angular(frequency)
    return sum((1j * omega * c / (1 + 1j * omega * r * c) for r, c in branches), np.zeros(omega.shape, complex))


def fitted_skin_branches(trace, count):
    """Parallel R-L pairs fitted to Z_int - Rdc."""
    frequency = fit_frequencies()

    def basis(corners):
        return [(1j * frequency / corner) / (1 + 1j * frequency / corner) for corner in corners]

    target = internal_impedance(frequency, trace) - trace.dc_resistance
    corners, resistances = fitted_corners(basis, target, count)
    return tuple((r, r / (2 * np.pi * corner)) for r, corner in zip(resistances, corners) if r > 0)


def fitted_dielectric_branches(trace, count):
    """Shunt C and series R-C branches fitted to G + jwC."""
    frequency = fit_frequencies()
    omega = angular(frequency)

    def basis(corners):
        return [1j * omega] + [1j * omega / (1 + 1j * frequency / corner) for corner in corners]

    corners, capacitances = fitted_corners(basis, shunt_admittance(frequency, trace), count)
    branches = tuple((1 / (2 * np.pi * corner * c), c) for c, corner in zip(capacitances[1:], corners) if c > 0)
    return capacitances[0], branches


def fitted_ladder(trace, skin_count=4, dielectric_count=4):
    capacitance, dielectric = fitted_dielectric_branches(trace, dielectric_count)
    return Ladder(external_inductance(trace), trace.dc_resistance, fitted_skin_branches(trace, skin_count),
                  capacitance, dielectric)


def ladder_series_impedance(frequency, ladder):
    return (1j * angular(frequency) * ladder.inductance + ladder.resistance
            + skin_branch_impedance(frequency, ladder.skin_branches))


def ladder_shunt_admittance(frequency, ladder):
    return (1j * angular(frequency) * ladder.capacitance
            + dielectric_branch_admittance(frequency, ladder.dielectric_branches))


# lumped sections

# Each LC cell resonates at 1/(2 pi td), so 2.5 ps cells stay above 60 GHz and keep the ladder's own
# dispersion near 1% of the main cursor. The loss networks cost most in a transient, so a section of
# 12 cells (30 ps) carries one of each, which puts the Bragg frequency of the lumped loss at 17 GHz.
CELL_DELAY = 2.5e-12
CELLS_PER_SECTION = 12


@dataclass(frozen=True)
class Series:
    inductance: float
    resistance: float = 0.0
    skin_branches: tuple = ()


@dataclass(frozen=True)
class Shunt:
    capacitance: float
    dielectric_branches: tuple = ()

    def __add__(self, other):
        return Shunt(self.capacitance + other.capacitance, self.dielectric_branches + other.dielectric_branches)

    def scaled(self, factor):
        return Shunt(self.capacitance * factor, tuple((r / factor, c * factor) for r, c in self.dielectric_branches))


@dataclass
class Side:
    """Shunts on nodes 0 to n (0 is the input port) and the series links between them."""
    shunts: list
    links: list

    def __add__(self, other):
        return Side(self.shunts[:-1] + [self.shunts[-1] + other.shunts[0]] + other.shunts[1:],
                    self.links + other.links)

    def __mul__(self, count):
        total = self
        for _ in range(count - 1):
            total = total + self
        return total


def cell_count(delay):
    return max(1, math.ceil(delay / CELL_DELAY - 1e-9))


def section_count(channel):
    return max(1, math.ceil(trace_delay(channel) / (CELL_DELAY * CELLS_PER_SECTION) - 1e-9))


def connector_sections(connector):
    """Lossless pi cells."""
    count = cell_count(connector.delay)
    step = connector.delay / count
    cell = Side([Shunt(step / connector.impedance / 2)] * 2, [Series(connector.impedance * step)])
    return cell * count


def trace_sections(channel, ladder):
    """Pi cells of L and C. The middle link of a section holds its series loss and the node before it the shunt loss."""
    sections = section_count(channel)
    section_length = channel.length / sections
    step = section_length / CELLS_PER_SECTION
    plain = Series(ladder.inductance * step)
    lossy = Series(ladder.inductance * step, ladder.resistance * section_length,
                   tuple((r * section_length, l * section_length) for r, l in ladder.skin_branches))
    middle = CELLS_PER_SECTION // 2
    half = Shunt(ladder.capacitance * step / 2)
    shunts = [half] + [half + half] * (CELLS_PER_SECTION - 1) + [half]
    shunts[middle] += Shunt(0.0, ladder.dielectric_branches).scaled(section_length)
    links = [lossy if index == middle else plain for index in range(CELLS_PER_SECTION)]
    return Side(shunts, links) * sections


def lumped_side(channel, ladder):
    via = Side([Shunt(channel.connector.via_capacitance)], [])
    body = connector_sections(channel.connector)
    return body + via + trace_sections(channel, ladder) + via + body


def series_link_impedance(frequency, link):
    return (1j * angular(frequency) * link.inductance + link.resistance
            + skin_branch_impedance(frequency, link.skin_branches))


def shunt_node_admittance(frequency, shunt):
    return (1j * angular(frequency) * shunt.capacitance
            + dielectric_branch_admittance(frequency, shunt.dielectric_branches))


def side_abcd(frequency, side):
    """Two-port of one side, with runs of equal link and shunt raised to a power."""
    total = shunt_abcd(shunt_node_admittance(frequency, side.shunts[0]))
    index = 0
    while index < len(side.links):
        run = 1
        while (index + run < len(side.links) and side.links[index + run] == side.links[index]
               and side.shunts[index + run + 1] == side.shunts[index + 1]):
            run += 1
        stage = cascade(series_abcd(series_link_impedance(frequency, side.links[index])),
                        shunt_abcd(shunt_node_admittance(frequency, side.shunts[index + 1])))
        total = total @ power(stage, run)
        index += run
    return total


def lumped_channel_abcd(frequency, channel, ladder):
    return side_abcd(np.asarray(frequency, dtype=float), lumped_side(channel, ladder))


def length_for_loss(loss, frequency, ladder, trace=Trace(), connector=Connector()):
    """Trace length at which the lumped channel loses loss (dB) at frequency."""

    def excess(length):
        channel = Channel(length, trace, connector)
        return -decibels(s21(lumped_channel_abcd([frequency], channel, ladder)))[0] - loss

    return brentq(excess, 1e-3, 2.0, xtol=1e-7)


# netlist

def spice_value(number):
    return f"{number:.6g}"


def side_netlist(side, prefix, port_in, port_out):
    """Element lines of one side. Main nodes are prefix1, prefix2 and so on, and internal ones add a letter."""
    names = [port_in] + [f"{prefix}{index}" for index in range(1, len(side.links))] + [port_out]
    lines = []
    for index, (node, shunt) in enumerate(zip(names, side.shunts)):
        if index > 0:
            link = side.links[index - 1]
            chain = [names[index - 1]]
            chain += [f"{node}s{branch}" for branch in range(len(link.skin_branches) + (link.resistance > 0))]
            chain.append(node)
            label = f"{prefix}{index}"
            lines.append(f"L{label} {chain[0]} {chain[1]} {spice_value(link.inductance)}")
            for branch, (r, l) in enumerate(link.skin_branches, 1):
                lines.append(f"R{label}s{branch} {chain[branch]} {chain[branch + 1]} {spice_value(r)}")
                lines.append(f"L{label}s{branch} {chain[branch]} {chain[branch + 1]} {spice_value(l)}")
            if link.resistance > 0:
                lines.append(f"R{label} {chain[-2]} {chain[-1]} {spice_value(link.resistance)}")
        label = f"{prefix}{index}"
        lines.append(f"C{label} {node} 0 {spice_value(shunt.capacitance)}")
        for branch, (r, c) in enumerate(shunt.dielectric_branches, 1):
            lines.append(f"R{label}d{branch} {node} {node}d{branch} {spice_value(r)}")
            lines.append(f"C{label}d{branch} {node}d{branch} 0 {spice_value(c)}")
    return lines


def ladder_netlist(name, channel, ladder, comments=()):
    """One subcircuit (inp inn outp outn), each side a ladder to ground node 0."""
    side = lumped_side(channel, ladder)
    lines = [f"* {comment}" for comment in comments]
    lines.append(f".subckt {name} inp inn outp outn")
    for prefix, port_in, port_out in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines += [""] + side_netlist(side, prefix, port_in, port_out)
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


# pulse response

def trapezoid_spectrum(frequency, width, edge):
    """Unit pulse with linear edges (0 to 100% in edge), rising from t = 0, width at half height."""
    frequency = np.asarray(frequency, dtype=float)
    delay = np.exp(-1j * np.pi * frequency * (width + edge))
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * delay


def pulse_response(transfer, width=UI, edge=20e-12, step=0.5e-12, points=1 << 16, highest=80e9):
    """Time and response of transfer(frequency) to the unit pulse of trapezoid_spectrum.

    transfer is taken as zero above highest, where the channel has lost more than 100 dB, to avoid
    overflow of the long line's cosh, and is evaluated at 1 Hz in place of dc."""
    frequency = np.fft.rfftfreq(points, step)
    inside = frequency <= highest
    response = np.zeros(frequency.shape, dtype=complex)
    response[inside] = transfer(np.maximum(frequency[inside], 1.0))
    spectrum = trapezoid_spectrum(frequency, width, edge) * response
    return np.arange(points) * step, np.fft.irfft(spectrum / step, points)


def source_to_load(frequency, abcd, pad=0.0, source=REFERENCE_IMPEDANCE, load=REFERENCE_IMPEDANCE):
    """Load voltage over source voltage, each side driven through source with pad to ground at both ends."""
    omega = angular(frequency)
    pad_abcd = shunt_abcd(1j * omega * pad)
    total = cascade(series_abcd(np.full(omega.shape, source)), pad_abcd, abcd, pad_abcd)
    return load / (total[..., 0, 0] * load + total[..., 0, 1])


def cursors(time, response, spacing=UI, before=1, after=3):
    """Samples at the main peak and spacing apart on either side of it, and the peak's time."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 3:
        raise ValueError("cursors need one time and one response vector of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response)) and np.all(np.diff(time) > 0)):
        raise ValueError("cursors need finite samples on a rising time axis")
    index = int(np.argmax(response))
    peak = time[index]

    # vertex of the parabola through the peak sample and its neighbours
    if 0 < index < time.size - 1:
        (t0, t1, t2), (y0, y1, y2) = time[index - 1:index + 2], response[index - 1:index + 2]
        slope_left, slope_right = (y1 - y0) / (t1 - t0), (y2 - y1) / (t2 - t1)
        curvature = (slope_right - slope_left) / (t2 - t0)
        if curvature < 0:
            peak = (t0 + t1) / 2 - slope_left / (2 * curvature)

    instants = peak + spacing * np.arange(-before, after + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the response does not cover every cursor")
    return np.interp(instants, time, response), peak


# ngspice on the netlist

def run_linear_deck(body, folder, name):
    """Run a deck that needs no kit (title line first) in folder and return its figures.

    Fails on a non-zero exit, an error line in the log, and a transient that stopped early."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit code {result.returncode}")
    if bad := failures(text):
        raise SimulationError(f"{deck}: {bad[0]}")
    found = figures(text)
    if "sim_stop" in found and not found.get("sim_end", 0) >= found["sim_stop"] * (1 - 1e-6):
        raise SimulationError(f"{deck}: transient ended at {found.get('sim_end')} of {found['sim_stop']} s")
    return found


def read_columns(path, columns):
    """A wrdata file as an array of shape (rows, columns). A short or garbled file fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != columns or not data.size or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected {columns} finite columns, found shape {data.shape}")
    return data


def bench_front(netlist, subckt, pad):
    """Sources of 50 ohm per side and loads of 50 ohm per side, pad capacitance at both ends."""
    lines = [f".include {Path(netlist).resolve()}", ".save v(inp) v(inn) v(outp) v(outn)",
             f"Xchannel inp inn outp outn {subckt}",
             "Rsourcep sp inp 50", "Rsourcen sn inn 50", "Rloadp outp 0 50", "Rloadn outn 0 50"]
    if pad:
        lines += [f"Cpadinp inp 0 {spice_value(pad)}", f"Cpadinn inn 0 {spice_value(pad)}",
                  f"Cpadoutp outp 0 {spice_value(pad)}", f"Cpadoutn outn 0 {spice_value(pad)}"]
    return lines


def simulated_s_parameters(netlist, subckt, start, stop, points, folder):
    """Frequency, differential S21 and S11 of subckt between 50 ohm per side, from an ngspice .ac."""
    # ngspice gives a single point for ac lin 2, so two points are taken from a sweep of three
    swept = 3 if points == 2 else points
    body = "\n".join(["channel s-parameters", *bench_front(netlist, subckt, 0.0),
                      "Vsourcep sp 0 dc 0 ac 0.5", "Vsourcen sn 0 dc 0 ac 0.5 180",
                      ".control", f"ac lin {swept} {spice_value(start)} {spice_value(stop)}",
                      "let s21 = 2 * (v(outp) - v(outn))", "let s11 = 2 * (v(inp) - v(inn)) - 1",
                      "set wr_singlescale", "wrdata sparameters.txt real(s21) imag(s21) real(s11) imag(s11)",
                      "let count = length(frequency)", 'echo "points = $&count"', ".endc", ".end", ""])
    found = run_linear_deck(body, folder, "sparameters")
    data = read_columns(Path(folder) / "sparameters.txt", 5)
    if found.get("points") != swept or len(data) != swept:
        raise SimulationError(f"{folder}: the .ac gave {len(data)} of {swept} points")
    if swept != points:
        data = data[[0, -1]]
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def simulated_pulse(netlist, subckt, folder, amplitude=1.0, pad=0.0, width=UI, edge=20e-12, stop=6e-9,
                    step=1e-12):
    """Time and differential load voltage for a pulse of amplitude (differential, behind 50 ohm per side)."""
    corners = [(0, 0), (edge, 1), (width, 1), (width + edge, 0)]

    def source(level):
        return " ".join(f"{spice_value(t)} {spice_value(level * height)}" for t, height in corners)

    body = "\n".join(["channel pulse response", *bench_front(netlist, subckt, pad),
                      f"Vsourcep sp 0 pwl({source(amplitude / 2)})", f"Vsourcen sn 0 pwl({source(-amplitude / 2)})",
                      ".options klu", ".control", f"tran {spice_value(step)} {spice_value(stop)} 0 {spice_value(step)}",
                      *end_check(float(spice_value(stop))), "set wr_singlescale",
                      "wrdata pulse.txt v(outp) - v(outn)", ".endc", ".end", ""])
    run_linear_deck(body, folder, "pulse")
    data = read_columns(Path(folder) / "pulse.txt", 2)
    return data[:, 0], data[:, 1]
