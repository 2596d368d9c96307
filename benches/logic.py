import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path(__file__).resolve().parent / "por_sync_tb.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
DESIGNS = {
    "rtl": [ROOT / "rtl/por_sync.sv"],
    "gates": [ROOT / "build/logic/por_sync.v", KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"],
}
IFNONE = re.compile(r"\bifnone\s*\([^;]*;")


def simulate(sources):
    """Compile and run the bench with Icarus; returns (failures, checks, log)."""
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise FileNotFoundError(f"missing {', '.join(missing)}")
    with tempfile.TemporaryDirectory() as folder:
        # Icarus refuses the kit's ifnone edge paths, so the cells are read without them; every delay is zero
        readable = []
        for path in sources:
            if path.parent == KIT_VERILOG:
                copy = Path(folder) / path.name
                copy.write_text(IFNONE.sub("", path.read_text()))
                path = copy
            readable.append(str(path))
        binary = Path(folder) / "bench.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *readable],
                       check=True, capture_output=True, text=True)
        log = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    failures = re.search(r"^failures = (\d+)$", log, re.M)
    checks = re.search(r"^checks = (\d+)$", log, re.M)
    if not failures or not checks or int(checks[1]) == 0:
        raise RuntimeError(f"bench did not finish:\n{log}")
    return int(failures[1]), int(checks[1]), log


def main():
    total = 0
    for name, sources in DESIGNS.items():
        try:
            failures, checks, log = simulate(sources)
        except (OSError, RuntimeError, subprocess.CalledProcessError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failures, checks, log = 1, 0, ""
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}")
        print(f"{name}_checks = {checks}")
        total += failures
    print(f"failures = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
