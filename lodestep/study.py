"""The sizing study: device data at every locked corner, the design point at each RF level, and its report."""

import copy
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lodestep import (bit, calibrate, checks, corners, drift, inductance, loop, mismatch, netlist, runs, sizing, sparams,
                      spice)
from lodestep.primitives import ls_trace, rf_switch

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"VDD/2": (1, 1), "VDD/3": (2, 1)}  # RF bias divider, rppd units (top, bottom)
SERIES_WIDTHS = (160.0, 200.0, 240.0)
MID_RAIL_SERIES_WIDTHS = (200.0, 400.0, 800.0)  # 800 um is about what M1's loss allocation asks at VDD/2
SHUNT_WIDTHS = (20.0, 30.0, 40.0)
TRIM_WIDTHS = (20.0, 40.0)
FIRST_LSB = 0.2      # dB, before the spread is measured
FIRST_POWER_ON = 1
CLEARANCE = 15.0     # um of free space between the two loops, where their mutual stays under 2% of Ls
CENTRE_RUNS = 4      # secant steps on Rp at tt
LSB_RUNS = 3         # corrections of the trim segments to the measured LSB
SPREAD_RUNS = 3      # measurements of the untrimmed spread that sets the LSB
BIAS = {"unit_width": 0.5, "unit_length": 30.0, "decoupling": [30.0, 30.0], "feed_length": 6.1}
LOOP_WIDTH = 3.0


def level_of(name):
    top, bottom = LEVELS[name]
    return bottom / (top + bottom)


# DEVICE DATA

def _characterise(arguments):
    corner, level, folder = arguments
    return sizing.characterise(corner, level, folder)


def device_table(folder):
    """Characterises rf_switch at every locked corner and RF level; writes and returns the table."""
    folder = Path(folder)
    work = [(corner, level_of(name), folder / "devices" / f"{corner.name}_{name.replace('/', '')}")
            for name in LEVELS for corner in corners.locked()]
    with ProcessPoolExecutor(runs.jobs()) as pool:
        table = list(pool.map(_characterise, work))
    sizing.write_table(table, folder / "devices.csv")
    return sizing.read_table(folder / "devices.csv")


# DESIGN POINT

def loops():
    """(size, henries of one loop plus the mutual of its twin at CLEARANCE) of every size the model carries at LOOP_WIDTH."""
    found = []
    for w, s, d in ls_trace.SIZES:
        if w != LOOP_WIDTH:
            continue
        own = inductance.loop(w, s, d).henries
        mutual, _ = inductance.pair_coupling(w, s, d, CLEARANCE)
        found.append(((w, s, d), own + abs(mutual)))
    return found


def switch(width):
    return {"w": width, "ng": max(1, round(width / sizing.FINGER))}


def build(level_name, w1, shunt_w, trim_w, rs, rp, segments, power_on, block, size, extra=None):
    top, bottom = LEVELS[level_name]
    side = round(math.sqrt(block / bit.CMIM_DENSITY), 1)
    return {
        "level_name": level_name,
        "bias": {"top": top, "bottom": bottom, **BIAS},
        **(extra or {}),
        "series": switch(w1), "shunt": switch(shunt_w), "trim_switch": switch(trim_w),
        "rs": sizing.rppd(rs, *sizing.ROLE_WIDTHS["rs"]),
        "rp": sizing.rppd(rp, *sizing.ROLE_WIDTHS["rp"]),
        "trim": {"power_on": power_on, "bit": [sizing.rppd(ohms) for ohms in segments]},
        "dc_block": {"w": side, "l": side},
        "ls": dict(zip(("w", "s", "d"), size)),
    }


def ohms(geometry):
    return bit.resistor(geometry).ohms


class Design:
    """One candidate at one RF level, sized by closed form and then held to the kit at tt."""

    def __init__(self, level_name, table, w1, shunt_w, trim_w, folder, extra=None):
        self.level_name = level_name
        self.extra = extra or {}
        self.level = level_of(level_name)
        self.folder = Path(folder)
        self.shunt_w, self.trim_w = shunt_w, trim_w
        entries = [entry for entry in table if math.isclose(entry.level, self.level, rel_tol=1e-6)]
        typical = sizing.lookup(table, "tt", self.level)

        # CLOSED FORM
        rs, _ = sizing.tee(sizing.STEP_DB, typical.ron_series / w1)
        self.w1_least = sizing.series_width(entries, rs)
        self.w1 = w1
        ron1 = typical.ron_series / self.w1
        self.rs, self.rshunt = sizing.tee(sizing.STEP_DB, ron1)
        # With the island at the RF level the shunt arm's switches have M1's gate drive.
        shunt_ron = typical.ron_series if self.extra.get("bias", {}).get("kind", "divider") != "divider" \
            else typical.ron_shunt
        self.ron2 = shunt_ron / shunt_w
        self.ron_trim = [shunt_ron / trim_w] * bit.TRIM_BITS
        self.network = sizing.Network(
            rs=self.rs, ls=40e-12, rshunt=self.rshunt, rp=self.rshunt - self.ron2, ron1=ron1,
            lon1=typical.lon_series / self.w1, coff1=typical.coff * self.w1, cblock=sizing.MIN_BLOCK,
            cisland=typical.cshunt * shunt_w + typical.ctrim * trim_w * bit.TRIM_BITS,
            cport=typical.cload * self.w1 / 2)
        self.sensitivity = self.db_per_ohm()
        self.block = sizing.block_farads(self.network)
        _, self.size, self.henries = sizing.best_lead(replace(self.network, cblock=self.block), loops())
        self.lsb_target = FIRST_LSB
        self.power_on = FIRST_POWER_ON
        self.deltas = [self.lsb_target * 2 ** bit_ / abs(self.sensitivity) for bit_ in range(bit.TRIM_BITS)]
        self.rp = None

    def db_per_ohm(self, freq=10e9):
        up = sizing.step_and_phase(replace(self.network, rshunt=self.rshunt + 1), [freq])[0][0]
        down = sizing.step_and_phase(replace(self.network, rshunt=self.rshunt - 1), [freq])[0][0]
        return (up - down) / 2

    def segments(self):
        return [sizing.trim_segment(delta, ron) for delta, ron in zip(self.deltas, self.ron_trim)]

    def closed_rp(self):
        """Rp that leaves the closed form's shunt resistance with M2 and the power-on code's segments."""
        return self.rshunt - sizing.shunt_ohms(0.0, self.ron2, self.segments(), self.ron_trim, self.power_on)

    def point(self, rp=None):
        rp = self.rp if rp is None else rp
        if rp is None:
            rp = self.closed_rp()
        if rp <= 0:
            raise sizing.SizingError(f"Rp of {rp:.3g} ohm: the trim segments and M2 leave no room in the shunt arm")
        return build(self.level_name, self.w1, self.shunt_w, self.trim_w, self.rs, rp, self.segments(),
                     self.power_on, self.block, self.size, self.extra)

    def typical(self, point, tag, codes=None):
        codes = codes or (self.power_on,)
        rows, _ = runs.evaluate(point, [corners.by_name("tt")], self.folder / tag, codes)
        return rows["tt"]

    # KIT AT TT
    def centre(self, tag):
        """Secant on Rp until the power-on code centres the step at tt."""
        rp = self.closed_rp()
        tried = []
        for run in range(CENTRE_RUNS):
            point = self.point(rp)
            found = runs.centre(self.typical(point, f"{tag}_centre{run}")[self.power_on])
            tried.append((rp, found))
            if len(tried) == 1:
                rp_next = rp + (sizing.STEP_DB - found) / self.sensitivity
            else:
                (r0, s0), (r1, s1) = tried[-2], tried[-1]
                if math.isclose(s0, s1, abs_tol=1e-6):
                    break
                rp_next = r1 + (sizing.STEP_DB - s1) * (r1 - r0) / (s1 - s0)
            if abs(ohms(self.point(rp_next)["rp"]) - ohms(point["rp"])) < 1e-6:
                break
            rp = rp_next
        self.rp = min(tried, key=lambda entry: abs(entry[1] - sizing.STEP_DB))[0]

    def hold_lsb(self, tag):
        """Scales each segment's drop until the codes step by the target LSB at tt."""
        for run in range(LSB_RUNS):
            steps = self.typical(self.point(), f"{tag}_lsb{run}", bit.CODES)
            for bit_ in range(bit.TRIM_BITS):
                measured = runs.centre(steps[2 ** bit_]) - runs.centre(steps[0])
                wanted = self.lsb_target * 2 ** bit_
                if measured <= 0:
                    raise sizing.SizingError(f"trim bit {bit_} lowers the step at tt")
                self.deltas[bit_] *= wanted / measured
            self.centre(f"{tag}_lsb{run}")
        steps = self.typical(self.point(), f"{tag}_lsbdone", bit.CODES)
        self.lsb = least_step(steps)
        return steps


