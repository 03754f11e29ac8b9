import pytest

from stoke import blocks, fingers

CASES = blocks.ROOT / "tests" / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields
    return found


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_fingers_merge_into_one_instance_with_their_junctions_kept():
    text, before, after = fingers.merge((CASES / "fingers.spice").read_text())
    assert (before, after) == (9, 7)
    found = devices(text)
    assert sorted(found) == ["X0", "X10", "X3", "X4", "X5", "X6", "X7", "X8", "X9"]
    merged = parameters(found["X0"])
    assert found["X0"][1:5] == ["bot", "g", "vref", "vref"]
    assert merged["m"] == "3"
    assert (merged["w"], merged["l"]) == ("1", "0.15")
    # X1 has its drain on vref, so its source area (0.2) is the group's drain area
    assert float(merged["ad"]) == pytest.approx((0.1 + 0.2 + 0.1) / 3)
    assert float(merged["as"]) == pytest.approx((0.3 + 0.4 + 0.1) / 3)
    assert float(merged["pd"]) == pytest.approx((1.0 + 2.0 + 1.0) / 3)
    assert float(merged["ps"]) == pytest.approx((3.0 + 4.0 + 1.0) / 3)
    # another length or another model stays apart, each at m=1
    assert parameters(found["X4"])["l"] == "0.3" and parameters(found["X4"])["m"] == "1"
    assert parameters(found["X3"])["m"] == "1"


@pytest.mark.parametrize("name, nets", [("X7", ["bot2", "g", "vref", "vref"]), ("X8", ["bot", "g2", "vref", "vref"]),
                                        ("X9", ["bot", "g", "vdda", "vref"]), ("X10", ["bot", "g", "vref", "vdda"])])
def test_a_finger_on_another_net_stays_apart(name, nets):
    # each differs from the three merged fingers in one net only
    found = devices(fingers.merge((CASES / "fingers.spice").read_text())[0])
    assert found[name][1:5] == nets
    assert parameters(found[name])["m"] == "1"
    assert parameters(found["X0"])["m"] == "3"


def test_capacitors_pass_unchanged():
    text, _, _ = fingers.merge((CASES / "fingers.spice").read_text())
    assert "X5 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert "X6 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert "C0 top vss 1.5f" in text


def test_a_multiplied_finger_counts_as_many():
    text = ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15 m=2\n"
            "X1 d g s b sky130_fd_pr__nfet_01v8 ad=4 as=4 pd=4 ps=4 w=1 l=0.15\n")
    merged, before, after = fingers.merge(text)
    assert (before, after) == (2, 1)
    found = parameters(devices(merged)["X0"])
    assert found["m"] == "3"
    assert float(found["ad"]) == pytest.approx(2.0)


@pytest.mark.parametrize("line", [
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15",
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15 sa=0.3",
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=x as=1 pd=1 ps=1 w=1 l=0.15",
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps 1 w=1 l=0.15",
])
def test_a_garbled_transistor_fails(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(line + "\n")


def test_continuation_lines_and_an_empty_netlist_fail(tmp_path):
    with pytest.raises(fingers.NetlistError):
        fingers.merge("X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1\n+ pd=1 ps=1 w=1 l=0.15\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge("C0 a b 1f\n")
    assert fingers.main([str(tmp_path / "missing.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
