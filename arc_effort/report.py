import csv
import json
import math
from pathlib import Path

FIGURES = ("gate_heldout_worst_ratio", "table_unseen_worst_ratio", "energy_unseen_worst_ratio", "unseen_points",
           "constraint_unseen_worst_ratio", "chain_worst_pct",
           "liberty_path_worst_pct", "opensta_median_pct", "chains_timed")
SWITCHING_PERIOD_PS = 1000.0
PARAMETER_COLUMNS = ("corner", "flavour", "cell", "pin", "side", "edge", "sense", "g", "p", "tau_ps",
                     "intercept_ps", "slope_ps", "worst_residual_ps", "heldout_worst_ratio", "fo4_delay_ps",
                     "fo4_slew_ps", "chain_input_slew_ps", "cin_rise_ff", "cin_fall_ff", "ceff_rise_ff", "ceff_fall_ff",
                     "written_rise_ff", "written_fall_ff", "g_lumped", "p_lumped", "g_ratio", "delay_form", "slew_form",
                     "table_worst_ratio", "table_unseen_worst_ratio", "p_ring", "ring_stage_delay_ps",
                     "switching_threshold_v", "vil_v", "vih_v", "nml_v", "nmh_v", "supply_current_ua",
                     "energy_per_edge_fj", "pdp_fj", "fo4_energy_fj", "energy_form", "leakage_low_nw",
                     "leakage_high_nw", "slowest_flavour", "fastest_flavour", "slowest_pair",
                     "fastest_pair", "kept", "reason")


class ReportError(RuntimeError):
    pass


