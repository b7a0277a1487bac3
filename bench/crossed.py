#!/usr/bin/env python3
"""Every block's shortest bench at the locked corners and at the crossed cases, into one table."""

import argparse
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.spice import failures, figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rx.toml"
CROSSED_CONFIG = "build/crossed/rx_crossed.toml"
LIMITS = ROOT / "signoff" / "rx.limits.toml"
FOLDER = ROOT / "build" / "crossed"
TABLE = ROOT / "doc" / "crossed_corners.rst"
TIMEOUT_MINUTES = 90
LONG_BENCH = "crossing"


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    settings: dict = field(default_factory=dict)

    @property
    def slug(self):
        return "_".join([self.corner] + [f"{key}{value:g}" for key, value in self.settings.items()])

    @property
    def crossed(self):
        return bool(self.settings)


CASES = (
    Case("typical", "typical"),
    Case("slow", "slow"),
    Case("fast", "fast"),
    Case("slow cold", "slow", {"temp": -40}),
    Case("fast hot low", "fast", {"temp": 125, "vdd": 0.665}),
    Case("slow, passives low", "slow", {"rfac": 0.85, "cfac": 0.9}),
    Case("fast, passives high", "fast", {"rfac": 1.15, "cfac": 1.1}),
)


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    signoff: bool


# cheap benches first, so that an interrupted run still covers every case with them
BENCHES = (
    Bench("term", "bench/term.sp", True),
    Bench("headroom", "bench/headroom.sp", True),
    Bench("ctle_ac", "bench/ctle_ac.sp", False),
    Bench("summer_tb", "bench/summer_tb.sp", False),
    Bench("pi", "bench/pi.sp", True),
    Bench("thdac_tb", "bench/thdac_tb.sp", False),
    Bench("slicer_tb", "bench/slicer_tb.sp", False),
    Bench("lamux_tb", "bench/lamux_tb.sp", False),
    Bench("sumslice", "bench/sumslice.sp", True),
    Bench("crossing", "bench/crossing.sp", True),
)


@dataclass(frozen=True)
class Check:
    block: str
    bench: str
    figure: str
    label: str
    low: float = -math.inf
    high: float = math.inf
    source: str = ""
    typical_only: bool = False

    @property
    def judged(self):
        return self.low > -math.inf or self.high < math.inf


