# Power bench tests: routed netlist to SPICE, parasitics, gate-level log and state weighting

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import power


@pytest.fixture
def library():
    return power.read_subcircuits([CASES / "power_cells.spice"])


@pytest.fixture
def netlist():
    return power.parse_netlist((CASES / "power_small.v").read_text())


@pytest.fixture
def caps():
    return power.read_spef((CASES / "power_small.spef").read_text())


# Netlist to SPICE

def test_cells_keep_the_kit_pin_order(library):
    print("power: pin order and device count of the test cells")
    assert library["sky130_fd_sc_hd__dfrtp_1"].pins == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert library["sky130_fd_sc_hd__clkbuf_1"].devices == 4
    assert library["sky130_fd_sc_hd__tapvpwrvgnd_1"].devices == 0
    assert "a_27_47#" in library["sky130_fd_sc_hd__clkbuf_1"].nodes


def test_netlist_reads_ports_instances_and_aliases(netlist):
    assert list(netlist.ports) == ["clk1", "pgood", "q", "trim[1]", "trim[0]"]
    assert len(netlist.instances) == 6
    flop = netlist.instances[1]
    assert flop.name == "count[0]$_DFF_PN0_"
    assert flop.pins == {"D": "_000_", "Q": "count[0]", "RESET_B": "pgood", "CLK": "clknet_0_clk1"}
    assert netlist.aliases == {"q": "count[0]"}


def test_conversion_writes_one_line_a_cell(netlist, library, caps):
    print("power: five cells with devices, one tap cell counted apart")
    conversion = power.to_spice(netlist, library, caps)
    lines = conversion.text.splitlines()
    cells = [line for line in lines if line.startswith("x")]
    assert len(cells) == 5
    assert conversion.empty == ["TAP_1"]
    assert conversion.cells["sky130_fd_sc_hd__inv_1"] == 2

    # pins follow the .subckt line, power pins on the rails
    flop = next(line for line in cells if "dfrtp_1" in line).split()
    assert flop[1:9] == ["n_clknet_0_clk1", "n__000_", "pgood", "vss", "vss", "vdda", "vdda", "q"]
    inverter = next(line for line in cells if line.startswith("x_2_")).split()
    assert inverter[1:7] == ["n__000_", "vss", "vss", "vdda", "vdda", "trim_1_"]

    # the tie cell's unused HI output gets a node of its own
    tie = next(line for line in cells if "conb_1" in line).split()
    assert tie[5] not in ("vdda", "vss") and tie[6] == "trim_0_"
    assert lines[0] == ".subckt sultdc_ctrl clk1 pgood q trim_1_ trim_0_ vdda vss"


def test_escaped_names_become_legal_spice_names(netlist, library, caps):
    conversion = power.to_spice(netlist, library, caps)
    for label in list(conversion.nodes.values()) + list(conversion.instances.values()):
        assert all(character.isalnum() or character == "_" for character in label), label
    assert conversion.instances["count[0]$_DFF_PN0_"] == "xcount_0___dff_pn0_"
    # the assigned output q and the flop's Q are one node, named by the port
    assert conversion.nodes["q"] == "q" and "count[0]" not in conversion.nodes
    assert conversion.pin_nets[("count[0]$_DFF_PN0_", "Q")] == "q"


def test_conversion_takes_spef_totals(netlist, library, caps):
    conversion = power.to_spice(netlist, library, caps)
    assert conversion.capacitance == pytest.approx((1.2 + 3.4 + 10.1 + 0.5 + 0.7) * 1e-15)
    assert "cw_n_clknet_0_clk1 n_clknet_0_clk1 vss 1.01e-14" in conversion.text
    assert "cw_q q vss 3.4e-15" in conversion.text
    assert sorted(conversion.uncapped) == ["_3_:HI", "pgood", "trim[0]"]


def test_unknown_cell_fails(netlist, library, caps):
    netlist.instances[2].cell = "sky130_fd_sc_hd__inv_99"
    with pytest.raises(power.PowerError, match="no kit netlist"):
        power.to_spice(netlist, library, caps)


