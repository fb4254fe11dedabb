# pocket diodes of the drawn core

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import pockets  # noqa: E402

DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"

SCHEMATIC = [
    """.subckt sensor_core VREF VDDA VSS I1 I2 VREF2
xdiv VREF T1 VSS VDDA divider
xstv T1 I1 VSS VDDA stv_gen
xatv T1 VREF I2 VSS VDDA atv_gen
.ends sensor_core
""",
    """.subckt divider VREF T1 VSS VDDA
Xpk1 VSS VDDA %s area=10 perim=13
Xpk2 T1 VDDA %s area=10
+ perim=13
.nodeset v(T1)=0.2
.ends divider
""" % (DIODE, DIODE),
    """.subckt stv_gen VB I1 VSS VDDA
Xpk1 S1 VDDA %s area=500 perim=100
.nodeset v(S1)=0.01
.ends stv_gen
""" % DIODE,
    """.subckt atv_gen VB VA I2 VSS VDDA
Xpk1 D2 VDDA %s area=400 perim=90
.ends atv_gen
""" % DIODE,
]

DRAWN = [("vss", 10.0, 13.0), ("t1", 10.0, 13.0), ("xstv_s1", 500.0, 100.0), ("xatv_d2", 400.0, 90.0)]

MAGIC = """* extracted
.subckt sensor_core VREF VDDA VSS I1 I2 VREF2
X0 xstv_s1 t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X1 VSS t1 xstv_s1 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X2 xatv_d2 t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
C0 t1 VSS 1.5f
.ends sensor_core
"""


def test_schematic_diodes_flat_names():
    print("schematic diodes: port and inner nets")
    diodes = pockets.schematic_diodes(SCHEMATIC)
    assert diodes["xdiv"] == [("vss", 10.0, 13.0, "xdiv_xpk1"), ("t1", 10.0, 13.0, "xdiv_xpk2")]
    assert diodes["xstv"] == [("xstv_s1", 500.0, 100.0, "xstv_xpk1")]
    assert diodes["xatv"] == [("xatv_d2", 400.0, 90.0, "xatv_xpk1")]


def test_compare_matches_and_catches_size():
    print("compare: equal, then a pocket twice too large, either way round")
    diodes = pockets.schematic_diodes(SCHEMATIC)
    assert pockets.compare(diodes, DRAWN) == []
    large = [("t1", 20.0, 13.0) if net == "t1" else (net, a, p) for net, a, p in DRAWN]
    assert len(pockets.compare(diodes, large)) == 1
    small = [("xatv_d2", 400.0, 45.0) if net == "xatv_d2" else (net, a, p) for net, a, p in DRAWN]
    assert len(pockets.compare(diodes, small)) == 1


def test_compare_catches_count():
    print("compare: a missing and an extra pocket")
    diodes = pockets.schematic_diodes(SCHEMATIC)
    assert pockets.compare(diodes, DRAWN[1:]) == ["vss: 0 drawn pockets, 1 schematic diodes"]
    assert pockets.compare(diodes, DRAWN + [("t1", 10.0, 13.0)]) == ["t1: 2 drawn pockets, 1 schematic diodes"]


def test_merge_fingers_sums_parallel():
    print("merge: two parallel fingers, either orientation, and one apart")
    merged = pockets.merge_fingers(MAGIC)
    devices = [line for line in merged.splitlines() if line.startswith("X")]
    assert len(devices) == 2
    first = devices[0].split()
    assert first[1:5] == ["xstv_s1", "t1", "VSS", "VSS"]
    assert "w=2" in first and "nf=2" in first and "as=0.435" in first
    assert "C0 t1 VSS 1.5f" in merged


def test_with_pockets_names_and_sizes():
    print("netlist: diodes under the schematic names, drawn sizes, guesses")
    diodes = pockets.schematic_diodes(SCHEMATIC)
    drawn = [("t1", 12.5, 14.0) if net == "t1" else (net, a, p) for net, a, p in DRAWN]
    text = pockets.with_pockets(MAGIC, diodes, drawn, pockets.nodesets(SCHEMATIC))
    body = text[:text.index(".ends sensor_core")]
    assert "xdiv_xpk2 t1 VDDA %s area=12.5000 perim=14.0000" % DIODE in body
    assert "xatv_xpk1 xatv_d2 VDDA" in body
    assert ".nodeset v(t1)=0.2" in body and ".nodeset v(xstv_s1)=0.01" in body


def test_with_pockets_refuses_missing_or_stray():
    print("netlist: a missing pocket and a stray one must fail")
    diodes = pockets.schematic_diodes(SCHEMATIC)
    with pytest.raises(ValueError):
        pockets.with_pockets(MAGIC, diodes, DRAWN[:-1])
    with pytest.raises(ValueError):
        pockets.with_pockets(MAGIC, diodes, DRAWN + [("t9", 1.0, 4.0)])


def test_garbled_input_fails():
    print("garbled: no sensor_core, a diode without area, no .ends")
    with pytest.raises(ValueError):
        pockets.schematic_diodes(SCHEMATIC[1:])
    broken = [SCHEMATIC[0], SCHEMATIC[1].replace("area=10 perim=13", "perim=13"), SCHEMATIC[2], SCHEMATIC[3]]
    with pytest.raises(ValueError):
        pockets.schematic_diodes(broken)
    diodes = pockets.schematic_diodes(SCHEMATIC)
    with pytest.raises(ValueError):
        pockets.with_pockets(MAGIC.replace(".ends sensor_core", ""), diodes, DRAWN)