def least_step(by_code):
    """The LSB: the smallest step of the centre between neighbouring codes, from one corner's {code: figures}."""
    codes = sorted(by_code)
    return min(runs.centre(by_code[upper]) - runs.centre(by_code[lower]) for lower, upper in zip(codes, codes[1:]))


# ONE CANDIDATE

def size(level_name, table, w1, shunt_w, trim_w, folder, extra=None):
    """Sizes one candidate; returns the Design with its final rows at every corner of the study. EXTRA replaces
    tables of the design point, such as the RF level's bias."""
    design = Design(level_name, table, w1, shunt_w, trim_w, folder, extra)
    design.centre("first")

    # TRIM FROM THE UNTRIMMED SPREAD
    # The spread is measured again with the sized segments, since they move it when the LSB is small.
    for round_ in range(SPREAD_RUNS):
        rows, _ = runs.evaluate(design.point(), corners.study(), design.folder / f"spread{round_}", (design.power_on,))
        centres = {name: runs.centre(by_code[design.power_on]) for name, by_code in rows.items()}
        spread = sizing.spread(centres)
        if round_ and spread <= sizing.SPREAD_LSBS * design.lsb:
            break
        design.lsb_target = max(spread / sizing.SPREAD_LSBS * sizing.LSB_MARGIN, 0.02)
        above = (max(centres.values()) - centres["tt"]) / design.lsb_target
        design.power_on = min(max(round(above), 0), max(bit.CODES))
        design.deltas = [design.lsb_target * 2 ** bit_ / abs(design.sensitivity) for bit_ in range(bit.TRIM_BITS)]
        design.centre(f"trim{round_}")
        design.hold_lsb(f"trim{round_}")

    # LS AT THE KIT LEVEL, DC BLOCK AT CAP BCS
    scores = []
    for size_, henries in loops():
        design.size = size_
        rows, _ = runs.evaluate(design.point(), corners.study(), design.folder / f"ls_{size_[2]:g}", cap="bcs")
        scores.append((max(by_code[runs.corner_code(by_code)]["phase_err_max_deg"] for by_code in rows.values()), size_))
    design.ls_scores = sorted(scores, key=lambda entry: entry[1][2])
    design.size = min(scores)[1]
    design.centre("ls")

    # EVERY CORNER AND CODE
    design.final = finals(design.point(), design.folder / "final")
    return design


def finals(point, folder):
    rows, sweeps = runs.evaluate(point, corners.study(), folder)
    bcs, bcs_sweeps = runs.evaluate(point, corners.study(), folder, cap="bcs")
    return {"rows": rows, "sweeps": sweeps, "bcs": bcs, "bcs_sweeps": bcs_sweeps}


def corner_rows(final, power_on):
    """{corner: figures with the corner's code}, phase the worse of its own caps and cap bcs; and the codes."""
    rows, codes = {}, {}
    for name, by_code in final["rows"].items():
        code = runs.corner_code(by_code)
        codes[name] = code
        figures = dict(by_code[code])
        figures["phase_own_deg"] = figures["phase_err_max_deg"]
        figures["phase_bcs_deg"] = final["bcs"][name][code]["phase_err_max_deg"]
        figures["phase_err_max_deg"] = max(figures["phase_own_deg"], figures["phase_bcs_deg"])
        figures["phase_25g_bcs_deg"] = final["bcs"][name][code]["phase_err_25g_max_deg"]
        figures["phase_err_25g_max_deg"] = max(figures["phase_err_25g_max_deg"], figures["phase_25g_bcs_deg"])
        figures["untrimmed_centre_db"] = runs.centre(by_code[power_on])
        figures["untrimmed_min_db"] = by_code[power_on]["step_min_db"]
        figures["untrimmed_max_db"] = by_code[power_on]["step_max_db"]
        rows[name] = figures
    return rows, codes


def margin(rows):
    """Least margin over the schematic-level budgets, each as a fraction of its own allowance."""
    parts = []
    for figures in rows.values():
        parts += [(sizing.STEP_DB + sizing.STEP_WINDOW_DB - figures["step_max_db"]) / sizing.STEP_WINDOW_DB,
                  (figures["step_min_db"] - sizing.STEP_DB + sizing.STEP_WINDOW_DB) / sizing.STEP_WINDOW_DB,
                  (sizing.PHASE_DEG - figures["phase_err_max_deg"]) / sizing.PHASE_DEG,
                  (sizing.IL_REF_DB - figures["il_ref_max_db"]) / sizing.IL_REF_DB]
        parts += [(figures[name] - sizing.RETURN_LOSS_DB) / sizing.RETURN_LOSS_DB
                  for name in figures if name.startswith("rl_")]
    return min(parts)


def judge(design):
    rows, codes = corner_rows(design.final, design.power_on)
    untrimmed = {name: figures["untrimmed_centre_db"] for name, figures in rows.items()}
    design.rows, design.codes = rows, codes
    design.failures = sizing.limits(rows, design.lsb, untrimmed)
    if design.w1 < design.w1_least:
        design.failures.append(f"W1 of {design.w1:g} um is below the {design.w1_least:g} um that M1's"
                               f" {sizing.M1_LOSS_DB:g} dB allocation needs at the worst corner")
    design.margin = margin(rows)
    return design


def _candidate(arguments):
    level_name, table, w1, shunt_w, trim_w, folder, *extra = arguments
    try:
        return judge(size(level_name, table, w1, shunt_w, trim_w, folder, *extra))
    except sizing.SizingError as error:
        return f"W1 {w1:g} um, W2 {shunt_w:g} um, trim switches {trim_w:g} um: {error}"