# block, level, timing and clock budgets, held at every case
# except the return loss budget, which is stated for typical alone
BUDGETS = (
    Check("rx_term", "term", "rl_min_db", "return loss (dB)", low=14, source="budget", typical_only=True),
    Check("front end", "headroom", "ctle_margin_mv_positive", "CTLE margin (mV)"),
    Check("front end", "headroom", "summer_margin_mv_positive", "summer margin (mV)"),
    Check("front end", "headroom", "vcm_mv_positive", "VCM (mV)"),
    Check("rx_ctle", "ctle_ac", "ctle_current_ma", "current (mA)"),
    Check("rx_ctle", "ctle_ac", "dc_gain_db_2", "DC gain, code 2 (dB)", low=-6, high=-3, source="budget"),
    Check("rx_ctle", "ctle_ac", "peaking_db_2", "peaking, code 2 (dB)", low=6, high=8, source="budget"),
    Check("rx_ctle", "ctle_ac", "vcm_mv", "VCM (mV)"),
    Check("rx_sum_data", "summer_tb", "data_supply_ma", "current (mA)"),
    Check("rx_sum_data", "summer_tb", "data_dc_gain", "DC gain"),
    Check("rx_sum_data", "summer_tb", "data_h2_lsb_add_mv", "h2 LSB (mV)"),
    Check("rx_sum_data", "summer_tb", "data_h2_tau_ps", "h2 tau (ps)", high=10, source="budget"),
    Check("rx_sum_data", "summer_tb", "data_input_tau_ps", "input tau (ps)", high=10, source="budget"),
    Check("rx_sum_edge", "summer_tb", "edge_supply_ma", "current (mA)"),
    Check("rx_sum_edge", "summer_tb", "edge_g2_lsb_add_mv", "g2 LSB (mV)"),
    Check("rx_sum_edge", "summer_tb", "edge_g2_tau_ps", "g2 tau (ps)", high=10, source="budget"),
    Check("rx_sum_edge", "summer_tb", "edge_input_tau_ps", "input tau (ps)", high=10, source="budget"),
    Check("rx_slicer", "slicer_tb", "tcq_10mv_ps", "clock to Q, 10 mV (ps)", high=45, source="budget"),
    Check("rx_slicer", "slicer_tb", "tcq_10mv_m40c_ps", "same at -40 C (ps)", high=45, source="budget"),
    Check("rx_slicer", "slicer_tb", "tcq_10mv_125c_ps", "same at 125 C (ps)", high=45, source="budget"),
    Check("rx_slicer", "slicer_tb", "tcq_100mv_ps", "clock to Q, 100 mV (ps)"),
    Check("rx_slicer", "slicer_tb", "threshold_gain", "threshold gain"),
    Check("rx_slicer", "slicer_tb", "offset_mv", "offset (mV)"),
    Check("rx_thdac", "thdac_tb", "lsb_mv", "LSB (mV)"),
    Check("rx_thdac", "thdac_tb", "threshold_at_127_mv", "code 127 (mV)", low=230, source="budget"),
    Check("rx_thdac", "thdac_tb", "threshold_at_minus127_mv", "code -127 (mV)", high=-230, source="budget"),
    Check("rx_thdac", "thdac_tb", "dnl_worst_lsb", "DNL (LSB)", high=1, source="budget"),
    Check("rx_thdac", "thdac_tb", "cm_minus_summer_min_mv", "CM less summer, least (mV)", low=-20, source="budget"),
    Check("rx_thdac", "thdac_tb", "cm_minus_summer_max_mv", "CM less summer, most (mV)", high=20, source="budget"),
    Check("rx_lamux", "lamux_tb", "clock_to_out_ps", "clock to out, td (ps)", high=70, source="budget"),
    Check("rx_lamux", "lamux_tb", "clock_to_out_m40c_ps", "td at -40 C (ps)", high=70, source="budget"),
    Check("rx_lamux", "lamux_tb", "clock_to_out_125c_ps", "td at 125 C (ps)", high=70, source="budget"),
    Check("rx_lamux", "lamux_tb", "select_to_out_ps", "select to out (ps)", high=25, source="budget"),
    Check("rx_lamux", "lamux_tb", "select_to_out_m40c_ps", "same at -40 C (ps)", high=25, source="budget"),
    Check("rx_lamux", "lamux_tb", "select_to_out_125c_ps", "same at 125 C (ps)", high=25, source="budget"),
    Check("rx_pi", "pi", "swing_min_mvppd", "output swing (mVppd)", low=300, source="budget"),
    Check("rx_pi", "pi", "spacing_min_deg", "data to edge, least (deg)", low=85, source="budget"),
    Check("rx_pi", "pi", "spacing_max_deg", "data to edge, most (deg)", high=95, source="budget"),
    Check("rx_pi", "pi", "pi_current_ua", "current (uA)"),
    Check("rx_clkbuf", "pi", "min_half_period_ps", "shortest half period (ps)"),
    Check("rx_clkbuf", "pi", "clkbuf_current_ua", "current, data buffer (uA)"),
    Check("data path", "sumslice", "clk_to_q_ps", "slicer clock to Q, 10 mV (ps)", high=45, source="budget"),
    Check("data path", "sumslice", "mux_td_ps", "mux td (ps)", high=70, source="budget"),
    Check("data path", "sumslice", "select_to_out_ps", "select to out (ps)", high=25, source="budget"),
    Check("data path", "sumslice", "tau_ps", "summer tau (ps)", high=10, source="budget"),
    Check("data path", "sumslice", "tap_settling_pct", "tap settled at setup (%)", low=95, source="budget"),
    Check("data path", "sumslice", "tap1_setup_ps", "tap-1 loop setup (ps)", low=0, source="budget"),
    Check("data path", "sumslice", "g1_setup_ps", "g1 loop setup (ps)", low=0, source="budget"),
    Check("data path", "sumslice", "g2_setup_ps", "g2 loop setup (ps)", low=0, source="budget"),
    Check("rx_demux", "crossing", "setup_min_ps", "least setup (ps)", low=40, source="budget"),
    Check("rx_demux", "crossing", "hold_min_ps", "least hold (ps)", low=20, source="budget"),
    Check("rx_demux", "crossing", "order_errors", "bits out of order", high=0, source="budget"),
)

# which block owns the rows of the limits file that these benches print
ROW_BLOCKS = {"term": "rx_term", "headroom": "front end", "pi": "rx_pi"}
BLOCK_ORDER = ("rx_term", "front end", "rx_ctle", "rx_sum_data", "rx_sum_edge", "rx_slicer", "rx_thdac",
               "rx_lamux", "data path", "rx_pi", "rx_clkbuf", "rx_demux")


