import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "pex_cell.spice"

spec = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex)


def extract(tmp_path, source=CASE):
    target = tmp_path / "cell.spice"
    pex.main(str(source), str(target))
    devices, caps, resistors = [], {}, []
    for line in target.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0].startswith("X"):
            params = dict(w.split("=") for w in words if "=" in w)
            devices.append(([w for w in words[1:] if "=" not in w], params))
        elif words[0].startswith("C"):
            caps[tuple(sorted(words[1:3]))] = float(words[3])
        else:
            resistors.append(words)
    return devices, caps, resistors, target


def test_fingers_merge_in_either_orientation(tmp_path):
    devices, _, _, _ = extract(tmp_path)
    pair = [p for nets, p in devices if nets[:3] == ["a", "g", "b"]]
    assert len(pair) == 1
    assert float(pair[0]["w"]) == 12 and pair[0]["nf"] == "3"
    assert float(pair[0]["ad"]) == pytest.approx(3 * 1.16)
    assert float(pair[0]["as"]) == pytest.approx(3 * 0.58)


def test_dummy_stays_with_its_load(tmp_path):
    devices, _, _, _ = extract(tmp_path)
    assert [p["w"] for nets, p in devices if nets[:3] == ["b", "vdd", "b"]] == ["4"]


def test_dummy_unit_goes_and_its_plate_by_star_mesh(tmp_path):
    devices, caps, _, _ = extract(tmp_path)
    assert [nets for nets, _ in devices if "plate" in nets] == []
    assert all("plate" not in pair for pair in caps)
    assert caps[("a", "top")] == pytest.approx(2e-15 * 3e-15 / 5e-15)


def test_substrate_is_ground(tmp_path):
    _, caps, resistors, _ = extract(tmp_path)
    assert caps[("0", "a")] == pytest.approx(1.5e-15)
    assert resistors == []


def test_small_wiring_left_out(tmp_path):
    _, caps, _, _ = extract(tmp_path)
    assert ("b", "g") not in caps
    assert caps[("a", "b")] == pytest.approx(1e-15)


def test_own_output_reads_the_same(tmp_path):
    first = extract(tmp_path)
    again = tmp_path / "again"
    again.mkdir()
    second = extract(again, first[3])
    assert first[:3] == second[:3]


def test_unknown_line_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(CASE.read_text().replace("Cw5 a b 1.0f", "L1 a b 1n"))
    with pytest.raises(SystemExit):
        pex.main(str(source), str(tmp_path / "out.spice"))
