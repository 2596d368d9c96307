import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tagsupply import core, spice, trimming

RAIL_ENDS_V = (2.1, 3.2)


def main():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        die = trimming.trim_die("regulation")
        outputs = [trimming.held_output(rail_v, die["code"], temp_c, f"rest_{rail_v:g}v", rest=True) for rail_v in RAIL_ENDS_V]
    except trimming.TrimRefused as refused:
        print(f"untrimmed_pct = {refused.untrimmed_pct:.4f}")
        sys.exit(f"regulation: the die is out of the ladder's reach, so no trimmed figure: {refused}")
    except (spice.SimulationError, core.DeliveryError) as error:
        sys.exit(f"regulation: {error}")

    worst = max(abs(vout - trimming.TARGET_V) for vout in outputs) / trimming.TARGET_V
    print(f"trim_code = {die['code']}")
    print(f"trim_rail_v = {die['rail_v']:.4f}")
    print(f"trimmed_27c_v = {die['trimmed_v']:.5f}")
    for rail_v, vout in zip(RAIL_ENDS_V, outputs):
        print(f"vout_{rail_v * 10:.0f}_v = {vout:.5f}")
    print(f"vout_err_pct = {100 * worst:.4f}")
    print(f"untrimmed_pct = {die['untrimmed_pct']:.4f}")


if __name__ == "__main__":
    main()
