import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import reduce_extracted  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nets, model, parameters = reduce_extracted.parse_device(line)
            found.setdefault((model, parameters.get("w")), []).append((nets, parameters))
    return found


def reduced():
    text, counts, instances = reduce_extracted.reduce_netlist(CASE.read_text())
    return text, counts, instances


def test_parallel_fingers_become_one_instance_with_their_mismatch_area():
    text, _, _ = reduced()
    (nets, parameters), = devices(text)[("sky130_fd_pr__nfet_01v8", "2")]
    assert nets == ["OUT", "INP", "TAIL", "VSS"]
    assert parameters["m"] == "4"
    assert parameters["mult"] == "4"


def test_junctions_are_summed_on_each_net_whichever_way_a_finger_faces():
    text, _, _ = reduced()
    (nets, parameters), = devices(text)[("sky130_fd_pr__nfet_01v8", "2")]
    # OUT: 0.58 + 0.29 + 0.29 + 0.58 um2 over four copies; TAIL: 0.29 four times
    assert float(parameters["ad"]) * 4 == pytest.approx(1.74)
    assert float(parameters["as"]) * 4 == pytest.approx(1.16)
    assert float(parameters["pd"]) * 4 == pytest.approx(4.58 + 2.29 + 2.29 + 4.58)


def test_a_finger_of_another_width_stays_apart():
    text, _, _ = reduced()
    (nets, parameters), = devices(text)[("sky130_fd_pr__nfet_01v8", "1")]
    assert "m" not in parameters


def test_shorted_dummies_are_dropped_and_counted():
    text, counts, instances = reduced()
    assert counts == {"fingers": 10, "dummies": 3}
    assert "VSS VSS VSS VSS" not in text
    assert "TAIL TAIL TAIL" not in text
    assert instances == 3


def test_mim_units_merge_with_their_own_area_multiplier():
    text, _, _ = reduced()
    (nets, parameters), = devices(text)[("sky130_fd_pr__cap_mim_m3_1", "5")]
    assert nets == ["OUT", "VSS"]
    assert parameters["m"] == "2"
    assert parameters["mf"] == "2"


def test_resistors_and_wiring_capacitors_are_kept_as_extracted():
    text, _, _ = reduced()
    assert "X9 OUT INP VSS sky130_fd_pr__res_high_po_2p85 l=3.12" in text
    assert "Cw0 OUT VSS 1.5e-15" in text
    assert "Cw1 INP OUT 2e-17" in text
    assert text.splitlines()[-1] == ".ends pair_cell"


def test_a_netlist_that_already_has_multipliers_is_refused():
    text, _, _ = reduced()
    with pytest.raises(ValueError, match="multipliers"):
        reduce_extracted.reduce_netlist(text)
