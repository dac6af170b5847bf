import pytest

from measure import parasitics

CASE = "tests/cases/parasitics_core.spice"


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run(argv, capsys):
    assert parasitics.main(argv) == 0
    return figures(capsys.readouterr().out)


def fails(argv, capsys, message):
    with pytest.raises(SystemExit) as exit_info:
        parasitics.main(argv)
    assert exit_info.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def write(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text("\n".join([".subckt blevreg_core vin vss vout gate"] + lines + [".ends blevreg_core", ""]))
    return str(path)


# KNOWN ANSWER

def test_known_answer(capsys):
    values = run(["--netlist", CASE], capsys)
    # ea: 20 + 5 to vss, 10 to gate, 2 to x and 4 to vcn; vin and the other cell's 1 pF left out
    assert values["ea_other_ff"] == pytest.approx(41.0, rel=1e-6)
    # x: 8 to vss, 2 to ea, 3 to vcn and 1.5 to isense; vout left out
    assert values["x_other_ff"] == pytest.approx(14.5, rel=1e-6)
    assert values["coupling_max_ff"] == pytest.approx(4.0, rel=1e-6)


def test_netlist_from_the_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", CASE)
    assert run([], capsys)["ea_other_ff"] == pytest.approx(41.0, rel=1e-6)


# LARGEST COUPLING

@pytest.mark.parametrize("to_ea, to_x", [(6e-15, 3e-15), (3e-15, 6e-15)])
def test_largest_coupling_from_either_node(tmp_path, capsys, to_ea, to_x):
    path = write(tmp_path, [f"C0 ea tref {to_ea}", f"C1 xota_x vcn {to_x}", "C2 ea vss 40e-15", "C3 xota_x vout 90e-15"])
    values = run(["--netlist", path], capsys)
    assert values["coupling_max_ff"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-15, 7e-15), (7e-15, 2e-15)])
def test_largest_coupling_in_either_order(tmp_path, capsys, first, second):
    path = write(tmp_path, [f"C0 ea pa1 {first}", f"C1 ea pb1 {second}", "C2 xota_x vss 1e-15"])
    assert run(["--netlist", path], capsys)["coupling_max_ff"] == pytest.approx(7.0, rel=1e-6)


def test_rails_are_left_out_of_the_largest_coupling(tmp_path, capsys):
    path = write(tmp_path, ["C0 ea gate 30e-15", "C1 xota_x vout 60e-15", "C2 ea vss 20e-15", "C3 ea pa1 1e-15"])
    assert run(["--netlist", path], capsys)["coupling_max_ff"] == pytest.approx(1.0, rel=1e-6)


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    fails(["--netlist", str(tmp_path / "absent.spice")], capsys, "can't read")


def test_no_netlist_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    fails([], capsys, "SIGNOFF_NETLIST is not set")


@pytest.mark.parametrize("line, message", [
    ("C0 ea vss", "3 fields"),
    ("C0 ea vss 1e-15 m=2", "5 fields"),
    ("C0 ea vss 1e-1x5", "is not a capacitance"),
    ("C0 ea vss -1e-15", "out of range"),
])
def test_garbled_capacitor_fails(tmp_path, capsys, line, message):
    path = write(tmp_path, ["C1 xota_x vss 1e-15", line])
    fails(["--netlist", path], capsys, message)


def test_absent_net_fails(tmp_path, capsys):
    path = write(tmp_path, ["C0 ea vss 1e-15", "C1 x vss 1e-15"])
    fails(["--netlist", path], capsys, "no capacitor touches net xota_x")


def test_absent_cell_fails(capsys):
    fails(["--netlist", CASE, "--cell", "blevreg_ota"], capsys, "no subcircuit blevreg_ota")