# CHOICE

def candidates(level_name, table, folder):
    found, refused = [], []
    for w1 in SERIES_WIDTHS if level_name == "VDD/3" else MID_RAIL_SERIES_WIDTHS:
        for shunt_w in SHUNT_WIDTHS:
            for trim_w in TRIM_WIDTHS:
                tag = f"{level_name.replace('/', '')}_{w1:g}_{shunt_w:g}_{trim_w:g}"
                result = _candidate((level_name, table, w1, shunt_w, trim_w, Path(folder) / tag))
                (refused if isinstance(result, str) else found).append(result)
    return found, refused


def best(found):
    """The candidate that closes every budget with the largest margin, or else the one with the largest margin."""
    if not found:
        return None
    closing = [design for design in found if not design.failures]
    return max(closing or found, key=lambda design: design.margin)


# AREA

def drawn(cell, folder, name, **params):
    """(width, height) in um of CELL as its generator draws it with PARAMS, built in FOLDER as NAME.gds."""
    import klayout.db as db

    from lodestep.kit import kit

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.gds"
    text = ",".join(f"{key}={value}" for key, value in params.items())
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "lodestep" / "layout" / "build.py"), "-rd", f"cell={cell}",
                    "-rd", f"out={out}", "-rd", f"params={text}"], check=True, capture_output=True,
                   env=kit().klayout_environment(folder / "tmp" / name), timeout=300)
    layout = db.Layout()
    layout.read(str(out))
    box = layout.top_cell().dbbox()
    return round(box.width(), 2), round(box.height(), 2)


def drawn_boxes(point, folder):
    """(item, count, width, height) in um of every block of the core, from the generators' own drawings."""
    folder = Path(folder)

    def draw(cell, name, **params):
        return drawn(cell, folder, name, **params)

    boxes = []
    for role, count, bypass in (("series", 1, "true"), ("shunt", 1, "false"), ("trim_switch", bit.TRIM_BITS, "false")):
        size_ = draw("rf_switch", role, w=point[role]["w"], ng=point[role]["ng"], bypass=bypass)
        boxes.append((f"{role.removesuffix('_switch')} switch, W = {point[role]['w']:g} um", count, *size_))
    for role, count in (("rs", 2), ("rp", 1)):
        values = point[role]
        size_ = draw("segmented_resistor", role, connection="parallel", segments=values["segments"],
                     width=values["width"], length=values["length"])
        boxes.append((f"{'Rs' if role == 'rs' else 'Rp'}, {bit.resistor(values).ohms:.1f} ohm", count, *size_))
    for index, values in enumerate(point["trim"]["bit"]):
        size_ = draw("segmented_resistor", f"trim{index}", connection="parallel", segments=values["segments"],
                     width=values["width"], length=values["length"])
        boxes.append((f"trim segment {index}, {bit.resistor(values).ohms:.1f} ohm", 1, *size_))
    bias = point["bias"]
    if bit.kind(point) == "divider":
        units = bias["top"] + bias["bottom"]
        size_ = draw("segmented_resistor", "divider", connection="series", segments=units, width=bias["unit_width"],
                     length=bias["unit_length"])
        boxes.append(("RF level and M1 body dividers", 2, *size_))
        size_ = draw("segmented_resistor", "island", connection="series", segments=2, width=bias["unit_width"],
                     length=bias["unit_length"])
        boxes.append(("island divider", 1, *size_))
    if bit.kind(point) == "replica":
        # The loop is drawn whole, replicas in their guard rings included, from the point's own [loop]
        written = folder / "loop_point.toml"
        written.write_text(netlist.render("design_point.toml.j2", **point))
        size_ = draw("att4db_loop", "loop", design_point=written)
        boxes.append(("replica loop as drawn (att4db_loop), replicas in their guard rings", 1, *size_))
    if bit.kind(point) == "drop":
        size_ = draw("rf_switch", "drop", w=point["drop"]["w"], ng=point["drop"]["ng"], bypass="false")
        boxes.append(("drop device", 1, *size_))
    x1, y1, x2, y2 = ls_trace.marker(point["ls"]["w"], point["ls"]["s"], point["ls"]["d"])
    boxes.append((f"Ls loop with leads and marker, d = {point['ls']['d']:g} um", 2, round(x2 - x1, 2), round(y2 - y1, 2)))
    boxes.append(("clearance between the loops", 1, CLEARANCE, round(y2 - y1, 2)))
    enclosure = 2 * MIM_MARGIN
    boxes.append(("series DC block, cap_cmim", 1, point["dc_block"]["w"] + enclosure, point["dc_block"]["l"] + enclosure))
    boxes.append(("RF level decoupling, cap_cmim", 1, bias["decoupling"][0] + enclosure, bias["decoupling"][1] + enclosure))
    return boxes


MIM_MARGIN = 0.6  # um of Metal5 beyond the MIM on each side
MILLER = 25.0  # um2, the loop's 5 x 5 um MIM


def loop_devices(values):
    """um2 of the loop's MOS gates, top and bias resistor bodies and Miller MIM, four times over."""
    gates = sum(values[name][0] * values[name][1] for name in ("tail", "pair", "pair", "load", "load", "output"))
    gates += 4.0 * 1.0 + 0.15 * 10.0  # bias diode and start-up device
    resistors = 2 * values["replicas"] * values["top"][0] * values["top"][1] + 0.5 * values["bias_length"]
    return 4 * (gates + resistors + MILLER)
CORE = (200.0, 100.0)


# REPORT

def device_rows(table):
    rows = []
    for entry in table:
        rows.append([entry.corner, "VDD/2" if entry.level == 0.5 else "VDD/3", f"{entry.ron_series:.0f}",
                     f"{entry.ron_shunt:.0f}", f"{entry.lon_series * 1e12 / 200:.1f}", f"{entry.coff * 1e15:.3f}",
                     f"{entry.cload * 1e15:.3f}", f"{entry.cshunt * 1e15:.3f}", f"{entry.ctrim * 1e15:.3f}"])
    return runs.markdown(["corner", "RF level", "Ron W, series (ohm um)", "Ron W, shunt (ohm um)",
                     "series reactance at 200 um (pH)", "Coff (fF/um)", "on, to ground (fF/um)",
                     "off shunt, drain to ground (fF/um)", "off trim, to ground (fF/um)"], rows)


def candidate_rows(found, refused, chosen, label):
    rows = []
    for design in found:
        figures = design.rows.values()
        rows.append([f"{design.w1:g}", f"{design.shunt_w:g}", f"{design.trim_w:g}",
                     f"{min(f['step_min_db'] for f in figures):.2f} to {max(f['step_max_db'] for f in figures):.2f}",
                     f"{max(f['phase_err_max_deg'] for f in figures):.2f}",
                     f"{max(f['il_ref_max_db'] for f in figures):.2f}",
                     f"{min(v for f in figures for k, v in f.items() if k.startswith('rl_')):.1f}",
                     f"{design.lsb:.3f}", f"{design.margin:+.2f}",
                     label if design is chosen else ("closes" if not design.failures else "; ".join(design.failures))])
    table = runs.markdown(["W1 (um)", "W2 (um)", "trim switch (um)", "step with corner's code (dB)", "phase (deg)",
                      "reference loss (dB)", "return loss (dB)", "LSB at tt (dB)", "margin", "result"], rows)
    if refused:
        table += "\n\nRefused before simulation of every corner:\n\n" + "\n".join(f"- {reason}" for reason in refused)
    return table


