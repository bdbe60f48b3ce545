import inspect
import os
from pathlib import Path

from ulua import measure
from model import set_parameters
import wholechip

TONE = "bx x 0 v = '0.5 * sin(6.283185307 * 25k * time)'"
TICK = inspect.signature(wholechip.chip).parameters["tick"].default

PERIOD_TICKS = 64

# the whole circuit is averaged over one input period once it has started at every corner
# and crossing, the slowest 9 us after the supply ramp
ANALOG_START = 10e-6

# the sequencer alone leaves its reset at tick 4.5, loads its first slot at tick 7 and is
# averaged over the last input period before the run ends
LOGIC_RUN_TICKS = 74
LOGIC_WINDOW_TICKS = (LOGIC_RUN_TICKS - 1 - PERIOD_TICKS, LOGIC_RUN_TICKS - 1)


def supply_current(path, supply, out_valid, window, tick):
    columns = measure.read_wrdata(path, vectors=(supply, out_valid))
    measure.check_slots(columns["time"], columns[out_valid], tick, *window)
    return measure.mean_current(columns["time"], -columns[supply], *window)


def analog_current():
    """The whole circuit with the co-simulated sequencer, which draws nothing from vdd: the
    analog blocks, the bias and the kit cells that drive the switches and the pins."""
    window = (ANALOG_START, ANALOG_START + PERIOD_TICKS * TICK)
    body = wholechip.chip(TONE, f"{window[1] + 2 * TICK:.6g}", wholechip.trim_pins(0b10000, 0),
                          save=("i(vdd)", "ov"), data="analog.dat")
    folder = wholechip.run("analog", body, outputs=("analog.dat",))
    return supply_current(folder / "analog.dat", "i(vdd)", "ov", window, TICK)


def logic_current(tick=TICK):
    """The synthesised sequencer as kit transistors on its own supply, driving the inputs of
    the core's driver cells, at the step control that keeps its schedule."""
    text = (wholechip.ROOT / "benches" / "power_logic.sp").read_text().replace("$ROOT", str(wholechip.ROOT))
    text = set_parameters(text, {"tick": tick, "run_ticks": LOGIC_RUN_TICKS})
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "logic.sp"
    deck.write_text("\n".join(["* logic", wholechip.header(), text, ""]))
    (folder / "logic.dat").unlink(missing_ok=True)
    wholechip.simulate(folder, deck, ("logic.dat",))
    window = tuple(ticks * tick for ticks in LOGIC_WINDOW_TICKS)
    return supply_current(folder / "logic.dat", "i(vlogic)", "q_out_valid", window, tick)


def main():
    vdd = wholechip.header_value("vdd")
    analog, logic = wholechip.in_parallel(analog_current, logic_current)
    print(f"power_analog_mw = {analog * vdd * 1e3:.4f}")
    print(f"power_logic_mw = {logic * vdd * 1e3:.4f}")
    print(f"power_mw = {(analog + logic) * vdd * 1e3:.4f}")


if __name__ == "__main__":
    wholechip.run_bench("power", main)
