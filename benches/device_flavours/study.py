import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import flavours
import note
import plots
from flavours import FLAVOURS, StudyError, fill, mismatch

OUT = flavours.ROOT / "build/device_study"
PLOTS = flavours.ROOT / "doc/device_flavours"
NOTE = flavours.ROOT / "doc/device_flavours.inc"
TIMEOUT = 900   # s, a guard against a hung run; each run takes well under a minute


def corner_fields(corner):
    name, process, temp, vdd = corner
    return dict(models=mismatch.models_folder(), process=process, temp=temp, vdd=vdd)


# DECKS
def transfer_deck(flavour, corner):
    """Id against |Vgs| at the linear and the full drain voltage for every length, source and body at their rail."""
    vdd = corner[3]
    gate = "vgate vdd g 0" if flavour.pmos else "vgate g 0 0"
    lines, vectors = [], []
    for index, length in enumerate(flavours.lengths(flavour)):
        for mode, vds in (("lin", flavours.LINEAR_VDS), ("sat", vdd)):
            name = f"{mode}{index}"
            if flavour.pmos:
                lines += [f"vd_{name} d_{name} 0 {vdd - vds:.6g}", f"vs_{name} vdd s_{name} 0",
                          f"x_{name} d_{name} g s_{name} vdd {flavour.model} w={flavour.min_w}u l={length}u ng=1"]
            else:
                lines += [f"vd_{name} d_{name} 0 {vds:.6g}", f"vs_{name} s_{name} 0 0",
                          f"x_{name} d_{name} g s_{name} 0 {flavour.model} w={flavour.min_w}u l={length}u ng=1"]
            vectors += [f"i(vd_{name})", f"i(vs_{name})"]
    deck = fill("transfer.sp", library=f"MOS{flavour.family}", gate=gate, devices="\n".join(lines),
                step=flavours.GATE_STEP, output="transfer.txt", vectors=" ".join(vectors), **corner_fields(corner))
    return deck, vectors


def gm_id_deck(flavour, corner):
    """Id against the gate voltage of a 2 um device at three lengths, each at two drain voltages for gds."""
    vdd = corner[3]
    sources = flavours.PMOS_SOURCES if flavour.pmos else (0.0,)
    lines, vectors = [], []
    for index, length in enumerate(flavours.gm_id_lengths(flavour)):
        for place, source in enumerate(sources):
            for step, extra in enumerate((0.0, flavours.GAIN_STEP)):
                name = f"l{index}s{place}d{step}"
                if flavour.pmos:
                    drain, body = flavours.PMOS_DRAIN - extra, "vdd"
                else:
                    drain, body = flavours.NMOS_DRAIN + extra, "0"
                lines += [f"vd_{name} d_{name} 0 {drain:.6g}", f"vs_{name} s_{name} 0 {source:.6g}",
                          f"x_{name} d_{name} g s_{name} {body} {flavour.model} w={flavours.GM_ID_WIDTH}u "
                          f"l={length}u ng=2"]
                vectors.append(f"i(vd_{name})")
    deck = fill("gm_id.sp", library=f"MOS{flavour.family}", devices="\n".join(lines), start=-flavours.GM_ID_BEYOND, stop=vdd + flavours.GM_ID_BEYOND,
                step=flavours.GM_ID_STEP, output="gm_id.txt",
                vectors=" ".join(vectors), **corner_fields(corner))
    return deck, vectors


CAP_CASES = ("gate_on", "gate_off", "drain_0", "drain_half", "drain_full")