def row_checks(limits_path=LIMITS):
    """The limits file's rows on these benches, at every corner as the rows are."""
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    checks = []
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench not in ROW_BLOCKS or row.get("corners") or "wire" in row.get("at", {}):
            continue
        checks.append(Check(ROW_BLOCKS[bench], bench, figure, f"{row['name']} ({row.get('unit', '')})",
                            low=row.get("min", -math.inf), high=row.get("max", math.inf), source="row"))
    return tuple(checks)


@dataclass
class Result:
    """What one bench gave at one case: every value of each figure over its runs, and what went wrong."""
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    seconds: float = 0.0
    command: str = ""


def read_logs(runs):
    """Figures and failures from the logs of one bench's runs at one case, each run a list of logs.

    A bench that signoff runs at two temperatures or wire loads leaves a run for each, and every
    figure keeps a value from each. A run whose log is missing, or that printed no figure, fails."""
    result = Result()
    if not runs:
        result.problems.append("no run log")
    for logs in runs:
        texts = []
        for log in logs:
            try:
                texts.append(Path(log).read_text(errors="replace"))
            except OSError as error:
                result.problems.append(f"{log}: {error.strerror}")
        text = "\n".join(texts)
        found = figures(text)
        if texts and not found:
            result.problems.append(f"{Path(logs[0]).parent.name}: no figure")
        for name, value in found.items():
            result.values.setdefault(name, []).append(value)
        result.problems += failures(text)
    return result


def worst(values, check):
    """The value that decides the check: the least against a lower limit, the most against an upper one.

    With both limits, or none, the value farther from the middle of the window or the list's own
    middle is taken."""
    if not values:
        raise ValueError(f"no value of {check.figure}")
    if any(math.isnan(value) for value in values):
        return math.nan
    if check.high == math.inf and check.low > -math.inf:
        return min(values)
    if check.low == -math.inf and check.high < math.inf:
        return max(values)
    middle = (check.low + check.high) / 2 if check.judged else (min(values) + max(values)) / 2
    return max(values, key=lambda value: abs(value - middle))


def verdict(value, check):
    """'met' or 'missed', and 'n/a' for a figure that has no limit."""
    if not check.judged:
        return "n/a"
    if math.isnan(value):
        return "missed"
    return "met" if check.low <= value <= check.high else "missed"


def limit_text(check):
    if check.low > -math.inf and check.high < math.inf:
        return f"{check.low:g} to {check.high:g}"
    if check.low > -math.inf:
        return f">= {check.low:g}"
    if check.high < math.inf:
        return f"<= {check.high:g}"
    return ""


def corner_name(case):
    return case.name.replace(",", "").replace(" ", "_")


def passives_of(case):
    return {key: value for key, value in case.settings.items() if key not in ("temp", "vdd")}


def crossed_config(limits_path=LIMITS):
    """A configuration that adds one corner for each case that moves the passives.

    signoff sim takes --at rfac or --at cfac only for a deck whose own text uses that param, and the
    term and pi decks reach them only through the cells, so those cases are corners of their own."""
    with open(limits_path, "rb") as handle:
        locked = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    lines = [f'include = "{CONFIG}"']
    for case in CASES:
        if not passives_of(case):
            continue
        corner = locked[case.corner]
        params = dict(corner.get("params", {})) | passives_of(case)
        settings = ", ".join(f"{key} = {value:g}" for key, value in params.items())
        lines += ["", "[[corner]]", f'name = "{corner_name(case)}"', f'process = "{corner["process"]}"',
                  f"vdd = {case.settings.get('vdd', corner['vdd']):g}",
                  f"temp = {case.settings.get('temp', corner['temp']):g}", f"params = {{{settings}}}"]
    return "\n".join(lines) + "\n"


def command_of(bench, case, out=None):
    """The command of one run; without a folder, as the table shows it."""
    if bench.signoff and passives_of(case):
        command = ["signoff", "sim", CROSSED_CONFIG, bench.name, "--corner", corner_name(case)]
        return command + (["-j", "1", "--out", str(out)] if out else [])
    if bench.signoff:
        command = ["signoff", "sim", CONFIG, bench.name, "--corner", case.corner]
        for key, value in case.settings.items():
            command += ["--at", f"{key}={value:g}"]
        return command + (["-j", "1", "--out", str(out)] if out else [])
    command = ["python3", "bench/spice.py", bench.deck, "--corner", case.corner]
    for key, value in case.settings.items():
        command += [f"--{key}", f"{value:g}"] if key in ("temp", "vdd") else ["--param", f"{key}={value:g}"]
    return command + (["--folder", str(out)] if out else [])


def run_folder(folder, bench, case):
    return Path(folder) / bench.name / case.slug


