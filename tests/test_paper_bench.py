import re

import pytest

from tehvrow import corners, dead_time, paper_bench, spice
from tehvrow.command_bench import CYCLE, PAPER, BenchError, Stimulus
from tehvrow.netlist import read_subckt

VDD = 3.3
EDGE = 10e-12
NS = 1e-9

# the written stage: with both devices on and Y held at VDD/2, each current is set by its resistor
RESISTOR_P, RESISTOR_N = 1e6, 2e6

PORT_NODES = {"GP": "gp", "GN": "gn", "Y": "y", "VDD": "vdd", "VSS": "0"}

# gate edges in ns, each EDGE long: PMOS on 2 to 8 and NMOS on up to 6, then NMOS on 12 to 15 and PMOS 16 to 19
PMOS_GATE = [(2, "fall"), (8, "rise"), (16, "fall"), (19, "rise")]
NMOS_GATE = [(6, "fall"), (12, "rise"), (15, "fall")]


def pwl(edges):
    level = VDD
    points = [f"0 {level:g}"]
    for start, direction in edges:
        after = VDD if direction == "rise" else 0.0
        points += [f"{start}n {level:g}", f"{start * NS + EDGE:.6g} {after:g}"]
        level = after
    return f"PWL({' '.join(points)})"


def run_stage(folder, cases):
    bench = paper_bench.plan((cases / "paper_bench" / "stage.spice").read_text(), "paper_stage", "Y", PORT_NODES)
    folder = spice.prepare(folder)
    header = folder / "header.spice"
    header.write_text(spice.header("tt", VDD, 25))
    (folder / "stage.spice").write_text(bench.text)
    circuit = [f"Vgp gp 0 {pwl(PMOS_GATE)}", f"Vgn gn 0 {pwl(NMOS_GATE)}", "Vout y 0 {vdd/2}",
               f"Xdut {' '.join(PORT_NODES[port] for port in bench.ports)} paper_stage"]
    deck = paper_bench.deck(bench, "output stage on written gate waves", header, "stage.spice", circuit, "stage",
                            columns=("i(vsupply)",), stop="20n")
    (folder / "stage.sp").write_text(deck)
    spice.run(folder / "stage.sp", folder)
    vtn, vtp = dead_time.thresholds(dead_time.read_table(folder / "stage_thresholds.txt"), VDD)
    return bench, dead_time.read_table(folder / "stage_wave.txt"), vtn, vtp


def value_at(wave, name, moment):
    time = wave["time"]
    index = next(index for index, at in enumerate(time) if at >= moment)
    return wave[name][index]


def test_overlap_charge_of_a_written_stage(tmp_path, cases):
    bench, wave, vtn, vtp = run_stage(tmp_path, cases)
    gates = bench.gate_column("pmos"), bench.gate_column("nmos")
    assert gates == ("v(gp)", "v(gn)")

    # both on from the PMOS gate falling through VDD - VTP to the NMOS gate falling through VTN, the smaller
    # current being the NMOS's VDD/2 over its resistor
    opens = 2 * NS + vtp / VDD * EDGE
    closes = 6 * NS + (VDD - vtn) / VDD * EDGE
    known_fc = VDD / 2 / RESISTOR_N * (closes - opens) * 1e15
    assert known_fc == pytest.approx(3.3, rel=0.01)
    charge_fc = paper_bench.overlap_charge(wave, VDD, vtn, vtp, 0.0, 10 * NS, *gates) * 1e15
    assert charge_fc == pytest.approx(known_fc, rel=0.01)

    # the second half has no overlap though each device conducts in its turn, in the sign of the sums
    assert value_at(wave, "i_nmos", 14 * NS) * 1e6 == pytest.approx(VDD / 2 / RESISTOR_N * 1e6, rel=0.01)
    assert value_at(wave, "i_pmos", 18 * NS) * 1e6 == pytest.approx(VDD / 2 / RESISTOR_P * 1e6, rel=0.01)
    assert paper_bench.overlap_charge(wave, VDD, vtn, vtp, 10 * NS, 20 * NS, *gates) == 0.0


