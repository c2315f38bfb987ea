#!/usr/bin/env python3
import argparse
import dataclasses
import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

WELLS = ("lowba_wells has no bench of its own. It is in every amplifier deck, and gm and openloop read it: "
         "its bipolars hang on the pair sources from which vbs_fwd is taken, and its well capacitance sets the "
         "bottom mirror's pole in the phase margin.")

AB_UNJUDGED = ("lowba_bias and lowba_wells have no bench of their own in this configuration. quiescent reads the "
               "class-AB lines of lowba_bias (VABP, VABN and the output pair's current they set), and power draws "
               "every branch of it. lowba_wells is in every amplifier deck, and gm and openloop read it as in "
               "lowba's crossings.")


@dataclasses.dataclass(frozen=True)
class Plan:
    target: str
    runs: str
    benches: tuple
    unjudged: str


# shortest bench of each block, in run order, by the sign-off configuration that the crossings include
PLANS = {
    "signoff/lowba.toml": Plan("make crossings", "corners", (
        ("bias_block", "lowba_bias"),
        ("gm", "lowba_core"),
        ("openloop", "lowba_stage2"),
        ("follower", "lowba"),
        ("startup", "lowba"),
    ), WELLS),
    "signoff/lowba_ab.toml": Plan("make crossings VARIANT=ab", "corners_ab", (
        ("gm", "lowba_core"),
        ("quiescent", "lowba_stage2ab"),
        ("openloop", "lowba_stage2ab"),
        ("follower", "lowba_ab"),
        ("power", "lowba_ab"),
    ), AB_UNJUDGED),
}