def test_unknown_pin_and_open_input_fail(netlist, library, caps):
    netlist.instances[2].pins["B"] = "_000_"
    with pytest.raises(power.PowerError, match="has no pin B"):
        power.to_spice(netlist, library, caps)
    del netlist.instances[2].pins["B"]
    del netlist.instances[2].pins["A"]
    with pytest.raises(power.PowerError, match="left open"):
        power.to_spice(netlist, library, caps)


def test_garbled_netlist_fails():
    text = (CASES / "power_small.v").read_text()
    with pytest.raises(power.PowerError):
        power.parse_netlist(text.replace(".Y(_000_));", ".Y(_000_);", 1))
    with pytest.raises(power.PowerError):
        power.parse_netlist(text.replace("endmodule", ""))
    with pytest.raises(power.PowerError):
        power.parse_netlist(text.replace("(.A(clk1),", "(.A(clk1 ?),", 1))


def test_device_free_cell_that_drives_a_net_fails(netlist, library, caps):
    library["sky130_fd_sc_hd__tapvpwrvgnd_1"].pins.append("X")
    netlist.instances[-1].pins = {"X": "_000_"}
    with pytest.raises(power.PowerError, match="no devices"):
        power.to_spice(netlist, library, caps)


# Parasitics

def test_spef_totals_through_the_name_map(caps):
    print("power: three mapped nets and two ports, in picofarads")
    assert caps == pytest.approx({"_000_": 1.2e-15, "count[0]": 3.4e-15, "clknet_0_clk1": 10.1e-15,
                                  "clk1": 0.5e-15, "trim[1]": 0.7e-15})


