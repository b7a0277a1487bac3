"""ngspice runs at one corner, inside a signoff command bench or on their own."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rx.limits.toml"
CONFIG = ROOT / "signoff" / "rx.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|simulation interrupted|error on line|^error|"
                     r"fatal|no such vector|could not find|unknown parameter|unknown subckt|"
                     r"no convergence|measure .* failed|failed!|unable to open|undefined parameter", re.I)
TRANSIENT = re.compile(r"^\s*\.?tran\s", re.I | re.M)
NOISE = re.compile(r"^\s*\.?noise\s", re.I | re.M)
SOLVER = re.compile(r"^\s*\.options?\b.*\b(klu|sparse)\b", re.I | re.M)
RUN_MARKER = ".ngspice_run"
TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def header(corner_name, wire=None):
    """The models, temperature and corner params, as signoff gives them to a command bench.

    A name such as fast:temp=125,vdd=0.665,rfac=1.15 keeps the corner's process and sets the temp, vdd
    and params after the colon over the corner's own."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner_name and wire is None:
        return Path(given).read_text()
    name, _, rest = corner_name.partition(":")
    settings = {}
    for item in filter(None, rest.split(",")):
        key, equals, value = item.partition("=")
        try:
            settings[key] = float(value)
        except ValueError:
            equals = ""
        if not equals or not key:
            raise ValueError(f"corner {corner_name!r}: expected NAME=NUMBER, found {item!r}")
    corner = corners()[name]
    temp = settings.pop("temp", corner["temp"])
    vdd = settings.pop("vdd", corner["vdd"])
    params = dict(corner.get("params", {})) | settings
    if wire is not None:
        params["wire"] = wire
    pdk = os.environ.get("PDK_ROOT", "")
    lines = [f"* {corner_name}", f".include {pdk}/asap7/models/ngspice/{MODEL_FILES[corner['process']]}",
             ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines.append(f'.include "{ROOT / "analog" / "junction.sp"}"')
    return "\n".join(lines) + "\n"


def netlist():
    """The leaf cells, as signoff's cells file or from analog/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    # a cell not written yet is left out; a deck that uses it fails in ngspice
    files = [ROOT / "analog" / f"{cell}.sp" for cell in leaf_cells()]
    return "\n".join(path.read_text() for path in files if path.exists())


def spiceinit(folder):
    """Outside signoff, ngspice still needs the kit's OSDI model and one thread."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = os.environ.get("PDK_ROOT", "")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
        f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def solver(body):
    """The solver line a deck gets: KLU for a transient, unless the deck names its own.

    KLU breaks .noise, so a deck with a noise analysis keeps ngspice's default."""
    if TRANSIENT.search(body) and not NOISE.search(body) and not SOLVER.search(body):
        return ".options klu\n"
    return ""


def transient_seconds(text):
    """CPU seconds of the one transient in a log, from ngspice's own report (rusage trantime)."""
    found = TRANSIENT_TIME.findall(text)
    if len(found) != 1:
        raise SimulationError(f"the log has {len(found)} transient times, not one")
    try:
        seconds = float(found[0])
    except ValueError as error:
        raise SimulationError(f"unreadable transient time {found[0]!r}") from error
    if not seconds > 0:
        raise SimulationError(f"transient time {seconds} is not positive")
    return seconds


def end_check(stop):
    """Control lines that print the time asked for and the last time point, which run compares."""
    return ["let tend = time[length(time)-1]", f'echo "sim_stop = {stop:.6e}"', 'echo "sim_end = $&tend"']


def transient_control(stop, max_step, writes, save=(), after=()):
    """The .control tail of a transient deck: save, tran, wrdata files (name -> vectors) and the end check.

    rusage puts the transient's CPU time in the log for transient_seconds."""
    stop = float(f"{stop:.4e}")
    lines = [".control"]
    if save:
        lines.append("save " + " ".join(save))
    lines += [f"tran 1p {stop:.4e} 0 {max_step:.1e}", "rusage trantime traniter tranpoints", *after]
    lines += [f"wrdata {name} {' '.join(vectors)}" for name, vectors in writes.items()]
    return "\n".join(lines + end_check(stop) + [".endc", ".end", ""])


def simulate(deck, timeout_minutes):
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice did not finish in {timeout_minutes} minutes") from error
    return result.stdout + result.stderr, result.returncode


def run(body, folder, name, corner_name, wire=None, expect=(), timeout_minutes=60, cells=None):
    """Run a deck body (title first, no models or cells) in its own folder and return its figures.

    The folder is emptied of an earlier run's files first. A run fails on any error line in the log, on
    a non-zero exit, on a missing expected figure, and on a transient that did not print its stop time
    (sim_stop) and its last time point (sim_end), or ended short of its stop time."""
    folder = emptied(folder)
    cells = netlist() if cells is None else cells
    spiceinit(folder)
    title, _, rest = body.partition("\n")
    (folder / "header.spice").write_text(header(corner_name, wire))
    (folder / "cells.spice").write_text(cells)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include header.spice\n.include cells.spice\n{solver(rest)}{rest}")
    text, code = simulate(deck, timeout_minutes)
    deck.with_suffix(".log").write_text(text)
    return checked(deck, text, code, expect, len(TRANSIENT.findall(rest)))


def emptied(folder):
    """folder, resolved, with the files of an earlier run taken out.

    A folder that holds files but no run marker is refused, so that a mistyped folder never loses
    files that no run wrote."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    marker = folder / RUN_MARKER
    files = [path for path in folder.iterdir() if path.is_file() or path.is_symlink()]
    if files and not marker.exists():
        raise SimulationError(f"{folder}: holds files that no run wrote; give a folder of its own")
    for path in files:
        path.unlink()
    marker.write_text("")
    return folder


def ends(text):
    """(stop, end) of every transient in a log, in order, from its sim_stop and sim_end lines."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in ("sim_stop", "sim_end"):
            continue
        if match[1] == "sim_stop":
            found.append([float(match[2]), None])
        elif found and found[-1][1] is None:
            found[-1][1] = float(match[2])
        else:
            raise SimulationError("sim_end printed without its sim_stop")
    return found


def checked(deck, text, code, expect=(), transients=0):
    """The figures of a finished run, after every check of its log."""
    log = deck.with_suffix(".log")
    if bad := failures(text):
        raise SimulationError(f"{deck}: {bad[0]}; see {log}")
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exit code {code}; see {log}")
    found = figures(text)
    if missing := [figure for figure in expect if figure not in found]:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)}; see {log}")
    try:
        pairs = ends(text)
    except SimulationError as error:
        raise SimulationError(f"{deck}: {error}; see {log}") from error
    if len(pairs) < transients:
        raise SimulationError(f"{deck}: {transients} tran lines but {len(pairs)} sim_stop lines; see {log}")
    for stop, end in pairs:
        if end is None or not end >= stop * (1 - 1e-6):
            raise SimulationError(f"{deck}: transient ended at {end} of {stop} s; see {log}")
    return found


def main():
    parser = argparse.ArgumentParser(description="run one deck at one corner, outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--temp", type=float, help="temperature in C over the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V over the corner's")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner param over the corner's, such as rfac=1.15; repeat for more")
    parser.add_argument("--folder")
    args = parser.parse_args()
    params = {}
    for item in args.param:
        name, equals, value = item.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            parser.error(f"--param {item}: expected NAME=NUMBER")
        if not equals or not name or name in ("temp", "vdd"):
            parser.error(f"--param {item}: expected NAME=NUMBER with a param's name")
    settings = {"temp": args.temp, "vdd": args.vdd} | params
    given = ",".join(f"{name}={value:g}" for name, value in settings.items() if value is not None)
    corner = f"{args.corner}:{given}" if given else args.corner
    deck = Path(args.deck)
    folder_name = f"{deck.stem}_{corner}".replace(":", "_").replace(",", "_").replace("=", "")
    folder = Path(args.folder or ROOT / "build" / "runs" / folder_name)
    found = run(deck.read_text(), folder, deck.stem, corner, args.wire)
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