def oxide_capacitance(kind):
    """F per m^2 of the thick-oxide devices, from the oxide thickness of the kit's model parameters."""
    path = spice.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib"
    found = re.search(rf"toxo\s*=\s*'([0-9.e+-]+)\*sg13g2_hv_{kind}_toxo'", path.read_text())
    assert found, f"{path} gives no toxo of sg13g2_hv_{kind}"
    return 3.9 * 8.854e-12 / float(found.group(1))


def test_power_of_the_tapered_buffer_by_hand(root, tmp_path):
    cell = "tehvrow_buf_tp"
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; `make extract` writes it")
    typical = corners.typical(corners.load())
    header = tmp_path / "header.spice"
    header.write_text(spice.header(typical.process, typical.vdd, typical.temperature))
    figures = paper_bench.run(cell, netlist, header, tmp_path / "run", typical.vdd)

    # the switched capacitance worked out here: the load, the extracted capacitors by their swing and every gate but the
    # input's; the input source, not the supply, charges what hangs on A
    vdd, frequency = typical.vdd, 100e6
    swing = {"net1": -1, "net2": 1, "net3": -1, "Y": 1, "VDD": 0, "VSS": 0}
    _, elements = read_subckt(netlist.read_text(), cell)
    wiring = gates = 0.0
    for element in elements:
        if element.kind == "capacitor" and "A" not in element.nodes:
            first, second = (swing[node] for node in element.nodes)
            wiring += element.value * (first - second) ** 2
        elif element.kind == "device" and element.nodes[1] != "A":
            kind = paper_bench.KINDS[element.model]
            width, length = (float(element.parameter(key)[:-1]) * 1e-6 for key in ("w", "l"))
            gates += oxide_capacitance(kind) * width * length
    assert 200e-15 < gates < 300e-15 and 20e-15 < wiring < 100e-15
    power = (1e-12 + wiring + gates) * vdd ** 2 * frequency

    # junctions and the overlap charge are left out, so the bench reads a few percent above
    assert figures["power_mw"] == pytest.approx(power * 1e3, rel=0.1)
    delay = (figures["delay_rise_ns"] + figures["delay_fall_ns"]) / 2 * 1e-9
    assert figures["pdp_pj"] == pytest.approx(power * delay * 1e12, rel=0.1)


@pytest.mark.parametrize("cell, kit_cell, message", [
    ("paper_no_nmos", None, "paper_no_nmos has no NMOS device on its output Y"),
    ("paper_no_y", None, "paper_no_y has no port Y"),
    ("paper_inv", "sg13g2_buf_99", "has 0 .subckt sg13g2_buf_99, not one"),
])
def test_missing_device_or_net_prints_nothing(tmp_path, cases, capsys, cell, kit_cell, message):
    netlist = cases / "paper_bench" / "broken.spice"
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    argv = ["--cell", cell, "--netlist", str(netlist), "--header", str(header), "--vdd", "3.3",
            "--folder", str(tmp_path / "run")]
    if kit_cell:
        argv += ["--kit-cell", kit_cell, "--kit-vdd", "1.2", "--kit-library", str(netlist)]
    status = paper_bench.main(argv, environment={})
    printed = capsys.readouterr()
    assert status == 1
    assert printed.out == ""
    assert message in printed.err
    assert not list((tmp_path / "run").glob("*.sp"))


def test_fresh_names_refuse_a_name_the_netlist_has(cases):
    from tehvrow.command_bench import fresh_names
    from tehvrow.netlist import read_subckt
    text = (cases / "paper_bench" / "stage.spice").read_text()
    cell = text.split(".subckt", 1)[1].split()[0]
    _, elements = read_subckt(text, cell)
    fresh = fresh_names(cell, elements, "probes")
    taken_node, taken_element = elements[0].nodes[0], elements[0].name
    assert fresh("brand_new", "node") == "brand_new"
    for name, kind in ((taken_node.upper(), "node"), (taken_element, "element"), ("brand_new", "node")):
        with pytest.raises(BenchError, match=f"already has {name}, which the probes would use"):
            fresh(name, kind)


