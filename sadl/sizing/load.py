"""The rppd load of dac8: segment shapes and their resistance at each corner from the kit's model."""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

from sadl.sizing.thesis import snap_um
from sadl.spice import read_figures, run
from sadl.tech import Tech, kit_root

MODEL = "rppd"
MISMATCH_LIBRARY = "resistors_mod_mismatch.lib"
# two lengths give each shape's head and body, since R = head + body * L
PROBE_L_UM = (2.0, 12.0)
CONFIRM_STEPS = 20


class LoadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shape:
    """One resistor: count segments of w_um by l_um in parallel."""

    w_um: float
    l_um: float
    count: int

    @property
    def area_um2(self):
        return self.count * self.w_um * self.l_um


@dataclass(frozen=True)
class Kit:
    min_w_um: float
    min_l_um: float
    current_a_per_um: float
    head_ohm_um: float
    tc1: float
    tc2: float
    tc1_head: float
    smm_rsh_pct_um: float
    smm_w_um: float
    smm_l_um: float


def _number(params, key):
    try:
        return float(params[key])
    except KeyError:
        raise LoadError(f"the kit's technology file has no {key}") from None
    except ValueError:
        raise LoadError(f"the kit's {key} is not a number: {params[key]!r}") from None


def _model_value(body, name, path):
    match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", body, re.M)
    if not match:
        raise LoadError(f"{path.name}: the {MODEL} model has no {name}")
    return float(match.group(1))


def rppd_sheet(res):
    """Sheet resistance of rppd in ohm per square at a resistor corner, from the kit."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    if not path.is_file():
        raise LoadError(f"no resistor corner library {path}")
    text = path.read_text()
    match = re.search(rf"^\.LIB res_{re.escape(res)}\s*$(.*?)^\.ENDL", text, re.M | re.S)
    if not match:
        raise LoadError(f"{path.name} has no corner res_{res}")
    value = re.search(r"\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", match.group(1))
    if not value:
        raise LoadError(f"{path.name}: no rsh_rppd in res_{res}")
    return float(value.group(1))


def read_kit(tech=None, library=None):
    """rppd limits, head resistance and temperature coefficients from the technology file, and
    the mismatch coefficients from the model library."""
    tech = tech or Tech()
    params = tech.params
    library = Path(library) if library else kit_root() / "libs.tech" / "ngspice" / "models" / MISMATCH_LIBRARY
    if not library.is_file():
        raise LoadError(f"no resistor mismatch library {library}")
    match = re.search(rf"^\.subckt\s+{MODEL}\b(.*?)^\.ends\s+{MODEL}\b", library.read_text(), re.M | re.S | re.I)
    if not match:
        raise LoadError(f"{library.name} has no .subckt {MODEL}")
    body = match.group(1)
    return Kit(
        min_w_um=tech.rule(f"{MODEL}_minW"),
        min_l_um=tech.rule(f"{MODEL}_minL"),
        # ipspec is in A per m of width, so the PCell's Imax is w * ipspec
        current_a_per_um=_number(params, f"{MODEL}G2_ipspec") * 1e-6,
        head_ohm_um=_number(params, f"{MODEL}_rzspec") * 1e6,
        tc1=_number(params, f"{MODEL}_tc1"),
        tc2=_number(params, f"{MODEL}_tc2"),
        tc1_head=_number(params, f"{MODEL}_rztc1"),
        smm_rsh_pct_um=_model_value(body, "smm_rsh", library),
        smm_w_um=_model_value(body, "smm_w", library),
        smm_l_um=_model_value(body, "smm_l", library),
    )


def deck(shapes, corner, current_a):
    """Each shape as one instance of count segments, fed the full-scale current; prints r_N."""
    lines = [f"* rppd load shapes at {corner.name}", f".lib cornerRES.lib res_{corner.res}",
             f".temp {corner.temp:g}"]
    for index, shape in enumerate(shapes):
        lines += [f"XR{index} a{index} 0 0 {MODEL} w={shape.w_um:g}e-6 l={shape.l_um:g}e-6 b=0 m={shape.count}",
                  f"I{index} 0 a{index} {current_a:g}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let r_{index} = v(a{index}) / {current_a:g}" for index in range(len(shapes))]
    lines += [f"print r_{index}" for index in range(len(shapes))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(shapes, corner, folder, current_a):
    """Resistance of each shape in ohm at the corner's resistor corner and temperature."""
    if not shapes:
        raise LoadError("no shapes to simulate")
    names = [f"r_{index}" for index in range(len(shapes))]
    text = run(deck(shapes, corner, current_a), Path(folder) / corner.name, f"load_{corner.name}")
    found = read_figures(text, names)
    values = [found[name] for name in names]
    if not all(value > 0 for value in values):
        raise LoadError(f"{corner.name}: a load shape reads no resistance: {values}")
    return values


def resistor_sigma(shape, kit):
    """Relative sigma of one resistor from the kit's local variation of sheet, width and length.

    The head resistance does not vary in the model, so taking the whole resistor as body errs
    high.
    """
    w, l = shape.w_um, shape.l_um
    segment = math.sqrt((kit.smm_rsh_pct_um / 100) ** 2 / (w * l) + (kit.smm_w_um / math.sqrt(l) / w) ** 2
                        + (kit.smm_l_um / math.sqrt(w) / l) ** 2)
    return segment / math.sqrt(shape.count)


