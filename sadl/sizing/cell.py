"""Sizing of a cascoded current cell with its switch, from a targets file to sizing.json."""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from sadl.sizing import bias, inl, load, stack, switch, thesis
from sadl.sizing.mismatch import read_mismatch
from sadl.spice import SpiceError, load_corners
from sadl.wiring import read_metal

GENERATED = ("by sadl.sizing.cell (`make sizing`) from designs/dac8/targets.toml and "
             "designs/dac8/fit.json; rerun the command rather than edit this file")
KIT_MIN_W_UM = 0.15
KIT_MIN_L_UM = 0.13
PASSES = 3
# allowances of the error budget and the range each may take
BUDGET = {"vcas_allowance_v": (0.0, 0.1), "full_scale_allowance": (0.0, 0.2), "bus_drop_v": (0.0, 0.1),
          "s_dip_v": (0.0, 0.2), "gate_allowance_v": (0.0, 0.1), "lane_drop_v": (0.0, 0.1)}


class SizingError(RuntimeError):
    pass


def _section(table, name, keys, path):
    part = table.get(name)
    if not isinstance(part, dict):
        raise SizingError(f"{path}: no [{name}] section")
    missing = [key for key in keys if key not in part]
    if missing:
        raise SizingError(f"{path}: [{name}] lacks {', '.join(missing)}")
    return part


