import pytest

from tehvrow import gate_poly
from tehvrow.dead_time import MeasurementError
from tehvrow.gate_poly import GatePolyError
from tehvrow.layout import LAYERS, LayoutError
from tehvrow.netlist import read_subckt

CELL = "gp_cell"
SHEET = 7.0

# two NMOS fingers on one Activ, their gates joined by a bar in the gap (1.17 to 2.41 um) and fed by one
# contact at its left end; the outer source pieces are strapped together in Metal1
TWO_FINGERS = {
    "Activ": [(0.0, 0.44, 3.0, 1.17)],
    "GatPoly": [(1.0, 0.26, 1.45, 1.5), (2.0, 0.26, 2.45, 1.5), (0.0, 1.2, 2.45, 1.5)],
    "Cont": [(0.1, 1.27, 0.26, 1.43), (0.3, 0.7, 0.46, 0.86), (1.645, 0.7, 1.805, 0.86), (2.65, 0.7, 2.81, 0.86)],
    "Metal1": [(0.05, 1.22, 0.31, 1.48), (0.25, 0.3, 0.51, 0.91), (2.6, 0.3, 2.86, 0.91), (0.25, 0.3, 2.86, 0.4),
               (1.6, 0.65, 1.85, 0.91)],
}

VDD, VTN, VTP = 3.3, 0.5, 0.8
CYCLE = (0.0, 10e-9)
NS = 1e-9


def write_gds(path, shapes):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def only_net(path, template):
    nets = gate_poly.drawn_nets(path, CELL, template)
    assert len(nets) == 1
    return nets[0]


# ladder

def test_two_finger_ladder(tmp_path, template):
    net = only_net(write_gds(tmp_path / "two.gds", TWO_FINGERS), template)
    assert [(finger.kind, finger.x) for finger in net.fingers] == [("nmos", 1.225), ("nmos", 2.225)]
    assert net.feeds == [gate_poly.Feed(0.18, 1)]

    rungs = gate_poly.ladder(net, SHEET)
    assert rungs.nodes == pytest.approx([0.18, 1.225, 2.225])

    # inside the gap the bar is 0.30 um high, and 0.33 um under a finger's poly, which reaches 1.5 um
    feed_to_first = SHEET * ((1.0 - 0.18) / 0.30 + 0.225 / 0.33)
    first_to_second = SHEET * (0.45 / 0.33 + 0.55 / 0.30)
    assert rungs.segments == pytest.approx([feed_to_first, first_to_second], rel=1e-9)
    assert feed_to_first == pytest.approx(23.906, abs=1e-3)
    assert first_to_second == pytest.approx(22.379, abs=1e-3)
    assert rungs.worst_finger() == pytest.approx(feed_to_first + first_to_second, rel=1e-9)


@pytest.mark.parametrize("offset, feeds", [(0.001, [2]), (0.002, [1, 1])], ids=["1 nm", "2 nm"])
def test_contacts_within_1_nm_are_one_feed(tmp_path, template, offset, feeds):
    shapes = {name: list(boxes) for name, boxes in TWO_FINGERS.items()}
    shapes["GatPoly"][2] = (0.0, 1.2, 2.45, 1.9)
    shapes["Cont"].append((0.1 + offset, 1.65, 0.26 + offset, 1.81))
    net = only_net(write_gds(tmp_path / "feeds.gds", shapes), template)
    assert [feed.contacts for feed in net.feeds] == feeds


def test_kit_values():
    assert gate_poly.interconnect() == (7.0, 15.0)


# matching to the netlist

def test_devices_take_their_fingers_by_x(tmp_path, template, cases):
    net = only_net(write_gds(tmp_path / "two.gds", TWO_FINGERS), template)
    _, elements = read_subckt((cases / "gate_poly" / "two_fingers.spice").read_text(), CELL)
    [(matched, node, assigned)] = gate_poly.match([net], elements)
    assert node == "G"
    assert {name: finger.x for name, finger in assigned.items()} == {"X1": 1.225, "X2": 2.225}


def test_pieces_of_one_gate_net_match_together(tmp_path, template, cases):
    shapes = {name: list(boxes) for name, boxes in TWO_FINGERS.items()}
    shapes["GatPoly"].append((3.5, 0.26, 3.95, 1.5))
    shapes["GatPoly"][2] = (0.0, 1.2, 3.95, 1.5)
    shapes["Activ"][0] = (0.0, 0.44, 4.5, 1.17)
    shapes["Cont"].append((4.15, 0.7, 4.31, 0.86))
    shapes["Metal1"] += [(4.1, 0.65, 4.36, 1.05), (1.6, 0.65, 1.85, 1.05), (1.6, 0.95, 4.36, 1.05)]
    net = only_net(write_gds(tmp_path / "three.gds", shapes), template)
    _, elements = read_subckt((cases / "gate_poly" / "two_pieces.spice").read_text(), CELL)
    [(matched, node, assigned)] = gate_poly.match([net], elements)
    assert node == "G__2"
    assert sorted(assigned) == ["X1", "X2", "X3"]


