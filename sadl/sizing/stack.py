"""Operating points of the dac8 current cell at a corner: unit source, cascode and one switch half.

The bias follows what dac8_bias must deliver. VBIAS gives one LSB in a lone source whose drain
sits at V_X, and V_X is the source's own V_DSAT plus the margin. VCAS is V_X plus the V_GS of a
lone cascode at one LSB. A PMOS feed device carries one LSB from VDD into VCAS, as the bias
replica's feed does. The switch gate is at VDD and the output is swept down from VDD.
"""

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from sadl.spice import SpiceError, read_figures, run
from sadl.tech import kit_root

NMOS = "sg13_lv_nmos"
# V_OL is read off a 1 mV sweep, so margins are judged to 0.1 mV
MARGIN_RESOLUTION_V = 1e-4
PMOS = "sg13_lv_pmos"

# figures that every corner's run prints
FIGURES = [
    "vx", "vbias", "vcas", "feed_vds", "feed_vdsat",
    "v_ol", "s_ol", "s_top", "i_ol", "i_top",
    "vds_source", "vdsat_source", "vds_cascode", "vdsat_cascode", "vds_switch", "vdsat_switch",
    "gm_source", "gds_source", "gm_cascode", "gmb_cascode", "gds_cascode",
    "gm_switch", "gmb_switch", "gds_switch", "c_o1", "c_x", "c_s", "c_out",
    "z_dc", "z_half", "yr_half", "yi_half", "di_source", "di_cascode", "di_switch",
]


@dataclass(frozen=True)
class Stack:
    """Device sizes in um; the switch width is per LSB."""

    source_w: float
    source_l: float
    cascode_w: float
    cascode_l: float
    switch_w: float
    switch_l: float = 0.13
    feed_w: float = 4.0
    feed_l: float = 1.0

    def as_dict(self):
        return asdict(self)


@dataclass(frozen=True)
class Bench:
    """Electrical conditions of the stack runs."""

    unit_a: float = 10e-6
    units: int = 255
    margin_v: float = 0.05
    replica_margin_v: float = 0.06
    frequency_hz: float = 100e6
    passes: int = 3


@dataclass
class Point:
    corner: str
    figures: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.figures[name]

    def margins(self):
        """V_DS - V_DSAT of each device at full scale, and of the replica's feed device."""
        f = self.figures
        return {
            "source": f["vds_source"] - f["vdsat_source"],
            "cascode": f["vds_cascode"] - f["vdsat_cascode"],
            "switch": f["vds_switch"] - f["vdsat_switch"],
            "feed": f["feed_vds"] - f["feed_vdsat"],
        }


def device_line(name, drain, gate, source, body, model, w, l):
    return f"X{name} {drain} {gate} {source} {body} {model} w={w:g}u l={l:g}u ng=1 m=1"


