import pytest

from tehvrow import corners, spice
from tehvrow.characterise import execute
from tehvrow.studies import dual_path
from tehvrow.studies.dual_path import DualPathError, Fit

TOLERANCE = dual_path.TOLERANCE
DRAWN = {"inv3n": 5, "inv3p": 5, "m3": 17, "m4": 8, "m5": 2, "m6": 12}


@pytest.fixture
def case(cases):
    return cases / "dual_path"


@pytest.fixture(scope="module")
def typical():
    return corners.typical(corners.load())


def line(beta, vt, vdd=3.3, drain=dual_path.DRAIN):
    return [(gate, beta * (gate - vt - drain / 2) * drain) for gate in dual_path.gate_points(vdd)]


def bench(netlist, corner, folder):
    job = dual_path.bench_job(dual_path.read(netlist), corner)
    values, _ = execute(job, spice.prepare(folder), spice.environment())
    return dual_path.capacitances(values, corner.vdd, str(netlist))


# the on-resistance fit

def test_fit_holds_at_held_out_points(typical, tmp_path):
    job = dual_path.fit_job(typical)
    values, _ = execute(job, spice.prepare(tmp_path), spice.environment())
    units = dual_path.fits(job, values)
    held = dual_path.gate_points(typical.vdd)[1::2]
    for kind, unit in units.items():
        assert [gate for gate, _ in unit.misses] == held
        assert all(abs(miss) <= TOLERANCE for _, miss in unit.misses), kind
        assert unit.beta > 0 and unit.vt < typical.vdd


def test_fit_of_a_clean_line():
    unit = dual_path.fit("nmos", line(110e-6, 0.6))
    assert unit.beta == pytest.approx(110e-6)
    assert unit.vt == pytest.approx(0.6)
    assert abs(unit.worst[1]) < 1e-9


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_held_out_point_just_past_the_tolerance(sign):
    points = line(110e-6, 0.6)
    gate, current = points[5]
    within = points[:5] + [(gate, current / (1 + sign * (TOLERANCE - 1e-3)))] + points[6:]
    assert dual_path.fit("nmos", within).worst[0] == gate

    beyond = points[:5] + [(gate, current / (1 + sign * (TOLERANCE + 1e-3)))] + points[6:]
    with pytest.raises(DualPathError, match=rf"misses the held-out point at Vgs {gate:.4g} V by [+-]2\.1"):
        dual_path.fit("nmos", beyond)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_held_out_point_is_named(order):
    points = line(110e-6, 0.6)
    first, second = points[3], points[7]
    first_miss, second_miss = (share / 100 for share in order)
    points[3] = (first[0], first[1] / (1 + first_miss))
    points[7] = (second[0], second[1] / (1 - second_miss))
    worst = first[0] if first_miss > second_miss else second[0]
    with pytest.raises(DualPathError, match=rf"at Vgs {worst:.4g} V"):
        dual_path.fit("pmos", points)


def test_fit_refuses_a_dead_device():
    points = line(110e-6, 0.6)
    points[4] = (points[4][0], 0.0)
    with pytest.raises(DualPathError, match="carries 0 A"):
        dual_path.fit("nmos", points)


# r, gaps and sizing

def test_on_resistance_by_hand():
    # 1 / (120 uA/V2 x 5 x (3.3 V - 0.6 V)) = 617.28 ohm, and 12 ohm of wire
    unit = Fit("nmos", 120e-6, 0.6, dual_path.DRAIN)
    assert dual_path.on_resistance(unit, 5, 3.3) == pytest.approx(617.284, abs=1e-3)
    assert dual_path.on_resistance(unit, 5, 3.3, wire=12.0) == pytest.approx(629.284, abs=1e-3)
    with pytest.raises(DualPathError, match="not below VDD"):
        dual_path.on_resistance(Fit("nmos", 120e-6, 3.3, dual_path.DRAIN), 5, 3.3)


