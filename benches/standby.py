#!/usr/bin/env python3
# =============================================================================
# standby.py
# Supply current with the ring unpowered, and frame power
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402

# The top of the range runs the most ring transitions, so its frame takes
# the most power.
INPUT = 1.3

# Enable stays low after reset, so the converter idles as it does with
# enable low, and rises 2 us before the first frame, which converts.
ENABLE_ON = converter_deck.frame_edge(0, 0) - 2e-6
IDLE_START = 1.25e-6
IDLE_STOP = converter_deck.frame_edge(0, 0)
FRAME_START = converter_deck.frame_edge(0, 0)
FRAME_STOP = converter_deck.frame_edge(1, 0)
BETWEEN_START = converter_deck.frame_edge(0, 10)
STOP = FRAME_STOP + 50e-9

# Step control of the routed run as in the gates bench (design notes,
# section 6.4), with the step bound at about 170 ps rather than 500 ps. At
# ff and 85 C the ring runs a state in 1.7 ns at 1.3 V, and at 500 ps the
# lap counters took counts with no edge on their clock.
CEILING_WINDOW = (converter_deck.frame_edge(0, 7) - 5e-9, converter_deck.frame_edge(0, 8) + 12.5e-9)
CEILING_FREQUENCY = 1.2e9
MAX_STEP = 100e-9


class StandbyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def supply_figures(table, controller=True):
    """Mean supply currents and powers over the enabled frame, between its windows and idle.

    The controller's figures are read only where it is its routed netlist on
    its own supply; in Icarus that supply feeds four bench buffers.
    """
    times = measure.column(table, "time")
    vdd = max(measure.column(table, "vdd_core"))
    if not vdd > 0:
        raise StandbyError("supply not found")
    if times[0] > IDLE_START or times[-1] < FRAME_STOP:
        raise StandbyError(f"run covers {times[0]:.4g} to {times[-1]:.4g} s, not the frame and the idle frame")

    # ngspice gives a source's current into its positive terminal, so a
    # supply that delivers current reads negative
    def mean(name, start, stop):
        return -measure.mean_between(times, measure.column(table, name), start, stop)

    figures = {
        "core_frame_power_uw": vdd * mean("i(vcore)", FRAME_START, FRAME_STOP) * 1e6,
        "controller_frame_power_uw": vdd * mean("i(vctrl)", FRAME_START, FRAME_STOP) * 1e6,
        "core_between_windows_na": mean("i(vcore)", BETWEEN_START, FRAME_STOP) * 1e9,
        "core_enable_low_na": mean("i(vcore)", IDLE_START, IDLE_STOP) * 1e9,
        "controller_enable_low_na": mean("i(vctrl)", IDLE_START, IDLE_STOP) * 1e9,
    }
    if not controller:
        figures = {name: value for name, value in figures.items() if not name.startswith("controller")}
    for name, value in figures.items():
        if not value > 0:
            raise StandbyError(f"{name} is {value:.4g}: a supply takes power")
    return figures


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def enable_source():
    return (f"venable enable 0 pwl(0 0 {ENABLE_ON:.9e} 0 "
            f"{ENABLE_ON + converter_deck.RING_EDGE_TIME:.9e} {{vdd}})")


def run_options(argv):
    """The controller and the deck's extra lines: Icarus in CI, the routed netlist with --routed.

    The routed controller at this corner takes about 12 minutes of one core,
    so CI runs the controller in Icarus, whose frame signals reach the core
    through kit buffers as in the convert bench, and reads the core's
    figures. The routed run, for the controller's own figures, is made
    outside CI (make standby-routed).
    """
    if argv == ["--routed"]:
        return "routed", [".option klu", ".option bypass=1"] + converter_deck.step_ceiling([CEILING_WINDOW],
                                                                                         CEILING_FREQUENCY)
    if argv == []:
        return "icarus", [".option klu"]
    raise StandbyError(f"unknown arguments {' '.join(argv)}")


def main(argv):
    environment = converter_deck.signoff_environment("standby")
    if environment is None:
        return 2
    try:
        controller, extra = run_options(argv)
    except StandbyError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    folder = environment["SIGNOFF_DIR"]
    text = converter_deck.deck("Miyrin standby run", [INPUT], environment, root, controller, STOP, extra=extra,
                               supply_file="supply.dat", max_step=MAX_STEP, enable=enable_source())
    try:
        records = measure.conversions(converter_deck.simulate(os.path.join(folder, "standby"), text))
        if len(records) != 1:
            raise StandbyError(f"{len(records)} conversions, expected one")
        print(measure.describe(records[0]))
        figures = supply_figures(measure.read_table(os.path.join(folder, "standby", "supply.dat")),
                                 controller=controller == "routed")
    except (measure.MeasureError, StandbyError, OSError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    print(f"valid = {1 if records[0]['valid'] else 0}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
