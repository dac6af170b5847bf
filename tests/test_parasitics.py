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
    device = "X0 xota_x xota_vcn ea vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5"
    path.write_text("\n".join([".subckt blevreg_core vin vss vout gate", device] + lines + [".ends blevreg_core", ""]))
    return str(path)


# KNOWN ANSWER

def test_known_answer(capsys):
    values = run(["--netlist", CASE], capsys)
    # ea: 20 + 5 to vss, 10 to gate, 2 to x and 4 to vcn; vin and the other cell's 1 pF left out
    assert values["ea_other_ff"] == pytest.approx(41.0, rel=1e-6)
    # x: 8 to vss, 2 to ea, 3 to vcn and 1.5 to isense; vout left out
    assert values["x_other_ff"] == pytest.approx(14.5, rel=1e-6)
    assert values["coupling_max_ff"] == pytest.approx(4.0, rel=1e-6)
    # vcn has nothing to either rail; tref has a 2 by 2 um MIM (8.24 fF) to vin against 5 fF to vss,
    # and the shorted dummy on sa is left out
    assert values["rail_hold_misses"] == 1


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


# RAIL HOLDS

def test_rail_holds_known_answer():
    pairs = parasitics.read_capacitors(CASE, "blevreg_core")
    mims, gates = parasitics.read_devices(CASE, "blevreg_core")
    holds = parasitics.rail_holds(pairs, mims, gates)
    assert set(holds) == {"xota_vcn", "xota_tref"}
    kind, to_vin, to_vss, held = holds["xota_tref"]
    assert (kind, held) == ("p", True)
    assert to_vin == pytest.approx(8.24, rel=1e-6)
    assert to_vss == pytest.approx(5.0, rel=1e-6)
    assert holds["xota_vcn"] == ("n", 0.0, 0.0, False)


@pytest.mark.parametrize("mim_rail, other_rail, misses", [("vin", "vss", 0), ("vss", "vin", 1)])
def test_rail_hold_follows_the_rail_of_the_gate(tmp_path, capsys, mim_rail, other_rail, misses):
    path = write(tmp_path, ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15", "C2 xota_vcn vss 5e-15",
                            "X1 nload pld vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5.75",
                            f"X2 pld {mim_rail} sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
                            f"C3 pld {other_rail} 20e-15"])
    assert run(["--netlist", path], capsys)["rail_hold_misses"] == misses


@pytest.mark.parametrize("pwidth, nwidth, kind", [(8, 2, "p"), (2, 8, "n")])
def test_kind_of_a_mixed_gate_by_area(tmp_path, pwidth, nwidth, kind):
    path = write(tmp_path, [f"X1 a ngate vin vin sky130_fd_pr__pfet_g5v0d10v5 w={pwidth} l=4",
                            f"X2 b ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w={nwidth} l=4",
                            "C0 ngate vss 1e-15"])
    mims, gates = parasitics.read_devices(path, "blevreg_core")
    holds = parasitics.rail_holds(parasitics.read_capacitors(path, "blevreg_core"), mims, gates)
    assert holds["ngate"][0] == kind
    assert holds["ngate"][3] == (kind == "n")


@pytest.mark.parametrize("line, message", [
    ("X1 a b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1", "without a readable w and l"),
    ("X1 a b vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1", "MOSFET with 3 nets"),
    ("X1 a b vin sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "MIM capacitor with 3 nets"),
])
def test_garbled_device_fails(tmp_path, capsys, line, message):
    path = write(tmp_path, ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15", line])
    fails(["--netlist", path], capsys, message)
