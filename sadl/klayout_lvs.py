"""The kit's KLayout LVS deck, run in batch on one cell, and its verdict read back."""

import argparse
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sadl.tech import KIT, KitError, kit_root

DECK = Path("libs.tech") / "klayout" / "tech" / "lvs" / "run_lvs.py"
HEADER = "#%lvsdb-klayout"

_LOG_MATCH = re.compile(r"\bINFO : Congratulations! Netlists match\.\s*$")
_LOG_MISMATCH = re.compile(r"\bERROR : Netlists don't match\s*$")
_SECTION = re.compile(r"^(?:Z|xref)\(", re.M)
_ENTRY = re.compile(r"\b(?:M|entry)\(\s*(E|W|error|warning)\b\s*"
                    r"(?:(?:B|description)\(\s*'((?:[^'\\]|\\.)*)')?")

_STATUS = {
    db.NetlistCrossReference.Match: "match",
    db.NetlistCrossReference.MatchWithWarning: "match",
    db.NetlistCrossReference.NoMatch: "mismatch",
    db.NetlistCrossReference.Mismatch: "mismatch",
}


class LvsError(RuntimeError):
    pass


@dataclass
class Report:
    verdict: str | None
    devices: int
    problems: list = field(default_factory=list)
    warnings: int = 0


def log_verdict(text):
    """'match', 'mismatch' or None from the text of the deck's log."""
    lines = text.splitlines()
    matched = any(_LOG_MATCH.search(line) for line in lines)
    failed = any(_LOG_MISMATCH.search(line) for line in lines)
    if matched and failed:
        raise LvsError("the deck's log says both that the netlists match and that they do not")
    if matched:
        return "match"
    return "mismatch" if failed else None


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"the deck wrote no log {path}")
    try:
        return log_verdict(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"log {path} not read ({error})") from None


def _count(pairs):
    return sum(1 for pair in pairs if _STATUS.get(pair.status()) != "match")


def read_report(path, cell):
    """Verdict of a .lvsdb report on cell, from its cross-reference section."""
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"the deck wrote no report {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"report {path} not read ({error})") from None
    if not text.startswith(HEADER):
        raise LvsError(f"{path} is not a KLayout LVS report")

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "no reason given"
        raise LvsError(f"report {path} not read ({reason})") from None
    xref = lvs.xref()
    section = _SECTION.search(text)
    if xref is None or xref.circuit_count() == 0 or section is None:
        raise LvsError(f"report {path} has no cross-reference section")

    # Cell pair
    pairs = list(xref.each_circuit_pair())
    top = [pair for pair in pairs
           if any(side is not None and side.name.lower() == cell.lower()
                  for side in (pair.first(), pair.second()))]
    if not top:
        raise LvsError(f"report {path} compares no circuit named {cell}")
    layout, schematic = top[0].first(), top[0].second()
    devices = sum(1 for _ in schematic.each_device()) if schematic is not None else 0
    report = Report(None, devices)

    # Circuit statuses
    statuses = [_STATUS.get(pair.status()) for pair in pairs]
    if "mismatch" in statuses:
        report.verdict = "mismatch"
        if layout is None or schematic is None:
            side = "layout" if layout is None else "schematic netlist"
            report.problems.append(f"no {cell} in the {side}")
        else:
            unmatched = {"device": _count(xref.each_device_pair(top[0])),
                         "net": _count(xref.each_net_pair(top[0])),
                         "pin": _count(xref.each_pin_pair(top[0]))}
            counts = ", ".join(f"{count} {kind} pairs"
                               for kind, count in unmatched.items() if count)
            report.problems.append(f"{counts} unmatched" if counts
                                   else "circuit pairs that do not match")
    elif None not in statuses:
        report.verdict = "match"

    # The deck's port check adds errors to a pair whose status stays a match.
    for level, message in _ENTRY.findall(text[section.start():]):
        if level in ("E", "error"):
            report.verdict = "mismatch"
            report.problems.append(message.replace("\\'", "'") or "an error with no description")
        else:
            report.warnings += 1
    for entry in lvs.each_log_entry():
        if entry.severity == db.LogEntryData.Error:
            report.verdict = "mismatch"
            report.problems.append(f"extraction: {entry.message}")
    return report


def decide(log, report, cell):
    """The Report of a match, when the deck's log or report says that the netlists match and
    neither says that they do not."""
    said = read_log(log)
    result = read_report(report, cell)
    if "mismatch" in (said, result.verdict):
        details = "; ".join(result.problems[:2]) or "the log says so, the report names nothing"
        if len(result.problems) > 2:
            details += f" and {len(result.problems) - 2} more"
        raise LvsError(f"netlists do not match ({details}), see {report}")
    if result.verdict != "match" and said != "match":
        raise LvsError("neither the deck's log nor its report says whether the netlists match, "
                       f"see {log}")
    return result


def _last_error(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "ERROR" in line or "Error" in line]
    line = (errors or lines or ["no output"])[-1]
    return re.sub(r"^.*\|\s*(?:-\s*)?", "", line)


def run(cell, layout, netlist, run_dir, timeout=600, kit=KIT):
    """Runs the kit's deck on cell in run_dir and returns the Report of a match."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise LvsError("PYTHON_EXE is not set; it names the Python that runs the kit's deck")
    deck = kit_root(kit) / DECK
    if not deck.is_file():
        raise LvsError(f"kit file missing: {deck}")
    layout, netlist, run_dir = Path(layout), Path(netlist), Path(run_dir)
    if not layout.is_file():
        raise LvsError(f"no layout {layout}")
    if not netlist.is_file():
        raise LvsError(f"no netlist {netlist}")

    # run_lvs.py names its outputs after the layout file up to the first dot. Old outputs
    # are removed first so that a run which writes nothing cannot be judged on them.
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = layout.name.split(".")[0]
    report, log = run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log"
    output_file = run_dir / "run_lvs.out"
    extracted = run_dir / f"{stem}_extracted.cir"
    for old in (report, log, output_file, extracted, *run_dir.glob("lvs_run_*.log")):
        old.unlink(missing_ok=True)

    command = [python, str(deck), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               "--run_mode=deep", f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    except OSError as error:
        raise LvsError(f"PYTHON_EXE {python} does not run ({error})") from None

    # run_lvs.py starts klayout through a shell, so a time-out ends the whole group.
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        raise LvsError(f"the kit's deck did not finish within {timeout:g} s") from None
    output_file.write_text(output)
    if process.returncode != 0:
        raise LvsError(f"run_lvs.py exited {process.returncode} ({_last_error(output)}), "
                       f"see {output_file}")

    return decide(log, report, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the kit's KLayout LVS deck on one cell.")
    parser.add_argument("cell")
    parser.add_argument("--layout", required=True, help="GDS holding the cell")
    parser.add_argument("--netlist", required=True, help="LVS netlist with .subckt CELL")
    parser.add_argument("--run-dir", required=True, help="folder for the deck's outputs")
    parser.add_argument("--timeout", type=float, default=600, help="seconds")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    try:
        report = run(args.cell, args.layout, args.netlist, args.run_dir, args.timeout, args.kit)
    except (LvsError, KitError, OSError) as error:
        print(f"klayout_lvs: {args.cell}: FAIL: {error}", file=sys.stderr)
        return 1
    warnings = f", {report.warnings} warnings" if report.warnings else ""
    print(f"klayout_lvs: {args.cell}: PASS: netlists match, {report.devices} devices{warnings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
