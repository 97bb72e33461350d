import pytest

from conftest import ROOT
from sentick.layout import wiring

CASES = ROOT / "tests" / "cases"
PAIR, LOAD = (0.5, 0.5), (8.0, 0.5)
D1, D2 = "a_2147_742#", "a_2183_739#"


def flat(name="wiring_flat.spice"):
    return (CASES / name).read_text()


def reversed_elements(text):
    """The netlist with its element lines in the other order, continuation lines kept with their element."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(".subckt")) + 1
    last = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    elements = []
    for line in lines[first:last]:
        if line.startswith("+"):
            elements[-1].append(line)
        else:
            elements.append([line])
    body = [line for element in reversed(elements) for line in element]
    return "\n".join(lines[:first] + body + lines[last:]) + "\n"


def test_hand_sum():
    found = wiring.measure(flat(), PAIR, LOAD)
    assert found["nets"] == (D1, D2)
    assert found["d1"] == pytest.approx((5.2 + 1.5 + 0.25 + 0.12) * 1e-15)
    assert found["d2"] == pytest.approx((6.1 + 1.5 + 0 + 0.4) * 1e-15)
    assert found["between"] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_both_orders_find_the_same_nets(order):
    text = flat() if order == "as written" else reversed_elements(flat())
    found = wiring.measure(text, PAIR, LOAD)
    assert found["nets"] == (D1, D2)
    assert found["d2"] - found["d1"] == pytest.approx(0.93e-15)


def test_a_split_load_counts_as_one_device():
    devices, _ = wiring.read(flat())
    loads = [device for device in devices if device.model == wiring.PMOS and device.g == "a_2140_745#"]
    assert sorted(device.w for device in loads) == pytest.approx([8e-6, 8e-6])


def test_a_missing_pair_fails():
    with pytest.raises(wiring.WiringError, match="0 pair NMOS 0.5/0.5 um on the diode"):
        wiring.measure(flat("wiring_flat_no_pair.spice"), PAIR, LOAD)


def test_a_second_candidate_fails():
    text = flat().replace(".ends", "X10 a_2140_745# a_99_99# a_98_98# label1x sg13_lv_nmos w=0.5u l=0.5u\n.ends")
    with pytest.raises(wiring.WiringError, match="2 pair NMOS .* not one"):
        wiring.measure(text, PAIR, LOAD)


def test_a_garbled_capacitor_value_fails():
    with pytest.raises(wiring.WiringError, match="unparsed value '0.2.5f'"):
        wiring.measure(flat("wiring_flat_garbled.spice"), PAIR, LOAD)


def test_a_capacitor_line_without_a_value_fails():
    text = flat().replace("C8 label0x label1x 12.5f", "C8 label0x label1x")
    with pytest.raises(wiring.WiringError, match="unparsed capacitor line: C8"):
        wiring.measure(text, PAIR, LOAD)


def test_the_command_prints_both_nets(tmp_path, capsys):
    path = tmp_path / "flat.spice"
    path.write_text(flat())
    assert wiring.main([str(path), "--design", str(ROOT / "designs" / "fref2m.json")]) == 0
    assert capsys.readouterr().out.splitlines() == [f"d1 = 7.070 fF ({D1})", f"d2 = 8.000 fF ({D2})",
                                                    "d2 - d1 = +0.930 fF", "between = 1.500 fF"]


def test_a_record_without_the_pair_fails(tmp_path, capsys):
    design = tmp_path / "design.json"
    design.write_text('{"cmp": {"devices": {"MP1": {"w_um": 8.0, "l_um": 0.5}}}}')
    assert wiring.main([str(CASES / "wiring_flat.spice"), "--design", str(design)]) == 1
    assert "no cmp size for MN1" in capsys.readouterr().err


@pytest.mark.parametrize("limit, code", [(0.94, 0), (0.92, 1)])
def test_the_command_fails_past_its_limit(tmp_path, capsys, limit, code):
    # the case's drains differ by 0.930 fF
    path = tmp_path / "flat.spice"
    path.write_text(flat())
    assert wiring.main([str(path), "--design", str(ROOT / "designs" / "fref2m.json"), "--limit-ff", str(limit)]) == code
    assert ("more than" in capsys.readouterr().err) == bool(code)


def test_the_limit_is_one_femtofarad():
    assert wiring.LIMIT_FF == 1.0