def test_gaps_by_hand():
    r = {"r3n": 400.0, "r4": 250.0, "r6": 170.0, "r3p": 450.0, "r5": 1100.0, "r3": 130.0}
    rising, falling = dual_path.gaps(r, 140e-15, 50e-15)
    # (400 + 250) 140 fF - 170 x 50 fF, and (450 + 1100) 50 fF - 130 x 140 fF
    assert rising == pytest.approx(82.5e-12)
    assert falling == pytest.approx(59.3e-12)


@pytest.fixture
def units():
    """1000 ohm for one NMOS finger and 2000 ohm for one PMOS finger at 3 V."""
    return {"nmos": Fit("nmos", 0.5e-3, 1.0, dual_path.DRAIN), "pmos": Fit("pmos", 0.25e-3, 1.0, dual_path.DRAIN)}


SMALL = {"inv3n": 1, "inv3p": 1, "m4": 2, "m5": 2}
C2, C3 = 100e-15, 70e-15


@pytest.mark.parametrize("target, m6", [(135.999e-12, 5), (136.001e-12, 6)])
def test_least_m6(units, target, m6):
    # (3): (1000 + 500) 100 fF - 1000 / M6 x 70 fF = 150 ps - 70 ps / M6; (4) needs M3 = 3 here
    assert dual_path.size(units, SMALL, 3.0, C2, C3, target) == {"m6": m6, "m3": 3}


@pytest.mark.parametrize("target, m3", [(109.999e-12, 2), (110.001e-12, 3)])
def test_least_m3(units, target, m3):
    # (4): (2000 + 1000) 70 fF - 2000 / M3 x 100 fF = 210 ps - 200 ps / M3; (3) needs M6 = 2 here
    assert dual_path.size(units, SMALL, 3.0, C2, C3, target) == {"m6": 2, "m3": m3}


def test_resistance_of_a_bridge():
    # 1 ohm a-b and c-d, 2 ohm a-c and b-d, 1 ohm b-c: by nodal analysis 1.4 ohm from a to d
    bridge = [("a", "b", 1.0), ("c", "d", 1.0), ("a", "c", 2.0), ("b", "d", 2.0), ("b", "c", 1.0)]
    assert dual_path.resistance(bridge, {"a"}, {"d"}) == pytest.approx(1.4)
    # a and c joined: (1 || 1 + 2) in parallel with 1
    assert dual_path.resistance(bridge, {"a", "c"}, {"d"}) == pytest.approx(2.5 / 3.5)
    with pytest.raises(DualPathError, match="no wire joins a to x"):
        dual_path.resistance(bridge + [("x", "y", 1.0)], {"a"}, {"x"})


def test_window_of_the_drawn_count(units):
    low, high = dual_path.window(units, SMALL, 3.0, C2, C3, "m6", 6)
    assert (low, high) == pytest.approx((136e-12, 150e-12 - 70e-12 / 6))
    assert dual_path.window(units, SMALL, 3.0, C2, C3, "m3", 1)[0] == float("-inf")


def test_unreachable_target(units):
    with pytest.raises(DualPathError, match=r"no M6 of up to 200 fingers gives a gap over 150 ps by \(3\)"):
        dual_path.size(units, SMALL, 3.0, C2, C3, 150e-12)


# the netlist

def test_schematic_netlist(case):
    netlist = dual_path.read(case / "buffer.spice")
    assert {role: netlist.fingers[role] for role in DRAWN} == DRAWN
    assert netlist.fingers["m1"] == netlist.fingers["m2"] == 27
    assert set(dual_path.wires(netlist).values()) == {0.0}


def test_extracted_wires_by_hand(case):
    netlist = dual_path.read(case / "pieces.spice")
    assert {role: netlist.fingers[role] for role in DRAWN} == DRAWN
    # VDD 5 + N2 20, N2 30, VSS 8 || 8 + N3 10 + 40, N4 25, N3 40, and N4 15
    assert dual_path.wires(netlist) == pytest.approx(
        {"m3": 25.0, "m4": 30.0, "m6": 54.0, "inv3p": 25.0, "m5": 40.0, "inv3n": 15.0})