def write_csv(path, rows, columns, digits=3):
    """Rows under the given columns, floats rounded to the given digits; other keys of a row are left out."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: round(value, digits) if isinstance(value, float) else value
                             for key, value in row.items()})
    return path


def model_path(build, corner, cell_name):
    flavour = cell_name.rsplit("_", 1)[1]
    return Path(build) / "model" / corner / flavour / f"{cell_name}.json"


ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ff", "ss")
LARGER_IS_WORSE = ("gate_heldout_worst_ratio", "table_unseen_worst_ratio", "energy_unseen_worst_ratio",
                   "constraint_unseen_worst_ratio", "chain_worst_pct",
                   "liberty_path_worst_pct", "opensta_median_pct")
SMALLER_IS_WORSE = ("unseen_points", "chains_timed")


def shipped_root():
    return ROOT / "models"


def shipped_model_path(corner, cell_name):
    return shipped_root() / corner / f"{cell_name}.json"


def model_sources(build, corner, cell_names):
    """The model of every cell: the fresh one under the build folder where it exists, else the shipped one."""
    found = []
    for name in cell_names:
        fresh, shipped = model_path(build, corner, name), shipped_model_path(corner, name)
        if fresh.is_file():
            found.append(fresh)
        elif shipped.is_file():
            found.append(shipped)
        else:
            raise ReportError(f"{name} has no model at {corner}, neither {fresh} nor {shipped}")
    return found


def _judged(value):
    """The ratio of an unseen point, and for a delay or slew table its signed excess over ngspice, ps."""
    found = {"ratio": value["ratio"]}
    if "model_ps" in value:
        found["excess_ps"] = round(value["model_ps"] - value["ngspice_ps"], 4)
    return found


def published(document):
    """A model without raw measurements: its parameters, grids and judged errors."""
    out = {key: value for key, value in document.items() if key != "arcs"}
    out["arcs"] = []
    for record in document["arcs"]:
        item = {key: value for key, value in record.items() if key not in ("fit_points", "unseen_points")}
        item["unseen_points"] = [{"slew": point["slew"], "load": point["load"],
                                  **{key: _judged(value) for key, value in point.items()
                                     if isinstance(value, dict)}} for point in record.get("unseen_points", [])]
        item["gate"] = {}
        for edge, gate in record["gate"].items():
            item["gate"][edge] = {key: value for key, value in gate.items()
                                  if key not in ("gate_delays_ps", "gate_slews_ps", "residuals_ps")}
            item["gate"][edge]["held_out"] = [{"h": entry["h"], "ratio": entry["ratio"]} for entry in gate["held_out"]]
        out["arcs"].append(item)
    return out


def load_models(build, corner):
    paths = sorted((Path(build) / "model" / corner).glob("*/*.json"))
    if not paths:
        raise ReportError(f"no models under {Path(build) / 'model' / corner}")
    return [json.loads(path.read_text()) for path in paths]


def accuracy(documents):
    """Worst unseen-point ratios over the kept arcs and flops, and how many unseen points were judged."""
    gate, table, energy, constraint, count = [], [], [], [], 0
    left_out = []
    for document in documents:
        if document.get("kind") == "flop":
            if not document["kept"]:
                left_out.append({"arc": f"{document['cell']}/CLK", "side": "-", "reason": document["reason"]})
                continue
            record = document["clock_arc"]
            table.append(record["table_unseen_worst_ratio"])
            energy.append(record["energy_unseen_worst_ratio"])
            count += len(record["unseen_points"])
            for item in document["constraints"].values():
                constraint.append(item["unseen_worst_ratio"])
                count += len(item["unseen"])
            continue
        for record in document["arcs"]:
            name = f"{record['cell']}/{record['pin']}"
            if not record["kept"]:
                left_out.append({"arc": name, "side": record["side"], "reason": record["reason"]})
                continue
            gate += [entry["ratio"] for edge in ("rise", "fall") for entry in record["gate"][edge]["held_out"]]
            count += sum(len(record["gate"][edge]["held_out"]) for edge in ("rise", "fall"))
            table.append(record["table_unseen_worst_ratio"])
            energy.append(record["energy_unseen_worst_ratio"])
            count += len(record["unseen_points"])
    if not gate or not table:
        raise ReportError("no kept arc to judge")
    figures = {"gate_heldout_worst_ratio": round(max(gate), 4), "table_unseen_worst_ratio": round(max(table), 4),
               "energy_unseen_worst_ratio": round(max(energy), 4), "unseen_points": count}
    # a build without a kept flop, such as the CI sample's, has no constraint figure of its own
    if constraint:
        figures["constraint_unseen_worst_ratio"] = round(max(constraint), 4)
    return {**figures, "left_out": left_out}


def accuracy_path(folder, corner):
    return Path(folder) / f"accuracy_{corner}.json"


def write_accuracy(build, corner):
    figures = accuracy(load_models(build, corner))
    path = accuracy_path(Path(build) / "reports", corner)
    if path.is_file():
        # the chain figures of an earlier chain check stay, since they do not come from the models
        earlier = json.loads(path.read_text())
        figures = {**{key: value for key, value in earlier.items() if key not in figures}, **figures}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(figures, indent=1))
    return path, figures


def read_figures(path, names):
    """The named figures of one accuracy file, each a finite number; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make first")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is garbled: {error}") from None
    values = {}
    for name in names:
        value = figures.get(name) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: figure {name} is missing or not a number")
        values[name] = value
    return values


def read_accuracy(path):
    return read_figures(path, FIGURES)


def worst_of(name, values):
    """The worst of one figure's values: the largest for a ceiling, the smallest for a floor."""
    if name in SMALLER_IS_WORSE:
        return min(values)
    if name in LARGER_IS_WORSE:
        return max(values)
    raise ReportError(f"figure {name} is neither a ceiling nor a floor")


def combined_accuracy(fresh_folder, committed_folder, corners=CORNERS):
    """Every figure as the worst over the corners and over the fresh and the committed reports. A corner
    needs its committed report; its fresh report counts where one was built. Chain figures come from the
    corners whose reports hold them."""
    model_names = ("gate_heldout_worst_ratio", "table_unseen_worst_ratio", "energy_unseen_worst_ratio", "unseen_points")
    flop_names = ("constraint_unseen_worst_ratio",)
    chain_names = tuple(name for name in FIGURES if name not in model_names + flop_names)
    sets = []
    for corner in corners:
        for folder, required in ((committed_folder, True), (fresh_folder, False)):
            path = accuracy_path(folder, corner)
            if not path.is_file() and not required:
                continue
            figures = read_figures(path, model_names)
            raw = json.loads(path.read_text())
            if any(name in raw for name in chain_names):
                figures.update(read_figures(path, chain_names))
            # every committed report holds the flop's figure, and a fresh one where its build kept a flop
            if required or any(name in raw for name in flop_names):
                figures.update(read_figures(path, flop_names))
            sets.append(figures)
    out = {}
    for name in FIGURES:
        values = [figures[name] for figures in sets if name in figures]
        if not values:
            raise ReportError(f"no report holds figure {name}")
        out[name] = worst_of(name, values)
    return out


