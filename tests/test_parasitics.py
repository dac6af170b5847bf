from pathlib import Path

import pytest

from measure import parasitics
from helpers import fails, run_figures

CASE = "tests/cases/parasitics_core.spice"
OPERATING_POINT = "tests/cases/parasitics_op.log"
STATE = Path(OPERATING_POINT).read_text().split("@m.")[0]


def run(argv, capsys):
    return run_figures(parasitics, argv, capsys)


def printed(name, model, values):
    return "".join(f"@m.xdut.xcore.{name}.m{model}[{key}] = {value:e}\n".lower() for key, value in values.items())


def operating_point(netlist, given=None):
    """An ngspice log of the regulating state with every MOSFET of the netlist at no capacitance,
    or at the values given for it by name."""
    text = STATE
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "X" and "fet_" in line:
            values = dict.fromkeys(parasitics.CAPACITANCES, 0.0)
            values.update((given or {}).get(words[0], {}))
            text += printed(words[0], [word for word in words if "=" not in word][-1], values)
    path = Path(netlist).with_suffix(".log")
    path.write_text(text)
    return str(path)


def write(tmp_path, lines, given=None):
    path = tmp_path / "core.spice"
    device = "X0 xota_x xota_vcn ea vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5"
    path.write_text("\n".join([".subckt blevreg_core vin vss vout gate", device] + lines + [".ends blevreg_core", ""]))
    return ["--netlist", str(path), "--operating-point", operating_point(path, given)]


# KNOWN ANSWER

def test_known_answer(capsys):
    values = run(["--netlist", CASE, "--operating-point", OPERATING_POINT], capsys)
    # ea: 20 + 5 to vss, 10 to gate, 2 to x and 4 to vcn; vin and the other cell's 1 pF left out
    assert values["ea_other_ff"] == pytest.approx(41.0, rel=1e-6)
    # x: 8 to vss, 2 to ea, 3 to vcn and 1.5 to isense; vout left out
    assert values["x_other_ff"] == pytest.approx(14.5, rel=1e-6)
    assert values["coupling_max_ff"] == pytest.approx(4.0, rel=1e-6)
    # vcn has 3 fF of wiring to vin against its gate's 2 fF to the bulk on vss, tref is held, and the
    # shorted dummy on sa is left out
    assert values["rail_hold_misses"] == 1


def test_netlist_from_the_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", CASE)
    assert run(["--operating-point", OPERATING_POINT], capsys)["ea_other_ff"] == pytest.approx(41.0, rel=1e-6)


# LARGEST COUPLING

@pytest.mark.parametrize("to_ea, to_x", [(6e-15, 3e-15), (3e-15, 6e-15)])
def test_largest_coupling_from_either_node(tmp_path, capsys, to_ea, to_x):
    argv = write(tmp_path, [f"C0 ea tref {to_ea}", f"C1 xota_x vcn {to_x}", "C2 ea vss 40e-15", "C3 xota_x vout 90e-15"])
    values = run(argv, capsys)
    assert values["coupling_max_ff"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-15, 7e-15), (7e-15, 2e-15)])
def test_largest_coupling_in_either_order(tmp_path, capsys, first, second):
    argv = write(tmp_path, [f"C0 ea pa1 {first}", f"C1 ea pb1 {second}", "C2 xota_x vss 1e-15"])
    assert run(argv, capsys)["coupling_max_ff"] == pytest.approx(7.0, rel=1e-6)


def test_rails_are_left_out_of_the_largest_coupling(tmp_path, capsys):
    argv = write(tmp_path, ["C0 ea gate 30e-15", "C1 xota_x vout 60e-15", "C2 ea vss 20e-15", "C3 ea pa1 1e-15"])
    assert run(argv, capsys)["coupling_max_ff"] == pytest.approx(1.0, rel=1e-6)


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    fails(parasitics, ["--netlist", str(tmp_path / "absent.spice")], capsys, "can't read")


def test_no_netlist_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    fails(parasitics, [], capsys, "SIGNOFF_NETLIST is not set")


@pytest.mark.parametrize("line, message", [
    ("C0 ea vss", "3 fields"),
    ("C0 ea vss 1e-15 m=2", "5 fields"),
    ("C0 ea vss 1e-1x5", "is not a capacitance"),
    ("C0 ea vss -1e-15", "out of range"),
])
def test_garbled_capacitor_fails(tmp_path, capsys, line, message):
    argv = write(tmp_path, ["C1 xota_x vss 1e-15", line])
    fails(parasitics, argv, capsys, message)


def test_absent_net_fails(tmp_path, capsys):
    argv = write(tmp_path, ["C0 ea vss 1e-15", "C1 x vss 1e-15"])
    fails(parasitics, argv, capsys, "no capacitor touches net xota_x")


def test_absent_cell_fails(capsys):
    fails(parasitics, ["--netlist", CASE, "--cell", "blevreg_ota"], capsys, "no subcircuit blevreg_ota")


# RAIL HOLDS