ROW_LINE = re.compile(
    r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: (?P<text>.*)")
ROW_VALUE = re.compile(
    r"(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?: (?P<unit>\S+))? "
    r"\((?P<limit>at least [^,()]+(?:, at most [^()]+)?|at most [^()]+)\) at (?P<where>[^;]+)"
    r"(?:; (?P<count>\d+) values from .*)?")
NETLIST_LINE = re.compile(r"Not a sign-off\. (?:Schematic of (?P<cells>.+)|Configured netlists|Extracted netlists); runs in \S+")
RUN_HEADER = re.compile(
    r"\* run at (?P<process>\w+), (?P<vdd>[-+\d.eE]+) V, (?P<temp>[-+\d.eE]+) C(?:, res (?P<res>\w+), cap (?P<cap>\w+))?")


class CrossingError(Exception):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def passives(self):
        return self.res if self.res == self.cap else f"{self.res}/{self.cap}"

    def conditions(self):
        return (self.process, float(self.vdd), float(self.temp), self.res, self.cap)


@dataclasses.dataclass
class RowResult:
    name: str
    status: str
    value: float = None
    unit: str = ""
    limit: str = ""
    count: int = 1
    fault: str = ""

    @property
    def met(self):
        return self.status == "met"


@dataclasses.dataclass
class Run:
    corner: Corner
    bench: str
    block: str
    rows: list = dataclasses.field(default_factory=list)
    netlists: dict = dataclasses.field(default_factory=dict)
    error: str = ""


# configuration

def load_config(path, root=ROOT):
    """(own corners, every corner, every row) of a configuration and the files it includes."""
    own = tomllib.loads(Path(path).read_text())
    corners = [Corner(**{key: entry[key] for key in ("name", "process", "vdd", "temp", "res", "cap") if key in entry})
               for entry in own.get("corner", [])]
    every_corner, rows = list(corners), list(own.get("spec", []))
    includes = own.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, others, more = load_config(root / include, root)
        every_corner += others
        rows += more
    return corners, every_corner, rows


def plan_of(path):
    """The plan of the one sign-off configuration that a crossings configuration includes."""
    includes = tomllib.loads(Path(path).read_text()).get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    known = [include for include in includes if include in PLANS]
    if len(known) != 1:
        raise CrossingError(f"{path} must include exactly one of {', '.join(PLANS)}")
    return PLANS[known[0]]


def expected_rows(rows, bench):
    """Rows read from this bench that hold at every corner (rows with their own corners name fewer)."""
    return [row for row in rows
            if row.get("figure", "").rpartition(".")[0] == bench and "corners" not in row and not row.get("samples")]


# signoff sim output

def parse_limit(text):
    bounds = dict.fromkeys(("least", "most"))
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        if not match:
            raise CrossingError(f"limit {text!r} not understood")
        bounds[match[1]] = float(match[2])
    return bounds["least"], bounds["most"]


def parse_sim_output(text):
    """The row results of `signoff sim` by name, and the cells that it simulated from their schematics."""
    rows = {}
    schematic = None
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW_LINE.fullmatch(line)
            if not match:
                raise CrossingError(f"row line not understood: {line}")
            result = RowResult(match["name"], match["status"])
            if result.status == "not measured":
                result.fault = match["text"]
            else:
                value = ROW_VALUE.fullmatch(match["text"])
                if not value:
                    raise CrossingError(f"row value not understood: {line}")
                parse_limit(value["limit"])
                result.value = float(value["value"])
                result.unit = value["unit"] or ""
                result.limit = value["limit"]
                result.count = int(value["count"] or 1)
            rows[result.name] = result
        elif line.startswith("Not a sign-off."):
            match = NETLIST_LINE.fullmatch(line)
            cells = (match["cells"] or "").split(", ") if match and match["cells"] else []
            if not match or not all(re.fullmatch(r"\w+", cell) for cell in cells):
                raise CrossingError(f"netlist line not understood: {line}")
            schematic = set(cells)
    if schematic is None:
        raise CrossingError("no line names the netlists that were simulated")
    return rows, schematic


def check_header(text, corner):
    """The run deck's first line must give the corner's process, supply, temperature and passives."""
    match = RUN_HEADER.match(text.splitlines()[0] if text else "")
    if not match:
        raise CrossingError("the run deck has no '* run at' line")
    found = (match["process"], float(match["vdd"]), float(match["temp"]), match["res"] or "typ", match["cap"] or "typ")
    if found != corner.conditions():
        raise CrossingError(f"the run deck was made for {found}, not {corner.name} {corner.conditions()}")


def netlists_of(folder, schematic):
    """{cell: (source, digest)} of the netlists that a run simulated."""
    found = {}
    for path in sorted((folder / "netlists").glob("*.spice")):
        cell = path.name.split(".")[0]
        found[cell] = ("schematic" if cell in schematic else "extracted layout", hashlib.sha256(path.read_bytes()).hexdigest()[:12])
    if not found or not schematic <= found.keys():
        raise CrossingError(f"the netlists in {folder / 'netlists'} are not those that signoff sim named")
    return found


# worst over the crossings

def worst(pairs, limit):
    """The (corner, value) pair with the least margin to limit."""
    least, most = parse_limit(limit)

    def margin(pair):
        return min(sign * (pair[1] - bar) for sign, bar in ((1, least), (-1, most)) if bar is not None)

    return min(pairs, key=margin)


# running

def simulate(config, corner, bench, plan):
    folder = ROOT / "build" / "signoff" / f"{plan.runs}-{corner.name}-{bench}"
    # rows over mismatch samples are the typical corner's, so none is run here
    command = ["signoff", "sim", str(config), bench, "--corner", corner.name, "--samples", "0",
               "--out", str(folder.relative_to(ROOT)), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(done.stdout + done.stderr)
    return done.stdout, done.returncode, folder


def pick_rows(found, rows, bench):
    """The results of the bench's rows, in the configuration's order; each must be there."""
    names = [row["name"] for row in expected_rows(rows, bench)]
    missing = [name for name in names if name not in found]
    if not names or missing:
        raise CrossingError(f"no row {', '.join(missing) or 'at all'} for bench {bench}")
    return [found[name] for name in names]


def judge(run, rows, output, code, folder):
    """Fill run from one `signoff sim` of one bench at one corner."""
    found, schematic = parse_sim_output(output)
    run.rows = pick_rows(found, rows, run.bench)
    stretch = {row["name"] for row in rows if row.get("stretch")}
    if code not in (0, 1) or code == 1 and all(result.met for result in run.rows if result.name not in stretch):
        raise CrossingError(f"signoff sim exited {code}; see {folder / 'sim.txt'}")
    check_header((folder / "spec" / run.bench / run.corner.name / "run.sp").read_text(), run.corner)
    run.netlists = netlists_of(folder, schematic)


def cross(config, plan):
    corners, _, rows = load_config(config)
    if not corners:
        raise CrossingError(f"{config} defines no [[corner]] of its own")
    runs = []
    netlists = {}
    for corner in corners:
        for bench, block in plan.benches:
            run = Run(corner, bench, block)
            print(f"crossings: {bench} at {corner.name}", file=sys.stderr)
            try:
                output, code, folder = simulate(config, corner, bench, plan)
                judge(run, rows, output, code, folder)
                for cell, netlist in run.netlists.items():
                    if netlists.setdefault(cell, netlist) != netlist:
                        raise CrossingError(f"the netlist of {cell} changed during the crossings")
            except (CrossingError, OSError) as error:
                run.error = str(error)
            runs.append(run)
    return runs, netlists, rows


# record

def judged_by(plan):
    benches = {}
    for bench, block in plan.benches:
        benches.setdefault(block, []).append(bench)
    return ", ".join(f"{block} by {' and '.join(names)}" for block, names in benches.items())


def format_value(value):
    return f"{value:.4g}"


def verdict(result, stretch):
    return ("met" if result.met else "missed") + " (stretch)" * (result.name in stretch)


def record(config, path, runs, netlists, rows, plan):
    corners, every_corner, _ = load_config(config)
    locked = {corner.conditions(): corner.name for corner in every_corner if corner not in corners}
    figures = {row["name"]: row["figure"] for row in rows}
    stretch = {row["name"] for row in rows if row.get("stretch")}
    sources = {}
    for cell, (source, digest) in sorted(netlists.items()):
        sources.setdefault(source, []).append(f"{cell} {digest}")
    simulated = "; ".join(f"from the {source}, {', '.join(cells)}" for source, cells in sorted(sources.items()))
    lines = [
        f"Generated by tools/crossings.py (`{plan.target}`, which runs "
        f"`tools/crossings.py {config} --record {path}`); each bench is run once at each corner "
        f"with `signoff sim {config} BENCH --corner CORNER --samples 0 --out build/signoff/{plan.runs}-CORNER-BENCH`.",
        "",
        "# Crossings",
        "",
        f"The corners are those of {config}, which includes the sign-off configuration, so each run simulates "
        "the netlists that the sign-off simulates. Their digests (the first 12 hex digits of the sha256) are "
        f"listed here: {simulated or 'none'}. A run that simulated any other netlist is an error below. "
        "Each value is the worst that its run printed, judged by signoff sim against its row's limit.",
        "",
        f"Each block is judged by its shortest bench: {judged_by(plan)}. "
        f"{plan.unjudged}",
        "",
    ]
    for corner in corners:
        if corner.conditions() in locked:
            lines += [f"Corner {corner.name} has the conditions of the locked corner {locked[corner.conditions()]}.", ""]
    lines += [
        "| Corner | Process | Res/cap | VDD (V) | Temp (°C) | Bench | Block | Row | Figure | Value | Limit | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        corner = run.corner
        start = (f"| {corner.name} | {corner.process} | {corner.passives} | {corner.vdd:g} | {corner.temp:g} "
                 f"| {run.bench} | {run.block} |")
        if run.error:
            lines.append(f"{start} | | | | error: {run.error} |")
            continue
        for result in run.rows:
            figure = figures[result.name] + (f" (worst of {result.count})" if result.count > 1 else "")
            if result.value is None:
                lines.append(f"{start} {result.name} | {figure} | | | not measured: {result.fault} |")
            else:
                lines.append(f"{start} {result.name} | {figure} | {format_value(result.value)} {result.unit} "
                             f"| {result.limit} | {verdict(result, stretch)} |")

    lines += ["", "## Worst crossing of each row", "",
              "| Row | Figure | Limit | Worst | Corner | Result |", "|---|---|---|---|---|---|"]
    measured = {}
    for run in runs:
        for result in run.rows:
            if result.value is not None:
                measured.setdefault(result.name, {})[run.corner.name] = result
    for name, by_corner in measured.items():
        limit = next(iter(by_corner.values())).limit
        where, value = worst([(corner, result.value) for corner, result in by_corner.items()], limit)
        result = by_corner[where]
        lines.append(f"| {name} | {figures[name]} | {limit} | {format_value(value)} {result.unit} | {where} "
                     f"| {verdict(result, stretch)} |")
    return "\n".join(lines) + "\n"


def failed(runs, rows):
    stretch = {row["name"] for row in rows if row.get("stretch")}
    return [run for run in runs if run.error or any(not result.met and result.name not in stretch for result in run.rows)]


def main(argv):
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossing corners")
    parser.add_argument("config", help="configuration that includes the sign-off one and adds the crossing corners")
    parser.add_argument("--record", required=True, help="markdown record to write")
    args = parser.parse_args(argv)
    try:
        plan = plan_of(args.config)
        runs, netlists, rows = cross(args.config, plan)
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(record(args.config, args.record, runs, netlists, rows, plan))
    bad = failed(runs, rows)
    for run in bad:
        print(f"crossings: {run.bench} at {run.corner.name}: "
              + (run.error or ", ".join(result.name for result in run.rows if not result.met)), file=sys.stderr)
    print(f"crossings: {len(runs)} runs, {len(bad)} with a miss or an error; record in {args.record}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
