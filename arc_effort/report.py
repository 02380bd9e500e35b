import json
import math
from pathlib import Path

FIGURES = ("gate_heldout_worst_ratio", "table_unseen_worst_ratio", "unseen_points")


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
