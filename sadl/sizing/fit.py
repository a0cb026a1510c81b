"""First-order parameters of sg13_lv_nmos fitted to the kit's PSP model, after appendix A of
the thesis (Design of a High Speed Digital to Analog Converter)."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from sadl.sizing.mismatch import read_mismatch
from sadl.spice import SpiceError, load_corners, read_figures, run

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
FOLDER = ROOT / "build" / "fit"
COMMAND = "python -m sadl.sizing.fit -o designs/dac8/fit.json"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

DEVICE = "sg13_lv_nmos"
I_D = 10e-6
V_DS0 = 0.5
V_GT = 0.1
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0)
FIT_FROM_UM = 0.3
BODY_LENGTHS_UM = (0.13, 2.0)
BODY_WIDTH_UM = 2.0
V_SB = (0.0, 0.2, 0.4, 0.6)
PHI_V = 0.8
FIGURES = ("vth", "vgs", "ids", "gds", "cjd", "cgdol")

WIDTH_TOLERANCE = 1e-5
WIDTH_STEPS = 8


def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


def bench_deck(corner, devices, title):
    """One op of each (w_um, l_um, v_sb) device with V_DS = V_DS0 and V_GS - V_TH = V_GT."""
    lines = [f"* {title}", corner.model_lines().rstrip()]
    for index, (w_um, l_um, v_sb) in enumerate(devices):
        lines += [f"X{index} d{index} g{index} 0 b{index} {DEVICE} w={w_um:.7g}u l={l_um:g}u ng=1 m=1",
                  f"Vd{index} d{index} 0 {V_DS0:g}",
                  f"Vg{index} g{index} 0 0.5",
                  f"Vb{index} 0 b{index} {v_sb:g}"]

    # PSP's vth does not move with V_GS, so one op sets every gate
    control = ["set num_threads=1", "op"]
    for index in range(len(devices)):
        control += [f"let gate_{index} = @n.x{index}.n{DEVICE}[vth] + {V_GT:g}",
                    f"alter vg{index} dc = gate_{index}"]
    control.append("op")
    for index in range(len(devices)):
        control += [f"let {figure}_{index} = @n.x{index}.n{DEVICE}[{figure}]" for figure in FIGURES]
        control.append("print " + " ".join(f"{figure}_{index}" for figure in FIGURES))
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def parse_bench(text, count):
    names = [f"{figure}_{index}" for index in range(count) for figure in FIGURES]
    figures = read_figures(text, names)
    return [{figure: figures[f"{figure}_{index}"] for figure in FIGURES} for index in range(count)]


def measure(corner, devices, folder, name):
    deck = bench_deck(corner, devices, f"{DEVICE} at {corner.name}, {name}")
    points = parse_bench(run(deck, folder, name), len(devices))
    for (w_um, l_um, _), point in zip(devices, points):
        if abs(point["vgs"] - point["vth"] - V_GT) > 1e-6:
            raise SpiceError(f"{name}: W {w_um:g} um L {l_um:g} um not held at V_GT = {V_GT} V")
        if not point["ids"] > 0:
            raise SpiceError(f"{name}: W {w_um:g} um L {l_um:g} um carries no current")
    return points


def line_fit(x, y):
    """Least-squares y = a x + b -> (a, b, rms residual, largest |residual|, largest relative)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    a, b = np.polyfit(x, y, 1)
    residual = y - (a * x + b)
    return (float(a), float(b), float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual))),
            float(np.max(np.abs(residual / y))))


def size_for_current(corner, folder):
    """Widths carrying I_D at V_GT for each L, with a twin of twice the width for C_DS0."""
    # start from square law with k0 near 300 uA/V2
    widths = [max(0.15, 2 * I_D * l_um / (300e-6 * V_GT ** 2)) for l_um in LENGTHS_UM]
    for step in range(1, WIDTH_STEPS + 1):
        devices = ([(w_um, l_um, 0.0) for w_um, l_um in zip(widths, LENGTHS_UM)]
                   + [(2 * w_um, l_um, 0.0) for w_um, l_um in zip(widths, LENGTHS_UM)])
        points = measure(corner, devices, folder, f"width_{step}")
        sized, twins = points[:len(widths)], points[len(widths):]
        if all(abs(point["ids"] / I_D - 1) < WIDTH_TOLERANCE for point in sized):
            return widths, sized, twins
        widths = [w_um * I_D / point["ids"] for w_um, point in zip(widths, sized)]
    raise SpiceError(f"widths for {I_D * 1e6:g} uA not found in {WIDTH_STEPS} runs")


