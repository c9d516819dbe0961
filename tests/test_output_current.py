import pytest

from rosebay_droop.output_current import measure, output_devices, vector_name, worst

PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"

SCHEMATIC = f"""
.subckt stage inp outp vdd vss
xm9a outp v2a vss vss {NMOS} w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ gm3
xm10a outp v1a vdd vdd {PMOS} w=30 l=0.35
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
xrs1a outp rma vss sky130_fd_pr__res_high_po w=1.41 l=9
xcm2a outp xa sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends stage
"""

# Magic's fingers, drain and source in either order
EXTRACTED = f"""
.subckt other outp vdd vss
X1 outp v1a vdd vdd {PMOS} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
.ends other
.SUBCKT stage inp outp vdd vss
X7 vdd v1a outp vdd {PMOS} ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X19 outp v2a vss vss {NMOS} ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X56 vss v2a outp vss {NMOS} ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X97 outp rma vss sky130_fd_pr__res_high_po_1p41 l=0.51
.ENDS
"""

TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]


def swing(pmos, nmos):
    # drain currents in uA, each positive in its device's conduction direction as ngspice gives them
    return {"p": [value * 1e-6 for value in pmos], "n": [value * 1e-6 for value in nmos]}


def test_schematic_devices():
    assert output_devices(SCHEMATIC, "stage", "OUTP") == [("xm9a", NMOS, "d"), ("xm10a", PMOS, "d")]


def test_extracted_devices_in_either_order():
    assert output_devices(EXTRACTED, "stage", "outp") == [("x7", PMOS, "s"), ("x19", NMOS, "d"), ("x56", NMOS, "s")]


def test_missing_subcircuit_or_device_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        output_devices(SCHEMATIC, "ota9", "outp")
    with pytest.raises(ValueError, match="no MOS"):
        output_devices(SCHEMATIC, "stage", "xa")


def test_vector_name():
    assert vector_name("xdut.xint1.xamp", "X7", PMOS) == f"@m.xdut.xint1.xamp.x7.m{PMOS}[id]"


def test_known_answer():
    # net current 100 - 100, 120 - 100, 100 - 160, 100 - 100, 80 - 100 uA into the node
    currents = swing([100, 120, 100, 100, 80], [100, 100, 160, 100, 100])
    devices = [("p", PMOS, "d"), ("n", NMOS, "d")]
    figures = measure(TIME, currents, devices, 0, 4e-9)
    assert figures["peak_ua"] == pytest.approx(60)
    assert figures["standing_ua"] == pytest.approx(102.5)
    assert figures["ratio"] == pytest.approx(60 / 102.5)


def test_peak_of_either_sign():
    devices = [("p", PMOS, "d"), ("n", NMOS, "d")]
    sourcing = measure(TIME, swing([100, 170, 100, 100, 100], [100, 100, 130, 100, 100]), devices, 0, 4e-9)
    sinking = measure(TIME, swing([100, 130, 100, 100, 100], [100, 100, 170, 100, 100]), devices, 0, 4e-9)
    assert sourcing["peak_ua"] == pytest.approx(70)
    assert sinking["peak_ua"] == pytest.approx(70)


def test_source_on_node_known_answer():
    # ngspice gives the same id for a finger whichever terminal the netlist names the drain
    currents = swing([100, 120, 100, 100, 80], [100, 100, 160, 100, 100])
    figures = measure(TIME, currents, [("p", PMOS, "s"), ("n", NMOS, "s")], 0, 4e-9)
    assert figures["peak_ua"] == pytest.approx(60)
    assert figures["standing_ua"] == pytest.approx(102.5)


def test_standing_current_weighted_by_time():
    # PMOS 100, 300, 100, 100, 100 uA at 0, 1, 1.5, 2 and 4 ns: 550 uA ns over 4 ns, where the plain
    # mean of the points is 140 uA
    time = [0.0, 1e-9, 1.5e-9, 2e-9, 4e-9]
    currents = swing([100, 300, 100, 100, 100], [100, 100, 100, 100, 100])
    figures = measure(time, currents, [("p", PMOS, "d"), ("n", NMOS, "d")], 0, 4e-9)
    assert figures["standing_ua"] == pytest.approx(137.5)
    assert figures["peak_ua"] == pytest.approx(200)
    assert figures["ratio"] == pytest.approx(200 / 137.5)


def test_instances_with_their_path():
    path = "xdut.xint2.xamp"
    currents = swing([100, 120, 100, 100, 80], [100, 100, 160, 100, 100])
    vectors = {vector_name(path, "xm10a", PMOS): currents["p"], vector_name(path, "xm9a", NMOS): currents["n"]}
    figures = measure(TIME, vectors, output_devices(SCHEMATIC, "stage", "outp"), 1e-9, 3e-9, path=path)
    assert figures["peak_ua"] == pytest.approx(60)


def test_worst_side_in_either_order():
    low = {"peak_ua": 40, "standing_ua": 100, "ratio": 0.4}
    high = {"peak_ua": 30, "standing_ua": 50, "ratio": 0.6}
    assert worst({"outp": low, "outn": high}) == ("outn", high)
    assert worst({"outp": high, "outn": low}) == ("outp", high)


def test_bad_input_fails():
    currents = swing([100, 120, 100, 100, 80], [100, 100, 160, 100, 100])
    devices = [("p", PMOS, "d"), ("n", NMOS, "d")]
    with pytest.raises(ValueError, match="no vector"):
        measure(TIME, {"p": currents["p"]}, devices, 0, 4e-9)
    with pytest.raises(ValueError, match="no time points"):
        measure(TIME, currents, devices, 5e-9, 6e-9)
    with pytest.raises(ValueError, match="standing"):
        measure(TIME, swing([0.5] * 5, [0.5] * 5), devices, 0, 4e-9)
    with pytest.raises(ValueError, match="points against"):
        measure(TIME, {"p": currents["p"][:3], "n": currents["n"]}, devices, 0, 4e-9)
    with pytest.raises(ValueError):
        measure(TIME, {"p": ["1e-4", "x", "1e-4", "1e-4", "1e-4"], "n": currents["n"]}, devices, 0, 4e-9)
    with pytest.raises(ValueError, match="neither"):
        measure(TIME, currents, [("p", PMOS, "g"), ("n", NMOS, "d")], 0, 4e-9)
