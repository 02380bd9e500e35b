import tomllib
from pathlib import Path

LIST = Path(__file__).resolve().parent / "misses.toml"


def listed():
    """Known misses by test name: a case that fails stays in, with its measured error, and is printed by CI."""
    entries = tomllib.loads(LIST.read_text()).get("miss", [])
    found = {}
    for entry in entries:
        missing = {"test", "case", "measured_pct", "limit_pct", "reason"} - set(entry)
        if missing:
            raise ValueError(f"{LIST.name}: an entry lacks {', '.join(sorted(missing))}")
        found[entry["test"]] = entry
    return found


def judge(test, errors_pct, limit_pct):
    """Passes a case within its limit, or a case that misses by the error its listed entry gives (within one
    point); fails a miss that is not listed, a listed case that now passes, and a listed error gone stale."""
    worst = max(abs(value) for value in errors_pct)
    entry = listed().get(test)
    if worst <= limit_pct:
        assert entry is None, f"{test} now passes ({worst:.2f}% against {limit_pct}%); drop it from {LIST.name}"
        return
    assert entry is not None, f"{test} misses by {worst:.2f}% against {limit_pct}% and is not listed in {LIST.name}"
    assert entry["limit_pct"] == limit_pct, f"{LIST.name} lists {test} against {entry['limit_pct']}%"
    assert abs(entry["measured_pct"] - worst) <= 1.0, \
        f"{LIST.name} lists {test} at {entry['measured_pct']}%, now {worst:.2f}%"
    print(f"listed miss: {test}: {worst:.2f}% against {limit_pct}% ({entry['reason']})")
