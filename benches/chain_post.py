"""Figures of the chain bench from the waveforms its deck wrote."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, tank  # noqa: E402

T_ENABLE = 5e-9
SETTLED = (200e-9, 250e-9)

# The CML-to-CMOS stage is a mirror-loaded comparator whose tail leaves saturation by design, so it is not listed.
CML_TAILS = ["buffer", "latch1m", "latch1s", "latch2m", "latch2s", "latch3m", "latch3s"]


def ac_record(path):
    data = measure.read_wrdata(path, ["zreal", "zimag"], scale="frequency")
    return {"frequency": data["frequency"], "real": data["zreal"], "imag": data["zimag"]}


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(folder / "chain.txt", ["tank", "out", "divided", "supply", "source_p", "source_n", "vdsat"])
    time = wave["time"]
    settled = (time >= SETTLED[0]) & (time <= SETTLED[1])

    # small-signal loop gain before the tank grows
    gain = tank.loop_gain(ac_record(folder / "tank_passive.txt"), ac_record(folder / "tank_active.txt"))
    print(f"loop_gain = {gain:.3f}")

    # settled tone, then start-up against it
    measure.settle_time(time, wave["tank"], *SETTLED)
    t90 = measure.rise_time_to_fraction(time, wave["tank"], T_ENABLE, 0.9, *SETTLED)
    print(f"t90_ns = {(t90 - T_ENABLE) * 1e9:.2f}")
    print(f"tank_vpk = {np.mean(measure.cycle_amplitudes(time[settled], wave['tank'][settled])[1]) / 2:.4f}")
    print(f"f_mhz = {measure.frequency(time, wave['tank'], *SETTLED) / 1e6:.2f}")

    # output tone and divided clock
    _, swings = measure.cycle_amplitudes(time[settled], wave["out"][settled])
    print(f"swing_mvpp = {np.mean(swings) * 1e3:.1f}")
    divided = wave["divided"][settled]
    print(f"divclk_low_v = {divided.min():.3f}")
    print(f"divclk_high_v = {divided.max():.3f}")
    if divided.min() > 0.1 * vdd or divided.max() < 0.9 * vdd:
        raise measure.MeasureError("divclk does not reach full logic levels in the settled window")
    ratio = measure.divide_ratio(time, wave["out"], wave["divided"], 150e-9, SETTLED[1], vdd / 2)
    print(f"divide_ratio = {ratio:.4f}")

    # supply power, time-weighted over the settled window
    current = np.trapezoid(wave["supply"][settled], time[settled]) / (time[settled][-1] - time[settled][0])
    print(f"supply_mw = {current * vdd * 1e3:.3f}")

    # tails: lowest drain voltage over the settled cycles, less saturation voltage
    lowest = min(wave["source_p"][settled].min(), wave["source_n"][settled].min())
    print(f"tail_margin_mv = {(lowest - wave['vdsat'][settled].max()) * 1e3:.1f}")

    # CML tails of the buffer and the divider, each against its own saturation voltage
    columns = [f"{name}_{part}" for name in CML_TAILS for part in ("vds", "vdsat")]
    cml = measure.read_wrdata(folder / "cml.txt", columns)
    devices = {name: (cml[f"{name}_vds"], cml[f"{name}_vdsat"]) for name in CML_TAILS}
    margin, worst = measure.saturation_margin(cml["time"], devices, *SETTLED)
    print(f"cml_margin_mv = {margin * 1e3:.1f}")
    print(f"cml_margin_tail = {CML_TAILS.index(worst)}")

    # largest voltage across a thin gate oxide on the tank over the settled cycles
    names = ["pair_gs_p", "pair_gs_n", "pair_gd_p", "pair_gd_n", "follower_gs_p", "follower_gs_n",
             "varactor_p", "varactor_n", "switch0_p", "switch0_n", "switch5_p", "switch5_n"]
    oxide = measure.read_wrdata(folder / "oxide.txt", names)
    window = (oxide["time"] >= SETTLED[0]) & (oxide["time"] <= SETTLED[1])
    largest, index = measure.greatest([np.abs(oxide[name][window]).max() for name in names])
    print(f"oxide_v = {largest:.3f}")
    print(f"oxide_device = {index}")


if __name__ == "__main__":
    main(pathlib.Path(os.environ["SIGNOFF_DIR"]))
