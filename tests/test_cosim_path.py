import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wholechip  # noqa: E402

from ulua import measure  # noqa: E402

COMPILED = ROOT / "build" / "seq" / "ulua_sequencer.vvp"

DECK = """* sequencer co-simulated from a folder whose path has capitals
vdd vdd 0 1.8
vclk_rate clk_rate 0 0
aclk clk_rate clk_d test_clock
.model test_clock d_osc(cntl_array=[-1 1] freq_array=[32e6 32e6]
+ duty_cycle=0.5 init_phase=180 rise_delay=0.5n fall_delay=0.5n)
vrst rst 0 pwl(0 0 515.625n 0 516.625n 1)
arst [rst] [rst_d] test_threshold
.model test_threshold adc_bridge in_low=0.5 in_high=0.5
{cosim}
.param seq_vvp="{path}"
xseq clk_d rst_d {ports} vdd 0 ulua_seq_cosim
.control
tran 1n 2.6u
set wr_singlescale
set wr_vecnames
wrdata out.dat v(out_valid)
.endc
.end
"""


def clone_with_capitals(tmp_path):
    if not COMPILED.exists():
        pytest.fail(f"no compiled sequencer {COMPILED}; run make seq first")
    clone = tmp_path / "Clone.Ox9j"
    (clone / "build" / "seq").mkdir(parents=True)
    shutil.copy(COMPILED, clone / "build" / "seq" / COMPILED.name)
    return clone


def test_cosimulated_deck_runs_under_a_path_with_capitals(tmp_path):
    clone = clone_with_capitals(tmp_path)
    folder = clone / "build" / "run"
    folder.mkdir()
    cosim = wholechip.inline(ROOT / "benches" / "seq_cosim.inc")
    header = re.search(r"^\.subckt ulua_seq_cosim (.*?)^[^+]", cosim, re.MULTILINE | re.DOTALL).group(1)
    outputs = header.replace("+", " ").split()[2:-2]
    deck = DECK.format(cosim=cosim, path=wholechip.sequencer_path(folder, root=clone),
                       ports=" ".join(outputs))
    (folder / "cosim.sp").write_text(deck)

    try:
        result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not end; the sequencer's file was probably not found")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = measure.read_wrdata(folder / "out.dat", vectors=("out_valid",))
    falls = measure.falling_edges(columns["time"], columns["out_valid"], 0.9)
    assert len(falls) >= 3
    assert np.allclose(np.diff(falls), 500e-9, atol=2e-9)


def test_path_with_capitals_is_refused(tmp_path):
    clone = clone_with_capitals(tmp_path)
    outside = tmp_path / "Elsewhere"
    outside.mkdir()
    with pytest.raises(wholechip.SimulationError, match="capitals"):
        wholechip.sequencer_path(outside, root=clone)


def test_missing_sequencer_is_refused(tmp_path):
    with pytest.raises(wholechip.SimulationError, match="no compiled sequencer"):
        wholechip.sequencer_path(tmp_path, root=tmp_path)