def first_order(corner, folder):
    widths, sized, twins = size_for_current(corner, folder)
    chosen = [index for index, l_um in enumerate(LENGTHS_UM) if l_um >= FIT_FROM_UM]

    # W = A L + B at constant current and overdrive (eq. A.3, A.4)
    a, b, rms, worst, relative = line_fit([LENGTHS_UM[i] for i in chosen], [widths[i] for i in chosen])
    k0 = 2 * I_D / (a * V_GT ** 2)
    width = {"a": significant(a), "b_um": significant(b), "l1_um": significant(b / a),
             "rms_residual_um": significant(rms), "max_residual_um": significant(worst),
             "max_residual_rel": significant(relative)}

    # lambda(L) = A L + B from R_O = L / (lambda I_D) (eq. A.5)
    lambdas = [l_um * point["gds"] / point["ids"] for l_um, point in zip(LENGTHS_UM, sized)]
    a_lambda, b_lambda, rms_lambda, worst_lambda, relative_lambda = line_fit(
        [LENGTHS_UM[i] for i in chosen], [lambdas[i] for i in chosen])
    channel = {"a_per_v": significant(a_lambda), "b_um_per_v": significant(b_lambda),
               "rms_residual_um_per_v": significant(rms_lambda),
               "max_residual_um_per_v": significant(worst_lambda),
               "max_residual_rel": significant(relative_lambda)}

    # drain capacitance C_DS = C_DS0 W + fixed, from the sized device and its twin
    capacitance = []
    for w_um, l_um, point, twin in zip(widths, LENGTHS_UM, sized, twins):
        single = point["cjd"] + point["cgdol"]
        double = twin["cjd"] + twin["cgdol"]
        per_um = (double - single) / w_um
        capacitance.append({"l_um": l_um, "c_ds0_f_per_um": significant(per_um),
                            "c_ds_fixed_f": significant(single - per_um * w_um),
                            "c_ds_f": significant(single), "at_w_um": significant(w_um)})

    sweep = [{"l_um": l_um, "w_um": significant(w_um), "v_th_v": significant(point["vth"]),
              "v_gs_v": significant(point["vgs"]), "i_d_a": significant(point["ids"]),
              "gds_s": significant(point["gds"]), "lambda_um_per_v": significant(lambda_um),
              "cjd_f": significant(point["cjd"]), "cgdol_f": significant(point["cgdol"]),
              "fitted": l_um >= FIT_FROM_UM}
             for l_um, w_um, point, lambda_um in zip(LENGTHS_UM, widths, sized, lambdas)]
    return {"k0_a_per_v2": significant(k0), "width_fit": width, "lambda_fit": channel,
            "c_ds0": capacitance, "sweep": sweep}


def body_effect(corner, folder):
    """V_TH = V_T0 + gamma (sqrt(phi + V_SB) - sqrt(phi)) per L, with phi held at PHI_V.

    Four points over 0.6 V carry too little curvature to fit phi as well; the residual shows
    what holding it costs.
    """
    devices = [(BODY_WIDTH_UM, l_um, v_sb) for l_um in BODY_LENGTHS_UM for v_sb in V_SB]
    points = measure(corner, devices, folder, f"body_{corner.name}")
    fits = {}
    for position, l_um in enumerate(BODY_LENGTHS_UM):
        thresholds = [point["vth"] for point in points[position * len(V_SB):(position + 1) * len(V_SB)]]
        root = [math.sqrt(PHI_V + v_sb) - math.sqrt(PHI_V) for v_sb in V_SB]
        gamma, v_t0, rms, worst, _ = line_fit(root, thresholds)
        fits[f"{l_um:g}"] = {"l_um": l_um, "v_t0_v": significant(v_t0),
                             "gamma_sqrt_v": significant(gamma), "rms_residual_v": significant(rms),
                             "max_residual_v": significant(worst),
                             "v_th_v": [significant(value) for value in thresholds]}
    return {"process": corner.process, "temp_c": corner.temp, "lengths": fits}


def characterise(folder=FOLDER, limits=LIMITS):
    folder = Path(folder)
    corners = load_corners(limits)
    for name in ("tt", "ss_hot", "ff_cold"):
        if name not in corners:
            raise SpiceError(f"{limits} has no corner {name}")
    mismatch = read_mismatch(DEVICE)
    first = first_order(corners["tt"], folder)

    return {
        "generated": (f"by sadl.sizing.fit, `{COMMAND}`, from the kit's {KIT_MODELS} "
                      f"and {mismatch.source.name}; rerun the command rather than edit this file"),
        "device": DEVICE,
        "kit_models": KIT_MODELS,
        "conditions": {"corner": "tt", "temp_c": corners["tt"].temp, "i_d_a": I_D, "v_ds0_v": V_DS0,
                       "v_gt_v": V_GT, "v_th_from": "PSP op vth", "fit_l_min_um": FIT_FROM_UM},
        **first,
        "threshold": {"w_um": BODY_WIDTH_UM, "v_ds_v": V_DS0, "v_gt_v": V_GT, "v_sb_v": list(V_SB),
                      "phi_v": PHI_V, "phi": "held, not fitted",
                      "corners": {name: body_effect(corners[name], folder)
                                  for name in ("tt", "ss_hot", "ff_cold")}},
        "mismatch": {"source": mismatch.source.name, "device": mismatch.device,
                     "a_vt_v_um": mismatch.a_vt, "a_beta_um": mismatch.a_beta,
                     "sigma_dw_um": mismatch.sigma_dw_um, "sigma_dl_um": mismatch.sigma_dl_um},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sadl.sizing.fit", description=__doc__)
    parser.add_argument("-o", "--output", required=True, type=Path)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="ngspice run folder")
    args = parser.parse_args(argv)
    try:
        result = characterise(args.folder)
    except RuntimeError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    args.output.write_text(json.dumps(result, indent=2) + "\n")
    print(f"k0 {result['k0_a_per_v2'] * 1e6:.1f} uA/V2, lambda {result['lambda_fit']['a_per_v']:.4g} L "
          f"+ {result['lambda_fit']['b_um_per_v']:.4g} um/V -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