def holds_of(netlist, log):
    pairs = parasitics.read_capacitors(netlist, "blevreg_core")
    mims, gates, mosfets = parasitics.read_devices(netlist, "blevreg_core")
    values = parasitics.read_operating_point(Path(log).read_text(), 3.3)
    devices = parasitics.device_pairs(values, mosfets, "xdut.xcore")
    return parasitics.rail_holds(pairs, mims, gates, devices), devices


def test_rail_holds_known_answer():
    holds, _ = holds_of(CASE, OPERATING_POINT)
    assert set(holds) == {"xota_vcn", "xota_tref"}

    # tref: a 2 by 2 um MIM (8.24 fF) to vin against 5 fF to vss, and its diode's gate to its source
    # (20 + 2 overlap) and bulk (3) and its drain junction (4), all on vin
    kind, wiring, device, held = holds["xota_tref"]
    assert (kind, held) == ("p", True)
    assert wiring == pytest.approx((8.24, 5.0), rel=1e-6)
    assert device == pytest.approx((29.0, 0.0), abs=1e-9)

    # vcn: 3 fF of wiring to vin, and only its gate's 2 fF to the bulk on vss
    kind, wiring, device, held = holds["xota_vcn"]
    assert (kind, held) == ("n", False)
    assert wiring == pytest.approx((3.0, 0.0), abs=1e-9)
    assert device == pytest.approx((0.0, 2.0), abs=1e-9)


def test_intrinsic_gate_row_follows_the_conducting_source():
    # x0's vds is negative, so its large cgs lies against the instance's drain x
    _, devices = holds_of(CASE, OPERATING_POINT)
    assert devices[("xota_vcn", "xota_x")] / parasitics.FF == pytest.approx(6.5, rel=1e-6)
    assert devices[("ea", "xota_vcn")] / parasitics.FF == pytest.approx(1.5, rel=1e-6)
    assert devices[("ea", "vss")] / parasitics.FF == pytest.approx(0.9, rel=1e-6)
    assert devices[("vss", "xota_x")] / parasitics.FF == pytest.approx(0.7, rel=1e-6)


MIRROR = {"vds": 1.0, "cgg": 30e-15, "cgs": -24e-15, "cgd": -1e-15, "cgb": -5e-15, "cgso": 1e-15, "cgdo": 1e-15,
          "cgbo": 0.0, "capbd": 2e-15, "capbs": 3e-15}


@pytest.mark.parametrize("vds, to_source", [(1.0, 25.0), (-1.0, 2.0)])
def test_gate_to_source_in_either_mode(tmp_path, capsys, vds, to_source):
    # x1's source is vin and its drain is ngate, so a swapped mode moves cgs off the rail
    lines = ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15", "X1 pdrain pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"]
    argv = write(tmp_path, lines, {"X1": dict(MIRROR, vds=vds)})
    run(argv, capsys)
    netlist, log = argv[1], argv[3]
    holds, _ = holds_of(netlist, log)
    assert holds["pmir"][2] == pytest.approx((to_source + 5.0, 0.0), rel=1e-6)


@pytest.mark.parametrize("bulk, other, misses", [("vin", "vss", 0), ("vss", "vin", 1)])
def test_device_capacitance_follows_the_rail_of_the_terminal(tmp_path, capsys, bulk, other, misses):
    # 30 fF of gate capacitance to vin (25 + 5) against 20 fF of wiring, so a factor of 2 or a
    # swapped rail changes the count
    lines = ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15", "C2 xota_vcn vss 5e-15",
             f"X1 pd pmir {bulk} {bulk} sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4", f"C3 pmir {other} 20e-15"]
    assert run(write(tmp_path, lines, {"X1": MIRROR}), capsys)["rail_hold_misses"] == misses


@pytest.mark.parametrize("scale, misses", [(1.0, 0), (0.5, 1)])
def test_device_capacitance_at_its_full_value(tmp_path, capsys, scale, misses):
    # 30 fF against 20 fF of wiring holds, half of it does not
    values = {key: value * scale if key != "vds" else value for key, value in MIRROR.items()}
    lines = ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15", "C2 xota_vcn vss 5e-15",
             "X1 pd pmir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4", "C3 pmir vss 20e-15"]
    assert run(write(tmp_path, lines, {"X1": values}), capsys)["rail_hold_misses"] == misses


@pytest.mark.parametrize("mim_rail, other_rail, misses", [("vin", "vss", 0), ("vss", "vin", 1)])
def test_rail_hold_follows_the_rail_of_the_gate(tmp_path, capsys, mim_rail, other_rail, misses):
    lines = ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15", "C2 xota_vcn vss 5e-15",
             "X1 nload pld vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5.75",
             f"X2 pld {mim_rail} sky130_fd_pr__cap_mim_m3_1 w=4 l=4", f"C3 pld {other_rail} 20e-15"]
    assert run(write(tmp_path, lines), capsys)["rail_hold_misses"] == misses


