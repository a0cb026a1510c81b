"""Hold and setup times of the switch cells at one corner, and the data window at the dac8 pins
from all three. S is fed by an ideal sink of the weight's full scale through its worst lane,
which is enough for the latch's timing."""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl import switch_bench as measure  # noqa: E402
from sadl.sizing import switch  # noqa: E402
from sadl.spice import SpiceError, bench_setup, run_in_folder  # noqa: E402
from sadl.wiring import write_at_temperature  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import switch as bench  # noqa: E402

HOLD_OFFSETS_PS = [0, 10, 20, 30, 40, 50, 60, 70, 80, 100, 120]
SETUP_OFFSETS_PS = [400, 200, 150, 120, 100, 80, 60, 50, 40, 30, 20, 10, 0]
LANDING_S = 5e-12
SPINE_ALLOWANCE_PS = 200
SETUP_MARGIN_PS = 50
PERIODS = 4


def deck(period, lane, unit_a):
    """Copies of every weight, one per data offset, with data toggling each period."""
    lines = ["* dac8 switch cells, data edge swept", ".include bench.inc",
             "Vdd vdd 0 {vdd}", "Vfs vfs 0 {vfs}",
             f"Vclk clk 0 pulse(0 {{vdd}} 0 {bench.EDGE_S:g} {bench.EDGE_S:g} {period / 2 - bench.EDGE_S:g} {period:g})"]
    probes, copies = ["v(clk)"], []
    for weight in switch.WEIGHTS:
        ohm, femto = lane[weight]
        for kind, offsets in (("h", HOLD_OFFSETS_PS), ("s", SETUP_OFFSETS_PS)):
            for offset in offsets:
                tag = f"{weight}{kind}{offset}"
                start = bench.EDGE_S / 2 + offset * 1e-12 if kind == "h" else period / 2 + bench.EDGE_S / 2 - offset * 1e-12
                edges = [n * period + start for n in range(1, PERIODS)]
                lines += [bench.data_source(f"d{tag}", f"d{tag}", edges, 0),
                          f"Xs{tag} d{tag} clk s{tag} p{tag} n{tag} vdd 0 {switch.cell_name(weight)}",
                          f"Vp{tag} vfs p{tag} 0", f"Vn{tag} vfs n{tag} 0",
                          f"Rlane{tag} s{tag} f{tag} {ohm:.6g}",
                          f"Cs{tag} s{tag} 0 {femto / 2:.6g}f", f"Cf{tag} f{tag} 0 {femto / 2:.6g}f",
                          f"Isink{tag} f{tag} 0 {weight * unit_a:.6g}"]
                probes.append(f"i(vp{tag})-i(vn{tag})")
                copies.append((weight, kind, offset))
    lines += [".control", "set num_threads=1", "option klu", f"tran 5p {PERIODS * period:g} 0 5p",
              "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, copies


def judge(path, probes, copies, period, vdd):
    """{weight: (hold_s, setup_s)} from the swept copies."""
    time, waves = measure.waveforms(path, probes)
    rising, falling = measure.clock_edges(time, waves["v(clk)"], vdd)
    windows = measure.periods(rising, period)
    result = {}
    for weight in switch.WEIGHTS:
        def moments(kind, offset):
            current = waves[probes[1 + copies.index((weight, kind, offset))]]
            return [t for each in measure.transitions(time, current, windows) for t in each]

        # hold: no transition between a clock rise and the next clock fall
        hold = None
        for offset in HOLD_OFFSETS_PS:
            early = [t for t in moments("h", offset)
                     if any(rise <= t < fall for rise, fall in zip(rising, falling) if fall > rise)]
            if not early:
                hold = offset * 1e-12
                break
        if hold is None:
            raise SpiceError(f"{weight} LSB: data still passes {HOLD_OFFSETS_PS[-1]} ps after CLK rise")

        # setup: every transition within LANDING_S of the settled-data delay
        reference = measure.delays(moments("s", SETUP_OFFSETS_PS[0]), falling)
        if not reference:
            raise SpiceError(f"{weight} LSB: no transition with settled data")
        nominal = sum(reference) / len(reference)
        setup = None
        for offset in SETUP_OFFSETS_PS:
            found = measure.delays(moments("s", offset), falling)
            if len(found) != len(reference) or measure.landing(found, nominal) > LANDING_S:
                break
            setup = offset * 1e-12
        if setup is None:
            raise SpiceError(f"{weight} LSB: late even with data {SETUP_OFFSETS_PS[0]} ps before CLK fall")
        result[weight] = (hold, setup)
    return result


def characterise(args):
    sizing = json.loads(bench.SIZING.read_text())
    cells = ["dac8_unit"] + [switch.cell_name(k) for k in switch.WEIGHTS]
    setup = bench_setup(bench.LIMITS, [Path(args.netlists) / f"{cell}.spice" for cell in cells],
                        args.corner, args.folder)
    if args.extracted:
        extracted = write_at_temperature(args.extracted, setup.corner.temp, setup.folder, setup.corner.res)
        setup = replace(setup, netlists=[extracted])
    array = write_at_temperature(args.array, setup.corner.temp, setup.folder / "array", setup.corner.res)
    lane = bench.lanes(array)
    period = 1 / sizing["cell"]["sample_rate_hz"]
    load = sizing["load"]["corners"][setup.corner.name]
    include = "\n".join([setup.header, f".param vfs={load['v_fs_v']:.6g}"]
                        + [f".include {path}" for path in setup.netlists]) + "\n"
    text, probes, copies = deck(period, lane, sizing["cell"]["unit_a"])
    run_in_folder(setup, text, "window", include)
    found = judge(setup.folder / "waves.txt", probes, copies, period, setup.corner.vdd)
    table = {str(weight): {"hold_ps": round(hold * 1e12, 1), "setup_ps": round(setup_s * 1e12, 1)}
             for weight, (hold, setup_s) in found.items()}
    out = setup.folder / "window_corner.json"
    source = "extracted" if args.extracted else "schematic"
    out.write_text(json.dumps({"corner": setup.corner.name, "netlists": source, "weights": table}, indent=1) + "\n")
    for weight, times in table.items():
        print(f"{setup.corner.name} {weight} LSB: hold {times['hold_ps']} ps, setup {times['setup_ps']} ps")


def combine(paths, output):
    """The window at the dac8 pins from every corner's worst hold and setup."""
    corners, sources = {}, set()
    for path in paths:
        table = json.loads(Path(path).read_text())
        corners[table["corner"]] = table["weights"]
        sources.add(table["netlists"])
    if set(corners) != {"tt", "ss_hot", "ff_cold"}:
        raise SpiceError(f"corners {sorted(corners)} given, tt, ss_hot and ff_cold needed")
    if len(sources) != 1:
        raise SpiceError(f"the corners were run on different netlists: {sorted(sources)}")
    hold = max(times["hold_ps"] for table in corners.values() for times in table.values())
    setup = max(times["setup_ps"] for table in corners.values() for times in table.values())
    window = {"generated": "by designs/dac8/bench/window.py from the runs of each corner; rerun it rather "
                           "than edit this file",
              "netlists": sources.pop(),
              "cells": corners,
              "pins": {"hold_ps": hold + SPINE_ALLOWANCE_PS, "setup_ps": setup + SETUP_MARGIN_PS,
                       "spine_allowance_ps": SPINE_ALLOWANCE_PS, "setup_margin_ps": SETUP_MARGIN_PS}}
    Path(output).write_text(json.dumps(window, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold and setup times of the switch cells.")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--array", default=str(ROOT / "build" / "signoff" / "dac8" / "netlists" / "dac8_array.spice"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--extracted", help="the extracted cells in one file, in place of --netlists")
    parser.add_argument("--combine", nargs="+")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    try:
        if args.combine:
            combine(args.combine, args.output or bench.WINDOW)
        else:
            characterise(args)
    except (OSError, KeyError, ValueError, SpiceError) as error:
        print(f"window.py: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
