import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def raw(tmp_path, vectors):
    """An ascii raw file of ngspice's integrated-noise plot with one point."""
    lines = ["Title: * model_noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(vectors)]
    lines.append("Values:")
    values = list(vectors.values())
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" for value in values[1:]]
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


# two generators of a transistor in xl1p, one in xo1, and a resistor of xo1 named the way
# ngspice names resistors, each device's total beside its generators
GENERATORS = {
    "onoise_total.m.xl1p.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt.id": 3e-6,
    "onoise_total.m.xl1p.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": 4e-6,
    "onoise_total.m.xo1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 12e-6,
    "onoise_total_r.xo1.xr1.rbody_thermal": 5e-6,
}
DEVICES = {
    "onoise_total.m.xl1p.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt": 5e-6,
    "onoise_total.m.xo1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": 12e-6,
    "onoise_total_r.xo1.xr1.rbody": 5e-6,
}


def test_shares_add_by_instance(tmp_path):
    total = math.sqrt(sum(value ** 2 for value in GENERATORS.values()))
    shares = bench.noise_shares(raw(tmp_path, {"onoise_total": total} | DEVICES | GENERATORS))
    assert shares.keys() == {"xl1p", "xo1"}
    assert shares["xl1p"] == pytest.approx(25e-12, rel=1e-12)
    assert shares["xo1"] == pytest.approx(169e-12, rel=1e-12)
    assert bench.share(shares, ["xl1p", "xo1"], "run") == pytest.approx(total ** 2, rel=1e-12)


def test_shares_that_miss_the_total_fail(tmp_path):
    path = raw(tmp_path, {"onoise_total": 20e-6} | DEVICES | GENERATORS)
    with pytest.raises(bench.wholechip.SimulationError, match="do not add up"):
        bench.noise_shares(path)


def test_a_missing_instance_fails():
    with pytest.raises(bench.wholechip.SimulationError, match="no noise from xl2n"):
        bench.share({"xl2p": 1e-9}, ["xl2p", "xl2n"], "model_noise adb2")


def test_a_cut_raw_file_fails(tmp_path):
    path = raw(tmp_path, {"onoise_total": 13e-6} | DEVICES | GENERATORS)
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(bench.wholechip.SimulationError, match="does not hold one integrated noise"):
        bench.noise_shares(path)
