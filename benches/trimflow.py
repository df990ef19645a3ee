"""Trim logic through the kit's stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners."""
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from skirttrim import flowreport  # noqa: E402

DESIGN = ROOT / "flow/trim_search"
# Liberty and wiring RC factor of each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


def fail(message):
    print(f"trimflow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode:
        tail = "\n".join(flowreport.read_text(log).splitlines()[-20:])
        fail(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME must name the stock ORFS flow folder")
    flow_home = pathlib.Path(flow_home)
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            fail(f"{tool} is not on the path")
    if not (ROOT / "rtl/trim_search.sv").is_file():
        fail("rtl/trim_search.sv is missing")

    # A fresh WORK_HOME every run, so make never reuses an older layout.
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/trimflow")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow
    env = dict(os.environ, NUM_CORES="1")
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], folder / "flow.log", env)
    results = work / "results/ihp-sg13g2/trim_search/base"
    reports = work / "reports/ihp-sg13g2/trim_search/base"
    logs = work / "logs/ihp-sg13g2/trim_search/base"

    # Each corner is timed by an OpenROAD run of its own, with only its Liberty loaded.
    setup, hold = {}, {}
    platform = flow_home / "platforms/ihp-sg13g2"
    for corner, (library, rc_factor) in CORNERS.items():
        log = folder / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(DESIGN / "report.tcl")], log,
            dict(env, LIB_FILES=str(platform / "lib" / library), RCX_RULES=str(platform / "rcx_patterns.rules"),
                 RC_FACTOR=str(rc_factor), RESULTS_DIR=str(results), SDC_FILE=str(DESIGN / "constraint.sdc"),
                 REPORT_PREFIX=str(folder / f"timing_{corner}")))
        text = flowreport.read_text(log)
        findings = flowreport.setup_findings(text)
        if findings:
            fail(f"check_setup at {corner}:\n" + "\n".join(findings))
        setup[corner] = flowreport.worst_slack(text, "max")
        hold[corner] = flowreport.worst_slack(text, "min")
        print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", file=sys.stderr)

    violations = flowreport.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {flowreport.worst(setup):.4f}")
    print(f"hold_slack_ns = {flowreport.worst(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except flowreport.FlowError as error:
        fail(str(error))