def capacitance_deck(corner):
    """Each flavour at its minimum length and at 1 um, one instance per bias case with its own sources."""
    vdd = corner[3]
    lines, measures, names = [], [], []
    for flavour in FLAVOURS.values():
        for place, length in enumerate((flavour.min_l, 1.0)):
            for case in CAP_CASES:
                name = f"{flavour.name}_{place}_{case}"
                rail = "vdd" if flavour.pmos else "0"
                bulk = vdd if flavour.pmos else 0.0
                on = 0.0 if flavour.pmos else vdd
                if case.startswith("gate"):
                    gate_dc, drain_dc, probe = (on if case == "gate_on" else bulk), bulk, "g"
                else:
                    reverse = {"drain_0": 0.0, "drain_half": vdd / 2, "drain_full": vdd}[case]
                    gate_dc, drain_dc, probe = bulk, (bulk - reverse if flavour.pmos else reverse), "d"
                lines += [f"vg_{name} g_{name} 0 dc {gate_dc:.6g}{' ac 1' if probe == 'g' else ''}",
                          f"vd_{name} d_{name} 0 dc {drain_dc:.6g}{' ac 1' if probe == 'd' else ''}",
                          f"x_{name} d_{name} g_{name} {rail} {rail} {flavour.model} w={flavours.CAP_WIDTH}u "
                          f"l={length}u ng=1"]
                source = f"v{probe}_{name}"
                measures.append(f"let c_{name} = abs(imag(i({source}))) / (2 * pi * {flavours.CAP_FREQUENCY:g})")
                measures.append(f"print c_{name}")
                names.append(f"c_{name}")
    deck = fill("capacitance.sp", devices="\n".join(lines), measures="\n".join(measures),
                frequency=f"{flavours.CAP_FREQUENCY:g}", **corner_fields(corner))
    return deck, names


def switch_deck(corner):
    """On-resistance at every input and boost, and the off current out of a held node, for both switch flavours."""
    switches, held, on, off, on_names, off_names = [], [], [], [], [], []
    for device, length in flavours.SWITCH_LENGTHS.items():
        model = FLAVOURS[device].model
        size = f"w={flavours.SWITCH_WIDTH}u l={length}u ng=1"
        for place, vin in enumerate(flavours.SWITCH_INPUTS):
            for step, boost in enumerate(flavours.SWITCH_BOOSTS):
                name = f"{device}_{place}_{step}"
                switches += [f"vs_{name} s_{name} 0 {vin:.6g}", f"vd_{name} d_{name} 0 dc {vin:.6g} ac 1",
                             f"vg_{name} g_{name} 0 {vin + boost:.6g}", f"x_{name} d_{name} g_{name} s_{name} 0 {model} {size}"]
                on += [f"let r_{name} = 1 / abs(real(i(vd_{name})))", f"print r_{name}"]
                on_names.append(f"r_{name}")
            for other, vother in enumerate(flavours.SWITCH_INPUTS):
                name = f"{device}_{place}_{other}"
                held += [f"vh_{name} h_{name} 0 {vin:.6g}", f"vo_{name} o_{name} 0 {vother:.6g}",
                         f"xoff_{name} o_{name} 0 h_{name} 0 {model} {size}"]
                off += [f"let leak_{name} = -i(vh_{name})", f"print leak_{name}"]
                off_names.append(f"leak_{name}")
    deck = fill("switch.sp", switches="\n".join(switches), held="\n".join(held), off_measures="\n".join(off),
                on_measures="\n".join(on), **corner_fields(corner))
    return deck, on_names, off_names


LEAK_STATES = ("thesis_reset", "our_reset")


def gate_leakage_deck(corner):
    """The input device with source and drain at vdd (thesis reset) and fed from the tail with its drain at vss (ours)."""
    size = "w={w}u l={l}u ng={ng}".format(**flavours.INPUT_DEVICE)
    lines, measures, names = [], [], []
    for place, vcm in enumerate(flavours.INPUT_COMMON_MODES):
        thesis, ours = f"thesis_reset_{place}", f"our_reset_{place}"
        lines += [f"vg_{thesis} g_{thesis} 0 {vcm:.6g}", f"x_{thesis} vdd g_{thesis} vdd vdd sg13_lv_pmos {size}",
                  f"vg_{ours} g_{ours} 0 {vcm:.6g}", f"i_{ours} vdd s_{ours} {flavours.RESET_CURRENT:.6g}",
                  f"vd_{ours} d_{ours} 0 0", f"x_{ours} d_{ours} g_{ours} s_{ours} vdd sg13_lv_pmos {size}"]
        for name in (thesis, ours):
            measures += [f"let ig_{name} = i(vg_{name})", f"print ig_{name}"]
            names.append(f"ig_{name}")
        measures.append(f"print v(s_{ours})")
        names.append(f"v(s_{ours})")
    deck = fill("gate_leakage.sp", devices="\n".join(lines), measures="\n".join(measures), **corner_fields(corner))
    return deck, names


