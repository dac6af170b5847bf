import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\d+)$")


def copy_project(target):
    """The files scripts/logic.sh reads, in a folder of their own, so the RTL can be changed there."""
    for folder in ("rtl", "bench/logic", "scripts", "tests/faults"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def run(project):
    result = subprocess.run(["bash", "scripts/logic.sh"], cwd=project, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not a figure: {line!r}"
        figures[match.group(1)] = int(match.group(2))
    return result.returncode, figures


def test_sequencer_passes(tmp_path):
    returncode, figures = run(copy_project(tmp_path))
    assert returncode == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_planted_fault_is_caught(tmp_path):
    project = copy_project(tmp_path)
    patch = project / "tests/faults/ss_rel_ignores_bok.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    returncode, figures = run(project)
    assert returncode == 0
    assert figures["failures"] > 0


def test_unreset_output_is_unknown(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl/blevreg_seq.sv"
    text = rtl.read_text()
    reset = "      pg_count <= '0;\n      pg       <= 1'b0;\n    end else if (!ss_rel"
    assert reset in text
    rtl.write_text(text.replace(reset, "      pg_count <= '0;\n    end else if (!ss_rel"))
    returncode, figures = run(project)
    assert returncode == 0
    assert figures["unknown_outputs"] > 0


def test_build_error_prints_no_figure(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl/blevreg_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    returncode, figures = run(project)
    assert returncode != 0
    assert figures == {}