def supply_figures(charge_rise_fc, charge_fall_fc, delay_rise_ps, delay_fall_ps, vdd,
                   period_ps=SWITCHING_PERIOD_PS):
    """Average supply current at one stated switching period, energy per output edge and power-delay product."""
    if period_ps <= 0 or vdd <= 0:
        raise ReportError("period and supply must be positive")
    current_ma = (charge_rise_fc + charge_fall_fc) / period_ps
    delay = (delay_rise_ps + delay_fall_ps) / 2
    return {"supply_current_ua": current_ma * 1000,
            "energy_rise_fj": vdd * charge_rise_fc, "energy_fall_fj": vdd * charge_fall_fc,
            "pdp_fj": vdd * current_ma * delay}


def lumped_effort(table, capacitance, tau):
    """g_C and p_C of the step-input skeleton D = tau (g_C C / C_in + p_C) of a table form."""
    if not table:
        return float("nan"), float("nan")
    intercept, slope = table["values"][:2]
    pin = (capacitance["rise"] + capacitance["fall"]) / 2
    return slope * pin / tau, intercept / tau


def parameter_rows(documents, candidate, bench=None):
    """The parameter file's rows; bench holds the two-stage loads that a blend or the two-stage candidate needs."""
    from . import capacitance, power
    rows = []
    for document in documents:
        if document.get("kind") == "flop":
            rows += flop_rows(document)
            continue
        for record in document["arcs"]:
            pin_records = [other for other in document["arcs"] if other["pin"] == record["pin"]]
            # an arc with no table model has no effective load, so its pin is not written; any other pin whose
            # written value cannot be made fails
            try:
                written = {edge: round(value, 5) for edge, value in
                           capacitance.pin_values(pin_records, candidate, bench).items()}
            except capacitance.CapacitanceError as error:
                if all(other.get("tables") for other in pin_records):
                    raise ReportError(f"{record['cell']} pin {record['pin']}: {error}") from None
                written = {"rise": "", "fall": ""}
            try:
                effective = {edge: round(capacitance.effective(record, edge), 5) for edge in ("rise", "fall")}
            except capacitance.CapacitanceError:
                effective = {"rise": "", "fall": ""}
            gate = record["gate"]
            supply = supply_figures(gate["rise"]["fo4_supply_charge_fc"], gate["fall"]["fo4_supply_charge_fc"],
                                    gate["rise"]["fo4_delay_ps"], gate["fall"]["fo4_delay_ps"], document["vdd"])
            energies = power.energy_models(record) if record.get("energy") else {}
            leakages = [item["leakage_nw"] for item in document["leakage"]]
            for edge in ("rise", "fall"):
                tables = record.get("tables") or {}
                # the table form's energy at the chain edge's slew and four copies of the pin
                fo4_load = 2 * (record["capacitance_ff"]["rise"] + record["capacitance_ff"]["fall"])
                fo4_energy = (round(float(energies[f"energy_{edge}"](gate[edge]["chain_input_slew_ps"], fo4_load)), 5)
                              if energies else "")
                lumped = lumped_effort(tables.get(f"delay_{edge}"), record["capacitance_ff"], document["tau_ps"])
                rows.append({
                    "corner": document["corner"], "flavour": document["flavour"], "cell": record["cell"],
                    "pin": record["pin"], "side": record["side"], "edge": edge, "sense": record["sense"],
                    "g": round(gate[edge]["g"], 4), "p": round(gate[edge]["p"], 4),
                    "tau_ps": round(document["tau_ps"], 4), "intercept_ps": round(gate[edge]["intercept_ps"], 4),
                    "slope_ps": round(gate[edge]["slope_ps"], 4),
                    "worst_residual_ps": round(max(abs(value) for value in gate[edge]["residuals_ps"]), 4),
                    "heldout_worst_ratio": round(max(entry["ratio"] for entry in gate[edge]["held_out"]), 4),
                    "fo4_delay_ps": round(gate[edge]["fo4_delay_ps"], 3),
                    "fo4_slew_ps": round(gate[edge]["fo4_slew_ps"], 3),
                    "chain_input_slew_ps": round(gate[edge]["chain_input_slew_ps"], 3),
                    "cin_rise_ff": round(record["capacitance_ff"]["rise"], 5),
                    "cin_fall_ff": round(record["capacitance_ff"]["fall"], 5),
                    "ceff_rise_ff": effective["rise"], "ceff_fall_ff": effective["fall"],
                    "written_rise_ff": written["rise"], "written_fall_ff": written["fall"],
                    "g_lumped": round(lumped[0], 4), "p_lumped": round(lumped[1], 4),
                    "g_ratio": round(gate[edge]["g"] / lumped[0], 4) if lumped[0] > 0 else float("nan"),
                    "delay_form": tables.get(f"delay_{edge}", {}).get("form", "-"),
                    "slew_form": tables.get(f"slew_{edge}", {}).get("form", "-"),
                    "table_worst_ratio": round(record["worst_ratio"], 4),
                    "table_unseen_worst_ratio": round(record.get("table_unseen_worst_ratio", float("nan")), 4),
                    "p_ring": round(record["ring"]["p_ring"], 4) if "p_ring" in record.get("ring", {}) else "",
                    "ring_stage_delay_ps": round(record["ring"]["stage_delay_ps"], 3) if "ring" in record else "",
                    **{f"{name}_v": round(record["transfer"][key], 4) for name, key in
                       (("switching_threshold", "threshold"), ("vil", "vil"), ("vih", "vih"), ("nml", "nml"),
                        ("nmh", "nmh"))},
                    "supply_current_ua": round(supply["supply_current_ua"], 4),
                    "energy_per_edge_fj": round(supply[f"energy_{edge}_fj"], 5),
                    "pdp_fj": round(supply["pdp_fj"], 6),
                    "fo4_energy_fj": fo4_energy,
                    "energy_form": record["energy"][f"energy_{edge}"]["form"] if energies else "-",
                    "leakage_low_nw": round(min(leakages), 6), "leakage_high_nw": round(max(leakages), 6),
                    "kept": "yes" if record["kept"] else "no", "reason": record["reason"] or "",
                })
    return rows