def test_missing_netlist(tmp_path):
    with pytest.raises(DualPathError, match="no netlist .*nothing.spice; run `signoff extract`"):
        dual_path.read(tmp_path / "nothing.spice")


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    assert dual_path.main(["--netlist", str(tmp_path / "nothing.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.txt").exists()


@pytest.mark.parametrize("net", ["N2", "N3"])
def test_netlist_without_node(case, tmp_path, net):
    path = tmp_path / "renamed.spice"
    path.write_text((case / "buffer.spice").read_text().replace(f"{net} ", "N7 "))
    with pytest.raises(DualPathError, match=f"has no net {net}"):
        dual_path.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("MM4 N2 N1 N4 VSS", "LM4 N2 N4 1n\nMM4 N2 N1 N4 VSS", "LM4 is no device, resistor or capacitor"),
    ("MM5 N3 N1 N4 VDD sg13_hv_pmos", "MM5 N3 N1 N4 VDD nokit_pmos", "MM5 is a nokit_pmos"),
    ("w=4.38u l=0.45u ng=2", "w=4.38u l=0.45u ng=3", r"MM5 has fingers of 1.46 by 0.45 um"),
    ("MM6 N3 N1 VSS VSS", "MM6 N2 N1 N3 VSS", r"MM6 \(nmos, gate N1, between N2 and N3\) is no device"),
    ("MM6 N3 N1 VSS VSS sg13_hv_nmos w=8.76u l=0.45u ng=12 m=1\n", "", r"no M6 \(nmos, gate N1, between N3 and VSS\)"),
    ("w=5.84u l=0.45u ng=8 m=1", "w=5.84u l=0.45u ng=8 m=0", r"MM4 has ng=8 and m=0; both must be whole numbers"),
    ("w=5.84u l=0.45u ng=8 m=1", "w=5.84u l=0.45u ng=0 m=1", r"MM4 has ng=0 and m=1; both must be whole numbers"),
], ids=["inductor", "model", "finger", "stray device", "no m6", "no multiplier", "no fingers"])
def test_garbled_netlist(case, tmp_path, old, new, message):
    path = tmp_path / "garbled.spice"
    text = (case / "buffer.spice").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(DualPathError, match=message):
        dual_path.read(path)


# c2 and c3

def test_capacitance_by_hand(case, typical, tmp_path):
    """c counts the drivers' own capacitance (the ghost copies) and everything else on the node (M1 or M2 with its
    drain's swing, and the wiring). The device part is the same with and without the written capacitors, so the
    difference of two runs is the capacitors alone, each counted by the change of the voltage across it: on N2,
    100 fF to VSS, 50 fF to VDD, 20 fF to Y twice (Y rises as N2 falls) and 30 fF to N3 not at all (both fall),
    190 fF; on N3, 80 fF to ground."""
    text = (case / "pieces.spice").read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(row for row in text.splitlines() if not row.startswith("C")) + "\n")
    loaded = bench(case / "pieces.spice", typical, tmp_path / "loaded")
    plain = bench(bare, typical, tmp_path / "bare")

    assert loaded["N2"]["total"] - plain["N2"]["total"] == pytest.approx(190e-15, rel=0.01)
    assert loaded["N3"]["total"] - plain["N3"]["total"] == pytest.approx(80e-15, rel=0.01)
    for net in ("N2", "N3"):
        assert loaded[net]["own"] == pytest.approx(plain[net]["own"], rel=1e-3)
        assert plain[net]["own"] > 0 and plain[net]["rest"] > 0


def values(rest_rise, rest_fall, vdd=3.3, swing=3.3):
    """Bench values with N2 and N3 falling by swing over the output's rise and back over its fall, and 10 fF
    of the drivers' own."""
    found = {}
    for node in ("n2", "n3"):
        found.update({(0, f"v_{node}_start"): swing, (0, f"v_{node}_middle"): 0.0, (0, f"v_{node}_end"): swing,
                      (0, f"q_{node}_rise"): rest_rise * swing, (0, f"q_{node}_fall"): -rest_fall * swing,
                      (0, f"own_{node}_rise"): 10e-15 * vdd, (0, f"own_{node}_fall"): -10e-15 * vdd})
    return found


def test_capacitance_from_values():
    found = dual_path.capacitances(values(100e-15, 101e-15), 3.3, "bench")
    assert found["N2"]["total"] == pytest.approx(110.5e-15)
    assert found["N3"]["own"] == pytest.approx(10e-15)