def window_candidates():
    return [(width, length) for length in flavours.WINDOW_LENGTHS for width in flavours.WINDOW_WIDTHS]


def pair_window_deck(corner):
    """Each candidate at the top common mode (tail check) and at the bottom one with its drain at the latch trip."""
    lines, vectors, nodesets = [], [], []
    for index, (width, length) in enumerate(window_candidates()):
        size = f"w={width}u l={length}u ng={flavours.fingers(width)}"
        for case, gate, drain, start in (("tail", "vtail", "taildrain", flavours.TAIL_COMMON_MODE + 0.3),
                                         ("pair", "vpair", "trip", flavours.PAIR_COMMON_MODE + 0.2)):
            name = f"{case}{index}"
            lines += [f"f_{name} vdd cs_{name} vsense 1", f"x_{name} {drain} {gate} cs_{name} vdd sg13_lv_pmos {size}"]
            vectors.append(f"v(cs_{name})")
            nodesets.append(f"v(cs_{name})={start:.3f}")
    low, high = min(flavours.WINDOW_CURRENTS), max(flavours.WINDOW_CURRENTS)
    deck = fill("pair_window.sp", devices="\n".join(lines), nodesets=" ".join(nodesets), tail_cm=flavours.TAIL_COMMON_MODE,
                pair_cm=flavours.PAIR_COMMON_MODE, tail_drain=flavours.TAIL_DRAIN, trip=flavours.LATCH_TRIP,
                low=f"{low:g}", high=f"{high:g}", step=f"{low / 2:g}", output="pair_window.txt",
                vectors=" ".join(vectors), **corner_fields(corner))
    return deck, vectors


# RUNS
def run(name, deck, out):
    """The log of one deck run in its own folder under out."""
    folder, failed, log = flavours.attempt(name, deck, out, TIMEOUT)
    if failed:
        raise StudyError(f"ngspice failed on {folder / 'deck.sp'}: {log.strip()[-600:]}")
    return folder, log


def trim(gate, current, floor):
    """The part of a curve from the last point below floor on, where the channel current has left the leakage floor."""
    below = [index for index, value in enumerate(current) if value < floor]
    start = below[-1] if below else 0
    return gate[start:], current[start:]


# TABLES FROM EACH RUN
def transfer_rows(flavour, corner, folder, vectors):
    name, _, temp, vdd = corner
    data = flavours.read_wrdata(folder / "transfer.txt", vectors)
    gate = data["sweep"]
    if abs(gate[0]) > 1e-9 or abs(gate[-1] - vdd) > 1e-6:
        raise StudyError(f"{folder}: the gate sweep runs from {gate[0]} to {gate[-1]} V, not from 0 to {vdd} V")
    sign = 1 if flavour.pmos else -1
    off, thresholds = [], []
    for index, length in enumerate(flavours.lengths(flavour)):
        where = f"{flavour.name} L={length} at {name}"
        linear = sign * data[f"i(vd_lin{index})"]
        saturated = sign * data[f"i(vd_sat{index})"]
        source = data[f"i(vs_sat{index})"]
        width = flavour.min_w
        off.append([flavour.name, name, width, length, saturated[0] * 1e9 / width, source[0] * 1e9 / width])
        target = flavours.THRESHOLD_CURRENT * width / length
        floor = target * 1e-3
        vth_linear = flavours.threshold(*trim(gate, linear, floor), target, where + " Vds low")
        vth_saturated = flavours.threshold(*trim(gate, saturated, floor), target, where + " Vds full")
        thresholds.append([flavour.name, name, width, length, vth_linear, vth_saturated, saturated[-1] * 1e6 / width])
    return off, thresholds