def corner_rows_table(found, codes):
    rows = []
    for name, figures in found.items():
        rows.append([name, f"{figures['untrimmed_centre_db']:.2f}", codes[name],
                     f"{figures['step_min_db']:.2f} to {figures['step_max_db']:.2f}",
                     f"{figures['il_ref_max_db']:.2f}",
                     f"{figures['phase_own_deg']:.2f} / {figures['phase_bcs_deg']:.2f}",
                     f"{figures['phase_err_25g_max_deg']:.2f}",
                     f"{figures['rl_in_ref_min_db']:.1f} / {figures['rl_out_ref_min_db']:.1f}",
                     f"{figures['rl_in_att_min_db']:.1f} / {figures['rl_out_att_min_db']:.1f}"])
    return runs.markdown(["corner", "untrimmed centre (dB)", "code", "step (dB)", "reference loss (dB)",
                     "phase, own caps / cap bcs (deg)", "phase to 25 GHz (deg)", "RL ref in / out (dB)",
                     "RL att in / out (dB)"], rows)


def code_rows(final):
    rows = []
    for name, by_code in final["rows"].items():
        rows.append([name] + [f"{by_code[code]['step_min_db']:.2f} to {by_code[code]['step_max_db']:.2f}"
                              for code in bit.CODES])
    return runs.markdown(["corner"] + [f"code {code} (dB)" for code in bit.CODES], rows)


def level_text(point):
    if bit.kind(point) == "replica":
        loop_ = point["loop"]
        return (f"replica loop: VDD less the gate drive at which one {bit.REPLICA['w']:g} um finger matches"
                f" {loop_['reference']} rppd units of {loop_['unit_width']:g} x {loop_['unit_length']:g} um")
    if bit.kind(point) == "drop":
        return f"VDD less the drop of a diode-connected {point['drop']['w']:g} um switch finger"
    bias = point["bias"]
    return f"{point.get('level_name', 'divider')}, rppd divider {bias['top']} : {bias['bottom']}"


def point_rows(design):
    """The chosen candidate's design point and, beside it, what the closed form gave."""
    point = design.point()
    closed = runs.markdown(["item", "closed form"], [
        ("RF level", level_text(point)),
        ("M1 (series)", f"least W by the loss allocation: {design.w1_least:g} um"),
        ("Rs (each arm)", f"{design.rs:.2f} ohm"),
        ("shunt arm at tt", f"{design.rshunt:.1f} ohm with M2 at {design.ron2:.1f} ohm"),
        ("trim", f"LSB target {design.lsb_target:.3f} dB"),
        ("series DC block", f"{design.block * 1e12:.2f} pF"),
    ])
    return design_point_rows(point, design.lsb) + "\n\n" + closed


def ls_rows(design):
    rows = []
    for phase, size_ in design.ls_scores:
        own = inductance.loop(*size_).henries
        rows.append([f"{size_[2]:g}", f"{own * 1e12:.1f}", f"{phase:.2f}", "chosen" if size_ == design.size else ""])
    return runs.markdown(["d (um)", "L (pH)", "worst phase, corner's code, cap bcs (deg)", ""], rows)


def area_rows(boxes):
    rows = [[item, count, f"{width:.1f} x {height:.1f}", f"{count * width * height:.0f}"]
            for item, count, width, height in boxes]
    total = sum(count * width * height for _, count, width, height in boxes)
    rows.append(["total", "", "", f"{total:.0f}"])
    return runs.markdown(["block", "count", "drawn size (um)", "area (um2)"], rows), total


def plot(final, codes, path, label, made):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 7), sharex=True)
    for name, sweeps in final["sweeps"].items():
        code = codes[name]
        reference, attenuating = sweeps["reference", code], sweeps["attenuating", code]
        bcs = final["bcs_sweeps"][name]
        ghz = reference.freq / 1e9
        style = "-" if name in {corner.name for corner in corners.locked()} else ":"
        upper.plot(ghz, sparams.step_db(reference, attenuating), style, label=f"{name} (code {code})")
        lower.plot(ghz, sparams.phase_error_deg(bcs["reference", code], bcs["attenuating", code]), style)
    upper.set_ylabel("step (dB)")
    lower.set_ylabel("phase error, cap bcs (deg)")
    lower.set_xlabel("frequency (GHz)")
    for axis in (upper, lower):
        axis.grid(True)
        axis.axvspan(20, 25, color="0.9")
    upper.legend(fontsize=6, ncol=2)
    figure.suptitle(f"att4db_bit schematic, {label}: {made}", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "lodestep.study (make study)"})
    pyplot.close(figure)


def eq1_rows(folder):
    from lodestep import theory

    rows = []
    for lead in theory.LEADS:
        for freq, bench in zip(theory.FREQS, theory.spice_phases(folder, lead)):
            letter = theory.letter_phase_deg(freq, lead, theory.RS, theory.RP, theory.RON2)
            rows.append([f"{freq / 1e9:g}", f"{lead * 1e12:g}", f"{letter:.4f}", f"{bench:.4f}", f"{bench - letter:.1e}"])
    return runs.markdown(["GHz", "Ls (pH)", "Eq. (1) (deg)", "ngspice (deg)", "difference (deg)"], rows)


# COMPRESSION

def _compression(arguments):
    from lodestep import p1db

    point, corner, state, code, folder = arguments
    return p1db.measure(point, corner, state, code, folder)


def compression(point, codes, folder):
    """p1db results of POINT at every locked corner in both states, each with its code of CODES."""
    work = [(point, corner, state, codes[corner.name], Path(folder) / corner.name / state)
            for corner in corners.locked() for state in bit.STATES]
    with ProcessPoolExecutor(min(runs.jobs(), len(work))) as pool:
        return list(pool.map(_compression, work))


def compression_rows(results):
    from lodestep import p1db

    rows = []
    for result in results:
        name, volts = result.stress.worst
        rows.append([result.corner, result.state, result.code, f"{result.small_signal_db:.2f}", result.label(),
                     name, f"{volts:.2f}", "yes" if volts <= p1db.STRESS_LIMIT else "no"])
    return runs.markdown(["corner", "state", "code", "gain at -10 dBm (dB)", "input P1dB (dBm)",
                     "worst oxide pair at 5 dBm", "V", "within 1.32 V"], rows)


# DRIFT INSIDE A PROCESS

def drift_of(point, folder):
    """(rows, {process: drift.Result}) of POINT over every process, temperature and supply."""
    rows, _ = runs.evaluate(point, drift.grid(), folder)
    centres = {name: {code: runs.centre(figures) for code, figures in by_code.items()} for name, by_code in rows.items()}
    found = drift.rows_from(centres)
    return found, drift.analyse(found)


