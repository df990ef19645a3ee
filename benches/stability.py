"""Stability bench: loop gain of every feedback loop in the bias block, and the bias lines' start-up."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import loop, measure, noise, spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODE = 31

# each loop is broken at one device's gate: (device, the gate's own node)
BREAKS = {
    "gate_bias": ("XMsense", "sense"),
    "reference": ("XMref", "refgate"),
    "vbn": ("XMn", "vbn"),
    "vbf": ("XMf", "vbf"),
    "vbb": ("XMb", "vbb"),
    "vbd": ("XMd", "vbd"),
}
PORTS = {"vbn", "vbf", "vbb", "vbd", "ivar", "vcm", "iref", "en"}

# start-up: every bias line but the varactor's gate bias, which the tuning-noise bench settles
LINES = ["vbn", "vbf", "vbb", "vbd", "vcm"]
STARTUP_TOLERANCE = 0.01
T_ENABLE = 1e-6
ENABLE_STOP = 6e-6
RAMP = 10e-6
# vbn is held low until the varactor gates' bias crosses about half the supply, some 30 us after the ramp
RAMP_STOP = 100e-6


def node(name):
    return f"xdut.{name}" if name in PORTS else f"xdut.xbias.{name}"


def broken_netlist(netlist):
    """The netlist with each loop's device gate moved onto a node of its own, brk_LOOP."""
    lines, inside, found = [], False, set()
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "bias"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields:
            for name, (device, gate) in BREAKS.items():
                if fields[0].lower() == device.lower():
                    if fields[2] != gate:
                        raise spicerun.SimulationError(f"{device} has its gate on {fields[2]}, not {gate}")
                    fields[2] = f"brk_{name}"
                    line = " ".join(fields)
                    found.add(name)
        lines.append(line)
    if found != set(BREAKS):
        raise spicerun.SimulationError(f"no {', '.join(sorted(set(BREAKS) - found))} device in the bias block")
    return "\n".join(lines) + "\n"


def macro(vtune=0.6):
    return [
        f".param code={CODE}",
        *spicerun.macro_bench(vtune=f"{vtune:g}"),
    ]