def logs_of(bench, out):
    """The logs of each run: signoff's run.log and post.log in every run folder, or bench/spice.py's own."""
    if bench.signoff:
        runs = sorted(path for path in (out / "spec" / bench.name).glob("*") if path.is_dir())
        return [[run / "run.log"] + ([run / "post.log"] if (run / "post.log.cmd").exists() else []) for run in runs]
    return [[out / f"{Path(bench.deck).stem}.log"]]


def simulate(bench, case, folder):
    out = run_folder(folder, bench, case)
    command = command_of(bench, case, out)
    command[0] = sys.executable if command[0] == "python3" else command[0]
    start = time.monotonic()
    problems = []
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_MINUTES * 60)
        out.mkdir(parents=True, exist_ok=True)
        (out / "crossed.out").write_text(done.stdout + done.stderr)
        if done.returncode != 0 and not bench.signoff:
            problems.append(f"exit code {done.returncode}")
    except subprocess.TimeoutExpired:
        problems.append(f"not finished in {TIMEOUT_MINUTES} minutes")
    seconds = time.monotonic() - start
    (out / "crossed.seconds").write_text(f"{seconds:.1f}\n")
    return collect(bench, case, folder, extra=problems)


def collect(bench, case, folder, extra=()):
    """The result of a finished run from its folder; a run with no record of its end is not run."""
    out = run_folder(folder, bench, case)
    try:
        seconds = float((out / "crossed.seconds").read_text())
    except (OSError, ValueError):
        return Result(problems=["not run"], seconds=math.nan, command=" ".join(command_of(bench, case)))
    result = read_logs(logs_of(bench, out))
    result.problems = list(extra) + result.problems
    result.seconds = seconds
    result.command = " ".join(command_of(bench, case))
    return result


def cell(result, check, case):
    """One table entry: the deciding value, marked where it misses, or the reason there is none."""
    if "not run" in result.problems:
        return "not run"
    if result.problems and check.figure not in result.values:
        return "failed"
    if check.figure not in result.values:
        return "missing"
    values = result.values[check.figure]
    least, most = f"{min(values):.4g}", f"{max(values):.4g}"
    if not check.judged and least != most:
        return f"{least} to {most}"
    value = worst(values, check)
    text = f"{value:.4g}"
    held = not (check.typical_only and case.name != "typical")
    return f"**{text}** (missed)" if held and verdict(value, check) == "missed" else text


def rst_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    lines.append(rule)
    return lines


def findings(results, checks):
    """Every failure and every missed row or budget, as (block, case, text)."""
    found = []
    for block in BLOCK_ORDER:
        block_checks = [check for check in checks if check.block == block]
        benches = list(dict.fromkeys(check.bench for check in block_checks))
        for case in CASES:
            for bench in benches:
                result = results[bench, case.name]
                for problem in dict.fromkeys(result.problems):
                    # ngspice's own text goes in as a literal, so that its asterisks are not read as emphasis
                    text = f"{bench} was not run" if problem == "not run" else f"{bench} failed: ``{problem}``"
                    found.append((block, case.name, text))
            for check in block_checks:
                if check.typical_only and case.name != "typical":
                    continue
                result = results[check.bench, case.name]
                if check.figure not in result.values:
                    if not result.problems:
                        found.append((block, case.name, f"{check.bench} printed no {check.figure}"))
                    continue
                value = worst(result.values[check.figure], check)
                if verdict(value, check) == "missed":
                    found.append((block, case.name, f"{check.figure} = {value:.4g}, {check.source} "
                                                    f"{limit_text(check)}"))
    return found


def status(results, checks, block, case):
    block_checks = [check for check in checks if check.block == block]
    if any("not run" in results[check.bench, case.name].problems for check in block_checks):
        return "not run"
    broken = any(results[check.bench, case.name].problems or check.figure not in results[check.bench, case.name].values
                 for check in block_checks)
    if broken:
        return "failed"
    missed = any(verdict(worst(results[check.bench, case.name].values[check.figure], check), check) == "missed"
                 for check in block_checks if not (check.typical_only and case.name != "typical"))
    return "works, misses" if missed else "works"