@pytest.mark.parametrize("case", ["three_fingers.spice", "split_pair.spice"])
def test_unmatched_groups_fail(tmp_path, template, cases, case):
    net = only_net(write_gds(tmp_path / "two.gds", TWO_FINGERS), template)
    _, elements = read_subckt((cases / "gate_poly" / case).read_text(), CELL)
    with pytest.raises(GatePolyError, match=r"the poly net at x 0\.000 to 2\.450 um.* match no gate node"):
        gate_poly.match([net], elements)


@pytest.mark.parametrize("cell, pmos, nmos", [("tehvrow_buf_dp", "n2__gp", "n3__gp"),
                                              ("tehvrow_buf_tp", "net3__gp", "net3__gp")])
def test_built_cells(root, template, cell, pmos, nmos):
    gds, netlist = root / "build" / "gds" / f"{cell}.gds", root / "build" / "extracted" / f"{cell}.spice"
    if not gds.is_file() or not netlist.is_file():
        pytest.fail(f"no {gds} or {netlist}; `make extract` writes both")
    text = netlist.read_text()
    bench = gate_poly.plan(text, cell, gate_poly.drawn_nets(gds, cell, template), SHEET, 15.0)
    probes = bench.probes["poly"]
    assert len(probes["pmos"]) > 1 and all(node.startswith(pmos) for node in probes["pmos"])
    assert len(probes["nmos"]) > 1 and all(node.startswith(nmos) for node in probes["nmos"])
    extracted = bench.probes["extracted"]
    for kind, prefix in (("pmos", pmos), ("nmos", nmos)):
        assert extracted[kind] and all(gate_poly.base(node) == gate_poly.base(prefix) for node in extracted[kind])

    # the input's poly is one column, left as extracted
    ports, elements = read_subckt(bench.texts["poly"], cell)
    gates = {element.nodes[1] for element in elements if element.kind == "device"}
    assert any(gate_poly.base(gate) == "A" for gate in gates)
    assert bench.texts["extracted"] == text


# worst pair

def gate(fall_at, rise_at, level):
    """A gate that falls through level at fall_at and rises through it at rise_at, at 10 V/ns."""
    slope = 10 / NS
    return [(0, VDD), (fall_at - (VDD - level) / slope, VDD), (fall_at + level / slope, 0),
            (rise_at - level / slope, 0), (rise_at + (VDD - level) / slope, VDD), (CYCLE[1], VDD)]


def table(pmos, nmos):
    """A wave table with the input's edges at 2 ns and 7 ns; pmos and nmos give each finger's crossings."""
    signals = {"v(a)": [(0, 0), (1.75 * NS, 0), (2.25 * NS, VDD), (6.75 * NS, VDD), (7.25 * NS, 0), (CYCLE[1], 0)],
               "v(y)": [(0, 0), (CYCLE[1], 0)]}
    for index, (fall_at, rise_at) in enumerate(pmos, 1):
        signals[f"p{index}"] = gate(fall_at * NS, rise_at * NS, VDD - VTP)
    for index, (fall_at, rise_at) in enumerate(nmos, 1):
        signals[f"n{index}"] = gate(fall_at * NS, rise_at * NS, VTN)
    times = sorted({time for points in signals.values() for time, _ in points})

    def value(points, time):
        for (time_0, value_0), (time_1, value_1) in zip(points, points[1:]):
            if time_0 <= time <= time_1:
                return value_0 if time_1 == time_0 else value_0 + (value_1 - value_0) * (time - time_0) / (
                    time_1 - time_0)
        raise ValueError(time)

    return {"time": times, **{name: [value(points, time) for time in times] for name, points in signals.items()}}


PMOS = [(3.3, 7.6), (3.1, 7.8)]
NMOS = [(2.6, 8.3), (2.9, 8.1)]


@pytest.mark.parametrize("order", [1, -1], ids=["as listed", "swapped"])
def test_worst_pair(order):
    wave = table(PMOS[::order], NMOS[::order])

    # rising: the last NMOS off at 2.9 ns, the first PMOS on at 3.1 ns
    # falling: the last PMOS off at 7.8 ns, the first NMOS on at 8.1 ns
    rise, fall = gate_poly.worst_pair(wave, VDD, VTN, VTP, *CYCLE, ["p1", "p2"], ["n1", "n2"])
    assert rise == pytest.approx(0.2 * NS, abs=1e-14)
    assert fall == pytest.approx(0.3 * NS, abs=1e-14)


def test_overlap_reads_negative():
    wave = table([(2.6, 8.3)], [(3.0, 7.7)])
    rise, fall = gate_poly.worst_pair(wave, VDD, VTN, VTP, *CYCLE, ["p1"], ["n1"])
    assert rise == pytest.approx(-0.4 * NS, abs=1e-14)
    assert fall == pytest.approx(-0.6 * NS, abs=1e-14)