def deck(stack, corner, bench=Bench()):
    """ngspice deck for one corner. The switch margin sets the full-scale low level V_OL."""
    unit = bench.unit_a
    margin = bench.margin_v
    replica_margin = bench.replica_margin_v
    vdd = corner.vdd
    op = {name: f"@n.x{name}.n{NMOS}" for name in ("m1", "m2", "m3", "r1", "r2")}
    feed = f"@n.xrf.n{PMOS}"
    refine = "\n".join(f"""alter Vrd1 dc = $vxs
dc Vrg1 0.1 1.0 0.5m
meas dc vg1 when i(Vrd1)=-{unit}
set vg1s = "$&vg1"
alter Vrg1 dc = $vg1s
op
let vx = {op['r1']}[vdss] + {replica_margin}
set vxs = "$&vx"
""" for _ in range(bench.passes))
    sensitivities = "".join(f"""let shifted = {base} + 1m
set shifteds = "$&shifted"
alter {source} dc = $shifteds
op
let di_{name} = (-i(Vo) - $i0s) / 1m
print di_{name}
alter {source} dc = {base}
""" for name, source, base in (("source", "Vb", "$vg1s"), ("cascode", "Vc", "$vcs"), ("switch", "Vg", f"{vdd:g}")))
    return f"""* dac8 stack at {corner.name}
{corner.model_lines()}
* source replica, drain at V_X
{device_line('r1', 'rd1', 'rg1', '0', '0', NMOS, stack.source_w, stack.source_l)}
Vrd1 rd1 0 0.3
Vrg1 rg1 0 0.5

* cascode replica, source at V_X
{device_line('r2', 'rd2', 'rg2', 'rs2', '0', NMOS, stack.cascode_w, stack.cascode_l)}
Vrd2 rd2 0 0.6
Vrg2 rg2 0 0.8
Vrs2 rs2 0 0.3

* feed device of the bias replica, VDD into VCAS
{device_line('rf', 'rdf', 'rgf', 'vdd', 'vdd', PMOS, stack.feed_w, stack.feed_l)}
Vrdf rdf 0 0.7
Vrgf rgf 0 0.5

* one LSB of the cell
{device_line('m1', 'x', 'vb', '0', '0', NMOS, stack.source_w, stack.source_l)}
{device_line('m2', 's', 'vc', 'x', '0', NMOS, stack.cascode_w, stack.cascode_l)}
{device_line('m3', 'o', 'g', 's', '0', NMOS, stack.switch_w, stack.switch_l)}
Vdd vdd 0 {vdd}
Vb vb 0 0.4
Vc vc 0 0.7
Vg g 0 {vdd}
Vo o 0 {vdd}

.control
set num_threads=1

* V_X and VBIAS
set vxs = 0.3
{refine}
let vbias = $vg1s
print vx vbias

* VCAS
alter Vrs2 dc = $vxs
let vd2 = vx + 0.3
set vd2s = "$&vd2"
alter Vrd2 dc = $vd2s
dc Vrg2 0.1 {vdd} 0.5m
meas dc vcas when i(Vrd2)=-{unit}
set vcs = "$&vcas"

* feed device into VCAS
alter Vrdf dc = $vcs
dc Vrgf {vdd} 0 -0.5m
meas dc vgf when i(Vrdf)={unit}
set vgfs = "$&vgf"
alter Vrgf dc = $vgfs
op
let feed_vds = {feed}[vds]
let feed_vdsat = {feed}[vdss]
print feed_vds feed_vdsat

* output swept down from VDD
alter Vb dc = $vg1s
alter Vc dc = $vcs
save v(s) v(x) i(Vo) {op['m1']}[vsat] {op['m2']}[vsat] {op['m3']}[vsat]
dc Vo {vdd} 0.2 -1m
let m3 = {op['m3']}[vsat]
let io = -i(Vo)
meas dc v_ol when m3={margin} fall=1
meas dc s_ol find v(s) when m3={margin} fall=1
meas dc i_ol find io when m3={margin} fall=1
meas dc s_top find v(s) at={vdd}
meas dc i_top find io at={vdd}
set vols = "$&v_ol"

* devices at full scale
alter Vo dc = $vols
op
let vds_source = {op['m1']}[vds]
let vdsat_source = {op['m1']}[vdss]
let vds_cascode = {op['m2']}[vds]
let vdsat_cascode = {op['m2']}[vdss]
let vds_switch = {op['m3']}[vds]
let vdsat_switch = {op['m3']}[vdss]
let gm_source = {op['m1']}[gm]
let gds_source = {op['m1']}[gds]
let gm_cascode = {op['m2']}[gm]
let gmb_cascode = {op['m2']}[gmb]
let gds_cascode = {op['m2']}[gds]
let gm_switch = {op['m3']}[gm]
let gmb_switch = {op['m3']}[gmb]
let gds_switch = {op['m3']}[gds]
let c_x = {op['m1']}[cjd] + {op['m1']}[cgdol] + {op['m2']}[cjs] + {op['m2']}[cgsol] + {op['m2']}[cgs]
let c_s = {op['m2']}[cjd] + {op['m2']}[cgdol] + {op['m3']}[cjs] + {op['m3']}[cgsol] + {op['m3']}[cgs]
print vds_source vdsat_source vds_cascode vdsat_cascode vds_switch vdsat_switch
print gm_source gds_source gm_cascode gmb_cascode gds_cascode gm_switch gmb_switch gds_switch
let c_o1 = {op['m1']}[cjd] + {op['m1']}[cgdol]
let c_out = {op['m3']}[cjd] + {op['m3']}[cgdol]
print c_o1 c_x c_s c_out

* output impedance at DC and at the test frequency
alter Vo ac = 1
ac lin 3 1k {bench.frequency_hz:g}
let admittance = -i(Vo)
let z_dc = 1 / mag(admittance[0])
let z_half = 1 / mag(admittance[2])
let yr_half = real(admittance[2])
let yi_half = imag(admittance[2])
print z_dc z_half yr_half yi_half
alter Vo ac = 0

* gate sensitivities at the top, for the mismatch budget
alter Vo dc = {vdd}
op
let i0 = -i(Vo)
set i0s = "$&i0"
{sensitivities}.endc
.end
"""


