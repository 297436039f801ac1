from pathlib import Path

import pytest

from brudiv import fingers

CASES = Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XF")}


def sizes(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_fingers_facing_both_ways_join_into_one_device():
    merged = devices(fingers.merge((CASES / "fingers_extracted.spice").read_text()))
    pair = sizes(merged["XF0"])

    assert merged["XF0"][1:5] == ["a", "g", "b", "vss"]
    assert float(pair["w"]) == pytest.approx(4.0)
    assert pair["nf"] == "2"
    # the second finger has its drain on b, so its source area joins the merged drain on a
    assert float(pair["ad"]) == pytest.approx(0.3 + 0.6)
    assert float(pair["as"]) == pytest.approx(0.5 + 0.4)
    assert float(pair["pd"]) == pytest.approx(2.6 + 4.8)
    assert float(pair["ps"]) == pytest.approx(4.2 + 3.1)


def test_other_nets_stay_separate_and_capacitors_stay():
    text = fingers.merge((CASES / "fingers_extracted.spice").read_text())

    assert len(devices(text)) == 2
    assert sizes(devices(text)["XF1"])["nf"] == "1"
    for line in ("X3 a b sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2", "Cw0 a b 1.5e-15", "Cw1 a vss 2e-16"):
        assert line in text.splitlines()


@pytest.mark.parametrize("broken, message", [
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 w=2 l=0.15", "has no as, ps"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=x ps=4.2 w=2 l=0.15", "not a number"),
    ("X0 a g sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.15", "not understood"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.15 nf=2", "already a multiple"),
])
def test_garbled_transistor_fails(broken, message):
    text = (CASES / "fingers_extracted.spice").read_text().replace(
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.15", broken)

    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(text)


def test_unclosed_subcircuit_fails():
    text = (CASES / "fingers_extracted.spice").read_text().replace(".ends pair", "")

    with pytest.raises(fingers.NetlistError, match="no .ends"):
        fingers.merge(text)


def test_command_writes_the_joined_netlist(tmp_path):
    output = tmp_path / "pex" / "pair.spice"

    assert fingers.main([str(CASES / "fingers_extracted.spice"), str(output)]) == 0
    assert len(devices(output.read_text())) == 2
    assert fingers.main([str(tmp_path / "missing.spice"), str(output)]) == 2


def test_joined_device_takes_the_schematic_name_that_its_nets_give():
    schematic = "\n".join([
        "XMA b g a vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=1 as=1 pd=1 ps=1 ; a comment",
        "XMB a g c vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=1 as=1 pd=1 ps=1",
        "XMC a g c vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=1 as=1 pd=1 ps=1",
    ])
    names = fingers.schematic_names(schematic)
    text = fingers.merge((CASES / "fingers_extracted.spice").read_text(), names=names)

    # a pair of schematic devices on the same nets gives no name, so XF stays
    assert set(names.values()) == {"XMA"}
    assert any(line.startswith("XMA a g b vss") for line in text.splitlines())
