import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
BENCHES = {
    "logic": ("tb_pa60_trim", ("failures", "checks")),
    "reset": ("tb_reset", ("unknown_outputs",)),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: logic.py {'|'.join(BENCHES)}")
    top, figures = BENCHES[sys.argv[1]]
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / top

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                               str(LOGIC / "pa60_trim.sv"), str(LOGIC / f"{top}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"iverilog failed on {top}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True, timeout=600)
    (workdir / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SystemExit(f"vvp failed on {top} with exit {ran.returncode}")

    values = {}
    for line in ran.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match.group(1) in figures:
            values[match.group(1)] = int(match.group(2))
        elif line.strip():
            print(line.replace("=", ":"))
    missing = [name for name in figures if name not in values]
    if missing:
        raise SystemExit(f"{top} printed no {', '.join(missing)}")
    for name in figures:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
