"""Writes doc/hand_analysis.rst: each hand figure beside the ngspice figure for the same case.

    python3 -m posboost.analysis.report OUTPUT [RUN_FOLDER]
"""

import string
import subprocess
import sys
import tempfile
from pathlib import Path

from . import cases, decoder, devices, kit, memory, pump, recorded, sizing

TEMPLATE = Path(__file__).with_name("hand_analysis.rst.in")
CHECK_CORNERS = ("tt_3v0", "ff_3v0")
DISTURB_LENGTHS = (0.5, 1.0, 4.0)


def provenance(root=kit.ROOT):
    """The commit of the sources, and whether the checkout differs from it outside the generated page."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                 ":(exclude)doc/hand_analysis.rst"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {commit}" + (" with uncommitted changes" if status else "")


def reference():
    """The reference's printed results and what the functions give for the same inputs."""
    s1_stage = decoder.Stage("I1", 1, 2.0, 2)
    stages = [s1_stage, decoder.Stage("NAND", 2, decoder.balanced_alpha(2, 1, series_n=2), 1), decoder.Stage("I2", 1, 2.0)]
    s1 = decoder.first_size(s1_stage, 4e-15, 0.25e-15)
    sizes, _ = decoder.equal_delay(stages, s1, 0.25e-15, 20e-15)
    return [
        ("Ex. 2.1, dVBL from 60 fF on 7500 fF at 2.5 V", "-20 mV", f"{memory.share(60e-15, 7500e-15, 0, 2.5) * 1e3:.2f} mV"),
        ("Ex. 2.2, time for 100 mV at 10 fA", "0.6 s", f"{memory.retention_time(60e-15, 10e-15, 0.1):.3f} s"),
        ("Ex. 2.3, stored level under body effect", "1.81 V",
         f"{memory.stored_high(3.0, 3.0, 0.8, 0.5, 0.6):.3f} V (other root {memory.stored_roots(3.0, 3.0, 0.8, 0.5, 0.6)[1]:.3f} V)"),
        ("Ex. 2.4, coupling step", "-1.71 V", f"{memory.coupling_step(0.57, 0.43, -3.0):.3f} V"),
        ("Ex. 1, part 3, S1", "5.33", f"{sizes[0]:.3f}"),
        ("Ex. 1, part 3, S_NAND", "9.48", f"{sizes[1]:.3f}"),
        ("Ex. 1, part 3, S2", "11.24", f"{sizes[2]:.3f}"),
    ]