def drift_rows(results):
    rows = [[result.process, result.code, f"{result.low_db:.3f} to {result.high_db:.3f}", f"{result.spread_db:.3f}",
             f"{result.lsb_db:.3f}", f"{result.residue_db:.3f}"] for result in results.values()]
    return runs.markdown(["process", "code", "centre over temperature and supply (dB)", "spread (dB)",
                     "largest step to a neighbouring code (dB)", "residue (dB)"], rows)


def centre_rows(rows, results):
    """Centre with each process's code at every temperature and supply."""
    lines = []
    for process, result in results.items():
        for temp in drift.TEMPS:
            cells = [f"{row.centre_db:.3f}" for vdd in drift.SUPPLIES for row in rows
                     if (row.process, row.temp, row.vdd, row.code) == (process, temp, vdd, result.code)]
            lines.append([process, result.code, f"{temp:g}", *cells])
    return runs.markdown(["process", "code", "C", *(f"{vdd:g} V (dB)" for vdd in drift.SUPPLIES)], lines)


# LEVERS

NEW_BIAS = {"decoupling": BIAS["decoupling"], "feed_length": BIAS["feed_length"]}
WIDER_M1 = 1.5      # times the chosen W1
DROP = {"w": 1.0, "ng": 1, "sink": 1, "unit_width": 0.5, "unit_length": 6.0}  # about 0.36 V at tt, 110 uA
REFERENCE_UNITS = 7  # Rs-sized rppd units; about 0.78 V of gate drive at tt

# The replica loop's attempts against mismatch, each on top of the one before; the last is the design's.
# MOS sizes are [W, L, fingers] in um, and top is the rppd [w, l] above each replica and each reference string.
LOOP_ATTEMPTS = (
    ("bridge",
     "each branch fed from VDD through rppd, so that the drop is a resistor ratio of VDD less the RF level, and"
     " the replica's well tied to its source; the amplifier as before",
     {"replicas": 1, "top": [1.0, 25.0], "bias_resistor": "rhigh", "bias_length": 30.0, "tail": [8.0, 1.0, 2],
      "bias_segments": 1, "pair": [10.0, 0.5, 2], "load": [2.0, 1.0, 1], "output": [68.0, 1.0, 14]}),
    ("loads and pair by area",
     "mirror loads from 2/1 to 8/4 um and input pair from 10/0.5 to 20/1 um",
     {"pair": [20.0, 1.0, 2], "load": [8.0, 4.0, 1]}),
    ("two replica fingers",
     "two 5 um replica fingers, each with its own top resistor and reference string, and the output device doubled"
     " for the doubled current",
     {"replicas": 2, "output": [136.0, 1.0, 28]}),
    ("tail from rppd",
     "the tail's bias resistor rppd as the bridge, 200 um long, and the output device 272/2 um, so that its current"
     " density and the loads' keep their ratio over the corners and the mirror pole moves out",
     {"bias_resistor": "rppd", "bias_length": 200.0, "output": [272.0, 2.0, 28]}),
    ("as laid out",
     "the sizes of attempt 4 in a form that the layout can draw: the mirror loads in two 4 um fingers each, so that"
     " they sit about a common centroid, the output device in 32 fingers of 8.5 um on the 10 nm grid, and the bias"
     " resistor in eight 25 um segments in series",
     {"load": [8.0, 4.0, 2], "output": [272.0, 2.0, 32], "bias_segments": 8}),
)
LOOP_SAMPLES = 30   # Monte Carlo samples of each loop attempt at each corner it runs
LOOP_SIGMA_DB = 0.05  # the budget's sigma of the step's centre at every corner


def loop_values(upto=len(LOOP_ATTEMPTS)):
    """The loop's sizes after the first UPTO attempts."""
    values = {}
    for _, _, change in LOOP_ATTEMPTS[:upto]:
        values.update(change)
    return values


SHARED_SHUNT_WIDTHS = (40.0, 60.0, 80.0)  # M2 with M1's gate drive, which is less than the full VDD
SHARED_TRIM_WIDTHS = (20.0, 40.0)


def levers(base):
    """(name, change, [(W1, W2, trim switch)], extra tables) of each lever of the plan, in order."""
    wide = round(base.w1 * WIDER_M1 / sizing.FINGER) * sizing.FINGER
    rs = base.point()["rs"]
    shared = [(base.w1, shunt_w, trim_w) for shunt_w in SHARED_SHUNT_WIDTHS for trim_w in SHARED_TRIM_WIDTHS]
    return [
        ("wider M1", f"W1 from {base.w1:g} to {wide:g} um, RF level {base.level_name}",
         [(wide, base.shunt_w, base.trim_w)], None),
        ("RF level a drop below VDD",
         f"RF level VDD less the gate drive of a diode-connected {DROP['w']:g} um finger fed by rppd. The DC block moves"
         " under M2, so that the island sits at the RF level and every switch has the same gate drive", shared,
         {"bias": {"kind": "drop", **NEW_BIAS}, "drop": DROP}),
        ("replica loop",
         f"RF level set by a loop that holds one {bit.REPLICA['w']:g} um switch finger at the resistance of"
         f" {REFERENCE_UNITS} Rs-sized rppd units. The DC block under M2 as for the drop", shared,
         {"bias": {"kind": "replica", **NEW_BIAS},
          "loop": {"reference": REFERENCE_UNITS, "unit_width": rs["width"], "unit_length": rs["length"],
                   **loop_values()}}),
    ]


class Attempt:
    def __init__(self, name, change, design=None, refused=None, rows=None, results=None, sized=0):
        self.name, self.change, self.design, self.refused = name, change, design, refused
        self.rows, self.results, self.sized = rows, results, sized

    @property
    def worst(self):
        return drift.worst(self.results) if self.results else None

    @property
    def counts(self):
        return (self.design is not None and not self.design.failures
                and self.worst.residue_db <= drift.ALLOCATION_DB)


def least_residue(measured):
    """The (design, rows, results) whose worst residue is least; the first given on a tie."""
    if not measured:
        raise sizing.SizingError("no candidate of the lever was measured")
    return min(measured, key=lambda entry: drift.worst(entry[2]).residue_db)


def attempts(base, table, folder):
    """Each lever sized and measured in order, up to the first that counts."""
    folder = Path(folder)
    done = []
    for index, (name, change, widths, extra) in enumerate(levers(base), start=1):
        where = folder / f"lever{index}"
        found, refused = [], []
        for w1, shunt_w, trim_w in widths:
            result = _candidate((base.level_name, table, w1, shunt_w, trim_w, where / f"{w1:g}_{shunt_w:g}_{trim_w:g}",
                                 extra))
            (refused if isinstance(result, str) else found).append(result)
        if not found:
            done.append(Attempt(name, change, refused="; ".join(refused)))
            print(f"lever {index}, {name}: refused, {refused}", flush=True)
            continue

        # Of the candidates that close every budget, the one with the least residue
        closing = [design for design in found if not design.failures]
        measured = [(design, *drift_of(design.point(), where / "drift" / f"{design.shunt_w:g}_{design.trim_w:g}"))
                    for design in (closing or [best(found)])]
        design, rows, results = least_residue(measured)
        attempt = Attempt(name, change, design, rows=rows, results=results, sized=len(found))
        attempt.change += f"; W2 {design.shunt_w:g} um and trim switches {design.trim_w:g} um" if len(widths) > 1 else ""
        done.append(attempt)
        print(f"lever {index}, {name}: residue {attempt.worst.residue_db:.3f} dB at {attempt.worst.process};"
              f" failures: {design.failures or 'none'}", flush=True)
        if attempt.counts:
            break
    return done


