import json

import pytest

from measure import logic


def test_result_registers_follow_the_outputs():
    # d1 and its half-code bit, d2, and the 12-bit diff
    assert logic.OUTPUT_REGISTERS == 33


def test_energy_scales_with_edges_and_supply():
    counts = {"sequencer": 70, "sar": 23}
    one = logic.energy_nj(52, 20, 1.8, counts)
    per_register = 2 * (0.0160 + 0.0248 + 0.00179 * 1.8 ** 2) * 1e-3
    assert one == pytest.approx(per_register * (37 * 52 + 33 * 2 + 23 * 20), rel=1e-6)
    assert logic.energy_nj(104, 40, 1.8, counts) == pytest.approx(2 * one - per_register * 66, rel=1e-6)
    assert logic.energy_nj(52, 20, 1.62, counts) < one


def test_register_file_is_required_and_checked(tmp_path):
    with pytest.raises(OSError):
        logic.register_counts(tmp_path / "absent.json")
    path = tmp_path / "registers.json"
    path.write_text(json.dumps({"sequencer": 0, "sar": 14}))
    with pytest.raises(ValueError, match="sequencer"):
        logic.register_counts(path)
    path.write_text(json.dumps({"sequencer": 32, "sar": 14}))
    with pytest.raises(ValueError, match="33 output"):
        logic.register_counts(path)
    path.write_text(json.dumps({"sequencer": 33, "sar": 14}))
    assert logic.register_counts(path) == {"sequencer": 33, "sar": 14}
    path.write_text("{not json")
    with pytest.raises(ValueError):
        logic.register_counts(path)


def test_yosys_counts_are_parsed_and_checked():
    assert logic.counts_from_yosys("86 objects.\n22 objects.\n") == {"sequencer": 64, "sar": 22}
    with pytest.raises(ValueError, match="two register counts"):
        logic.counts_from_yosys("86 objects.\n")
    with pytest.raises(ValueError, match="two register counts"):
        logic.counts_from_yosys("86 objects.\nERROR: no such wire rdy\n")