def collect(folder):
    """Every figure of the page; each ngspice run has its own folder below `folder`."""
    folder = Path(folder)
    corners = kit.corners()
    figures, leakage = [], {}
    for corner in corners:
        here = folder / corner.name
        device = devices.pass_device(corner, here)
        chain = devices.chain_devices(corner, here, (corner.vdd, sizing.VPP_LOW))
        total, junction = devices.leakage(corner, here, corner.vdd, corner.vdd / 2)
        leakage[corner.name] = (total, junction, devices.off_current(corner, here, corner.vdd, DISTURB_LENGTHS))
        figures.append(sizing.CornerFigures(corner, device, chain, total))
    by_name = {figure.corner.name: figure for figure in figures}

    # storage: the bit line is estimated at the quarter's size and sized at the plan's upper end when larger
    estimate = {figure.corner.name: sizing.bit_line(figure, 2 * sizing.CAPM_MIN) for figure in figures}
    c_sizing = max(sizing.BIT_LINE_HIGH, max(sum(parts.values()) for parts, _ in estimate.values()))
    sides, binding, side = sizing.storage(figures, c_sizing)
    estimate = {figure.corner.name: sizing.bit_line(figure, side) for figure in figures}
    storage_rows = []
    for figure in figures:
        c_cell = kit.mim_capacitance(side, side, figure.corner.passives)
        one, zero, levels = sizing.reads(figure, c_cell, c_sizing)
        storage_rows.append((figure.corner.name, c_cell, levels, one, zero,
                             sizing.retention_time(figure, c_cell, c_sizing)))

    # a '1' in an unselected row while its bit line sits at 0 V, as during another row's restore of a '0'
    disturb = {}
    for figure in figures:
        c_cell = kit.mim_capacitance(side, side, figure.corner.passives)
        held = sizing.CornerFigures(figure.corner, figure.device, figure.chain,
                                    leakage[figure.corner.name][2][DISTURB_LENGTHS[0]])
        disturb[figure.corner.name] = sizing.retention_time(held, c_cell, c_sizing)

    checks = {}
    for name in CHECK_CORNERS:
        checks[name] = cell_checks(by_name[name], folder / name / "checks", side, c_sizing)

    # word lines and their chain, every corner
    chains = {}
    for figure in figures:
        corner = figure.corner
        parts, length = sizing.word_line(figure, side)
        c_word_line = sum(parts.values())
        equal, drawn, widths = sizing.word_line_chain(figure.chain, corner.vdd, sizing.VPP_LOW, c_word_line)
        simulated = cases.chain(corner, folder / corner.name / "chain", widths, sizing.COMPLEMENT, corner.vdd,
                                sizing.VPP_LOW, equal[0][0].wire, c_word_line, sizing.ADDRESS_FANOUT - 1)
        chains[corner.name] = {"parts": parts, "length": length, "c_word_line": c_word_line, "equal": equal,
                               "drawn": drawn, "widths": widths, "simulated": simulated}

    # pump
    design = sizing.PumpDesign()
    pump_rows = {corner.name: sizing.pump_corner(design, corner) for corner in corners}
    fast = by_name["ff_3v6"].corner
    drawn_stages, drawn_sizes, _ = chains["ff_3v6"]["drawn"]
    loads = decoder.loads(drawn_stages, drawn_sizes, by_name["ff_3v6"].chain.c_unit, chains["ff_3v6"]["c_word_line"])
    word_line_charge = (loads[-1] + loads[-2]) * sizing.VPP_REGULATED
    budget = sizing.ripple_budget(design, fast, word_line_charge, pump_rows["ff_3v6"]["ideal_step"])
    slow = by_name["ss_3v0"].corner
    noisy = slow.vdd - 0.15
    capacity = {vpp: sizing.capacity(design, slow, noisy, vpp, word_line_charge) for vpp in (sizing.VPP_LOW, 5.1)}
    c_fly = kit.mim_capacitance(design.c_fly_drawn, design.c_fly_drawn, slow.passives) + design.c_wiring
    load = capacity[5.1]["load"]
    settles = pump.vpp_at_load(load, design.f_min, c_fly, noisy, design.c_parasitic)

    return {"figures": figures, "leakage": leakage, "estimate": estimate, "c_sizing": c_sizing, "sides": sides,
            "binding": binding, "side": side, "storage": storage_rows, "disturb": disturb, "checks": checks, "chains": chains,
            "design": design, "pump": pump_rows, "budget": budget, "word_line_charge": word_line_charge,
            "capacity": capacity, "noisy_vdd": noisy, "settles": settles}


