import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "run_times.py"


def run(root, *configs):
    return subprocess.run([sys.executable, SCRIPT, "--root", root, *configs], capture_output=True, text=True)


def written(path, text, at):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (at, at))


def sign_off_run(root):
    out = root / "build" / "signoff" / "blevreg"
    report = {"verdict": "FAIL", "checks": {"spec": {"status": "pass", "seconds": 812.4},
                                            "faults": {"status": "fail", "seconds": 95.0,
                                                       "items": [{"name": "sense_copy_doubled", "status": "pass"}]}}}
    written(out / "report.json", json.dumps(report), 2000)
    written(out / "spec" / "regulation" / "tt_vdd_3.0" / "run.sp", "", 1000)
    written(out / "spec" / "regulation" / "tt_vdd_3.0" / "run.log", "", 1012)
    written(out / "spec" / "regulation" / "ss_cold_vdd_3.0" / "run.sp", "", 1000)
    written(out / "spec" / "regulation" / "ss_cold_vdd_3.0" / "run.log", "", 1031)
    written(root / "build" / "blevreg_seq.vvp", "", 10)
    (out / "spec" / "regulation" / "tt_vdd_3.0" / "cosim1").symlink_to(root / "build" / "blevreg_seq.vvp")
    written(out / "faults" / "sense_copy_doubled" / "patch.log", "", 1500)
    written(out / "faults" / "sense_copy_doubled" / "run" / "spec" / "sense" / "tt" / "run.log", "", 1507)
    written(root / "build" / "logs" / "blevreg.seconds", "1234\n", 2000)


def test_times_of_a_run(tmp_path):
    sign_off_run(tmp_path)
    done = run(tmp_path, "signoff/blevreg.toml")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "--- times of blevreg: FAIL, 1234 s wall"
    assert any(line.split()[:3] == ["check", "spec", "812"] for line in lines)
    assert any("regulation" in line and "2 runs" in line and "43 s in all" in line and "31 s (ss_cold_vdd_3.0)" in line
               for line in lines)
    assert any(line.split()[:3] == ["fault", "sense_copy_doubled", "7"] for line in lines)


def test_missing_report_fails(tmp_path):
    sign_off_run(tmp_path)
    done = run(tmp_path, "signoff/blevreg.toml", "signoff/blevreg_core.toml")
    assert done.returncode == 1
    assert "blevreg_core/report.json" in done.stderr


def test_garbled_report_fails(tmp_path):
    sign_off_run(tmp_path)
    (tmp_path / "build" / "signoff" / "blevreg" / "report.json").write_text('{"verdict": "PASS", "checks": {')
    done = run(tmp_path, "signoff/blevreg.toml")
    assert done.returncode == 1
    assert "not JSON" in done.stderr


def test_report_without_checks_fails(tmp_path):
    sign_off_run(tmp_path)
    (tmp_path / "build" / "signoff" / "blevreg" / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    done = run(tmp_path, "signoff/blevreg.toml")
    assert done.returncode == 1
    assert "no checks" in done.stderr