def gm_id_rows(flavour, corner, folder, vectors):
    name, _, temp, vdd = corner
    data = flavours.read_wrdata(folder / "gm_id.txt", vectors)
    sweep = data["sweep"]
    sources = flavours.PMOS_SOURCES if flavour.pmos else (0.0,)
    sign = 1 if flavour.pmos else -1
    rows, missing = [], []
    for index, length in enumerate(flavours.gm_id_lengths(flavour)):
        squares = flavours.GM_ID_WIDTH / length
        for place, source in enumerate(sources):
            where = f"{flavour.name} L={length} source {source} V at {name}"
            current = sign * data[f"i(vd_l{index}s{place}d0)"]
            shifted = sign * data[f"i(vd_l{index}s{place}d1)"]
            gate = source - sweep if flavour.pmos else sweep
            if flavour.pmos:
                gate, current, shifted = gate[::-1], current[::-1], shifted[::-1]
            floor = min(flavours.GM_ID_DENSITIES) * squares * 0.01
            kept, current_kept = trim(gate, current, floor)
            shifted_kept = shifted[len(gate) - len(kept):]
            for density in flavours.GM_ID_DENSITIES:
                target = density * squares
                if not current_kept[0] <= target <= current_kept[-1]:
                    missing.append(f"{where}: {density * 1e9:g} nA per square lies outside the sweep")
                    continue
                ratio, voltage = flavours.gm_over_id(kept, current_kept, target, where)
                gain = flavours.intrinsic_gain(kept, current_kept, shifted_kept, flavours.GAIN_STEP, target, where)
                rows.append([flavour.name, name, length, source, density * 1e9, voltage, ratio, gain])
    return rows, missing


def capacitance_rows(corner, log, names):
    values = flavours.read_prints(log, names)
    rows = []
    for flavour in FLAVOURS.values():
        for place, length in enumerate((flavour.min_l, 1.0)):
            row = [flavour.name, corner[0], length]
            for case in CAP_CASES:
                row.append(values[f"c_{flavour.name}_{place}_{case}"] * 1e15 / flavours.CAP_WIDTH)
            rows.append(row)
    return rows


def switch_rows(corner, log, on_names, off_names):
    on = flavours.read_prints(log, on_names)
    off = flavours.read_prints(log, off_names)
    resistance, leakage = [], []
    for device, length in flavours.SWITCH_LENGTHS.items():
        for place, vin in enumerate(flavours.SWITCH_INPUTS):
            for step, boost in enumerate(flavours.SWITCH_BOOSTS):
                value = on[f"r_{device}_{place}_{step}"]
                if not value > 0:
                    raise StudyError(f"{device} at {corner[0]}: Ron comes out as {value} Ohm")
                resistance.append([device, corner[0], flavours.SWITCH_WIDTH, length, vin, boost, value / 1e3])
            for other, vother in enumerate(flavours.SWITCH_INPUTS):
                current = off[f"leak_{device}_{place}_{other}"]
                droop = current * flavours.HOLD_TIME / flavours.HELD_CAPACITANCE
                leakage.append([device, corner[0], flavours.SWITCH_WIDTH, length, vin, vother, current * 1e12, droop * 1e6])
    return resistance, leakage


def gate_leakage_rows(corner, log, names):
    values = flavours.read_prints(log, names)
    device = flavours.INPUT_DEVICE
    area = device["w"] * device["l"]
    rows = []
    for place, vcm in enumerate(flavours.INPUT_COMMON_MODES):
        for state in LEAK_STATES:
            current = values[f"ig_{state}_{place}"]
            source = values[f"v(s_our_reset_{place})"] if state == "our_reset" else corner[3]
            droop = current * flavours.HOLD_TIME / flavours.HELD_CAPACITANCE
            rows.append([state, corner[0], device["w"], device["l"], device["ng"], vcm, source, current * 1e12,
                         current * 1e15 / area, droop * 1e6])
    return rows