def cell_checks(figure, folder, side, c_bitline):
    """The cell's hand figures and ngspice runs of the same circuit at one corner."""
    corner, device = figure.corner, figure.device
    c_cell = kit.mim_capacitance(side, side, corner.passives)
    node, line = c_cell + device.c_junction, c_bitline + device.c_junction
    vbl = corner.vdd / 2
    vt_read = memory.threshold(vbl, device.vt0, device.gamma, device.phi2)
    found = {"c_cell": c_cell}

    hand_kick = memory.kick(device.c_channel, device.c_overlap, sizing.VPP_HIGH, vbl, vt_read, line, node)
    found["kick"] = (hand_kick, cases.read(corner, folder, c_cell, c_bitline, vbl, vbl, sizing.VPP_HIGH, "kick"))
    found["zero read"] = (memory.read_step(node, line, 0.0, vbl, hand_kick),
                          cases.read(corner, folder, c_cell, c_bitline, 0.0, vbl, sizing.VPP_HIGH, "zero"))
    low_kick = memory.kick(device.c_channel, device.c_overlap, sizing.VPP_LOW, vbl, vt_read, line, node)
    found["one read"] = (memory.read_step(node, line, corner.vdd, vbl, low_kick),
                         cases.read(corner, folder, c_cell, c_bitline, corner.vdd, vbl, sizing.VPP_LOW, "one"))

    c_node, c_coupling = 10e-15, 10e-15 * 0.57 / 0.43
    found["coupling"] = (memory.coupling_step(c_coupling, c_node, -3.0),
                         cases.coupling(corner, folder, c_coupling, c_node, 3.0, 0.0, 1.81))

    one = memory.stored_high(sizing.VPP_LOW, corner.vdd, device.vt0, device.gamma, device.phi2)
    vt_one = memory.threshold(one, device.vt0, device.gamma, device.phi2)
    end, after = cases.write(corner, folder, c_cell, corner.vdd, sizing.VPP_LOW, name="write_one")
    found["stored one"] = (one, end)
    high = max(sizing.HIGH_SUPPLY, corner.vdd)
    found["stored one, high supply"] = (memory.stored_high(sizing.VPP_LOW, high, device.vt0, device.gamma, device.phi2),
                                        cases.write(corner, folder, c_cell, high, sizing.VPP_LOW, name="write_high")[0])
    found["one fall"] = (memory.fall_step(device.c_overlap, node, one, vt_one, sizing.VPP_LOW),
                         memory.fall_step(device.c_overlap, node, one, vt_one, sizing.VPP_LOW, device.c_channel, 1.0),
                         after - end)
    end, after = cases.write(corner, folder, c_cell, 0.0, sizing.VPP_LOW, v_start=corner.vdd, name="write_zero")
    found["zero fall"] = (memory.fall_step(device.c_overlap, node, 0.0, device.vt0, sizing.VPP_LOW),
                          memory.fall_step(device.c_overlap, node, 0.0, device.vt0, sizing.VPP_LOW, device.c_channel,
                                           1.0),
                          after - end)

    levels = sizing.cell_levels(figure, c_cell, c_bitline)
    short = memory.retention_time(node, figure.leakage, 0.1)
    found["retention 100 mV"] = (short, cases.retention(corner, folder / "short", c_cell, levels["one"], vbl, 0.1,
                                                        3 * short))
    whole = sizing.retention_time(figure, c_cell, c_bitline)
    found["retention"] = (whole, cases.retention(corner, folder / "whole", c_cell, levels["one"], vbl,
                                                 levels["one"] - sizing.read_limit(levels), 3 * whole))
    found["mim"] = (c_cell, cases.mim(corner, folder, side))
    return found


def _table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def _ff(value):
    return f"{value * 1e15:.2f}"


def _mv(value):
    return f"{value * 1e3:.1f}"


def _span(values, form):
    low, high = form(min(values)), form(max(values))
    return low if low == high else f"{low} to {high}"


def _ratio(simulated, hand):
    return f"{simulated / hand:.2f}" if hand else "-"