@pytest.mark.parametrize("rise, fall", [(100e-15, 102.5e-15), (102.5e-15, 100e-15)])
def test_edges_that_disagree(rise, fall):
    with pytest.raises(DualPathError, match="must agree within 2%"):
        dual_path.capacitances(values(rise, fall), 3.3, "bench")


@pytest.mark.parametrize("swing, message", [
    (2.9, r"N2 swings -2.9 V over the output's rise; it must fall by at least 90% of VDD"),
    (-3.3, r"N2 swings \+3.3 V over the output's rise; it must fall"),
], ids=["short", "inverted"])
def test_node_that_does_not_swing(swing, message):
    with pytest.raises(DualPathError, match=message):
        dual_path.capacitances(values(100e-15, 100e-15, swing=swing), 3.3, "bench")


# ngspice

def test_ngspice_failure(case, typical, tmp_path):
    path = tmp_path / "bogus.spice"
    path.write_text((case / "buffer.spice").read_text().replace("ng=8 m=1", "ng=8 m=1 trise=bogus"))
    with pytest.raises(DualPathError, match="bench_typ_3p30V_25C: ngspice failed"):
        dual_path.study(path, [typical], tmp_path / "work", 2)


def test_wire_pieces_take_their_net():
    # the plain pieces of a written netlist and the label-numbered pieces that Magic's rc extraction writes
    assert dual_path.base("N2__1") == "N2"
    assert dual_path.base("n2__label5xt0") == "N2"
    assert dual_path.base("VDD__label1xn13") == "VDD"
    assert dual_path.base("n0") == "N0"


def test_bench_is_the_dead_time_deck():
    circuit, control = dual_path.bench_deck()
    assert any(line.startswith("Xdut a y vdd 0 tehvrow_buf_dp") for line in circuit)
    assert control[0].strip().lower() == ".control"
    assert not [line for line in circuit + control if line.strip().lower() in (".endc", ".end")]


def test_bench_missing_or_without_control(tmp_path):
    with pytest.raises(DualPathError, match="cannot read the bench"):
        dual_path.bench_deck(tmp_path / "none.sp")
    deck = tmp_path / "flat.sp"
    deck.write_text("title\nXdut a y vdd 0 tehvrow_buf_dp\n.end\n")
    with pytest.raises(DualPathError, match="no single .control block"):
        dual_path.bench_deck(deck)
    deck.write_text("title\n.endc\n.control\n.end\n")
    with pytest.raises(DualPathError, match="no single .control block"):
        dual_path.bench_deck(deck)


# skewed sections
def test_skewed_corners_take_the_fast_and_slow_conditions():
    given = [corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0), corners.Corner("slow_3p00V_125C", "ss", 3.0, 125.0),
             corners.Corner("fast_3p60V_m40C", "ff", 3.6, -40.0)]
    assert dual_path.skewed_corners(given) == [
        corners.Corner("sf_3p60V_m40C", "sf", 3.6, -40.0), corners.Corner("fs_3p60V_m40C", "fs", 3.6, -40.0),
        corners.Corner("sf_3p00V_125C", "sf", 3.0, 125.0), corners.Corner("fs_3p00V_125C", "fs", 3.0, 125.0)]
    for section in ("sf", "fs"):
        assert f".lib {section}" not in spice.header(section, 3.6, -40.0)
        assert f"mos_{section}" in spice.header(section, 3.6, -40.0)


@pytest.mark.parametrize("given, process", [
    ([corners.Corner("typ", "tt", 3.3, 25.0), corners.Corner("slow", "ss", 3.0, 125.0)], "ff"),
    ([corners.Corner("fast", "ff", 3.6, -40.0), corners.Corner("fast2", "ff", 3.7, -40.0),
      corners.Corner("slow", "ss", 3.0, 125.0)], "ff"),
], ids=["no fast corner", "two fast corners"])
def test_skewed_corners_need_one_fast_and_one_slow(given, process):
    with pytest.raises(DualPathError, match=f"corners have process {process}"):
        dual_path.skewed_corners(given)