def attempt_rows(found):
    rows = []
    for index, attempt in enumerate(found, start=1):
        if attempt.design is None:
            rows.append([index, attempt.name, attempt.change, "", "", "", "", "", f"refused: {attempt.refused}"])
            continue
        figures = attempt.design.rows.values()
        worst = attempt.worst
        verdict = "counts" if attempt.counts else "; ".join(
            attempt.design.failures + ([f"residue {worst.residue_db:.3f} dB at {worst.process} is past"
                                        f" {drift.ALLOCATION_DB:g} dB"] if worst.residue_db > drift.ALLOCATION_DB else []))
        rows.append([index, attempt.name, attempt.change,
                     f"{min(f['step_min_db'] for f in figures):.2f} to {max(f['step_max_db'] for f in figures):.2f}",
                     f"{max(f['phase_err_max_deg'] for f in figures):.2f}",
                     f"{max(f['il_ref_max_db'] for f in figures):.2f}",
                     f"{attempt.design.lsb:.3f}",
                     f"{worst.residue_db:.3f} at {worst.process} (spread {worst.spread_db:.3f})", verdict])
    return runs.markdown(["", "lever", "change", "step with corner's code (dB)", "phase (deg)", "reference loss (dB)",
                     "LSB at tt (dB)", "worst residue (dB)", "result"], rows)


# THE LOOP'S ATTEMPTS

@dataclass
class LoopAttempt:
    name: str
    change: str
    values: dict
    corners: dict       # {corner: figures of the loop benches, or the error that stopped them}
    sigma: dict = None  # {corner: (RF level sigma in V, step centre sigma in dB)}
    shares: dict = None  # {group: step centre sigma in dB} at tt
    lost: tuple = ()    # (corner, group, seed, error) of each sample that did not run

    @property
    def failures(self):
        found = [f"{name}: {figures}" for name, figures in self.corners.items() if isinstance(figures, str)]
        found += [f"{name}: phase margin {figures['margin_deg']:.1f} deg" for name, figures in self.corners.items()
                  if not isinstance(figures, str) and figures["margin_deg"] < loop.PHASE_MARGIN_DEG]
        found += [f"{name}: step centre sigma {sigma[1]:.3f} dB" for name, sigma in (self.sigma or {}).items()
                  if sigma[1] > LOOP_SIGMA_DB]
        found += [f"{corner} {group} seed {seed} did not run ({error})" for corner, group, seed, error in self.lost]
        return found

    @property
    def counts(self):
        return self.sigma is not None and not self.failures


def loop_area(values, point):
    """um2 of the loop, not drawn: four times the device areas, with each replica's isolbox and reference string."""
    loop_ = point["loop"]
    strings = values["replicas"] * loop_["reference"] * loop_["unit_width"] * loop_["unit_length"]
    box_length, box_width = rf_switch.isolbox_size(bit.REPLICA["w"], rf_switch.PARAMS["l"], bit.REPLICA["ng"])
    return loop_devices(values) + 4 * (strings + values["replicas"] * box_length * box_width)


def _loop_corner(arguments):
    point, name, folder = arguments
    corner = corners.by_name(name)
    try:
        margins, found = [], {}
        for state in bit.STATES:
            values = loop.operating_point(point, corner, folder / f"op_{state}", state)
            if state == "reference":
                found = {"offset_mv": (values["xbit.xloop.sense"] - values["xbit.xloop.ref"]) * 1e3,
                         "drop_mv": (values["xbit.xloop.sense"] - values["xbit.rf_bias"]) * 1e3,
                         "level_v": values["xbit.rf_bias"], "current_ma": -values["supply_current"] * 1e3}
            margins.append(loop.gain(point, corner, folder / f"gain_{state}", state).margin()[1])
        times, level = loop.startup(point, corner, folder / "startup")
        found["settle_us"] = loop.settled(times, level, found["level_v"], corner.vdd) * 1e6
        found["margin_deg"] = min(margins)
        return name, found
    except (loop.LoopError, checks.CheckError, spice.SimulationError, KeyError) as error:
        return name, f"{type(error).__name__}: {error}"


def _loop_sample(arguments):
    point, corner, seed, keep, folder, code = arguments
    try:
        return seed, mismatch.sample(point, corners.by_name(corner), seed, folder, keep, code=code)
    except (checks.CheckError, spice.SimulationError, mismatch.MismatchError, sparams.SweepError) as error:
        return seed, f"{type(error).__name__}: {error}"


def _loop_samples(point, corner, group, keep, folder, code, lost):
    """{seed: figures} of the samples that ran; each one that did not goes on LOST, so the attempt fails."""
    where = Path(folder) / corner / group
    work = [(point, corner, seed, keep, where / f"seed_{seed}", code) for seed in mismatch.seeds(LOOP_SAMPLES)]
    with ProcessPoolExecutor(runs.jobs()) as pool:
        done = dict(pool.map(_loop_sample, work))
    lost += [(corner, group, seed, error) for seed, error in done.items() if isinstance(error, str)]
    rows = {seed: figures for seed, figures in done.items() if not isinstance(figures, str)}
    if len(rows) < 3:
        raise mismatch.MismatchError(f"{corner} {group}: {len(rows)} of {LOOP_SAMPLES} samples ran")
    return rows


def loop_attempts(design_point, codes, folder):
    """Each loop attempt on the switches of DESIGN_POINT: its benches at every locked corner and, where they all run,
    its Monte Carlo at tt and ss_cold with their CODES, and the step's shares at tt."""
    folder = Path(folder)
    done = []
    for index, (name, change, _) in enumerate(LOOP_ATTEMPTS, start=1):
        point = copy.deepcopy(design_point)
        point["loop"] = {**point["loop"], **loop_values(index)}
        where = folder / f"attempt{index}"
        work = [(point, corner.name, where / corner.name) for corner in corners.locked()]
        with ProcessPoolExecutor(min(runs.jobs(), len(work))) as pool:
            found = dict(pool.map(_loop_corner, work))
        attempt = LoopAttempt(name, change, loop_values(index), found)
        if not any(isinstance(figures, str) for figures in found.values()):
            attempt.sigma, attempt.shares, lost = {}, {}, []
            for corner in ("tt", "ss_cold"):
                rows = _loop_samples(point, corner, "whole", None, where / "mc", codes[corner], lost)
                attempt.sigma[corner] = tuple(float(np.std([row[figure] for row in rows.values()], ddof=1))
                                              for figure in mismatch.FIGURES)
            for group in mismatch.GROUPS:
                rows = _loop_samples(point, "tt", group, (group,), where / "mc", codes["tt"], lost)
                attempt.shares[group] = float(np.std([row["step_centre_db"] for row in rows.values()], ddof=1))
            attempt.lost = tuple(lost)
        done.append(attempt)
        print(f"loop attempt {index}, {name}: {attempt.failures or 'counts'}", flush=True)
    return done