def render(data, source):
    figures = data["figures"]
    values = {"source": source}
    values["reference"] = _table(("case", "printed", "computed"), reference(), (50, 15, 35))

    values["devices"] = _table(
        ("corner", "vt0 (V)", "gamma (V^0.5)", "2 phi_F (V)", "overlap (fF)", "channel (fF)", "junction (fF)"),
        [(f.corner.name, f"{f.device.vt0:.3f}", f"{f.device.gamma:.3f}", f"{f.device.phi2:.3f}", _ff(f.device.c_overlap),
          _ff(f.device.c_channel), _ff(f.device.c_junction)) for f in figures])
    values["leakage"] = _table(
        ("corner", "cell at VDD, bit line at VDD/2 (fA)", "junction alone (fA)"),
        [(f.corner.name, f"{data['leakage'][f.corner.name][0] * 1e15:.1f}",
          f"{data['leakage'][f.corner.name][1] * 1e15:.1f}") for f in figures], (34, 33, 33))
    values["disturb"] = _table(
        ("corner", *(f"L = {length:g} um (pA)" for length in DISTURB_LENGTHS), "time to the read limit, L = 0.5 um (us)"),
        [(name, *(f"{data['leakage'][name][2][length] * 1e12:.2f}" for length in DISTURB_LENGTHS),
          f"{time * 1e6:.0f}") for name, time in data["disturb"].items()])
    values["currents"] = _table(
        ("corner", "nFET at VDD (uA)", "pFET at VDD (uA)", "nFET at 4.8 V (uA)", "pFET at 4.8 V (uA)",
         "gate per square (fF)", "drain per square (fF)"),
        [(f.corner.name, f"{f.chain.current_n[f.corner.vdd] * 1e6:.1f}", f"{f.chain.current_p[f.corner.vdd] * 1e6:.1f}",
          f"{f.chain.current_n[sizing.VPP_LOW] * 1e6:.1f}", f"{f.chain.current_p[sizing.VPP_LOW] * 1e6:.1f}",
          _ff(f.chain.c_unit), _ff(f.chain.c_drain)) for f in figures])

    tt = figures[0].corner.name
    parts, length = data["estimate"][tt]
    values["bit_line"] = _table(("part", "capacitance (fF)"),
                                [(name, _ff(value)) for name, value in parts.items()] + [("total", _ff(sum(parts.values())))],
                                (60, 40))
    values["bit_line_length"] = f"{length:.1f}"
    values["bit_line_range"] = ", ".join(f"{_ff(sum(p.values()))} fF at {name}" for name, (p, _) in data["estimate"].items())
    values["c_sizing"] = _ff(data["c_sizing"])

    side = data["side"]
    values["sides"] = _table(("condition", "smallest side (um)"),
                             [("'0' read at VPP = 5.4 V and '1' read at 4.8 V, every corner", f"{data['sides']['read']:.2f}"),
                              ("a quartered MIM (both sides halved) still meets capm.1", f"{data['sides']['quarter']:.2f}"),
                              ("a stored '1' still reads after 100 ms at 85 C, every corner", f"{data['sides']['retention']:.2f}")],
                             (70, 30))
    values["side"] = f"{side:.2f}"
    values["binding"] = {"read": "the read", "quarter": "the legal quarter", "retention": "retention"}[data["binding"]]
    values["cs"] = ", ".join(f"{_ff(kit.mim_capacitance(side, side, passives))} fF {word}"
                             for passives, word in (("nom", "nominal"), ("low", "with low capacitors"),
                                                    ("high", "with high capacitors")))
    values["storage"] = _table(
        ("corner", "Cs (fF)", "stored '1' (V)", "stored '0' (V)", "'1' read (mV)", "'0' read (mV)", "retention (ms)"),
        [(name, _ff(c_cell), f"{levels['one']:.3f}", f"{levels['zero']:.3f}", _mv(one), _mv(zero), f"{time * 1e3:.0f}")
         for name, c_cell, levels, one, zero, time in data["storage"]])

    check_rows = []
    for name, found in data["checks"].items():
        rows = [
            ("kick, cell at VBL, VPP = 5.4 V (mV)", _mv(found["kick"][0]), _mv(found["kick"][1]), _ratio(found["kick"][1], found["kick"][0])),
            ("'0' read, VPP = 5.4 V (mV)", _mv(found["zero read"][0]), _mv(found["zero read"][1]), _ratio(found["zero read"][1], found["zero read"][0])),
            ("'1' read of VDD, VPP = 4.8 V (mV)", _mv(found["one read"][0]), _mv(found["one read"][1]), _ratio(found["one read"][1], found["one read"][0])),
            ("two capacitors, Ex. 2.4's ratio, 3 V step (V)", f"{found['coupling'][0]:.3f}", f"{found['coupling'][1]:.3f}", _ratio(found["coupling"][1], found["coupling"][0])),
            ("stored '1' after 20 ns at VPP = 4.8 V (V)", f"{found['stored one'][0]:.3f}", f"{found['stored one'][1]:.3f}", _ratio(found["stored one"][1], found["stored one"][0])),
            (f"the same with the bit line at {sizing.HIGH_SUPPLY:g} V (V)", f"{found['stored one, high supply'][0]:.3f}", f"{found['stored one, high supply'][1]:.3f}", _ratio(found["stored one, high supply"][1], found["stored one, high supply"][0])),
            ("'1' step at the word line's 1 ns fall (mV)", f"{_mv(found['one fall'][0])} to {_mv(found['one fall'][1])}", _mv(found["one fall"][2]), "-"),
            ("'0' step at the word line's 1 ns fall (mV)", f"{_mv(found['zero fall'][0])} to {_mv(found['zero fall'][1])}", _mv(found["zero fall"][2]), "-"),
            ("time to lose 100 mV at 85 C (ms)", f"{found['retention 100 mV'][0] * 1e3:.2f}", f"{found['retention 100 mV'][1] * 1e3:.2f}", _ratio(found["retention 100 mV"][1], found["retention 100 mV"][0])),
            ("time to the read limit at 85 C (ms)", f"{found['retention'][0] * 1e3:.1f}", f"{found['retention'][1] * 1e3:.1f}", _ratio(found["retention"][1], found["retention"][0])),
            ("storage MIM (fF)", _ff(found["mim"][0]), _ff(found["mim"][1]), _ratio(found["mim"][1], found["mim"][0])),
        ]
        check_rows.append(f"{name}\n{'~' * len(name)}\n\n" + _table(("case", "hand", "ngspice", "ratio"), rows, (46, 20, 17, 17)))
    values["checks"] = "\n\n".join(check_rows)

    chain = data["chains"]["tt_3v0"]
    values["word_line"] = _table(("part", "capacitance (fF)"),
                                 [(name, _ff(value)) for name, value in chain["parts"].items()]
                                 + [("total, without the driver's drain", _ff(chain["c_word_line"]))], (60, 40))
    values["word_line_length"] = f"{chain['length']:.1f}"
    stages, sizes, delay = chain["equal"]
    drawn_stages, drawn_sizes, drawn_delays = chain["drawn"]
    simulated = chain["simulated"]
    values["chain"] = _table(
        ("stage", "equal-delay S", "alpha", "drawn nFET / pFET (um)", "hand delay (ps)", "ngspice delay (ps)"),
        [(stage.name, f"{size:.2f}", f"{stage.alpha:.2f}", f"{widths[0]:g} / {widths[1]:g}", f"{hand * 1e12:.0f}",
          f"{simulated[node][0] * 1e12:.0f}")
         for stage, size, widths, hand, node in zip(stages, sizes, chain["widths"], drawn_delays, cases.CHAIN_NODES)])
    values["equal_delay"] = f"{delay * 1e12:.0f}"
    values["chains"] = _table(
        ("corner", "word line (fF)", "hand, address to WL (ps)", "ngspice, WL rising (ps)", "ratio",
         "ngspice, WL falling (ps)"),
        [(name, _ff(found["c_word_line"]), f"{sum(found['drawn'][2]) * 1e12:.0f}",
          f"{sum(v[0] for v in found['simulated'].values()) * 1e12:.0f}",
          _ratio(sum(v[0] for v in found["simulated"].values()), sum(found["drawn"][2])),
          f"{sum(v[1] for v in found['simulated'].values()) * 1e12:.0f}") for name, found in data["chains"].items()])

    design = data["design"]
    values["pump_steps"] = _table(
        ("corner", "Cf (pF)", "hand (mV)", "refined (mV)", "extracted (mV)", "extracted / refined", "schematic (mV)"),
        [(name, f"{row['c_fly'] * 1e12:.3f}", f"{row['ideal_step'] * 1e3:.2f}", f"{row['refined_step'] * 1e3:.2f}",
          f"{recorded.DOUBLER[name]['extracted']:.2f}",
          _ratio(recorded.DOUBLER[name]["extracted"], row["refined_step"] * 1e3),
          f"{recorded.DOUBLER[name]['schematic']:.2f}") for name, row in data["pump"].items()])
    values["doubler_run"] = recorded.DOUBLER_RUN
    values["accounting_run"] = recorded.ACCOUNTING_RUN
    accounting = recorded.ACCOUNTING
    values["accounting"] = _table(
        ("term", "charge (pC)", "share"),
        [("hand figure, 0.2 pF x (2 VDD - VPP)", f"{accounting['hand']:.3f}", "100%"),
         ("kit capacitor of 0.206 pF", f"{accounting['kit capacitor']:+.3f}", f"{accounting['kit capacitor'] / accounting['hand']:+.0%}"),
         ("wiring from CLK to the flying node (9.5 fF), in parallel with Cf", f"{accounting['wiring']:+.3f}", f"{accounting['wiring'] / accounting['hand']:+.0%}"),
         ("parasitic capacitance of the flying node, about 38 fF, times (VPP - VDD)", f"{accounting['parasitic']:+.3f}", f"{accounting['parasitic'] / accounting['hand']:+.0%}"),
         ("conduction while the edge is in progress", f"{accounting['edge conduction']:+.3f}", f"{accounting['edge conduction'] / accounting['hand']:+.0%}"),
         ("delivered", f"{accounting['delivered']:.3f}", f"{accounting['delivered'] / accounting['hand']:.0%}")], (60, 20, 20))
    values["forward_bias"] = _table(
        ("corner", "extracted (V)", "schematic (V)"),
        [(name, f"{row['fwd_extracted']:.3f}", f"{row['fwd_schematic']:.3f}") for name, row in recorded.DOUBLER.items()],
        (34, 33, 33))

    values["clocked_run"] = recorded.CLOCKED_RUN
    values["clocked_steps"] = _table(
        ("corner", "refined step (mV)", "step (mV)", "step / refined", "refined charge (pC)", "charge (pC)",
         "charge / refined"),
        [(name, f"{row['refined_step'] * 1e3:.2f}", f"{recorded.CLOCKED[name]['step']:.2f}",
          _ratio(recorded.CLOCKED[name]["step"], row["refined_step"] * 1e3), f"{row['refined_charge'] * 1e12:.3f}",
          f"{recorded.CLOCKED[name]['charge']:.3f}", _ratio(recorded.CLOCKED[name]["charge"], row["refined_charge"] * 1e12))
         for name, row in data["pump"].items()])
    values["clocked_bias"] = _table(
        ("corner", "VPP held at 5.1 V (V)", "VPP held at 5.4 V (V)", "from VPP = VDD (V)"),
        [(name, f"{row['fwd_51']:.3f}", f"{row['fwd_54']:.3f}", f"{row['fwd_start']:.3f}")
         for name, row in recorded.CLOCKED.items()])
    values["clocked_frequency"] = _table(
        ("corner", "stage (ns)", "hand, 1 / (56 t) (MHz)", "extracted (MHz)", "extracted / hand"),
        [(name, f"{row['stage']:.3f}", f"{1e3 / (56 * row['stage']):.1f}", f"{row['freq']:.1f}",
          _ratio(row["freq"], 1e3 / (56 * row["stage"]))) for name, row in recorded.CLOCKED.items()])

    budget = data["budget"]
    values["budget"] = _table(
        ("term", "mV"),
        [("hysteresis, 10 mV at the tap", _mv(design.hysteresis)),
         (f"{budget['edges']} edges of the hand step at ff_3v6", _mv(budget["edges"] * budget["step"])),
         ("one word-line rise", _mv(budget["droop"])),
         ("edge dip", "not estimated"),
         ("total without the dip", _mv(budget["total"]))], (70, 30))
    values["edges_after"] = str(budget["edges after trip"])
    values["edge_spacing"] = f"{budget['largest loop delay for one edge'] * 1e9:.2f}"
    values["word_line_charge"] = f"{data['word_line_charge'] * 1e12:.3f}"
    values["capacity"] = _table(
        ("VPP (V)", "hand (uA)", "refined (uA)", "load (uA)", "refined / load"),
        [(f"{vpp:g}", f"{row['ideal'] * 1e6:.1f}", f"{row['refined'] * 1e6:.1f}", f"{row['load'] * 1e6:.2f}",
          f"{row['margin']:.1f}") for vpp, row in data["capacity"].items()])
    values["noisy_vdd"] = f"{data['noisy_vdd']:.2f}"
    gmin = devices.LEAKAGE_GMIN_DEFAULT * 3.0
    junction = max(row[1] for row in data["leakage"].values())
    values["gmin_current"] = f"{gmin * 1e12:.0f}"
    values["gmin_ratio"] = f"{gmin / junction:.0f}"
    chain_ratios = [sum(v[0] for v in found["simulated"].values()) / sum(found["drawn"][2])
                    for found in data["chains"].values()]
    values["chain_ratio_range"] = _span(chain_ratios, lambda value: f"{value:.2f}")
    for key, vdd in (("high_ratio_range", 3.6), ("low_ratio_range", 3.0)):
        ratios = [recorded.DOUBLER[name]["extracted"] / (row["refined_step"] * 1e3) for name, row in data["pump"].items()
                  if next(f.corner.vdd for f in figures if f.corner.name == name) == vdd]
        values[key] = _span(ratios, lambda value: f"{value:.0%}")
    values["settles"] = f"{data['settles']:.2f}"
    values["f_min"] = f"{design.f_min / 1e6:.0f}"
    values["f_max"] = f"{design.f_max / 1e6:.0f}"
    return string.Template(TEMPLATE.read_text()).substitute(values)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    output = Path(argv[1])
    source = provenance()
    if len(argv) == 3:
        data = collect(argv[2])
    else:
        with tempfile.TemporaryDirectory() as folder:
            data = collect(folder)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(data, source))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