def evaluate(stack, corner, folder, bench=Bench()):
    """Runs one corner and returns its Point; ngspice trouble or a missing figure fails."""
    name = f"stack_{corner.name}"
    text = run(deck(stack, corner, bench), Path(folder) / corner.name, name)
    figures = read_figures(text, FIGURES)

    # The switch's own drain capacitance loads the output whether the cell is on or off, so it
    # is taken out of the cell's impedance at fs/2.
    omega = 2 * math.pi * bench.frequency_hz
    cell = complex(figures["yr_half"], figures["yi_half"] - omega * figures["c_out"])
    figures["z_half_cell"] = 1 / abs(cell)
    return Point(corner.name, figures)


def rppd_sheet(res):
    """Sheet resistance of rppd in ohm per square at a resistor corner, from the kit."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    if not path.is_file():
        raise SpiceError(f"no resistor corner library {path}")
    text = path.read_text()
    match = re.search(rf"^\.LIB res_{re.escape(res)}\s*$(.*?)^\.ENDL", text, re.M | re.S)
    if not match:
        raise SpiceError(f"{path.name} has no corner res_{res}")
    value = re.search(r"\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", match.group(1))
    if not value:
        raise SpiceError(f"{path.name}: no rsh_rppd in res_{res}")
    return float(value.group(1))


def load_resistance(points, corners, bench=Bench()):
    """Largest typical R_L that keeps the switch saturated at full scale at every corner.

    At each corner the drop is VDD - V_OL for the full-scale current, and the rppd load is
    then scaled back to the typical sheet resistance. Returns (ohm, limiting corner).
    """
    typical = rppd_sheet("typ")
    full_scale = bench.units * bench.unit_a
    allowed = {}
    for point in points:
        corner = corners[point.corner]
        drop = corner.vdd - point["v_ol"]
        allowed[point.corner] = drop / full_scale * typical / rppd_sheet(corner.res)
    worst = min(allowed, key=allowed.get)
    return allowed[worst], worst


def worst_margins(points):
    """For each device, the smallest margin over the corners and the corner where it falls."""
    worst = {}
    for point in points:
        for device, margin in point.margins().items():
            if device not in worst or margin < worst[device][0]:
                worst[device] = (margin, point.corner)
    return worst


def check(points, bench=Bench(), feed_corner="ss_hot"):
    """Every margin at every corner against the bench's margin; the feed at its corner only.

    Returns a list of failures, empty when the stack fits.
    """
    if not points:
        raise ValueError("no operating points to check")
    failures = []
    for point in points:
        for device, margin in point.margins().items():
            if device == "feed" and point.corner != feed_corner:
                continue
            if margin < bench.margin_v - MARGIN_RESOLUTION_V:
                failures.append(f"{point.corner}: {device} V_DS - V_DSAT is {margin * 1000:.0f} mV, "
                                f"under {bench.margin_v * 1000:.0f} mV")
    return failures


_MEASURES = {
    "vg1": "no VBIAS up to 1 V gives one LSB in the source",
    "vcas": "no VCAS up to VDD gives one LSB in the cascode",
    "vgf": "the feed device cannot carry one LSB into VCAS",
    "v_ol": "the switch never reaches its margin in the output sweep",
}


def _no_bias(message):
    for measure, words in _MEASURES.items():
        if f"meas dc {measure} " in message:
            return f"no bias point, {words}"
    return f"no bias point ({message.split(';')[0][:120]})"


def assess(candidate, corners, folder, bench=Bench(), feed_corner="ss_hot"):
    """Runs every corner and returns (points, failures).

    A corner where the replica finds no bias point (no VBIAS, VCAS or V_OL in the sweep) is a
    failure of the candidate, named with its corner, and has no point.
    """
    points, failures = [], []
    for corner in corners:
        try:
            points.append(evaluate(candidate, corner, folder, bench))
        except SpiceError as error:
            failures.append(f"{corner.name}: {_no_bias(str(error))}")
    if points:
        failures += check(points, bench, feed_corner)
    return points, failures
