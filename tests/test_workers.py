import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# a test file run by two workers: each test makes a run folder as the simulation tests do, and records it
RECORDING = """
import json
import os
from pathlib import Path

import pytest

from arc_effort import engine


@pytest.mark.parametrize("number", range(6))
def test_record_a_run_folder(tmp_path_factory, number):
    folder = tmp_path_factory.mktemp("build")
    engine.prepare_build(folder, "tt")
    record = {"worker": os.environ.get("PYTEST_XDIST_WORKER"), "folder": str(folder.resolve()), "number": number}
    (Path(os.environ["RECORDS"]) / f"{number}.json").write_text(json.dumps(record))
"""


def test_two_workers_never_share_a_run_folder(tmp_path):
    (tmp_path / "case").mkdir()
    (tmp_path / "case" / "test_recording.py").write_text(RECORDING)
    records = tmp_path / "records"
    records.mkdir()
    environment = dict(os.environ, RECORDS=str(records), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-n", "2", "-p", "no:cacheprovider",
                           "--basetemp", str(tmp_path / "base"), str(tmp_path / "case")],
                          capture_output=True, text=True, cwd=tmp_path, env=environment, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = [json.loads(path.read_text()) for path in sorted(records.glob("*.json"))]
    assert sorted(item["number"] for item in found) == list(range(6))
    workers = {item["worker"] for item in found}
    assert workers == {"gw0", "gw1"}, workers
    # every folder is a worker's own: no two records share one, and no folder lies inside another worker's
    folders = [Path(item["folder"]) for item in found]
    assert len(set(folders)) == len(folders)
    roots = {}
    for item, folder in zip(found, folders):
        root = folder.parent
        assert root.name == f"popen-{item['worker']}", folder
        roots.setdefault(item["worker"], set()).add(root)
    assert all(len(value) == 1 for value in roots.values()) and len(set().union(*roots.values())) == 2