def written_wave(y_points):
    """A table of the paper's input at 100 MHz with 0.5 ns edges and a Y through the given (ns, V) points."""
    a_points = [(0, 0), (22, 0), (22.5, VDD), (27, VDD), (27.5, 0), (32, 0)]
    moments = sorted({moment for moment, _ in a_points + y_points} | {step / 5 for step in range(161)})

    def at(points, moment):
        for (time_0, value_0), (time_1, value_1) in zip(points, points[1:]):
            if time_0 <= moment <= time_1:
                return value_0 + (value_1 - value_0) * (moment - time_0) / (time_1 - time_0)
        raise AssertionError(f"{moment} ns is outside the written wave")

    return {"time": [moment * NS for moment in moments], "v(a)": [at(a_points, moment) for moment in moments],
            "v(y)": [at(y_points, moment) for moment in moments]}


def test_delays_sought_to_the_next_input_edge():
    # Y rises through VDD/2 at 23 ns and falls through it at 31 ns, after the cycle's end but before the next edge
    wave = written_wave([(0, 0), (22.5, 0), (23.5, VDD), (30.5, VDD), (31.5, 0), (32, 0)])
    rise, fall = paper_bench.delays(wave, VDD)
    assert rise / NS == pytest.approx(0.75) and fall / NS == pytest.approx(3.75)

    # a Y that rises through VDD/2 before A does gives a negative delay
    wave = written_wave([(0, 0), (22.05, 0), (22.15, VDD), (27.5, VDD), (28.5, 0), (32, 0)])
    rise, fall = paper_bench.delays(wave, VDD)
    assert rise / NS == pytest.approx(-0.15) and fall / NS == pytest.approx(0.75)

    wave = written_wave([(0, 0), (22.5, 0), (23.5, VDD), (32, VDD)])
    with pytest.raises(dead_time.MeasurementError, match="Y never falls through 1.65 V between 27 ns and 32 ns"):
        paper_bench.delays(wave, VDD)


def test_delays_of_the_first_cycle():
    # the same input shifted to the first period, in which the short deck of the feedback search measures
    first = Stimulus(measured=1)
    assert first.cycle == pytest.approx((0.0, 10 * NS)) and first.stop == pytest.approx(12 * NS)
    wave = written_wave([(0, 0), (22.5, 0), (23.5, VDD), (30.5, VDD), (31.5, 0), (32, 0)])
    shifted = {**wave, "time": [moment - 20 * NS for moment in wave["time"]]}
    rise, fall = paper_bench.delays(shifted, VDD, first)
    assert rise / NS == pytest.approx(0.75) and fall / NS == pytest.approx(3.75)

    # the third cycle's stimulus does not find its cycle in a run of one period
    with pytest.raises(dead_time.MeasurementError):
        paper_bench.delays(shifted, VDD)


def test_measured_cycle_of_a_stimulus():
    assert PAPER.cycle == CYCLE
    assert Stimulus(period=20 * NS).cycle == pytest.approx((40 * NS, 60 * NS))
    assert Stimulus(period=20 * NS, measured=2).cycle == pytest.approx((20 * NS, 40 * NS))
    Stimulus(measured=1).check()
    for measured in (0, -1, 1.5):
        with pytest.raises(BenchError, match="cycles count from 1"):
            Stimulus(measured=measured).check()


def test_swing_of_each_half_period():
    # the 3.2 V overshoot after the falling edge starts and the 0 V before the rising edge lie outside the halves
    wave = written_wave([(0, 0), (22, 0), (24, 3.0), (27, 3.0), (27.4, 3.2), (29, 0.2), (32, 0.2)])
    high, low = paper_bench.swing(wave)
    assert high == pytest.approx(3.0) and low == pytest.approx(0.2)