def flop_rows(document):
    """g_C and p_C of the clock arc per QN edge, with h = C_load / C_in(CLK), beside the combinational rows;
    the FO4 delay is clock to QN into four CLK pins at the line's CLK slew."""
    record = document["clock_arc"]
    gate = record.get("gate") or {}
    tables = record.get("tables") or {}
    capacitance = document["capacitance_ff"]["CLK"]
    leakages = [item["leakage_nw"] for item in document["leakage"]]
    rows = []
    for edge in ("rise", "fall"):
        terms = gate.get(edge)
        rows.append({
            "corner": document["corner"], "flavour": document["flavour"], "cell": document["cell"], "pin": "CLK",
            "side": "QN", "edge": edge, "sense": record["sense"],
            "g": round(terms["g"], 4) if terms else "", "p": round(terms["p"], 4) if terms else "",
            "tau_ps": round(document["tau_ps"], 4),
            "intercept_ps": round(terms["intercept_ps"], 4) if terms else "",
            "slope_ps": round(terms["slope_ps"], 4) if terms else "",
            "fo4_delay_ps": round(terms["intercept_ps"] + 4 * terms["slope_ps"], 3) if terms else float("nan"),
            "chain_input_slew_ps": round(terms["slew_ps"], 3) if terms else "",
            "cin_rise_ff": round(capacitance["rise"], 5), "cin_fall_ff": round(capacitance["fall"], 5),
            "delay_form": tables.get(f"delay_{edge}", {}).get("form", "-"),
            "slew_form": tables.get(f"slew_{edge}", {}).get("form", "-"),
            "table_worst_ratio": round(record.get("worst_ratio", float("nan")), 4),
            "table_unseen_worst_ratio": round(record.get("table_unseen_worst_ratio", float("nan")), 4),
            "leakage_low_nw": round(min(leakages), 6), "leakage_high_nw": round(max(leakages), 6),
            "kept": "yes" if document["kept"] else "no", "reason": document["reason"] or "",
        })
    return rows


