import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tagsupply import bench, core, spice, trimming

TARGET = bench.TARGET_V
CLOCK_PERIOD = bench.CLOCK_PERIOD
SETTLING_CYCLES = 1
MEAN_CYCLES = 2
SINK = 10e-6
LOGIC = 10e-6

# por_sync releases rst_n on the fourth clock edge, so rst_n is read a twentieth of a cycle after
# that edge, and the run ends as long again after the reading
FIRST_EDGE = bench.CLOCK_START
RELEASE_EDGES = 4

# the supply's instances in the trim deck and in tag_supply
INSTANCES = {"xreference": "xreference", "xladder": "xladder", "xregulator": "xregulator", "xcap": "xout"}


def settled_nodes(rail, code, temperature):
    """.ic cards for every node of the supply side, from its settled state on the held rail.

    The whole chain's own operating point does not converge with the reset comparator's hysteresis and
    the logic in it, so the supply's nodes are held at this solution while the rest is solved.
    """
    cards = []
    for name, value in trimming.settled_state(rail, code, temperature, SINK + LOGIC, "settled").items():
        instance, _, inner = name.partition(".")
        if name == "vout":
            node = name
        elif inner:
            node = f"xdut.{INSTANCES[instance]}.{inner}"
        else:
            node = f"xdut.{name}"
        cards.append(f".ic v({node})={value:.9g}")
    return "\n".join(cards)


def deck(pin_dbm, rail, code, held):
    released = f"{FIRST_EDGE + (RELEASE_EDGES - 1 + 0.05) * CLOCK_PERIOD:.6g}"
    stop = f"{FIRST_EDGE + (RELEASE_EDGES - 1 + 0.1) * CLOCK_PERIOD:.6g}"
    settled = f"{SETTLING_CYCLES * CLOCK_PERIOD:.6g}"
    averaged = f"{(SETTLING_CYCLES + MEAN_CYCLES) * CLOCK_PERIOD:.6g}"
    return f"""{spice.includes("spice/regulator.spice", "spice/tag_supply.spice", "benches/logic_load.spice")}

* carrier
{core.carrier(pin_dbm)}

* macro
xdut rf 0 vrect vout rst_n clock trim5 trim4 trim3 trim2 trim1 trim0 tag_supply
{bench.trim_pins(code)}

* tag logic and its sink
xlogic clock vout 0 logic_load
isink vout 0 dc {SINK}
{bench.clock()}

* start from the settled rail and supply; the operating point holds these and solves the rest
.ic v(vrect)={rail}
{core.initial(rail, "xdut.xcore")}
{held}

* reltol 1e-3 halves the run time and moved the mean output by under 0.1 mV in a 200 ns trial
* Gear damps the L-match at 50 ps a step and starves the rail, so the chain integrates trapezoidally.
.options reltol=1e-3 method=trap

.control
save v(vout) v(vrect) v(rst_n)
tran 50p {stop}
meas tran vout_high max v(vout) from={settled} to={stop}
meas tran vout_low min v(vout) from={settled} to={stop}
meas tran vrect_high max v(vrect) from={settled} to={stop}
meas tran vrect_low min v(vrect) from={settled} to={stop}
meas tran reset_end find v(rst_n) at={released}
meas tran vout_mean avg v(vout) from={settled} to={averaged}
print vout_high vout_low vrect_high vrect_low reset_end vout_mean
.endc
"""


def main():
    pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
    trim = trimming.trim_die("trim")
    rail = core.settled_rail(pin_dbm, SINK + LOGIC, "rail")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    held = settled_nodes(rail, trim["code"], temperature)
    found = spice.run(deck(pin_dbm, rail, trim["code"], held), "chain")

    error = max(abs(found["vout_high"] - TARGET), abs(found["vout_low"] - TARGET)) / TARGET * 100
    released = found["reset_end"] > TARGET / 2
    print(f"trim_code = {trim['code']}")
    print(f"rail_start_v = {rail:.4f}")
    print(f"vrect_min_v = {found['vrect_low']:.4f}")
    print(f"vrect_max_v = {found['vrect_high']:.4f}")
    print(f"vout_mean_v = {found['vout_mean']:.5f}")
    print(f"vout_ripple_mv = {(found['vout_high'] - found['vout_low']) * 1e3:.3f}")
    print(f"rst_n_released = {int(released)}")
    print(f"vout_err_pct = {error:.4f}")


if __name__ == "__main__":
    main()
