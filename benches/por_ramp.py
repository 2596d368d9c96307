import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tagsupply import bench, spice, trimming

TARGET = bench.TARGET_V
LOAD_OHMS = 42.5e3

# The rail moves fast below 1.2 V, where the output is far below the window, and slowly above,
# where reset acts; 20 mV/us lets the output follow.
FAST_V_PER_US = 0.1
SLOW_V_PER_US = 0.02
SLOW_FROM_V = 1.2
HOLD_US = 30
CARRIER_LOSS_V_PER_US = 0.05
SETTLE_US = 60


def rail_ramp(rail):
    """Rail from zero up to the corner's level, held, and back down to zero: (time, level) points."""
    fast = SLOW_FROM_V / FAST_V_PER_US * 1e-6
    slow = (rail - SLOW_FROM_V) / SLOW_V_PER_US * 1e-6
    hold = HOLD_US * 1e-6
    times = np.cumsum([0, fast, slow, hold, slow, fast, hold])
    return list(zip(times, [0, SLOW_FROM_V, rail, rail, SLOW_FROM_V, 0, 0]))


def carrier_loss(rail):
    """Rail up at the fast rate, settled with reset released, then falling at the carrier-loss rate."""
    times = np.cumsum([0, rail / FAST_V_PER_US * 1e-6, SETTLE_US * 1e-6,
                       (rail - 0.5) / CARRIER_LOSS_V_PER_US * 1e-6, 5e-6])
    return list(zip(times, [0, rail, rail, 0.5, 0.5]))


def deck(code, points, data):
    ramp = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    stop = points[-1][0]
    return f"""{bench.supply(code)}

* reset
{bench.reset()}

* bench rail and load; the clock comes through 1 kohm into two inverters run from the output
vrect vrect 0 pwl({ramp})
rload vout 0 {LOAD_OHMS:g}
vclock clock_source 0 pulse(0 {TARGET} 100n 2n 2n {bench.CLOCK_PERIOD / 2 - 2e-9:.6g} {bench.CLOCK_PERIOD:.6g})
rclock clock_source clock_in 1k
xclockp1 clock_n clock_in vout vout sg13_lv_pmos w=1u l=0.13u
xclockn1 clock_n clock_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xclockp2 clock clock_n vout vout sg13_lv_pmos w=2u l=0.13u
xclockn2 clock clock_n 0 0 sg13_lv_nmos w=1u l=0.13u

.control
save v(vout) v(rst_n) v(vrect)
tran 20n {stop:.6g}
wrdata {data} v(vout) v(rst_n) v(vrect)
.endc
"""


def waveform(path):
    """Time, output and reset from an ngspice wrdata file of three vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[1] != 6 or len(table) < 100 or not np.isfinite(table).all():
        raise spice.SimulationError(f"{path}: expected three finite vectors over 100 points or more")
    return table[:, 0], table[:, 1], table[:, 3]


def released(vout, reset):
    """rst_n counts as released where it is above half the output.

    Below 0.45 V the cells do not switch at the slow cold corner (lv threshold up to 0.55 V): every node
    of the logic, rst_n too, sits at a ratio of leakages there, so it is no logic level and is not judged.
    """
    return (reset > vout / 2) & (vout > bench.LOGIC_FLOOR_V)


def error_pct(vout):
    return (vout - TARGET) / TARGET * 100


def measure(vout, reset):
    """Worst output error while released, and the errors where reset released and asserted, in %."""
    high = released(vout, reset)
    edges = np.diff(high.astype(int))
    rises = [error_pct(vout[index + 1]) for index in np.flatnonzero(edges == 1)]
    falls = [error_pct(vout[index]) for index in np.flatnonzero(edges == -1)]
    if not rises or not falls:
        raise spice.SimulationError(f"rst_n released {len(rises)} and asserted {len(falls)} times, expected both")
    return float(np.max(np.abs(error_pct(vout[high])))), rises, falls


def main():
    rail = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code = trimming.trim_die("trim")["code"]

    # slow ramp up and down
    spice.run(deck(code, rail_ramp(rail), "ramp.txt"), "ramp")
    _, vout, reset = waveform(folder / "ramp.txt")
    worst, rises, falls = measure(vout, reset)

    # carrier loss
    spice.run(deck(code, carrier_loss(rail), "loss.txt"), "loss")
    _, loss_vout, loss_reset = waveform(folder / "loss.txt")
    loss_worst, _, loss_falls = measure(loss_vout, loss_reset)

    print(f"trim_code = {code}")
    print(f"release_up_pct = {rises[0]:.3f}")
    print(f"assert_down_pct = {falls[-1]:.3f}")
    print(f"releases = {len(rises)}")
    print(f"carrier_loss_assert_pct = {loss_falls[-1]:.3f}")
    print(f"carrier_loss_err_pct = {loss_worst:.3f}")
    print(f"released_err_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
