"""The tuned code across a power-down with the clock held low, and a run whose pd is released only after
rst_n, both with the controller's gate netlist co-simulated."""
import argparse
import sys

from benches import tuning

HOLD = 10e-6
POWER_DOWN = (10.2e-6, 15.2e-6)
RESTART = 15.4e-6
STOP = 16.4e-6
SETTLED = 4 * tuning.PERIOD

# pd high from power-up and released 10 us after rst_n, with the clock running throughout, so that the
# controller sees rst_n and its clock while the master is unbiased
PD_RELEASE = tuning.RELEASE + 10e-6
PD_STOP = PD_RELEASE + 9.1e-6


def retention(root, folder, header, netlist, supply):
    """Code after the power-down, and the number of times a code pin or done passed half the supply from
    the code's settling until the end."""
    time, volts, seconds = tuning.transient(
        root, folder, header, netlist, "retention: a tuning run, then a power-down with the clock held low",
        stop=STOP, clock_runs=[(tuning.CLOCK_START, HOLD), (RESTART, STOP)], pd_high=[POWER_DOWN])
    code, _, done_at = tuning.outcome(time, volts, supply, STOP, tuning.RELEASE)
    watch = done_at + SETTLED
    if watch > HOLD:
        raise ValueError(f"done rose at {done_at * 1e6:.4g} us, too late to settle before the clock stops at "
                         f"{HOLD * 1e6:.3g} us")
    moves = tuning.crossings(time, volts, supply / 2, watch)
    return code, sum(moves), seconds


def pd_release(root, folder, header, netlist, supply):
    """Code of a plain run and of a run with pd released 10 us after rst_n, and that run's tuning time
    from the fall of pd."""
    time, volts, _ = tuning.transient(root, folder / "plain", header, netlist,
                                      "pd_release: one run after a supply ramp and reset")
    plain, *_ = tuning.outcome(time, volts, supply, tuning.STOP, tuning.RELEASE)
    time, volts, seconds = tuning.transient(
        root, folder, header, netlist, "pd_release: pd high from power-up until 10 us after rst_n",
        stop=PD_STOP, pd_high=[(0, PD_RELEASE)])
    code, _, done_at = tuning.outcome(time, volts, supply, PD_STOP, tuning.RELEASE)
    return plain, code, done_at - PD_RELEASE, seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pd-release", action="store_true", help="release pd 10 us after rst_n instead")
    arguments = parser.parse_args()
    root, folder, header, netlist, supply = tuning.environment()

    try:
        if arguments.pd_release:
            plain, code, tune, seconds = pd_release(root, folder, header, netlist, supply)
        else:
            code, moves, seconds = retention(root, folder, header, netlist, supply)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(str(error))

    print(f"code = {code}")
    if arguments.pd_release:
        print(f"code_plain = {plain}")
        print(f"code_difference = {abs(code - plain)}")
        print(f"tune_us = {tune * 1e6:.6g}")
    else:
        print(f"code_moves = {moves}")
    print(f"cosim_seconds = {seconds:.4g}")


if __name__ == "__main__":
    main()