def loop_attempt_rows(found, point):
    rows = []
    for index, attempt in enumerate(found, start=1):
        good = {name: figures for name, figures in attempt.corners.items() if not isinstance(figures, str)}

        def span(key, scale="{:.2f}"):
            values = [figures[key] for figures in good.values()]
            return f"{scale.format(min(values))} to {scale.format(max(values))}" if values else ""

        sigma = attempt.sigma or {}
        rows.append([index, attempt.name, attempt.change, span("drop_mv", "{:.1f}"), span("offset_mv"),
                     span("margin_deg", "{:.1f}"), span("settle_us"), span("current_ma", "{:.3f}"),
                     f"{loop_area(attempt.values, point):.0f}",
                     " / ".join(f"{sigma[name][0] * 1e3:.1f}" for name in sigma),
                     " / ".join(f"{sigma[name][1]:.3f}" for name in sigma),
                     " / ".join(f"{attempt.shares[group]:.3f}" for group in mismatch.GROUPS) if attempt.shares else "",
                     "counts" if attempt.counts else "; ".join(attempt.failures)])
    return runs.markdown(["", "attempt", "change", "drop (mV)", "sense less reference (mV)", "phase margin (deg)",
                     "start-up (us)", "supply current (mA)", "area estimate (um2)",
                     "RF level sigma, tt / ss_cold (mV)", "step centre sigma, tt / ss_cold (dB)",
                     "step centre sigma at tt of loop / switches / passives (dB)", "result"], rows)


# STUDY

def shorted_loops(text):
    """The schematic with each Ls loop replaced by a short, for the uncompensated bit."""
    shorted, count = re.subn(r"^XL(\d) (\S+) (\S+) \S+ inductor .*$", r"RL\1 \2 \3 1m", text, flags=re.M)
    if count != 2:
        raise sizing.SizingError(f"found {count} loops in the schematic, not 2")
    return shorted


def uncompensated(point, codes, folder):
    """{corner: worst phase over 5 to 20 GHz} of POINT with both loops shorted, each corner with its code of CODES."""
    names = [corner.name for corner in corners.locked()]
    rows, _ = runs.evaluate(point, corners.locked(), folder, cap="bcs", text=shorted_loops(bit.schematic(point)))
    return {name: rows[name][codes[name]]["phase_err_max_deg"] for name in names}


def mutual_effect(design):
    """Largest change of the ideal network's phase over 5 to 20 GHz when each arm gains or loses the mutual."""
    mutual, _ = inductance.pair_coupling(*design.size, CLEARANCE)
    freq = np.linspace(5e9, 20e9, 31)
    own = inductance.loop(*design.size).henries
    network = replace(design.network, ls=own, cblock=design.block)
    base = sizing.step_and_phase(network, freq)[1]
    return max(float(np.abs(sizing.step_and_phase(replace(network, ls=own + sign * abs(mutual)), freq)[1] - base).max())
               for sign in (1, -1))


# STAGES

def eq1_stage(folder, made):
    return netlist.render("sizing/eq1.md.j2", eq1=eq1_rows(Path(folder) / "theory"))


def candidates_stage(folder, made):
    """Every candidate at both divider levels, the drift of the better one and the plan's levers in order; writes
    the design point of the first lever that counts and its schematic."""
    folder = Path(folder)
    table = device_table(folder)
    results = {}
    for level_name in LEVELS:
        found, refused = candidates(level_name, table, folder / "candidates")
        results[level_name] = {"found": found, "refused": refused, "best": best(found)}
        print(f"{level_name}: {len(found)} candidates sized, {len(refused)} refused", flush=True)

    closing = [name for name in LEVELS if results[name]["best"] and not results[name]["best"].failures]
    level_name = closing[0] if closing else max(
        (name for name in LEVELS if results[name]["best"]), key=lambda name: results[name]["best"].margin)
    base = results[level_name]["best"]

    # DRIFT AND LEVERS
    base_rows, base_drift = drift_of(base.point(), folder / "drift")
    tried = attempts(base, table, folder / "levers")
    counting = [attempt for attempt in tried if attempt.counts]
    chosen = counting[0].design if counting else base
    path = PICTURES / "drift_base.png"
    drift.plot(base_rows, base_drift, path, f"att4db_bit step centre inside each process, {level_name} candidate:"
                                            f" {made}")

    # DESIGN POINT AND SCHEMATIC
    (ROOT / "lodestep" / "design_point.toml").write_text(netlist.render("design_point.toml.j2", **chosen.point()))
    bit.main(ROOT / "cells" / "att4db_bit.spice")

    pictures = {}
    for name, result in results.items():
        if result["best"]:
            picture = PICTURES / f"step_phase_{name.replace('/', '').lower()}.png"
            plot(result["best"].final, result["best"].codes, picture, name, made)
            pictures[name] = picture.relative_to(REPORT.parent)
    print(f"chosen: {level_name}, W1 {chosen.w1:g} um, W2 {chosen.shunt_w:g} um, trim {chosen.trim_w:g} um;"
          f" failures: {chosen.failures or 'none'}")
    return netlist.render(
        "sizing/candidates.md.j2", level_name=level_name, closing=closing, chosen=chosen, results=results,
        devices=device_rows(table), pictures=pictures, drift_picture=path.relative_to(REPORT.parent),
        candidates={name: candidate_rows(result["found"], result["refused"], result["best"],
                                         "chosen" if name == level_name else "best at this level")
                    for name, result in results.items()},
        corners={name: corner_rows_table(result["best"].rows, result["best"].codes)
                 for name, result in results.items() if result["best"]},
        level_text=level_text(chosen.point()), base_drift=drift_rows(base_drift),
        base_centres=centre_rows(base_rows, base_drift), tried=tried, attempts=attempt_rows(tried),
        counting=counting[0] if counting else None, base_worst=drift.worst(base_drift), drift=drift,
        shared_shunt=[f"{width:g}" for width in SHARED_SHUNT_WIDTHS],
        shared_trim=[f"{width:g}" for width in SHARED_TRIM_WIDTHS], point=point_rows(chosen), ls=ls_rows(chosen),
        mutual_deg=mutual_effect(chosen), clearance=CLEARANCE, sizing=sizing, crossings=corners.CROSSINGS)