def load_targets(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no targets file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for key in ("limits", "fit"):
        if key not in table:
            raise SizingError(f"{path}: no {key} = ...")
    _section(table, "cell", ["unit_a", "units", "sample_rate_hz"], path)
    _section(table, "linearity", ["inl_limit_lsb", "samples", "sets", "seed", "set_yield",
                                  "compression_inl_lsb"], path)
    _section(table, "headroom", ["margin_v", "feed_w_um", "feed_l_um",
                                 "feed_corner", "matching_corner", "source_gm_over_i_max"], path)
    budget = _section(table, "budget", list(BUDGET), path)
    for key, (least, most) in BUDGET.items():
        value = budget[key]
        if not isinstance(value, (int, float)) or not least <= value < most:
            raise SizingError(f"{path}: [budget] {key} = {value!r} is outside {least:g} to {most:g}")
    _section(table, "load", ["segment_w_um", "segments", "wiring_ohm", "pair_limit_pct", "pair_samples",
                             "pair_set_yield"], path)
    _section(table, "output", ["sfdr_dbc", "unit_current_tolerance"], path)
    try:
        switch.read_table(table.get("switch"))
    except switch.SwitchError as error:
        raise SizingError(f"{path}: {error}") from None
    _section(table, "search", ["switch_w_um", "source_aspect", "source_l_um", "cascode_l_um",
                               "cascode_w_um", "cascode_v_gt", "workers"], path)
    return table


def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no fit file {path}")
    try:
        fit = json.loads(path.read_text())
        k0 = float(fit["k0_a_per_v2"])
        slope = float(fit["lambda_fit"]["a_per_v"])
        offset = float(fit["lambda_fit"]["b_um_per_v"])
        c_ds0 = {float(entry["l_um"]): float(entry["c_ds0_f_per_um"]) for entry in fit["c_ds0"]}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: fit not read ({error!r})") from None
    if not (k0 > 0 and offset > 0 and c_ds0 and all(value > 0 for value in c_ds0.values())):
        raise SizingError(f"{path}: fit figures out of range")
    return {"k0": k0, "lambda_a": slope, "lambda_b": offset, "c_ds0": c_ds0}


def c_ds0_at(fit, l_um):
    """C_DS0 of the fitted length nearest to l_um."""
    nearest = min(fit["c_ds0"], key=lambda length: abs(length - l_um))
    return fit["c_ds0"][nearest]


def _bench(targets):
    budget = targets["budget"]
    return stack.Bench(unit_a=targets["cell"]["unit_a"], units=targets["cell"]["units"],
                       margin_v=targets["headroom"]["margin_v"],
                       vcas_allowance_v=budget["vcas_allowance_v"],
                       gate_allowance_v=budget["gate_allowance_v"],
                       full_scale_allowance=budget["full_scale_allowance"],
                       bus_drop_v=budget["bus_drop_v"],
                       lane_drop_v=budget["lane_drop_v"],
                       frequency_hz=targets["cell"]["sample_rate_hz"] / 2)


def _evaluate(job):
    candidate, corners, folder, bench = job
    return [stack.evaluate(candidate, corner, folder, bench) for corner in corners]


def _folder_name(candidate):
    return "_".join(f"{value:g}" for value in (candidate.source_w, candidate.source_l,
                                               candidate.cascode_w, candidate.cascode_l,
                                               candidate.switch_w))


def _gm_over_i(points, targets, bench):
    limit = targets["headroom"]["source_gm_over_i_max"]
    found = []
    for point in points:
        if point.corner == "tt":
            gm_over_i = point["di_source"] / bench.unit_a
            if gm_over_i > limit:
                found.append(f"tt: source gm/I is {gm_over_i:.1f} /V, over {limit:g} /V")
    return found


def _impedance_short(points, corners, targets, bench):
    """The unit's impedance at fs/2 from the AC run against what equation 2.3 needs at the
    largest R_L that the corner allows.

    The capacitance at S grows with the switch width, so a narrow switch is checked here too.
    """
    allowed, _ = stack.allowed_load(points, {corner.name: corner for corner in corners}, bench)
    found = []
    for point in points:
        needed = thesis.r_t_for_sfdr(targets["output"]["sfdr_dbc"], allowed[point.corner])
        r_t = point["z_half_cell"] / bench.units
        if r_t < needed:
            found.append(f"{point.corner}: R_T at fs/2 is {r_t:.0f} ohm, under {needed:.0f} ohm")
    return found


def failures(points, targets, bench):
    """Margins at every corner, the feed at its corner, and the source's gm/I at tt."""
    return stack.check(points, bench, targets["headroom"]["feed_corner"]) + _gm_over_i(points, targets, bench)


def _cascode_line(job):
    """Smallest cascode width at one length that fits, from the eq. 2.17 optimum upwards."""
    source, switch_w, length, fit, targets, corners, folder, bench = job
    search = targets["search"]
    c_o1 = c_ds0_at(fit, source[1]) * source[0]
    c_ds0 = c_ds0_at(fit, length)
    unit = bench.unit_a
    optimum = thesis.size_cascode(c_o1, search["cascode_v_gt"], c_ds0, unit, fit["k0"],
                                  fit["lambda_b"], fit["lambda_a"], l_min_um=length,
                                  w_min_um=KIT_MIN_W_UM)
    tried = []
    for width in [optimum.w_um] + [w for w in search["cascode_w_um"] if w > optimum.w_um]:
        candidate = stack.Stack(source[0], source[1], width, length, switch_w,
                                feed_w=targets["headroom"]["feed_w_um"],
                                feed_l=targets["headroom"]["feed_l_um"])
        points, problems = stack.assess(candidate, corners, Path(folder) / _folder_name(candidate), bench,
                                        targets["headroom"]["feed_corner"], first_failure=True)
        problems += _gm_over_i(points, targets, bench)
        if not problems:
            problems += _impedance_short(points, corners, targets, bench)
        tried.append({"cascode_w_um": width, "cascode_l_um": length, "failures": problems[:1]})
        if not problems:
            return {"candidate": candidate, "points": points, "optimum": optimum, "tried": tried,
                    "c_eq_f": float(thesis.drawn_c_eq_f(width, length, c_o1, c_ds0, unit, fit["k0"],
                                                        fit["lambda_b"], fit["lambda_a"]))}
    return {"candidate": None, "tried": tried, "optimum": optimum}


def least_c_eq(lines):
    """The fitting cascode line of least C_EQ, or None when no length fits."""
    fitting = [line for line in lines if line["candidate"] is not None]
    return min(fitting, key=lambda line: line["c_eq_f"]) if fitting else None


def search(targets, fit, corners, folder):
    """Narrowest switch first, then the highest source overdrive, then the cascode of least C_EQ.

    Returns the chosen line and a record of every candidate tried.
    """
    bench = _bench(targets)
    plan = targets["search"]
    order = [corners[name] for name in corners]
    record = []
    with ProcessPoolExecutor(max_workers=plan["workers"]) as pool:
        for switch_w in sorted(plan["switch_w_um"]):
            # every aspect of one switch width at once; the first aspect in order that fits wins
            aspects = sorted(plan["source_aspect"])
            jobs = [((thesis.snap_um(aspect * plan["source_l_um"]), plan["source_l_um"]), switch_w, length, fit,
                     targets, order, folder, bench)
                    for aspect in aspects for length in sorted(plan["cascode_l_um"])]
            lines = list(pool.map(_cascode_line, jobs))
            per_aspect = len(plan["cascode_l_um"])
            for index, aspect in enumerate(aspects):
                group = lines[index * per_aspect:(index + 1) * per_aspect]
                for line in group:
                    record.extend({"switch_w_um": switch_w, "source_aspect": aspect, **entry}
                                  for entry in line["tried"])
                best = least_c_eq(group)
                if best is not None:
                    return best, aspect, record
    first = next((entry["failures"][0] for entry in record if entry["failures"]), "none recorded")
    raise SizingError(f"the budget does not fit: no candidate of the search keeps every margin at every "
                      f"corner (first failure: {first})")


def _shares(point, candidate, mismatch, unit):
    """Each device's part of the unit's sigma(I)/I at one corner's operating point."""
    parts = {}
    devices = {"source": (candidate.source_w, candidate.source_l, "di_source", "gm_source"),
               "cascode": (candidate.cascode_w, candidate.cascode_l, "di_cascode", "gm_cascode"),
               "switch": (candidate.switch_w, candidate.switch_l, "di_switch", "gm_switch")}
    for name, (width, length, slope, gm) in devices.items():
        sigma_vt, sigma_beta = mismatch.sigma(width, length)
        sensitivity = point[slope] / unit
        parts[name] = thesis.DeviceShare(sigma_vt, sensitivity, sigma_beta, sensitivity * unit / point[gm])
    return parts


def size_source(best, aspect, targets, corners, folder, sigma_target, mismatch):
    """Source W and L for the budget left at the matching corner, then every corner again."""
    bench = _bench(targets)
    matching = targets["headroom"]["matching_corner"]
    order = [corners[name] for name in corners]
    candidate, points = best["candidate"], best["points"]
    for _ in range(PASSES):
        point = next(p for p in points if p.corner == matching)
        parts = _shares(point, candidate, mismatch, bench.unit_a)
        share = thesis.source_share(sigma_target, [parts["cascode"], parts["switch"]])
        gm_over_i = point["di_source"] / bench.unit_a
        width, length = thesis.source_size_um(share, gm_over_i, aspect, mismatch.a_vt, mismatch.a_beta)
        while _source_sigma(mismatch, width, length, gm_over_i) > share:
            length = thesis.snap_um(length + 0.01)
            width = thesis.snap_um(aspect * length)
        if (width, length) == (candidate.source_w, candidate.source_l):
            break
        candidate = replace(candidate, source_w=width, source_l=length)
        points = _evaluate((candidate, order, Path(folder) / ("final_" + _folder_name(candidate)), bench))
    problems = failures(points, targets, bench) + _impedance_short(points, order, targets, bench)
    if problems:
        raise SizingError("the sized source breaks the stack: " + "; ".join(problems))
    point = next(p for p in points if p.corner == matching)
    parts = _shares(point, candidate, mismatch, bench.unit_a)
    return candidate, points, parts


def _source_sigma(mismatch, width, length, gm_over_i):
    sigma_vt, sigma_beta = mismatch.sigma(width, length)
    return math.hypot(gm_over_i * sigma_vt, sigma_beta)


def impedance(points, r_l, targets, bench):
    """Eq. 2.14 on each corner's operating point at DC and fs/2, against eq. 2.3's need at the
    corner's R_L ({corner: ohm})."""
    result = {}
    for point in points:
        needed = thesis.r_t_for_sfdr(targets["output"]["sfdr_dbc"], r_l[point.corner])
        figures = {}
        for label, frequency in (("dc", 1e3), ("half", bench.frequency_hz)):
            z_unit = thesis.unit_impedance(frequency, 1 / point["gds_source"], point["c_x"],
                                           point["gm_cascode"], 1 / point["gds_cascode"], point["c_s"],
                                           point["gm_switch"], 1 / point["gds_switch"],
                                           gmb2=point["gmb_cascode"], gmb3=point["gmb_switch"])
            r_t = float(thesis.full_scale_resistance(z_unit, bench.units))
            figures[f"z_{label}_ohm"] = float(abs(z_unit))
            figures[f"r_t_{label}_ohm"] = r_t
            figures[f"sfdr_{label}_dbc"] = thesis.sfdr_db(r_t, r_l[point.corner])
        figures["needed_r_t_ohm"] = needed
        result[point.corner] = figures
    return result


def rows(r_l, targets, bench):
    """Limits of the unit bench's rows, from the tolerance and the compression share of INL, at
    the largest R_L of any corner."""
    tolerance = targets["output"]["unit_current_tolerance"]
    unit = bench.unit_a
    compression = targets["linearity"]["compression_inl_lsb"] * 4 / bench.units
    swing = r_l * bench.units * unit
    return {
        "unit_current_ua": {"min": round(unit * (1 - tolerance) * 1e6, 4),
                            "max": round(unit * (1 + tolerance) * 1e6, 4)},
        "unit_compression_pct": {"max": round(compression * 100, 4)},
        "unit_rout_mohm": {"min": round(swing / (compression * unit) / 1e6, 3)},
        "unit_zhalf_kohm": {"min": round(bench.units * thesis.r_t_for_sfdr(
            targets["output"]["sfdr_dbc"], r_l) / 1e3, 2)},
    }


def size_load(points, corners, targets, folder, bench):
    """The rppd shape for the R_L that each corner allows, and the load's part of sizing.json.

    Returns ({corner: sized R_L}, figures), where the sized R_L is the shape's resistance from
    the kit's model plus the wiring allowance. The allowance is metal at 27 C, so it is taken at
    each corner's temperature by the kit's model of wiring.
    """
    plan = targets["load"]
    allowed, _ = stack.allowed_load(points, corners, bench)
    current = bench.full_scale_a * (1 + bench.full_scale_allowance)
    kit = load.read_kit()
    order = [corners[name] for name in corners]
    wiring = {corner.name: plan["wiring_ohm"] * read_metal(corner.res).factor(corner.temp) for corner in order}
    try:
        shape, values, record, sigma_limit = load.size(allowed, order, plan, Path(folder) / "load", current, kit,
                                                       wiring)
    except load.LoadError as error:
        raise SizingError(f"load: {error}") from None
    r_l = {name: value + wiring[name] for name, value in values.items()}
    limiting = min(r_l, key=lambda name: allowed[name] - r_l[name])
    per_corner = {}
    for name, ohms in r_l.items():
        vdd = corners[name].vdd
        per_corner[name] = {
            "r_l_ohm": ohms, "shape_ohm": values[name], "wiring_ohm": wiring[name], "allowed_ohm": allowed[name],
            "v_fs_v": vdd - ohms * bench.full_scale_a,
            "v_ol_budget_v": vdd - bench.bus_drop_v - ohms * current,
        }
    return r_l, {
        "model": load.MODEL,
        "segment": {"w_um": shape.w_um, "l_um": shape.l_um, "count": shape.count},
        "wiring_ohm_27c": plan["wiring_ohm"],
        "full_scale_a": bench.full_scale_a,
        "budget_current_a": current,
        "limiting_corner": limiting,
        "corners": per_corner,
        "area_um2": shape.area_um2,
        "current_density_ma_per_um": current / (shape.count * shape.w_um) * 1e3,
        "kit_current_limit_ma_per_um": kit.current_a_per_um * 1e3,
        "pair_sigma_pct": 100 * math.sqrt(2) * load.resistor_sigma(shape, kit),
        "pair_sigma_limit_pct": 100 * sigma_limit,
        "shapes": record,
    }


def switch_cells(targets, pair_w, pair_l):
    """Device sizes of the switch cells of every weight, from [switch] and the 1 LSB pair."""
    try:
        return switch.sizes(targets.get("switch"), pair_w, pair_l)
    except switch.SwitchError as error:
        raise SizingError(f"targets: {error}") from None


def bias_cell(targets, candidate, unit_a):
    """Device sizes of dac8_bias and the IREF it sinks, from [bias] and the unit's devices."""
    unit = bias.Unit(candidate.source_w, candidate.source_l, candidate.cascode_w, candidate.cascode_l)
    try:
        return (bias.sizes(targets.get("bias"), unit, candidate.feed_w, candidate.feed_l),
                bias.iref_a(targets.get("bias"), unit_a))
    except bias.BiasError as error:
        raise SizingError(f"targets: {error}") from None


def size(targets_path, folder):
    targets = load_targets(targets_path)
    root = Path(targets_path).resolve().parents[2]
    corners = load_corners(root / targets["limits"])
    fit = load_fit(root / targets["fit"])
    for name in (targets["headroom"]["feed_corner"], targets["headroom"]["matching_corner"], "tt"):
        if name not in corners:
            raise SizingError(f"corner {name} is not in {targets['limits']}")
    mismatch = read_mismatch("sg13_lv_nmos")
    bench = _bench(targets)

    # unit sigma for the two Monte Carlo rows
    linearity = targets["linearity"]
    score = inl.pick_unit_sigma(linearity["set_yield"], linearity["sets"], linearity["samples"],
                                linearity["seed"], linearity["inl_limit_lsb"])
    sigma_target = score.unit_sigma

    best, aspect, record = search(targets, fit, corners, folder)
    candidate, points, parts = size_source(best, aspect, targets, corners, folder, sigma_target, mismatch)
    r_l, load_figures = size_load(points, corners, targets, folder, bench)
    unit_sigma = thesis.unit_sigma(parts.values())
    bias_sizes, iref = bias_cell(targets, candidate, bench.unit_a)
    return {
        "generated": GENERATED,
        "cells": {
            "dac8_unit": {"M1": {"w": candidate.source_w, "l": candidate.source_l},
                          "M2": {"w": candidate.cascode_w, "l": candidate.cascode_l}},
            "dac8_switch": {"M1": {"w": candidate.switch_w, "l": candidate.switch_l},
                            "M2": {"w": candidate.switch_w, "l": candidate.switch_l}},
            **switch_cells(targets, candidate.switch_w, candidate.switch_l),
            bias.CELL: bias_sizes,
        },
        "cell": {"unit_a": bench.unit_a, "units": bench.units,
                 "sample_rate_hz": targets["cell"]["sample_rate_hz"]},
        "budget": {"margin_v": bench.margin_v, "rest_margin_v": bench.rest_margin_v,
                   **{key: targets["budget"][key] for key in BUDGET}},
        "load": load_figures,
        "reference": {"iref_a": iref},
        "bias": {p.corner: {"vbias_v": p["vbias"], "vcas_v": p["vcas"], "vx_v": p["vx"],
                            "vcas_window_v": [p["vcas_low"], p["vcas_high"]]} for p in points},
        "stack": {p.corner: {"v_ol_v": p["v_ol"], "s_v": p["s_ol"], "s_top_v": p["s_top"],
                             "unit_current_a": p["i_ol"], "top_current_a": p["i_top"],
                             "z_dc_ohm": p["z_dc"], "z_half_ohm": p["z_half"],
                             "z_half_cell_ohm": p["z_half_cell"],
                             "margins_v": p.margins()} for p in points},
        "feed": {"w_um": candidate.feed_w, "l_um": candidate.feed_l,
                 "corner": targets["headroom"]["feed_corner"]},
        "matching": {
            "corner": targets["headroom"]["matching_corner"],
            "unit_sigma_target": sigma_target,
            "score": {"sets_passing": score.passing, "worst_row_passing": score.worst_passing,
                      "mean_3sigma_row_passing": score.mean_3sigma_passing,
                      "largest_inl_mean_lsb": score.inl_mean, "largest_inl_spread_lsb": score.inl_spread},
            "unit_sigma": unit_sigma,
            "shares": {name: thesis.unit_sigma([part]) for name, part in parts.items()},
            "source_gm_over_i": parts["source"].vt_sensitivity_per_v,
            "a_vt_v_um": mismatch.a_vt, "a_beta_um": mismatch.a_beta,
        },
        "cascode": {"w_um": candidate.cascode_w, "l_um": candidate.cascode_l, "c_eq_f": best["c_eq_f"],
                    "eq_2_17_w_um": best["optimum"].w_um, "eq_2_17_l_um": best["optimum"].l_um,
                    "eq_2_17_c_eq_f": best["optimum"].c_eq_f},
        "source_aspect": aspect,
        "output_impedance": impedance(points, r_l, targets, bench),
        "rows": rows(max(r_l.values()), targets, bench),
        "search": record,
    }


def _rounded(value):
    """Six significant digits, so the committed file stays readable."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the dac8 current cell.")
    parser.add_argument("targets")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--folder", default="build/sizing")
    args = parser.parse_args(argv)
    try:
        result = size(args.targets, args.folder)
    except (SizingError, SpiceError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(json.dumps(_rounded(result), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