def test_spef_unit_scales_the_totals():
    text = (CASES / "power_small.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert power.read_spef(text)["_000_"] == pytest.approx(1.2e-18)


@pytest.mark.parametrize("change", [
    ("*C_UNIT 1 PF\n", ""),
    ("*D_NET *1 0.0012", "*D_NET *1 0.00x2"),
    ("*D_NET *2 0.0034", "*D_NET *9 0.0034"),
    ("1 _1_:Y 0.0012\n*END", "1 _1_:Y 0.0012"),
    ("*2 count\\[0\\]", "*2 count\\[0\\] extra"),
])
def test_garbled_spef_fails(change):
    text = (CASES / "power_small.spef").read_text()
    assert change[0] in text
    with pytest.raises(power.PowerError):
        power.read_spef(text.replace(change[0], change[1], 1))


def test_spef_without_nets_fails():
    text = (CASES / "power_small.spef").read_text()
    with pytest.raises(power.PowerError, match="no \\*D_NET"):
        power.read_spef(text.split("*D_NET")[0])


def test_spef_net_missing_from_netlist_fails(netlist, library, caps):
    caps["stray"] = 1e-15
    with pytest.raises(power.PowerError, match="stray"):
        power.to_spice(netlist, library, caps)


# Gate-level run

def test_gate_log_reads_edges_and_states():
    text = "pin 0 0\n2000.000 clk1 1\n2500.000 s0 1\n40450.000 clk1 0\n78900.000 clk1 1\n1.000 cal 1\nend 3\n"
    run = power.read_gate_log(text, 1)
    assert list(run.edges["clk1"]) == pytest.approx([2e-6, 78.9e-6])
    assert power.value_at(run.states[0], 3e-6) == 1
    with pytest.raises(power.PowerError, match="signal is None"):
        power.value_at(run.states[0], 1e-6)
    with pytest.raises(power.PowerError, match="no end"):
        power.read_gate_log(text.replace("end 3\n", ""), 1)
    with pytest.raises(power.PowerError, match="no done"):
        power.read_gate_log(text + "limit 12001\n", 1)
    with pytest.raises(power.PowerError, match="unreadable"):
        power.read_gate_log(text.replace("2500.000 s0 1", "2500.000 s0"), 1)


def test_flop_state_check():
    names = ["a", "b", "c"]
    assert power.check_states({"a": 1, "b": 0, "c": 1}, {"a": 1, "b": 0, "c": 1}, names) == 3
    with pytest.raises(power.PowerError, match="1 storage cells differ"):
        power.check_states({"a": 1, "b": 1, "c": 1}, {"a": 1, "b": 0, "c": 1}, names)
    with pytest.raises(power.PowerError, match="b 0 against 1"):
        power.check_states({"a": 1, "b": 0, "c": 1}, {"a": 1, "b": 1, "c": 1}, names)


# State weighting

def test_weighting_known_answer():
    print("power: 1,536 wait periods at 10 fJ and 6,144 counting periods at 30 fJ")
    energies = {"cal_wait": [9e-15, 11e-15], "cal_count": [30e-15]}
    counts = {"cal_wait": 1536, "cal_count": 6144}
    assert power.weighted_energy(energies, counts) == pytest.approx(1536 * 10e-15 + 6144 * 30e-15)


def test_weighting_follows_the_counts_in_both_orders():
    low, high = [10e-15], [30e-15]
    first = power.weighted_energy({"wait": low, "count": high}, {"wait": 100, "count": 10})
    second = power.weighted_energy({"wait": high, "count": low}, {"wait": 100, "count": 10})
    assert first == pytest.approx(1.3e-12)
    assert second == pytest.approx(3.1e-12)


def test_weighting_needs_every_counted_state():
    with pytest.raises(power.PowerError, match="read_count"):
        power.weighted_energy({"cal_wait": [1e-15]}, {"cal_wait": 10, "read_count": 5})
    assert power.weighted_energy({"cal_wait": [1e-15]}, {"cal_wait": 10, "read_count": 0}) == pytest.approx(1e-14)


def test_windows_sit_in_the_middle_of_the_longest_runs():
    labels = ["cal_wait"] * 20 + ["cal_turn"] * 6 + ["cal_count"] * 40 + ["cal_turn"] * 10 + ["cal_count"] * 5
    windows = power.choose_windows(labels, {"cal_wait": 4, "cal_count": 6, "cal_turn": 8})
    assert windows == [("cal_count", 43, 6), ("cal_turn", 67, 8), ("cal_wait", 8, 4)]
    assert power.state_counts(labels) == {"cal_wait": 20, "cal_turn": 16, "cal_count": 45}


def test_periods_labelled_by_phase_and_counting():
    print("power: a wait, a counting window and its drain, in cal")
    period = 10e-6
    start = power.PGOOD_AT_NS * 1e-9
    edges = [start + period * (index + 1) for index in range(30)]
    run = power.GateRun(edges={"clk1": power.np.array(edges), "clk2": power.np.array([])}, levels={},
                        cal=[(0.0, "1")], done=[(edges[-1] - period / 2, "1")], pins={0: "0", 1: "0"},
                        states=[[], [(edges[index] + period / 3, str(index % 2)) for index in range(10, 18)]])
    bounds, labels = power.label_periods(run, {"a": "clk1", "b": "clk2"}, ["a", "b"])
    assert len(labels) == 29 and len(bounds) == 30
    assert labels[:7] == ["cal_wait"] * 7
    assert labels[7:13] == ["cal_turn"] * 6
    assert labels[13:16] == ["cal_count"] * 3
    assert labels[16:22] == ["cal_turn"] * 6
    assert labels[22:] == ["cal_wait"] * 7


# Inputs

def test_missing_inputs_fail(tmp_path):
    with pytest.raises(power.PowerError):
        power.read_subcircuits([tmp_path / "missing.spice"])
    with pytest.raises(power.PowerError, match="missing"):
        power.controller_power(tmp_path, tmp_path / "missing.v", tmp_path / "missing.spef", {}, "/nonexistent",
                               "header.spice", 1.8)
    (tmp_path / "flow").mkdir()
    with pytest.raises(power.PowerError, match="left no"):
        power.finish_flow(type("Done", (), {"wait": lambda self: 0})(), open(tmp_path / "flow.log", "w"), tmp_path)


def test_failed_flow_fails(tmp_path):
    with pytest.raises(power.PowerError, match="exit 2"):
        power.finish_flow(type("Failed", (), {"wait": lambda self: 2})(), open(tmp_path / "flow.log", "w"), tmp_path)


def storage_table(period=200e-9, cycles=10, supply=1.8, transparent=False):
    """Samples of a flop's nodes: stored state after each rising edge, data changing in each phase."""
    pattern = power.DATA_PATTERN
    time = power.np.arange(0, cycles * period, period / 100)
    data = power.np.array([pattern[min(int((when + period / 4) // (period / 2)), len(pattern) - 1)] for when in time])
    stored = power.np.zeros_like(time)
    for index, when in enumerate(time):
        edges = int((when - period / 2) // period) + 1 if when >= period / 2 else 0
        if edges:
            capture = (edges - 1) * period + period / 2
            stored[index] = data[power.np.searchsorted(time, capture) - 1]
    if transparent:
        stored = data.astype(float)
    table = {"time": time, "clock": supply * ((time % period) >= period / 2), "data": supply * data,
             "Q": supply * stored, "keep": supply * stored, "keep_b": supply * (1 - stored),
             "master": supply * data, "middle": power.np.full_like(time, 0.7)}
    return table, ["clock", "data", "Q", "keep", "keep_b", "master", "middle"], period, cycles


def test_state_nodes_follow_q_not_d():
    print("power: a node on Q and one on its inverse are state nodes, the master and a mid-rail node are not")
    table, names, period, cycles = storage_table()
    assert power.classify_nodes(table, names, 0, period, cycles, 1.8) == {"keep": False, "keep_b": True}


def test_transparent_level_needs_no_state_node():
    table, names, period, cycles = storage_table(transparent=True)
    assert power.classify_nodes(table, names, 0, period, cycles, 1.8) == {}


def test_state_without_followers_fails():
    table, names, period, cycles = storage_table()
    table["keep"] = table["keep_b"] = power.np.full_like(table["time"], 0.9)
    with pytest.raises(power.PowerError, match="no inner node"):
        power.classify_nodes(table, names, 0, period, cycles, 1.8)


def test_clock_domains_through_buffers_and_clock_gates(library):
    print("power: one flop behind a buffer on clk1, one behind a clock gate on clk2")
    library["sky130_fd_sc_hd__dlclkp_1"] = power.Subcircuit(["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"], 8)
    text = """module sultdc_ctrl (clk1, clk2, pgood, q);
 input clk1; input clk2; input pgood; output q;
 sky130_fd_sc_hd__clkbuf_1 tree (.A(clk1), .X(leaf1));
 sky130_fd_sc_hd__dfrtp_1 first (.CLK(leaf1), .D(q), .RESET_B(pgood), .Q(enable));
 sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk2), .GATE(enable), .GCLK(gated2));
 sky130_fd_sc_hd__dfrtp_1 second (.CLK(gated2), .D(enable), .RESET_B(pgood), .Q(q));
endmodule
"""
    netlist = power.parse_netlist(text)
    storage = power.storage_cells(netlist, library)
    assert sorted(storage) == ["first", "second"]
    assert power.clock_domains(netlist, library, storage) == {"first": "clk1", "second": "clk2"}
    netlist.instances[0].pins["A"] = "pgood"
    with pytest.raises(power.PowerError, match="first: clocked from no clock port"):
        power.clock_domains(netlist, library, storage)


def test_analog_deck_writes_in_the_top_and_the_pocket_names(monkeypatch):
    print("power: the analog deck with signoff's header and netlist and the analog top in place of its include")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = power.analog_deck("/kit", ".")
    lines = text.splitlines()
    assert lines[0].startswith("*") and lines[1] == '.include "/run/header.spice"'
    assert '.include "analog/sultdc_analog.spice"' not in text
    assert text.count(".subckt sultdc_analog") == 1
    assert "altermod xtop.xcore.xdiv.xpk$&pocket:diodeint rs=0" in text
    assert "xtop.xcore.xdiv_xpk$&pocket" in power.analog_deck("/kit", "_")
