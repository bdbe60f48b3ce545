from pathlib import Path

import numpy as np

from ulua import measure
import wholechip

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TONE = "bx x 0 v = '0.5 * sin(6.283185307 * 25k * time)'"
WINDOW = (3.5e-6, 5.5e-6)
STOP = "5.55u"

# the same circuit twice: once with the synthesised sequencer as transistors, for the
# total, and once with the RTL through d_cosim, which draws nothing, for the analog part
INTERP = """.include {root}/build/seq/ulua_sequencer.spice
.include {root}/spice/ulua_interp.spice
vdd vdd 0 pwl(0 0 1u {{vdd}})
iref vdd iref 10u
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 14.625n 31.25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.5u 0 1.501u {{vdd}})
rrst rst_src rst_n 1k
vcm_dac cm 0 {{vdd/2}}
{tone}
xdac x dac_load in_p in_n cm 0 bench_dac
{trims}
xinterp vdd 0 iref clk rst_n in_p in_n out_p out_n ov dac_load vcm
+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0
+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0 ulua_interp
xnext out_p out_n ov hold_p hold_n vdd 0 bench_next_stage
.control
save i(vdd) v(ov)
tran 1n {stop} 0 8n
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vdd) v(ov)
.endc
"""


def average_power(folder, data):
    columns = measure.read_wrdata(Path(folder) / data, vectors=("i(vdd)", "ov"))
    time, current = columns["time"], -columns["i(vdd)"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if time[-1] < WINDOW[1] or inside.sum() < 100:
        raise measure.MeasurementError("the record does not cover the averaging window")
    if measure.falling_edges(time[inside], columns["ov"][inside], 0.9).size != 4:
        raise measure.MeasurementError("out_valid did not fall four times in the averaging window")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return mean


def main():
    vdd = wholechip.header_value("vdd")
    trims = wholechip.trim_pins(0b10000, 0)
    kit = f".include {KIT_CELLS}\n"
    interp = INTERP.format(root=wholechip.ROOT, tone=TONE, trims=trims, stop=STOP)
    analog_body = wholechip.chip(TONE, STOP, trims, save=("ov",), data="analog.dat")
    analog_body = analog_body.replace("save v(ov)", "save i(vdd) v(ov)").replace(
        "wrdata analog.dat v(ov)", "wrdata analog.dat i(vdd) v(ov)")
    total, analog = wholechip.in_parallel(
        lambda: average_power(wholechip.run("interp", kit + interp, outputs=("supply.dat",)), "supply.dat"),
        lambda: average_power(wholechip.run("analog", kit + analog_body, outputs=("analog.dat",)), "analog.dat"))
    print(f"power_mw = {total * vdd * 1e3:.4f}")
    print(f"power_analog_mw = {analog * vdd * 1e3:.4f}")
    print(f"power_logic_mw = {(total - analog) * vdd * 1e3:.4f}")


if __name__ == "__main__":
    wholechip.run_bench("power", main)