def design_point_rows(point, lsb):
    loop_ = inductance.loop(point["ls"]["w"], point["ls"]["s"], point["ls"]["d"])
    mutual, coupling = inductance.pair_coupling(point["ls"]["w"], point["ls"]["s"], point["ls"]["d"], CLEARANCE)
    segments = [f"{bit.resistor(values).ohms:.2f} ohm ({values['segments']} x {values['width']:g} x"
                f" {values['length']:g} um)" for values in point["trim"]["bit"]]
    block = point["dc_block"]
    rows = [
        ("M1 (series)", f"W = {point['series']['w']:g} um, {point['series']['ng']} fingers"),
        ("M2 (shunt)", f"W = {point['shunt']['w']:g} um, {point['shunt']['ng']} fingers"),
        ("trim switches", f"W = {point['trim_switch']['w']:g} um, {point['trim_switch']['ng']} fingers each"),
        *((name, f"{bit.resistor(point[role]).ohms:.2f} ohm, {point[role]['segments']} x {point[role]['width']:g} x"
                 f" {point[role]['length']:g} um rppd") for name, role in (("Rs (each arm)", "rs"), ("Rp", "rp"))),
        ("trim segments", ", ".join(segments)),
        ("trim", f"LSB {lsb:.3f} dB at tt, power-on code {point['trim']['power_on']}"),
        ("Ls", f"w = {point['ls']['w']:g} um, s = {point['ls']['s']:g} um, d = {point['ls']['d']:g} um:"
               f" {loop_.henries * 1e12:.1f} pH, {loop_.ladder.resistance:.3f} ohm at DC"),
        ("arms' mutual", f"{abs(mutual) * 1e12:.2f} pH ({abs(coupling):.1%} of Ls) at {CLEARANCE:g} um of clearance"),
        ("series DC block", f"{bit.cmim_farads(block['w'], block['l']) * 1e12:.2f} pF, {block['w']:g} x {block['l']:g}"
                            f" um cap_cmim"),
    ]
    return runs.markdown(["item", "value"], rows)


def corners_stage(folder, made):
    """The design point at every corner and crossing with every code, at its own caps and at cap bcs, and with
    both loops shorted."""
    folder = Path(folder)
    point = bit.load()
    final = finals(point, folder / "final")
    found, codes = corner_rows(final, point["trim"]["power_on"])
    lsb = least_step(final["rows"]["tt"])
    untrimmed = {name: figures["untrimmed_centre_db"] for name, figures in found.items()}
    picture = PICTURES / "step_phase_chosen.png"
    plot(final, codes, picture, "design point", made)
    return netlist.render(
        "sizing/corners.md.j2", point=design_point_rows(point, lsb), chosen_corners=corner_rows_table(found, codes),
        codes=code_rows(final), rows=found, lsb=lsb, failures=sizing.limits(found, lsb, untrimmed),
        spread=sizing.spread(untrimmed), bare=uncompensated(point, codes, folder / "uncompensated"),
        picture=picture.relative_to(REPORT.parent), sizing=sizing, crossings=corners.CROSSINGS,
        level_text=level_text(point),
        worst=lambda figure, sense: sizing.worst(found, figure, sense))


def drift_stage(folder, made):
    rows, results = drift_of(bit.load(), Path(folder))
    picture = PICTURES / "drift_chosen.png"
    drift.plot(rows, results, picture, f"att4db_bit step centre inside each process, design point: {made}")
    return netlist.render("sizing/drift.md.j2", final_drift=drift_rows(results), final_centres=centre_rows(rows, results),
                          worst=drift.worst(results), picture=picture.relative_to(REPORT.parent), drift=drift)


def process_codes(names):
    """{corner: its process's code in the code table}, as the sign-off benches run them."""
    return {name: calibrate.code(name) for name in names}


def loop_stage(folder, made):
    point = bit.load()
    looped = loop_attempts(point, process_codes(("tt", "ss_cold")), Path(folder))
    return netlist.render("sizing/loop.md.j2", point=point, loop_attempts=loop_attempt_rows(looped, point),
                          loop_samples=LOOP_SAMPLES, loop_sigma=LOOP_SIGMA_DB)


def compression_stage(folder, made):
    from lodestep import p1db

    point = bit.load()
    compressed = compression(point, process_codes(corner.name for corner in corners.locked()), Path(folder))
    return netlist.render("sizing/compression.md.j2", compression=compression_rows(compressed), compressed=compressed,
                          powers=p1db.POWERS)


def area_stage(folder, made):
    point = bit.load()
    area, total = area_rows(drawn_boxes(point, Path(folder)))
    return netlist.render("sizing/area.md.j2", area=area, area_total=total, core=CORE,
                          bit=drawn("att4db_bit", folder, "att4db_bit"))


# REPORT IN STAGES

REPORT = ROOT / "doc" / "sizing.md"
PICTURES = REPORT.parent / "sizing"
HEAD = "<!-- generated by lodestep.study (make study) from templates/sizing/*.md.j2 -->"
MARK = re.compile(r"<!-- (begin|end) stage (\S+) -->")
STAGES = {"eq1": eq1_stage, "candidates": candidates_stage, "corners": corners_stage, "drift": drift_stage,
          "loop": loop_stage, "compression": compression_stage, "area": area_stage}  # in the report's order


class StudyError(RuntimeError):
    pass


def sections(path=REPORT):
    """{stage: text} of each stage's part of PATH, none for a missing file; raises StudyError on a garbled one."""
    path = Path(path)
    if not path.is_file():
        return {}
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEAD:
        raise StudyError(f"{path}: the first line does not name its generator")
    found, current = {}, None
    for number, line in enumerate(lines[1:], start=2):
        match = MARK.fullmatch(line.strip())
        if not match:
            if current:
                found[current].append(line)
            continue
        kind, name = match[1], match[2]
        if name not in STAGES:
            raise StudyError(f"{path} line {number}: no stage {name}")
        if kind == "begin":
            if current:
                raise StudyError(f"{path} line {number}: stage {name} begins inside stage {current}")
            if name in found:
                raise StudyError(f"{path} line {number}: stage {name} a second time")
            current, found[name] = name, []
        elif current != name:
            raise StudyError(f"{path} line {number}: stage {name} ends where it did not begin")
        else:
            current = None
    if current:
        raise StudyError(f"{path}: stage {current} does not end")
    return {name: "\n".join(body).strip("\n") for name, body in found.items()}


def write_section(name, text, path=REPORT):
    """Puts TEXT in place of stage NAME's part of PATH and keeps every other stage's part as it stands."""
    if name not in STAGES:
        raise StudyError(f"no stage {name}")
    found = sections(path)
    found[name] = text.strip("\n")
    parts = [HEAD, netlist.render("sizing/head.md.j2").strip("\n")]
    parts += [f"<!-- begin stage {stage} -->\n{found[stage]}\n<!-- end stage {stage} -->" for stage in STAGES
              if stage in found]
    Path(path).write_text("\n\n".join(parts) + "\n")


def run_line(name, made, seconds):
    took = f"{seconds:.0f} s" if seconds < 120 else f"{seconds / 60:.0f} min"
    return f"Run: `make study-{name}` at commit {made}, JOBS={runs.jobs()}, {took} of wall time."


def main(stage="all", folder="build/study"):
    names = list(STAGES) if stage == "all" else [stage]
    unknown = [name for name in names if name not in STAGES]
    if unknown:
        sys.exit(f"make study: no stage {unknown[0]}; the stages are {', '.join(STAGES)}")
    sections()  # a garbled report fails before any run
    for name in names:
        made, started = runs.commit(), time.monotonic()
        text = STAGES[name](Path(folder) / name, f"make study-{name}, commit {made}")
        seconds = time.monotonic() - started
        heading, _, body = text.strip("\n").partition("\n")
        write_section(name, f"{heading}\n\n{run_line(name, made, seconds)}\n{body}")
        print(f"study-{name}: {seconds:.0f} s on {runs.jobs()} jobs", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
