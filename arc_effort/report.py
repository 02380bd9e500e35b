import csv
import json
import math
from pathlib import Path

FIGURES = ("gate_heldout_worst_ratio", "table_unseen_worst_ratio", "unseen_points")
SWITCHING_PERIOD_PS = 1000.0
PARAMETER_COLUMNS = ("corner", "flavour", "cell", "pin", "side", "edge", "sense", "g", "p", "tau_ps",
                     "intercept_ps", "slope_ps", "worst_residual_ps", "heldout_worst_ratio", "fo4_delay_ps",
                     "fo4_slew_ps", "chain_input_slew_ps", "cin_rise_ff", "cin_fall_ff", "g_lumped", "p_lumped", "g_ratio", "delay_form", "slew_form",
                     "table_worst_ratio", "table_unseen_worst_ratio", "p_ring", "ring_stage_delay_ps",
                     "switching_threshold_v", "vil_v", "vih_v", "nml_v", "nmh_v", "supply_current_ua",
                     "energy_per_edge_fj", "pdp_fj", "kept", "reason")


class ReportError(RuntimeError):
    pass


def load_models(build, corner):
    paths = sorted((Path(build) / "model" / corner).glob("*/*.json"))
    if not paths:
        raise ReportError(f"no models under {Path(build) / 'model' / corner}")
    return [json.loads(path.read_text()) for path in paths]


def accuracy(documents):
    """Worst unseen-point ratios over the kept arcs, and how many unseen points were judged."""
    gate, table, count = [], [], 0
    left_out = []
    for document in documents:
        for record in document["arcs"]:
            name = f"{record['cell']}/{record['pin']}"
            if not record["kept"]:
                left_out.append({"arc": name, "side": record["side"], "reason": record["reason"]})
                continue
            gate += [entry["ratio"] for edge in ("rise", "fall") for entry in record["gate"][edge]["held_out"]]
            count += sum(len(record["gate"][edge]["held_out"]) for edge in ("rise", "fall"))
            table.append(record["table_unseen_worst_ratio"])
            count += len(record["unseen_points"])
    if not gate or not table:
        raise ReportError("no kept arc to judge")
    return {"gate_heldout_worst_ratio": round(max(gate), 4), "table_unseen_worst_ratio": round(max(table), 4),
            "unseen_points": count, "left_out": left_out}


def write_accuracy(build, corner):
    figures = accuracy(load_models(build, corner))
    path = Path(build) / "reports" / "accuracy.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(figures, indent=1))
    return path, figures


def read_accuracy(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make first")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is garbled: {error}") from None
    values = {}
    for name in FIGURES:
        value = figures.get(name) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: figure {name} is missing or not a number")
        values[name] = value
    return values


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


def parameter_rows(documents):
    rows = []
    for document in documents:
        for record in document["arcs"]:
            gate = record["gate"]
            supply = supply_figures(gate["rise"]["fo4_supply_charge_fc"], gate["fall"]["fo4_supply_charge_fc"],
                                    gate["rise"]["fo4_delay_ps"], gate["fall"]["fo4_delay_ps"], document["vdd"])
            for edge in ("rise", "fall"):
                tables = record.get("tables") or {}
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
                    "kept": "yes" if record["kept"] else "no", "reason": record["reason"] or "",
                })
    return rows


def write_parameters(documents, path):
    rows = parameter_rows(documents)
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
