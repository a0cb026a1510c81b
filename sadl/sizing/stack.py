"""Operating points of the dac8 current cell at a corner: unit source, cascode and one switch half.

The bias follows what dac8_bias must deliver. VBIAS gives one LSB in a lone source whose drain
sits at V_X, the source's own V_DSAT plus its margin at rest. The switch gate is at VDD, and V_OL
is the output level where the switch keeps its margin. VCAS is set in the stack itself, with the
output at V_OL and the gate at its lowest level, so that the source keeps its margin at rest, and
the VCAS window is where the source and the cascode both keep the bare margin. A PMOS feed device
carries one LSB from VDD into VCAS, as the bias replica's feed does. The cascode's drain sits the
budget's lane drop under S, as it does at the far end of its lane in the array.
"""

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from sadl.spice import SpiceError, read_figures, run

NMOS = "sg13_lv_nmos"
# V_OL is read off a 1 mV sweep, so margins are judged to 0.1 mV
MARGIN_RESOLUTION_V = 1e-4
PMOS = "sg13_lv_pmos"

# figures that every corner's run prints
FIGURES = [
    "vx", "vbias", "vcas", "vcas_low", "vcas_high", "feed_vds", "feed_vdsat",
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
    """Electrical conditions of the stack runs, with the error budget's allowances."""

    unit_a: float = 10e-6
    units: int = 255
    margin_v: float = 0.05
    vcas_allowance_v: float = 0.01
    gate_allowance_v: float = 0.005
    full_scale_allowance: float = 0.03
    bus_drop_v: float = 0.005
    lane_drop_v: float = 0.006
    frequency_hz: float = 100e6
    passes: int = 3
    vcas_step_v: float = 1e-3

    @property
    def rest_margin_v(self):
        """What the source and the cascode keep at rest, so that a VCAS error leaves the margin."""
        return self.margin_v + self.vcas_allowance_v

    @property
    def full_scale_a(self):
        return self.units * self.unit_a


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

    def window(self):
        """Room in the VCAS window below and above the VCAS that sizing sets."""
        return {"below": self["vcas"] - self["vcas_low"], "above": self["vcas_high"] - self["vcas"]}


def device_line(name, drain, gate, source, body, model, w, l):
    return f"X{name} {drain} {gate} {source} {body} {model} w={w:g}u l={l:g}u ng=1 m=1"


def deck(stack, corner, bench=Bench()):
    """ngspice deck for one corner. The switch margin sets V_OL, the source's rest margin VCAS."""
    unit = bench.unit_a
    margin = bench.margin_v
    rest = bench.rest_margin_v
    vdd = corner.vdd
    gate_low = vdd - bench.gate_allowance_v
    op = {name: f"@n.x{name}.n{NMOS}" for name in ("m1", "m2", "m3", "r1", "r2")}
    feed = f"@n.xrf.n{PMOS}"
    refine = "\n".join(f"""alter Vrd1 dc = $vxs
dc Vrg1 0.1 1.0 0.5m
meas dc vg1 when i(Vrd1)=-{unit}
set vg1s = "$&vg1"
alter Vrg1 dc = $vg1s
op
let vx = {op['r1']}[vdss] + {rest}
set vxs = "$&vx"
""" for _ in range(bench.passes))

    # V_OL moves VCAS through the cascode's V_DS and VCAS moves V_OL through the current
    settle = "\n".join(f"""alter Vc dc = $vcs
alter Vg dc = {vdd:g}
dc Vo {vdd:g} 0.2 -1m
let m3 = {op['m3']}[vsat]
meas dc v_ol when m3={margin} fall=1
set vols = "$&v_ol"
alter Vo dc = $vols
alter Vg dc = {gate_low:g}
dc Vc 0.1 {vdd:g} {bench.vcas_step_v:g}
let m1 = {op['m1']}[vsat]
meas dc vcas when m1={rest} rise=1
set vcs = "$&vcas"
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

* one LSB of the cell, the cascode's drain at the far end of its lane
{device_line('m1', 'x', 'vb', '0', '0', NMOS, stack.source_w, stack.source_l)}
{device_line('m2', 'd', 'vc', 'x', '0', NMOS, stack.cascode_w, stack.cascode_l)}
{device_line('m3', 'o', 'g', 's', '0', NMOS, stack.switch_w, stack.switch_l)}
Vlane s d {bench.lane_drop_v:g}
Vdd vdd 0 {vdd}
Vb vb 0 0.4
Vc vc 0 0.7
Vg g 0 {vdd}
Vo o 0 {vdd}

.control
set num_threads=1
save i(Vrd1) i(Vrd2) i(Vrdf) v(s) v(x) i(Vo) {op['m1']}[vsat] {op['m2']}[vsat] {op['m3']}[vsat]

* V_X and VBIAS
set vxs = 0.3
{refine}
let vbias = $vg1s
print vx vbias

* first VCAS from a lone cascode at V_X
alter Vrs2 dc = $vxs
let vd2 = vx + 0.3
set vd2s = "$&vd2"
alter Vrd2 dc = $vd2s
dc Vrg2 0.1 {vdd} 0.5m
meas dc vcas_first when i(Vrd2)=-{unit}
set vcs = "$&vcas_first"

* V_OL with the gate at VDD, VCAS with the gate at its lowest level
alter Vb dc = $vg1s
{settle}

* VCAS window at V_OL, where the source or the cascode keeps the bare margin
let m2 = {op['m2']}[vsat]
meas dc vcas_low when m1={margin} rise=1
meas dc vcas_high when m2={margin} fall=1
print vcas_low vcas_high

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

* levels with the output swept down from VDD
alter Vc dc = $vcs
alter Vg dc = {vdd:g}
alter Vo dc = {vdd:g}
dc Vo {vdd} 0.2 -1m
let io = -i(Vo)
let m3 = {op['m3']}[vsat]
meas dc v_ol when m3={margin} fall=1
set vols = "$&v_ol"
meas dc s_ol find v(s) at=$vols
meas dc i_ol find io at=$vols
meas dc s_top find v(s) at={vdd}
meas dc i_top find io at={vdd}

* source and cascode at rest, gate at its lowest level
alter Vo dc = $vols
alter Vg dc = {gate_low:g}
op
let vds_source = {op['m1']}[vds]
let vdsat_source = {op['m1']}[vdss]
let vds_cascode = {op['m2']}[vds]
let vdsat_cascode = {op['m2']}[vdss]
print vds_source vdsat_source vds_cascode vdsat_cascode

* devices at full scale, gate at VDD
alter Vg dc = {vdd:g}
op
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
print vds_switch vdsat_switch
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


def allowed_load(points, corners, bench=Bench()):
    """Largest R_L at each corner that keeps the switch's margin at full scale.

    The budget's full-scale current (nominal plus its allowance) and the bus drop both come off
    the swing from VDD down to V_OL. Returns ({corner: ohm}, the corner of the least).
    """
    if not points:
        raise ValueError("no operating points for the load")
    current = bench.full_scale_a * (1 + bench.full_scale_allowance)
    allowed = {}
    for point in points:
        swing = corners[point.corner].vdd - bench.bus_drop_v - point["v_ol"]
        if not swing > 0:
            raise ValueError(f"{point.corner}: V_OL {point['v_ol']:.3f} V leaves no swing for the load")
        allowed[point.corner] = swing / current
    return allowed, min(allowed, key=allowed.get)


def worst_margins(points):
    """For each device, the smallest margin over the corners and the corner where it falls."""
    worst = {}
    for point in points:
        for device, margin in point.margins().items():
            if device not in worst or margin < worst[device][0]:
                worst[device] = (margin, point.corner)
    return worst


def required(device, bench=Bench()):
    """Margin that a device must keep at full scale: the rest margin for source and cascode."""
    return bench.rest_margin_v if device in ("source", "cascode") else bench.margin_v


def check(points, bench=Bench(), feed_corner="ss_hot"):
    """Every margin and the VCAS window at every corner; the feed at its corner only.

    Returns a list of failures, empty when the stack fits.
    """
    if not points:
        raise ValueError("no operating points to check")
    failures = []
    for point in points:
        for device, margin in point.margins().items():
            if device == "feed" and point.corner != feed_corner:
                continue
            need = required(device, bench)
            if margin < need - MARGIN_RESOLUTION_V:
                failures.append(f"{point.corner}: {device} V_DS - V_DSAT is {margin * 1000:.0f} mV, "
                                f"under {need * 1000:.0f} mV")
        for side, room in point.window().items():
            if room < bench.vcas_allowance_v - MARGIN_RESOLUTION_V:
                failures.append(f"{point.corner}: VCAS window {room * 1000:.0f} mV {side} the set VCAS, "
                                f"under {bench.vcas_allowance_v * 1000:.0f} mV")
    return failures


_MEASURES = {
    "vg1": "no VBIAS up to 1 V gives one LSB in the source",
    "vcas_first": "no VCAS up to VDD gives one LSB in the cascode",
    "vcas": "no VCAS up to VDD gives the source its rest margin",
    "vcas_low": "no VCAS gives the source its margin",
    "vcas_high": "no VCAS leaves the cascode its margin",
    "vgf": "the feed device cannot carry one LSB into VCAS",
    "v_ol": "the switch never reaches its margin in the output sweep",
}


def _no_bias(message):
    for measure, words in _MEASURES.items():
        if f"meas dc {measure} " in message:
            return f"no bias point, {words}"
    return f"no bias point ({message.split(';')[0][:120]})"


def assess(candidate, corners, folder, bench=Bench(), feed_corner="ss_hot", first_failure=False):
    """Runs every corner and returns (points, failures).

    A corner where the replica finds no bias point (no VBIAS, VCAS or V_OL in the sweep) is a
    failure of the candidate, named with its corner, and has no point. With first_failure the
    runs stop at the first corner that fails, the feed corner first.
    """
    names = [corner.name for corner in corners]
    if first_failure:
        corners = sorted(corners, key=lambda corner: corner.name != feed_corner)
    points, failures = [], []
    for corner in corners:
        try:
            point = evaluate(candidate, corner, folder, bench)
        except SpiceError as error:
            failures.append(f"{corner.name}: {_no_bias(str(error))}")
        else:
            points.append(point)
            failures += check([point], bench, feed_corner)
        if failures and first_failure:
            break
    return sorted(points, key=lambda point: names.index(point.corner)), failures