def pair_window_margins(corner, folder, vectors):
    """{(W, L, current): Margin} of every candidate and current at one corner."""
    name, _, temp, vdd = corner
    data = flavours.read_wrdata(folder / "pair_window.txt", vectors)
    sweep = data["sweep"]
    margins = {}
    for current in flavours.WINDOW_CURRENTS:
        hits = [index for index, value in enumerate(sweep) if math.isclose(value, current, rel_tol=1e-6)]
        if len(hits) != 1:
            raise StudyError(f"{folder}: the current sweep holds {current * 1e9:g} nA {len(hits)} times, not once")
        for index, (width, length) in enumerate(window_candidates()):
            tail = vdd - data[f"v(cs_tail{index})"][hits[0]]
            pair = data[f"v(cs_pair{index})"][hits[0]] - flavours.LATCH_TRIP
            margins[width, length, current] = flavours.Margin(name, temp, float(tail), float(pair))
    return margins


# THE WHOLE STUDY
COLUMNS = {
    "off_current": ["flavour", "corner", "w_um", "l_um", "drain_na_per_um", "source_na_per_um"],
    "threshold": ["flavour", "corner", "w_um", "l_um", "vth_linear_v", "vth_saturated_v", "on_ua_per_um"],
    "gm_id": ["flavour", "corner", "l_um", "source_v", "density_na", "vgs_v", "gm_id_per_v", "intrinsic_gain"],
    "capacitance": ["flavour", "corner", "l_um", "gate_on_ff_per_um", "gate_off_ff_per_um", "drain_0_ff_per_um",
                    "drain_half_ff_per_um", "drain_full_ff_per_um"],
    "mismatch": ["flavour", "avt_mv_um", "abeta_percent_um", "dw_nm", "dl_nm"],
    "switch_ron": ["flavour", "corner", "w_um", "l_um", "vin_v", "boost_v", "ron_kohm"],
    "switch_off": ["flavour", "corner", "w_um", "l_um", "held_v", "other_v", "leak_pa", "droop_uv"],
    "gate_leakage": ["state", "corner", "w_um", "l_um", "ng", "vcm_v", "source_v", "gate_pa", "gate_fa_per_um2",
                     "droop_uv"],
    "ratings": ["family", "key", "value_v"],
    "model_terms": ["flavour", "gate_tunnelling", "gidl"],
    "lv_switch_stress": ["vdd_v", "vin_v", "gate_v", "vgb_v", "vgb_max_v", "margin_v"],
    "pair_window": ["corner", "w_um", "l_um", "current_na", "tail_margin_mv", "pair_margin_mv", "limit_mv"],
    "pair_window_verdict": ["w_um", "l_um", "current_na", "inside", "tail_corner", "tail_slack_mv", "pair_corner",
                            "pair_slack_mv", "sigma_vt_mv"],
}


def jobs(corners):
    """[(name, kind, flavour or None, corner, deck, names)] of every run of the study."""
    found = []
    for corner in corners:
        for flavour in FLAVOURS.values():
            deck, vectors = transfer_deck(flavour, corner)
            found.append((f"transfer_{flavour.name}_{corner[0]}", "transfer", flavour, corner, deck, vectors))
        for flavour in FLAVOURS.values():
            deck, vectors = gm_id_deck(flavour, corner)
            found.append((f"gm_id_{flavour.name}_{corner[0]}", "gm_id", flavour, corner, deck, vectors))
        deck, names = capacitance_deck(corner)
        found.append((f"capacitance_{corner[0]}", "capacitance", None, corner, deck, names))
        deck, on_names, off_names = switch_deck(corner)
        found.append((f"switch_{corner[0]}", "switch", None, corner, deck, (on_names, off_names)))
        deck, names = gate_leakage_deck(corner)
        found.append((f"gate_leakage_{corner[0]}", "gate_leakage", None, corner, deck, names))
        deck, vectors = pair_window_deck(corner)
        found.append((f"pair_window_{corner[0]}", "pair_window", None, corner, deck, vectors))
    return found


