import json

import pytest

from conftest import ROOT
from sentick.layout import wiring

CASES = ROOT / "tests" / "cases"
PAIR, LOAD, STAGE, DRIVER = (0.5, 0.5), (8.0, 0.5), (5.59, 0.5), (1.43, 0.13)
D1, D2, O2, CLK = "a_2147_742#", "a_2183_739#", "a_2300_900#", "label2x"
RECORD = ROOT / "designs" / "fref2m.json"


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
    assert wiring.main([str(path), "--design", str(RECORD)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"d1 = 7.070 fF ({D1})", f"d2 = 8.000 fF ({D2})",
                                                    "d2 - d1 = +0.930 fF", "between = 1.500 fF",
                                                    f"o2 = 3.000 fF ({O2})", f"clk = 4.100 fF ({CLK})",
                                                    "clk to o2 = 0.400 fF"]


def test_a_record_without_the_pair_fails(tmp_path, capsys):
    design = tmp_path / "design.json"
    design.write_text('{"cmp": {"devices": {"MP1": {"w_um": 8.0, "l_um": 0.5}}}}')
    assert wiring.main([str(CASES / "wiring_flat.spice"), "--design", str(design)]) == 1
    assert "no cmp size for MN1" in capsys.readouterr().err


@pytest.mark.parametrize("option, limit, code, said", [
    ("--limit-ff", 0.94, 0, "differ by"), ("--limit-ff", 0.92, 1, "differ by"),  # the drains differ by 0.930 fF
    ("--couple-limit-ff", 0.41, 0, "into o2"), ("--couple-limit-ff", 0.39, 1, "into o2"),  # 0.4 fF from clk to o2
])
def test_the_command_fails_past_a_given_limit(tmp_path, capsys, option, limit, code, said):
    path = tmp_path / "flat.spice"
    path.write_text(flat())
    assert wiring.main([str(path), "--design", str(RECORD), option, str(limit)]) == code
    assert (said in capsys.readouterr().err) == bool(code)


def test_the_limit_is_one_femtofarad():
    assert wiring.LIMIT_FF == 1.0


# CLK AND O2
def test_hand_sum_of_the_outputs():
    found = wiring.measure_outputs(flat(), PAIR, LOAD, STAGE, DRIVER)
    assert found["nets"] == (O2, CLK)
    assert found["o2"] == pytest.approx((0.35 + 2.2 + 0.05 + 0.4) * 1e-15)
    assert found["clk"] == pytest.approx((0.35 + 3.1 + 0.05 + 0.6) * 1e-15)
    assert found["between"] == pytest.approx(0.4e-15)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_both_orders_find_the_same_outputs(order):
    text = flat() if order == "as written" else reversed_elements(flat())
    found = wiring.measure_outputs(text, PAIR, LOAD, STAGE, DRIVER)
    assert found["nets"] == (O2, CLK)
    assert found["between"] == pytest.approx(0.4e-15)


def test_a_missing_stage_fails():
    with pytest.raises(wiring.WiringError, match="0 PMOS 5.59/0.5 um on label0x with its gate on a_2193_745#"):
        wiring.measure_outputs(flat("wiring_flat_no_stage.spice"), PAIR, LOAD, STAGE, DRIVER)


def test_a_stage_on_another_gate_is_not_taken():
    text = flat().replace("X10 a_2300_900# a_2193_745#", "X10 a_2300_900# a_2140_745#")
    with pytest.raises(wiring.WiringError, match="0 PMOS 5.59/0.5 um"):
        wiring.measure_outputs(text, PAIR, LOAD, STAGE, DRIVER)


def test_a_missing_driver_fails():
    text = "".join(line for line in flat().splitlines(keepends=True) if not line.startswith("X16 "))
    with pytest.raises(wiring.WiringError, match="0 PMOS 1.43/0.13 um on label0x, not one"):
        wiring.measure_outputs(text, PAIR, LOAD, STAGE, DRIVER)


def test_a_garbled_stage_width_fails():
    with pytest.raises(wiring.WiringError, match="unparsed value '5.5.9u'"):
        wiring.measure_outputs(flat("wiring_flat_garbled_stage.spice"), PAIR, LOAD, STAGE, DRIVER)


def test_a_record_without_the_driver_fails(tmp_path, capsys):
    design = tmp_path / "design.json"
    record = json.loads(RECORD.read_text())
    del record["cmp"]["devices"]["MB3P"]
    design.write_text(json.dumps(record))
    assert wiring.main([str(CASES / "wiring_flat.spice"), "--design", str(design)]) == 1
    assert "no cmp size for MB3P" in capsys.readouterr().err


@pytest.mark.parametrize("coupling, code", [("0.44f", 0), ("0.46f", 1)])
def test_the_command_fails_past_the_coupling_limit(tmp_path, capsys, coupling, code):
    # C12 adds 0.05 fF to C9, so the case couples 0.49 or 0.51 fF against the default 0.5 fF
    path = tmp_path / "flat.spice"
    path.write_text(flat().replace("C9 label2x a_2300_900# 0.35f", f"C9 label2x a_2300_900# {coupling}"))
    assert wiring.main([str(path), "--design", str(RECORD)]) == code
    assert ("into o2, more than 0.5 fF" in capsys.readouterr().err) == bool(code)


def test_the_coupling_limit_is_half_a_femtofarad():
    assert wiring.COUPLE_LIMIT_FF == 0.5