def loop_deck(header, netlist):
    """Double injection at each break of the enabled macro, at its operating point."""
    lines = [
        "* bias loop gains, enabled macro",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/skirttrim.spice'}",
        ".param " + " ".join(f"vz_{name}=0 iz_{name}=0" for name in BREAKS),
        *macro(),
    ]
    for name, (_, gate) in BREAKS.items():
        lines += [f"Vz_{name} xdut.xbias.brk_{name} {node(gate)} dc 0 ac {{vz_{name}}}",
                  f"Iz_{name} 0 {node(gate)} dc 0 ac {{iz_{name}}}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, (_, gate) in BREAKS.items():
        lines += [
            "* voltage injection",
            f"alterparam vz_{name}=1",
            "reset",
            "ac dec 40 10 10g",
            f"let tv = -v({node(gate)})/v(xdut.xbias.brk_{name})",
            "let tv_re = real(tv)",
            "let tv_im = imag(tv)",
            f"wrdata {name}_voltage.txt tv_re tv_im",
            "destroy all",
            f"alterparam vz_{name}=0",
            "* current injection",
            f"alterparam iz_{name}=1",
            "reset",
            "ac dec 40 10 10g",
            f"let forward = -i(vz_{name})",
            "let ti = (1 - forward)/forward",
            "let ti_re = real(ti)",
            "let ti_im = imag(ti)",
            f"wrdata {name}_current.txt ti_re ti_im",
            "destroy all",
            f"alterparam iz_{name}=0",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(header, netlist, ramp):
    """Bias block from enable, or from a supply ramp with en tied high, its lines loaded by copies of their tails."""
    if ramp:
        supply = [f"Vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})", "Ren vdd en 1k"]
        stop, step = RAMP_STOP, 50e-9
    else:
        supply = ["Vdd vdd 0 {vdd}", f"Ven en_drive 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 100e-12:g} {{vdd}})",
                  "Ren en_drive en 1k"]
        stop, step = ENABLE_STOP, 1e-9
    return "\n".join([
        "* bias start-up",
        f".include {header}",
        f".include {netlist}",
        *supply,
        *spicerun.reference_sources(),
        "Vtune vtune_drive 0 0.6",
        "Rtune vtune_drive vtune 1k",
        "Xcoil tank_p tank_n vdd coil",
        "Xbias iref en vbn vbf vbb vbd ivar vcm vdd 0 bias",
        "* the core loads ivar; its own tails stay off, so the tank does not oscillate",
        "Xcore tank_p tank_n vtune ivar 0 0 0 0 0 0 0 vdd 0 core",
        "* tail loads with their drains held at about their own voltage",
        "Vtails tails 0 0.6",
        "XMcorep tails vbn 0 0 sg13_lv_nmos w=275u l=0.5u ng=55",
        "XMcoren tails vbn 0 0 sg13_lv_nmos w=275u l=0.5u ng=55",
        "XMfollowerp tails vbf 0 0 sg13_lv_nmos w=80u l=0.5u ng=16",
        "XMfollowern tails vbf 0 0 sg13_lv_nmos w=80u l=0.5u ng=16",
        "XMbuffer tails vbb 0 0 sg13_lv_nmos w=200u l=0.5u ng=40",
        "XMdivider tails vbd 0 0 sg13_lv_nmos w=560u l=0.5u ng=112",
        "* vcm feeds ten 10 kohm bias resistors, about 2.6 pF of CML coupling behind them",
        "XRvcm vcm cml 0 rppd w=5u l=20u",
        "Ccml cml 0 2.6p",
        "XWvar ivar 0 cparasitic c=20f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({line})" for line in LINES),
        f"tran {step:g} {stop:g} 0 {step:g}",
        *[f"let {line}_line = v({line})" for line in LINES],
        "wrdata startup.txt " + " ".join(f"{line}_line" for line in LINES),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def read_loop(folder, name):
    columns = {}
    for kind, prefix in (("voltage", "tv"), ("current", "ti")):
        record = measure.read_wrdata(folder / f"{name}_{kind}.txt", [f"{prefix}_re", f"{prefix}_im"],
                                     scale="frequency")
        columns[kind] = record
    frequency = columns["voltage"]["frequency"]
    if not np.array_equal(frequency, columns["current"]["frequency"]):
        raise measure.MeasureError(f"{name}: the two injections were swept at different frequencies")
    gain = loop.double_injection(columns["voltage"]["tv_re"] + 1j * columns["voltage"]["tv_im"],
                                 columns["current"]["ti_re"] + 1j * columns["current"]["ti_im"])
    return frequency, gain


def startup_time(folder, start):
    wave = measure.read_wrdata(folder / "startup.txt", [f"{line}_line" for line in LINES])
    times = []
    for line in LINES:
        signal = wave[f"{line}_line"]
        times.append(noise.settling_time(wave["time"], [signal], start, STARTUP_TOLERANCE * abs(signal[-1])))
    return max(times)


def main():
    header, netlist, folder = spicerun.signoff_environment()

    broken = folder / "loops" / "broken.spice"
    broken.parent.mkdir(parents=True, exist_ok=True)
    broken.write_text(broken_netlist(netlist))
    spicerun.run(folder / "loops", loop_deck(header, broken), name="loops")
    margins = []
    for name in BREAKS:
        frequency, gain = read_loop(folder / "loops", name)
        unity, margin, dc_gain = loop.phase_margin(frequency, gain)
        margins.append(margin)
        print(f"{name}_dc_gain = {dc_gain:.3g}")
        print(f"{name}_unity_mhz = {unity / 1e6:.3g}")
        print(f"{name}_phase_margin_deg = {margin:.1f}")
    print(f"least_phase_margin_deg = {measure.least(margins)[0]:.1f}")

    spicerun.run(folder / "enable", startup_deck(header, netlist, ramp=False), name="startup")
    print(f"startup_enable_ns = {startup_time(folder / 'enable', T_ENABLE) * 1e9:.0f}")
    spicerun.run(folder / "ramp", startup_deck(header, netlist, ramp=True), name="startup")
    print(f"startup_ramp_us = {startup_time(folder / 'ramp', RAMP) * 1e6:.2f}")


if __name__ == "__main__":
    main()