def pair_sigma_limit(limit, samples, set_yield):
    """Largest sigma of P against N for which every one of samples falls within limit, in
    set_yield of the sets of samples."""
    if not (0 < set_yield < 1 and samples >= 1 and limit > 0):
        raise ValueError(f"no pair limit for {limit}, {samples} samples, yield {set_yield}")
    within = set_yield ** (1 / samples)
    return limit / NormalDist().inv_cdf((1 + within) / 2)


def _lines(widths, counts, corners, folder, current_a):
    """Head and body of every shape at every corner, from two lengths each."""
    shapes = [Shape(width, length, count) for width in widths for count in counts for length in PROBE_L_UM]
    fits = {}
    for corner in corners:
        values = resistances(shapes, corner, folder, current_a)
        for index in range(0, len(shapes), 2):
            short, long_ = values[index], values[index + 1]
            body = (long_ - short) / (PROBE_L_UM[1] - PROBE_L_UM[0])
            head = short - body * PROBE_L_UM[0]
            fits.setdefault((shapes[index].w_um, shapes[index].count), {})[corner.name] = (head, body)
    return fits


def plan_sigma_limit(plan):
    """The pair's sigma limit for the P against N row of the plan."""
    return pair_sigma_limit(plan["pair_limit_pct"] / 100, plan["pair_samples"], plan["pair_set_yield"])


def candidates(fits, allowed, plan, kit, current_a, sigma_limit, wiring=None):
    """Each shape's longest segment under the allowed R_L at every corner, with what it fails.

    fits is {(w_um, count): {corner: (head ohm, body ohm per um)}}, and wiring the allowance at
    each corner ({corner: ohm}, the plan's wiring_ohm at every corner when None). Returns the
    record of every candidate and the shapes that fail nothing.
    """
    wiring = wiring or dict.fromkeys(allowed, plan["wiring_ohm"])
    record, fitting = [], []
    for (width, count), lines in fits.items():
        missing = [name for name in allowed if name not in lines]
        if missing:
            raise LoadError(f"shape {width:g} um x {count}: no resistance at {', '.join(missing)}")
        length = min((allowed[name] - wiring[name] - head) / body for name, (head, body) in lines.items())
        length = snap_um(length, "down") if length > 0 else 0.0
        shape = Shape(width, length, count)
        failures = []
        if width < kit.min_w_um:
            failures.append(f"width {width:g} um under the kit's {kit.min_w_um:g} um")
        if length < kit.min_l_um:
            failures.append(f"length {length:g} um under the kit's {kit.min_l_um:g} um")
        density = current_a / (count * width)
        if density > kit.current_a_per_um:
            failures.append(f"{density * 1e3:.2f} mA/um over the kit's {kit.current_a_per_um * 1e3:g} mA/um")
        entry = {"w_um": width, "count": count, "l_um": length}
        if length > 0:
            pair = math.sqrt(2) * resistor_sigma(shape, kit)
            if pair > sigma_limit:
                failures.append(f"P against N sigma {pair * 100:.3f} percent over {sigma_limit * 100:.3f}")
            entry.update(pair_sigma_pct=pair * 100, area_um2=shape.area_um2)
        entry["failures"] = failures
        record.append(entry)
        if not failures:
            fitting.append(shape)
    return record, fitting


def least_area(shapes):
    """The shape of least area, the one of fewer segments on a tie."""
    if not shapes:
        raise LoadError("no segment shape of the plan fits the allowed R_L at every corner")
    return min(shapes, key=lambda shape: (shape.area_um2, shape.count))


def size(allowed, corners, plan, folder, current_a, kit, wiring=None):
    """The segment shape of least area whose resistance plus the wiring allowance stays at or
    under the allowed R_L at every corner, within the kit's current limit and the pair's sigma.

    allowed and wiring are {corner: ohm}, wiring by default the plan's wiring_ohm at every
    corner; plan holds segment_w_um, segments, wiring_ohm and the pair row. Returns the shape,
    {corner: ohm of the shape}, the record of every candidate and the pair's sigma limit.
    """
    wiring = wiring or dict.fromkeys(allowed, plan["wiring_ohm"])
    sigma_limit = plan_sigma_limit(plan)
    fits = _lines(plan["segment_w_um"], plan["segments"], corners, folder, current_a)
    record, fitting = candidates(fits, allowed, plan, kit, current_a, sigma_limit, wiring)
    shape = least_area(fitting)

    # the two-length line leaves out the model's field dependence, so the shape is run on its own
    for _ in range(CONFIRM_STEPS):
        values = {corner.name: resistances([shape], corner, Path(folder) / "confirm", current_a)[0]
                  for corner in corners}
        if all(values[name] + wiring[name] <= allowed[name] for name in values):
            return shape, values, record, sigma_limit
        shape = Shape(shape.w_um, snap_um(shape.l_um - 0.01, "down"), shape.count)
    raise LoadError(f"the shape {shape} does not confirm under the allowed R_L")


def hand_ratio(kit, head_fraction, kelvin_rise):
    """R at a temperature over R at 27 C, the body by tc1 and tc2 and the head by its own tc1."""
    body = 1 + kit.tc1 * kelvin_rise + kit.tc2 * kelvin_rise ** 2
    head = 1 + kit.tc1_head * kelvin_rise
    return (1 - head_fraction) * body + head_fraction * head
