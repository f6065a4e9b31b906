import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import net_loads  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_loads():
    pairs = net_loads.read_capacitors(CASES / "loads_small.spice")
    total, parts = net_loads.load(pairs, "n1")
    assert total == pytest.approx(4.0e-15)
    assert parts[0] == ("vss", pytest.approx(2.5e-15))
    assert parts[1] == ("a", pytest.approx(1.5e-15))


def test_net_order_does_not_matter():
    pairs = net_loads.read_capacitors(CASES / "loads_small.spice")
    total_a, parts_a = net_loads.load(pairs, "a")
    assert total_a == pytest.approx(5.5e-15)
    assert [name for name, _ in parts_a] == ["vss", "n1"]


def test_self_loops_and_devices_are_ignored():
    pairs = net_loads.read_capacitors(CASES / "loads_small.spice")
    with pytest.raises(KeyError):
        net_loads.load(pairs, "b")


def test_main_prints_femtofarads(capsys):
    assert net_loads.main([str(CASES / "loads_small.spice"), "n1"]) == 0
    assert capsys.readouterr().out.startswith("n1 4.00 fF (vss 2.50, a 1.50)")


def test_missing_netlist_fails(tmp_path):
    assert net_loads.main([str(tmp_path / "none.spice"), "n1"]) == 2


def test_garbled_netlist_fails():
    assert net_loads.main([str(CASES / "loads_garbled.spice"), "n1"]) == 2


def test_unknown_net_fails():
    assert net_loads.main([str(CASES / "loads_small.spice"), "nowhere"]) == 2