@pytest.mark.parametrize("pwidth, nwidth, kind", [(8, 2, "p"), (2, 8, "n")])
def test_kind_of_a_mixed_gate_by_area(tmp_path, pwidth, nwidth, kind):
    argv = write(tmp_path, [f"X1 a ngate vin vin sky130_fd_pr__pfet_g5v0d10v5 w={pwidth} l=4",
                            f"X2 b ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w={nwidth} l=4",
                            "C0 ngate vss 1e-15"])
    holds, _ = holds_of(argv[1], argv[3])
    assert holds["ngate"][0] == kind
    assert holds["ngate"][3] == (kind == "n")


def test_gate_of_equal_areas_fails(tmp_path, capsys):
    argv = write(tmp_path, ["C0 ea vss 1e-15", "C1 xota_x vout 1e-15",
                            "X1 a ngate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4",
                            "X2 b ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2"])
    fails(parasitics, argv, capsys, "gate net ngate has as much PMOS as NMOS gate area")


@pytest.mark.parametrize("line, message", [
    ("X1 a b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1", "without a readable w and l"),
    ("X1 a b vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1", "MOSFET with 3 nets"),
    ("X1 a b vin sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "MIM capacitor with 3 nets"),
    ("X1 a b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=2", "MOSFET with m or mf"),
    ("X1 a b vin vin sky130_fd_pr__pnp_05v5 w=1 l=1", "unknown device"),
])
def test_garbled_device_fails(tmp_path, capsys, line, message):
    path = tmp_path / "core.spice"
    path.write_text("\n".join([".subckt blevreg_core vin vss vout gate", "C0 ea vss 1e-15", "C1 xota_x vout 1e-15",
                               line, ".ends blevreg_core", ""]))
    fails(parasitics, ["--netlist", str(path), "--operating-point", OPERATING_POINT], capsys, message)


# OPERATING POINT FAILURES

def edited(tmp_path, old, new):
    text = Path(OPERATING_POINT).read_text()
    assert old in text
    path = tmp_path / "op.log"
    path.write_text(text.replace(old, new))
    return ["--netlist", CASE, "--operating-point", str(path)]


@pytest.mark.parametrize("old, new, message", [
    ("@m.xdut.xcore.x1.msky130_fd_pr__pfet_g5v0d10v5[cgs] = -2.000000e-14\n", "", "no cgs for X1"),
    ("[cgd] = -1.000000e-15", "[cgd] = -1.0.0e-15", "printed as"),
    ("[cgb] = -2.000000e-15", "[cgb] = nan", "came out as nan"),
    ("[cgb] = -3.000000e-15", "[cgb] = -6.000000e-15", "do not sum to zero"),
    ("x1.msky130_fd_pr__pfet_g5v0d10v5[capbd] = 4.000000e-15", "x1.msky130_fd_pr__pfet_g5v0d10v5[capbd] = -4e-15",
     "X1 has a negative capbd"),
    ("v(vout) = 1.798670e+00", "v(vout) = 4.1e-01", "not regulating"),
    ("v(bok) = 1.799997e+00", "v(bok) = 2.0e-03", "bias is not good"),
    ("v(xdut.ss_hb) = 8.312044e-10", "v(xdut.ss_hb) = 3.3", "shifters are not in the enabled state"),
    ("v(vin) = 3.300000e+00", "v(vin) = 5.5", "not 3.3 V"),
    ("v(xdut.en_h) = 3.300000e+00\n", "", "printed no v(xdut.en_h)"),
    ("v(vaon) = 1.800000e+00\n", "v(vaon) = 1.800000e+00\nv(vaon) = 1.800000e+00\n", "printed twice"),
])
def test_garbled_operating_point_fails(tmp_path, capsys, old, new, message):
    fails(parasitics, edited(tmp_path, old, new), capsys, message)


def test_missing_operating_point_fails(tmp_path, capsys):
    fails(parasitics, ["--netlist", CASE, "--operating-point", str(tmp_path / "absent.log")], capsys, "can't read")


def simulation(tmp_path, monkeypatch, ngspice):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return ["--netlist", CASE, "--ngspice", ngspice]


def test_failing_simulation_fails(tmp_path, capsys, monkeypatch):
    fails(parasitics, simulation(tmp_path, monkeypatch, "false"), capsys, "ngspice exited with status 1")
    deck = (tmp_path / "rail_holds.sp").read_text()
    assert "print @m.xdut.xcore.x1.msky130_fd_pr__pfet_g5v0d10v5[cgs]" in deck
    assert "iload vout 0 5m" in deck


def test_absent_simulator_fails(tmp_path, capsys, monkeypatch):
    fails(parasitics, simulation(tmp_path, monkeypatch, str(tmp_path / "absent_ngspice")), capsys, "can't run")


def test_silent_simulation_fails(tmp_path, capsys, monkeypatch):
    # a run that exits cleanly but prints nothing has no operating point
    fails(parasitics, simulation(tmp_path, monkeypatch, "true"), capsys, "printed no v(vin)")


def test_simulation_without_header_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    fails(parasitics, ["--netlist", CASE], capsys, "SIGNOFF_HEADER is not set")
