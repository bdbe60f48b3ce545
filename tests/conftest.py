from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
TICK = 1 / 32e6
TICKS_PER_SLOT = 16


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_wrdata(tmp_path):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""

    def write(columns, name="record.txt", names=("time", "hold_p", "hold_n", "ov")):
        path = tmp_path / name
        table = np.column_stack([columns[column] for column in names])
        with path.open("w") as stream:
            stream.write("".join(f" {column:<15}" for column in names) + "\n")
            np.savetxt(stream, table, fmt="% .12e", delimiter=" ")
        return path

    return write


@pytest.fixture
def bench_record():
    """Synthetic accumulator pin and next-stage waveforms for one held value a slot.

    The pin resets to zero in ticks 1 to 3 and rises towards the slot's value from
    tick 4 with time constant tau. The next stage tracks the pin while out_valid is
    high (ticks 4 to 14) and holds from its falling edge. out_valid has edges of an
    eighth of a tick.
    """

    def record(samples, tau=0.0, vdd=1.8, vcm=0.9, points_per_tick=16):
        # four ticks of the next slot follow the last, so that its held value can be read
        slots = len(samples)
        samples = np.append(np.asarray(samples, dtype=float), 0.0)
        time = np.arange((slots * TICKS_PER_SLOT + 4) * points_per_tick + 1) * TICK / points_per_tick
        slot = np.floor(time / (TICKS_PER_SLOT * TICK) + 1e-9).astype(int)
        tick = time / TICK - TICKS_PER_SLOT * slot

        edge = 1 / 8
        ov = vdd * np.clip((tick - 4) / edge, 0, 1) * np.clip((15 + edge - tick) / edge, 0, 1)

        def settled(value, ticks):
            if tau == 0:
                return value * (ticks >= 0)
            return value * (1 - np.exp(-np.maximum(ticks, 0) * TICK / tau))

        current = samples[slot]
        previous = np.concatenate([[0.0], samples[:-1]])[slot]
        pin = np.where(tick < 1, settled(previous, np.full_like(tick, 12.0)),
                       np.where(tick < 4, 0.0, settled(current, tick - 4)))
        tracked = np.minimum(tick, 15) - 4
        held = np.where(tick < 4, settled(previous, np.full_like(tick, 11.0)),
                        settled(current, tracked))

        return {
            "time": time,
            "hold_p": vcm + held / 2,
            "hold_n": vcm - held / 2,
            "ov": ov,
            "pin_p": vcm + pin / 2,
            "pin_n": vcm - pin / 2,
            "falling": (np.arange(slots) * TICKS_PER_SLOT + 15 + edge / 2) * TICK,
            "rising": (np.arange(slots) * TICKS_PER_SLOT + 4 + edge / 2) * TICK,
        }

    return record