def study(out, jobs_at_once, corners):
    """{table: rows} of every table, from every run of the study, and the densities that no sweep reached."""
    planned = jobs(corners)
    with ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        done = list(pool.map(lambda job: run(job[0], job[4], out), planned))
    tables = {name: [] for name in COLUMNS}
    missing, margins = [], {}
    for (name, kind, flavour, corner, _, names), (folder, log) in zip(planned, done):
        if kind == "transfer":
            off, thresholds = transfer_rows(flavour, corner, folder, names)
            tables["off_current"] += off
            tables["threshold"] += thresholds
        elif kind == "gm_id":
            rows, gaps = gm_id_rows(flavour, corner, folder, names)
            tables["gm_id"] += rows
            missing += gaps
        elif kind == "capacitance":
            tables["capacitance"] += capacitance_rows(corner, log, names)
        elif kind == "switch":
            resistance, leakage = switch_rows(corner, log, *names)
            tables["switch_ron"] += resistance
            tables["switch_off"] += leakage
        elif kind == "gate_leakage":
            tables["gate_leakage"] += gate_leakage_rows(corner, log, names)
        elif kind == "pair_window":
            margins[corner[0]] = pair_window_margins(corner, folder, names)

    # KIT DATA
    for flavour in FLAVOURS.values():
        kit = mismatch.kit_mismatch(flavour.name)
        tables["mismatch"].append([flavour.name, kit.delvto_mm * 1e3, kit.factuo_mm * 100, kit.dw_mm * 1e9, kit.dl_mm * 1e9])
    for flavour in FLAVOURS:
        terms = flavours.model_terms(flavour)
        tables["model_terms"].append([flavour] + ["yes" if terms[term] else "no" for term in ("gate_tunnelling", "gidl")])
    for family in ("lv", "hv"):
        for key, value in flavours.kit_ratings(family).items():
            tables["ratings"].append([family, key, value])
        tables["ratings"].append([family, "HEADER_VDS_MAX", flavours.rated_drain_source(family)])
    lv = flavours.kit_ratings("lv")
    for vdd in sorted({corner[3] for corner in corners}):
        for vin in flavours.SWITCH_INPUTS:
            gate = vin + vdd
            tables["lv_switch_stress"].append([vdd, vin, gate, gate, lv["VGB_MAX"], lv["VGB_MAX"] - gate])

    # WINDOW
    sigma_vt = mismatch.kit_mismatch("lv_pmos").delvto_mm
    for corner in corners:
        for (width, length, current), margin in margins[corner[0]].items():
            tables["pair_window"].append([corner[0], width, length, current * 1e9, margin.tail * 1e3, margin.pair * 1e3,
                                          margin.limit() * 1e3])
    for width, length in window_candidates():
        for current in flavours.WINDOW_CURRENTS:
            inside, tail, pair = flavours.window(margins[corner[0]][width, length, current] for corner in corners)
            sigma = math.sqrt(2) * sigma_vt / math.sqrt(width * length) * 1e3
            tables["pair_window_verdict"].append([width, length, current * 1e9, "yes" if inside else "no", tail[0],
                                                  tail[1] * 1e3, pair[0], pair[1] * 1e3, sigma])
    return tables, missing


def main():
    parser = argparse.ArgumentParser(description="Device-flavour study: tables of the four MOS flavours at every corner")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--tables", type=Path, default=flavours.TABLES, help="folder of the generated tables")
    parser.add_argument("--plots", type=Path, default=PLOTS, help="folder of the generated plots")
    parser.add_argument("--note", type=Path, default=NOTE, help="the note's generated include")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        corners = mismatch.corners(flavours.ROOT / "signoff/sar_adc.limits.toml")
        run_name = f"{flavours.ngspice_version()} with the kit's corner libraries cornerMOSlv and cornerMOShv"
        tables, missing = study(arguments.out, arguments.jobs, corners)
        for name, columns in COLUMNS.items():
            flavours.write_table(arguments.tables / f"{name}.csv", columns, tables[name], run_name)
        note.write(arguments.tables, arguments.note)
        plots.draw(arguments.tables, arguments.plots)
    except (StudyError, mismatch.MismatchError) as error:
        print(f"device study FAIL: {error}", file=sys.stderr)
        return 1
    for line in missing:
        print(f"not reached: {line}")
    print(f"device study PASS: {sum(len(rows) for rows in tables.values())} rows in {len(tables)} tables under "
          f"{arguments.tables}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