def document(results, checks):
    lines = ["Block benches at the crossed corners",
             "====================================",
             "",
             "This file is generated by ``bench/crossed.py`` (``make crossed``) and must not be edited by hand.",
             "Every figure is from the schematic. Each bench runs once at each case below, one ngspice at a time,",
             "by the command listed under Runs with its time in seconds.",
             "",
             "Cases",
             "-----",
             "",
             "The locked corners come first. The crossed cases keep a locked corner's process and set the",
             "values shown over it. The signoff benches take temperature and supply by ``--at``. signoff sim",
             "refuses ``--at`` for a param that the deck's own text does not use, and the term, headroom and pi",
             "decks reach rfac and cfac only through the cells, so the two cases that move the passives run",
             f"those benches at corners of their own, which the generator adds in ``{CROSSED_CONFIG}`` over",
             f"``{CONFIG}``.",
             ""]
    lines += rst_table(["Case", "Corner", "Set over the corner"],
                       [[case.name, case.corner, ", ".join(f"{key} = {value:g}" for key, value in case.settings.items())
                         or "nothing"] for case in CASES])
    lines += ["",
              "Blocks",
              "------",
              "",
              "A row of the limits file (row) and a block budget (budget) are held at every case,",
              "except a budget marked typical, which is held at typical alone. signoff runs the headroom bench at -40",
              "and 125 C unless the case sets the temperature, and the pi bench at wire 1 and 2, as their rows",
              "ask. A figure with a limit then gives its worse value and one without gives its range. The",
              "slicer and mux decks rerun their clock to Q at -40 and 125 C whatever the case, with the case's",
              "process, supply and passives. A missed figure is in bold, and a bench whose run failed,",
              "or that printed no such figure, shows failed or missing, and a run that has not taken place",
              "shows not run. A block works when its benches ran and printed every figure listed for it.",
              ""]
    for block in BLOCK_ORDER:
        block_checks = [check for check in checks if check.block == block]
        benches = ", ".join(dict.fromkeys(check.bench for check in block_checks))
        lines += [block, "~" * len(block), "", f"Bench: {benches}.", ""]
        header = ["Figure", "Limit"] + [case.name for case in CASES]
        rows = []
        for check in block_checks:
            limit = f"{limit_text(check)} ({check.source}{', typical' if check.typical_only else ''})" \
                if check.judged else ""
            rows.append([check.label, limit] + [cell(results[check.bench, case.name], check, case) for case in CASES])
        rows.append(["block", ""] + [status(results, checks, block, case) for case in CASES])
        lines += rst_table(header, rows) + [""]
    lines += ["Failures and missed limits", "--------------------------", ""]
    found = findings(results, checks)
    lines += [f"* {block}, {case}: {text}." for block, case, text in found] or ["None."]
    lines += ["", "Runs", "----", "",
              "Each command ran from the project's root, with its own run folder under ``build/crossed``.", ""]
    rows = []
    for bench in BENCHES:
        for case in CASES:
            result = results[bench.name, case.name]
            rows.append([f"``{result.command}``", "not run" if math.isnan(result.seconds) else f"{result.seconds:.0f}"])
    lines += rst_table(["Command", "Seconds"], rows)
    return "\n".join(lines) + "\n"


def run_order():
    """Crossed cases before the locked corners, which the datasheet already gives, and the long
    demultiplexer bench after the others at each, so that a run cut short has covered the most."""
    runs = [(case, bench) for case in CASES for bench in BENCHES]
    return sorted(runs, key=lambda run: (not run[0].crossed, run[1].name == LONG_BENCH,
                                         CASES.index(run[0]), BENCHES.index(run[1])))


def pending(results):
    """Not-run results for every run that the table has no result for yet."""
    return {(bench.name, case.name): Result(problems=["not run"], seconds=math.nan,
                                            command=" ".join(command_of(bench, case)))
            for bench in BENCHES for case in CASES if (bench.name, case.name) not in results}


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the locked corners and the crossed cases")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders")
    parser.add_argument("--table", default=str(TABLE), help="the table to write")
    parser.add_argument("--from-logs", action="store_true", help="read the run folders of an earlier run")
    parser.add_argument("--resume", action="store_true", help="keep every run that finished before")
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES],
                        help="run only this bench, and keep the others' earlier runs (repeatable)")
    args = parser.parse_args(argv)
    checks = row_checks() + BUDGETS
    if not args.from_logs:
        (ROOT / CROSSED_CONFIG).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / CROSSED_CONFIG).write_text(crossed_config())
    results = {}

    for case, bench in run_order():
        finished = collect(bench, case, args.folder)
        chosen = not args.bench or bench.name in args.bench
        if args.from_logs or not chosen or (args.resume and "not run" not in finished.problems):
            results[bench.name, case.name] = finished
            continue
        print(f"{bench.name} at {case.name}", flush=True)
        results[bench.name, case.name] = simulate(bench, case, args.folder)
        Path(args.table).write_text(document(results | pending(results), checks))
    Path(args.table).write_text(document(results, checks))
    found = findings(results, checks)
    for block, case, text in found:
        print(f"{block}, {case}: {text}")
    print(f"{len(found)} failures and missed limits; table in {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
