import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "pa60_trim"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
DERATE_PCT = 5
FLOW_MINUTES = 30


def parse_route_violations(text):
    if "DRT-0198" not in text:
        raise ValueError("the detailed router did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ValueError("no violation count in the detailed router's log")
    return int(counts[-1])


def parse_slacks(text):
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one worst {check} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"unreadable {check} slack {found[0]!r}") from None
        # an unconstrained design reports an infinite or huge slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{check} slack {found[0]} means no path was timed")
        slacks[check] = value
    return slacks


def worst_slack(text):
    return min(parse_slacks(text).values())


def parse_derate_pct(sdc_text):
    factors = {}
    for line in sdc_text.splitlines():
        match = re.fullmatch(r"set_timing_derate (-early|-late) (\S+)", line.strip())
        if match:
            factors[match.group(1)] = float(match.group(2))
    if set(factors) != {"-early", "-late"}:
        raise ValueError("no early and late derate on every cell and net in the written constraints")
    return min((1.0 - factors["-early"]) * 100.0, (factors["-late"] - 1.0) * 100.0)


def run(command, log, cwd, env=None, minutes=FLOW_MINUTES):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{command[0]} timed out after {minutes} min, see {log}")
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"{command[0]} failed with exit {done.returncode}, see {log}")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise SystemExit(f"no OpenROAD flow in {flow_home}")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(workdir / stale, ignore_errors=True)

    # yosys-abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={workdir}"]

    # synthesis to the final report, stopping short of make lvs, which fails as installed
    run(make + ["finish"], workdir / "flow.log", workdir, env)
    print("flow finished at the final report, LVS not run (the flow's make lvs fails as installed)")

    logs = workdir / "logs" / PLATFORM / DESIGN / "base"
    results = workdir / "results" / PLATFORM / DESIGN / "base"
    violations = parse_route_violations((logs / "5_2_route.log").read_text())

    metrics = json.loads((logs / "6_report.json").read_text())
    cells = metrics["finish__design__instance__count__stdcell"]
    area = metrics["finish__design__instance__area__stdcell"]
    print(f"{cells} cells in {area:.1f} um2, fill excluded")

    # the flow's own Liberty lists
    listed = subprocess.run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                            cwd=workdir, env=env, capture_output=True, text=True, timeout=120)
    libs = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (.+)$", listed.stdout, re.MULTILINE))
    if listed.returncode != 0 or set(libs) != {corner.upper() for corner in CORNERS}:
        raise SystemExit("could not read the flow's slow and fast Liberty files")

    # one session a corner, with that corner's Liberty alone
    slacks = {}
    derates = []
    for corner in CORNERS:
        lib_files = libs[corner.upper()].split()
        if len(lib_files) != 1:
            raise SystemExit(f"expected one {corner} Liberty file, the flow lists {lib_files}")
        written = workdir / f"sta_{corner}.sdc"
        log = workdir / f"sta_{corner}.log"
        sta_env = dict(env, FLOW_LIB=lib_files[0], FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_DESIGN=DESIGN, FLOW_SDC=str(FLOW / "constraint.sdc"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_DERATE_PCT=str(DERATE_PCT),
                       FLOW_SDC_OUT=str(written))
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, workdir, sta_env, 10)
        text = log.read_text()
        pair = parse_slacks(text)
        print(f"{corner} corner, setup slack {pair['setup']:.4f} ns, hold slack {pair['hold']:.4f} ns")
        slacks[corner] = worst_slack(text)
        derates.append(parse_derate_pct(written.read_text()))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {used.ru_utime + used.ru_stime:.0f} s of CPU")

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"derate_pct = {min(derates):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"flow bench failed: {error}")