def write_parameters(documents, path, candidate, bench=None):
    rows = parameter_rows(documents, candidate, bench)
    extremes = {(row["cell"], row["pin"], row["side"], row["edge"]): row for row in flavour_extremes(rows)}
    for row in rows:
        extreme = extremes[(row["cell"].split("_")[0], row["pin"], row["side"], row["edge"])]
        row["slowest_flavour"], row["fastest_flavour"] = extreme["slowest"], extreme["fastest"]
        # the pairs need every corner, so arc-effort flavours --write fills them once all are built
        row["slowest_pair"] = row["fastest_pair"] = ""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=PARAMETER_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != PARAMETER_COLUMNS:
            raise ReportError(f"{path}: columns are not those of a parameter file")
        rows = list(reader)
    for row in rows:
        for name in ("g", "p", "tau_ps"):
            try:
                row[name] = float(row[name])
            except ValueError:
                raise ReportError(f"{path}: {name} = {row[name]!r} is not a number") from None
    return rows


def arc_table(documents):
    lines = ["| cell | pin | side | edge | g | p | tau (ps) | C_in rise/fall (fF) | table forms | worst ratio | kept |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for document in documents:
        for record in document["arcs"]:
            for edge in ("rise", "fall"):
                gate = record["gate"][edge]
                forms = "/".join(record["tables"][f"{quantity}_{edge}"]["form"] for quantity in ("delay", "slew")) \
                    if record.get("tables") else "-"
                capacitance = record["capacitance_ff"]
                lines.append(f"| {record['cell']} | {record['pin']} | {record['side']} | {edge} | {gate['g']:.3f} | "
                             f"{gate['p']:.3f} | {document['tau_ps']:.3f} | {capacitance['rise']:.3f}/"
                             f"{capacitance['fall']:.3f} | {forms} | {record['worst_ratio']:.2f} | "
                             f"{'yes' if record['kept'] else 'no'} |")
    return "\n".join(lines) + "\n"


# spreads against independent runs

SPREAD_BOUND = 1.4
FLAVOUR_ORDER = ("R", "L", "SL")


def within_spread(ratio_value, bound=SPREAD_BOUND):
    return 1 / bound <= ratio_value <= bound


def tau_spread(document):
    """tau against (FO4 delay - ring stage delay) / 3 of INVx1, the ring delay moved to the chain's edge."""
    record = document["arcs"][0]
    if not record["cell"].startswith("INVx1_") or "slew_correction_ps" not in record.get("ring", {}):
        raise ReportError(f"{document['cell']}: tau needs the INVx1 ring and FO4 runs")
    estimates = []
    for edge in ("rise", "fall"):
        ring_at_chain_edge = record["ring"]["delay"][edge] - record["ring"]["slew_correction_ps"][edge]
        estimates.append((record["gate"][edge]["fo4_delay_ps"] - ring_at_chain_edge) / 3)
    independent = sum(estimates) / 2
    return {"flavour": document["flavour"], "tau_ps": document["tau_ps"], "independent_ps": independent,
            "ratio": document["tau_ps"] / independent}


def p_spread(record):
    ring = record.get("ring", {})
    if "p_ring" not in ring:
        return None
    fitted = ring["p_fitted"]
    return {"arc": f"{record['cell']}/{record['pin']}", "side": record["side"], "p": fitted,
            "p_ring": ring["p_ring"], "ratio": fitted / ring["p_ring"]}


def spreads(documents):
    taus = [tau_spread(document) for document in documents if document["cell"].startswith("INVx1_")]
    arcs = [row for document in documents for record in document["arcs"] if (row := p_spread(record))]
    if not taus or not arcs:
        raise ReportError("no INVx1 or no ring to compare spreads with")
    for row in taus + arcs:
        row["within"] = within_spread(row["ratio"])
    return {"tau": taus, "p": arcs, "bound": SPREAD_BOUND}


# slowest and fastest flavour

PAIR_ORDER = tuple(f"{flavour}/{corner}" for corner in CORNERS for flavour in FLAVOUR_ORDER)


def _extremes(rows, member, order):
    groups = {}
    for row in rows:
        base = row["cell"].split("_")[0]
        groups.setdefault((base, row["pin"], row["side"], row["edge"]), {})[member(row)] = float(row["fo4_delay_ps"])
    out = []
    for (base, pin, side, edge), delays in sorted(groups.items()):
        present = [name for name in order if name in delays]
        slowest = max(present, key=lambda name: (delays[name], -present.index(name)))
        fastest = min(present, key=lambda name: (delays[name], present.index(name)))
        out.append({"cell": base, "pin": pin, "side": side, "edge": edge, "slowest": slowest, "fastest": fastest,
                    "slowest_ps": delays[slowest], "fastest_ps": delays[fastest],
                    "spread_pct": 100 * (delays[slowest] / delays[fastest] - 1), "members": len(present)})
    return out


def flavour_extremes(rows):
    """Per arc and edge, the slowest and fastest flavour at FO4; equal delays go to the first in R, L, SL."""
    return _extremes(rows, lambda row: row["flavour"], FLAVOUR_ORDER)


def pair_extremes(rows):
    """Per arc and edge, the slowest and fastest flavour and corner pair at FO4 over the rows of every corner;
    equal delays go to the first in R, L, SL at TT, then at FF, then at SS."""
    return _extremes(rows, lambda row: f"{row['flavour']}/{row['corner']}", PAIR_ORDER)


def write_pairs(paths):
    """The slowest and fastest pair of every row of the parameter files, from the rows of all of them."""
    tables = {path: read_parameters(path) for path in paths}
    if not tables:
        raise ReportError("no parameter file to complete")
    found = {(row["cell"], row["pin"], row["side"], row["edge"]): row
             for row in pair_extremes([row for rows in tables.values() for row in rows])}
    for path, rows in tables.items():
        for row in rows:
            extreme = found[(row["cell"].split("_")[0], row["pin"], row["side"], row["edge"])]
            row["slowest_pair"], row["fastest_pair"] = extreme["slowest"], extreme["fastest"]
        with Path(path).open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=PARAMETER_COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
    return found


# error histograms

ARC_CLASSES = {"INVx1": "inverter", "NAND3xp33": "NAND", "NOR2xp33": "NOR", "AOI22xp5": "AOI", "XOR2xp5": "XOR",
               "MAJIxp5": "majority", "INVxp33": "inverter", "NAND2xp33": "NAND", "NAND2xp5": "NAND",
               "NOR3xp33": "NOR", "AOI21xp33": "AOI", "OAI21xp33": "OAI", "OAI22xp33": "OAI", "XNOR2xp5": "XOR"}
RATIO_EDGES = tuple(round(0.1 * step, 1) for step in range(11))
PERCENT_EDGES = (-5.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0)
ENERGY_EDGES_FJ = (-0.05, -0.04, -0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03, 0.04, 0.05)
# the signed error of each form: in percent for delays and slews, in fJ for energies
SIGNED = (("percent", PERCENT_EDGES, "signed error (%)"), ("error_fj", ENERGY_EDGES_FJ, "signed error (fJ)"))


def histogram(values, edges):
    """Counts per bin [edge, next edge), the last bin closed, and the counts below and above the range."""
    if len(edges) < 2 or any(second <= first for first, second in zip(edges, edges[1:])):
        raise ReportError("bin edges must rise")
    counts = [0] * (len(edges) - 1)
    below = above = 0
    for value in values:
        if not math.isfinite(value):
            raise ReportError(f"value {value} is not finite")
        if value < edges[0]:
            below += 1
        elif value > edges[-1]:
            above += 1
        else:
            index = min(sum(1 for edge in edges[1:] if value >= edge), len(counts) - 1)
            counts[index] += 1
    return {"edges": list(edges), "counts": counts, "below": below, "above": above}


def unseen_errors(documents):
    """Signed error in percent and ratio to the limit at every unseen point, with its form, flavour and class."""
    rows = []
    for document in documents:
        for record in document["arcs"]:
            arc_class = ARC_CLASSES[record["cell"].split("_")[0]]
            for edge in ("rise", "fall"):
                for entry in record["gate"][edge]["held_out"]:
                    rows.append({"form": "gate-load", "flavour": document["flavour"], "class": arc_class,
                                 "percent": 100 * (entry["model_ps"] / entry["ngspice_ps"] - 1),
                                 "ratio": entry["ratio"]})
            for point in record.get("unseen_points", []):
                for key, value in point.items():
                    if not isinstance(value, dict):
                        continue
                    if key.startswith("energy_"):
                        # an energy can sit near zero, so its error is given in fJ as well as in ratio
                        rows.append({"form": "energy", "flavour": document["flavour"], "class": arc_class,
                                     "error_fj": value["model_fj"] - value["ngspice_fj"], "ratio": value["ratio"]})
                    else:
                        rows.append({"form": "table", "flavour": document["flavour"], "class": arc_class,
                                     "percent": 100 * (value["model_ps"] / value["ngspice_ps"] - 1),
                                     "ratio": value["ratio"]})
    return rows


def histograms(rows):
    groups = {}
    for row in rows:
        for group in (f"flavour {row['flavour']}", f"class {row['class']}"):
            groups.setdefault((row["form"], group), []).append(row)
    found = {}
    for (form, group), items in sorted(groups.items()):
        item = {"points": len(items)}
        for name, edges, _ in SIGNED:
            if all(name in row for row in items):
                item[name] = histogram([row[name] for row in items], edges)
        if len(item) != 2:
            raise ReportError(f"the {form} errors of {group} do not all carry one signed error")
        item["ratio"] = histogram([row["ratio"] for row in items], RATIO_EDGES)
        found[f"{form}, {group}"] = item
    return found


def histogram_text(found):
    lines = ["Unseen-point errors, written by arc-effort report from build/model; counts per bin.", ""]
    for title, item in found.items():
        lines.append(f"{title} ({item['points']} points)")
        for name in [name for name in item if name != "points"]:
            bins = item[name]
            cells = " ".join(f"{count}" for count in bins["counts"])
            lines.append(f"  {name:8} below {bins['below']} | {cells} | above {bins['above']}   "
                         f"edges {' '.join(f'{edge:g}' for edge in bins['edges'])}")
    return "\n".join(lines) + "\n"


def draw_histograms(found, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for form in ("gate-load", "table", "energy"):
        for kind in ("flavour", "class"):
            items = {title.split(", ", 1)[1]: item for title, item in found.items()
                     if title.startswith(f"{form}, {kind}")}
            if not items:
                continue
            figure, axes = pyplot.subplots(1, 2, figsize=(11, 4))
            signed = [(name, label) for name, _, label in SIGNED if name in next(iter(items.values()))]
            for axis, name, label in ((axes[0], *signed[0]), (axes[1], "ratio", "error / limit")):
                for title, item in items.items():
                    bins = item[name]
                    centres = [(first + second) / 2 for first, second in zip(bins["edges"], bins["edges"][1:])]
                    axis.step(centres, bins["counts"], where="mid", label=title)
                axis.set_xlabel(label)
                axis.set_ylabel("points")
            axes[1].legend(fontsize=7)
            figure.suptitle(f"{form} form, unseen points by {kind}")
            path = folder / f"histogram_{form}_{kind}.png"
            figure.savefig(path, dpi=90)
            pyplot.close(figure)
            paths.append(path)
    return paths