def test_stuck_finger_fails():
    wave = table(PMOS, NMOS)
    wave["n2"] = [VDD] * len(wave["time"])
    with pytest.raises(MeasurementError, match="n2 never falls through 0.5 V"):
        gate_poly.worst_pair(wave, VDD, VTN, VTP, *CYCLE, ["p1", "p2"], ["n1", "n2"])


def test_missing_column_fails():
    wave = table(PMOS, NMOS)
    with pytest.raises(MeasurementError, match="no column p3"):
        gate_poly.worst_pair(wave, VDD, VTN, VTP, *CYCLE, ["p1", "p3"], ["n1", "n2"])


# inputs that can't be measured

def test_missing_gds(tmp_path, template):
    with pytest.raises(LayoutError, match="no layout"):
        gate_poly.drawn_nets(tmp_path / "absent.gds", CELL, template)


@pytest.mark.parametrize("layer", ["GatPoly", "Cont"])
def test_missing_layer(tmp_path, template, layer):
    shapes = {name: boxes for name, boxes in TWO_FINGERS.items() if name != layer}
    with pytest.raises(GatePolyError, match=f"has no {layer} layer"):
        gate_poly.drawn_nets(write_gds(tmp_path / "short.gds", shapes), CELL, template)


def test_missing_bar(tmp_path, template):
    # the fingers meet below the NMOS band, so nothing joins them in the gap
    shapes = dict(TWO_FINGERS, GatPoly=[(1.0, 0.0, 1.45, 1.5), (2.0, 0.0, 2.45, 1.5), (1.0, 0.0, 2.45, 0.2)])
    shapes["Cont"] = [(1.145, 1.27, 1.305, 1.43)] + TWO_FINGERS["Cont"][1:]
    net = only_net(write_gds(tmp_path / "no_bar.gds", shapes), template)
    with pytest.raises(GatePolyError, match=r"no poly in the gap somewhere between x 1\.225 and 2\.225 um"):
        gate_poly.ladder(net, SHEET)


@pytest.mark.parametrize("case, message", [("no_gatpoly.itf", "no RPSQ of CONDUCTOR GatPoly"),
                                           ("no_cont.itf", "no RPV of VIA Cont")])
def test_interconnect_values_missing(cases, case, message):
    with pytest.raises(GatePolyError, match=message):
        gate_poly.interconnect(cases / "gate_poly" / case)


def test_failed_run_prints_nothing(tmp_path, cases, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    status = gate_poly.main(["--cell", CELL, "--gds", str(tmp_path / "absent.gds"),
                             "--netlist", str(cases / "gate_poly" / "two_fingers.spice"), "--header", str(header),
                             "--vdd", "3.3", "--folder", str(tmp_path / "run")], environment={})
    printed = capsys.readouterr()
    assert status == 1
    assert printed.out == ""
    assert "no layout" in printed.err


# supply power
def test_average_power_by_hand():
    # 2 mA drawn for 1 ns of a 10 ns window, on a ramp in and out of 0.1 ns each: 2.2 pC, so 0.726 mW at 3.3 V
    time_scale = [0.0, 2e-9, 2.1e-9, 3.0e-9, 3.1e-9, 10e-9]
    current = [0.0, 0.0, -2e-3, -2e-3, 0.0, 0.0]
    table = {"time": time_scale, "i(vsupply)": current}
    assert gate_poly.average_power(table, VDD, 0.0, 10e-9) == pytest.approx(2e-3 * 1.0e-9 * VDD / 10e-9, rel=1e-9)
    # a window that starts inside the ramp takes only its part
    assert gate_poly.average_power(table, VDD, 2.05e-9, 10e-9) == pytest.approx(
        (1.5e-3 * 0.05e-9 + 2e-3 * 0.9e-9 + 2e-3 / 2 * 0.1e-9) * VDD / 7.95e-9, rel=1e-9)


def test_average_power_needs_the_current():
    with pytest.raises(MeasurementError, match="no column i\\(vsupply\\)"):
        gate_poly.average_power({"time": [0.0, 10e-9]}, VDD, 0.0, 10e-9)


def test_power_and_delays_agree_with_the_drive_bench(root):
    # the drive bench runs the same stimulus on the same extracted netlist in a deck of its own
    import json
    log = root / "build" / "signoff" / "tehvrow" / "spec" / "gate_poly_tp" / "typ_3p30V_25C" / "command.log"
    drive = root / "build" / "studies" / "drive" / "tehvrow_buf_tp.json"
    for path in (log, drive):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(root)} is missing; `make check` runs the drive bench and sign-off first")
    printed = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
    figures = json.loads(drive.read_text())["corners"]["typ_3p30V_25C"]
    assert float(printed["extracted_power_mw"]) == pytest.approx(figures["power_mw"], rel=0.01)
    assert float(printed["extracted_delay_rise_ns"]) == pytest.approx(figures["rise_ns"], abs=0.001)
    assert float(printed["extracted_delay_fall_ns"]) == pytest.approx(figures["fall_ns"], abs=0.001)
