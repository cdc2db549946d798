"""Checks the firing order of the selector bench and prints its delays."""
import os
import sys

import numpy as np

NAMES = ["clk", "start", "stop", "stopb", "startb", "test", "ts1", "ts2", "ts3", "ts4",
         "ck1", "ck2", "ck3", "ck4", "rdy1", "rdy2", "rdy3", "rdy4", "d1", "d2", "d3", "d4"]
PAIR_A = (1, 2)
# a clock that rises this soon after STOP was set before STOP arrived (latch and driver)
STOP_RACE = 250e-12
# a refire or next firing later than this is counted as missing
LATE = 3e-9


def crossings(t, v, level, rising):
    above = v > level
    if rising:
        idx = np.where(~above[:-1] & above[1:])[0]
    else:
        idx = np.where(above[:-1] & ~above[1:])[0]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "selector.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        sys.exit(f"{path}: expected {len(NAMES)} signals")
    t = data[:, 0]
    sig = {name: data[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    vdd = float(os.environ.get("SIGNOFF_VDD", sig["clk"].max()))
    half = vdd / 2

    def rises(name):
        return crossings(t, sig[name], half, True)

    def falls(name):
        return crossings(t, sig[name], half, False)

    def high(name, when):
        return np.interp(when, t, sig[name]) > half

    ck_rise = {s: rises(f"ck{s}") for s in range(1, 5)}
    rdy_rise = {s: rises(f"rdy{s}") for s in range(1, 5)}
    rdy_fall = {s: falls(f"rdy{s}") for s in range(1, 5)}
    errors = []
    selector, start_delay, loop, settle = [], [], [], []

    # every firing: never during track, never while the slice's own RDY is high
    for s in range(1, 5):
        for tc in ck_rise[s]:
            if high("clk", tc):
                errors.append(f"ck{s} fired during track at {tc * 1e9:.3f} ns")
            if high(f"rdy{s}", tc):
                errors.append(f"ck{s} fired while rdy{s} was high at {tc * 1e9:.3f} ns")

    clk_fall = falls("clk")
    clk_rise = rises("clk")
    for begin in clk_fall:
        later = clk_rise[clk_rise > begin]
        end = later[0] if len(later) else t[-1]
        start = rises("start")
        start = start[(start > begin) & (start < end)]
        if len(start) != 1:
            errors.append(f"no start in the conversion at {begin * 1e9:.3f} ns")
            continue
        start = start[0]

        def stop_time(name):
            edge = rises(name)
            edge = edge[(edge > begin) & (edge < end)]
            return edge[0] if len(edge) else end

        stop_a, stop_b = stop_time("stop"), stop_time("stopb")
        fired = sorted((tc, s) for s in range(1, 5) for tc in ck_rise[s] if begin < tc < end)
        test = high("test", start)
        label = f"conversion at {begin * 1e9:.3f} ns"

        if not test:
            expected, trigger = 1, start
            for tc, s in fired:
                if expected is None:
                    errors.append(f"{label}: ck{s} fired with no decision pending")
                    continue
                if s != expected:
                    errors.append(f"{label}: ck{s} fired where ck{expected} was expected")
                stop = stop_a if s in PAIR_A else stop_b
                if tc > stop + STOP_RACE:
                    errors.append(f"{label}: ck{s} fired after stop")
                if trigger == start:
                    start_delay.append(tc - start)
                else:
                    selector.append(tc - trigger)
                ready = rdy_rise[s][rdy_rise[s] > tc]
                if not len(ready) or ready[0] > end:
                    expected = None
                    continue
                trigger = ready[0]
                decision = high(f"d{s}", trigger + 20e-12)
                if s in PAIR_A:
                    expected = 3 if decision else 4
                else:
                    expected = 1 if decision else 2
            if expected is not None:
                stop = stop_a if expected in PAIR_A else stop_b
                if trigger + LATE < min(stop, end):
                    errors.append(f"{label}: ck{expected} never fired")
            # from a decision of one pair to the next firing of the same pair
            for tc, s in fired:
                ready = rdy_rise[s][rdy_rise[s] > tc]
                pair = PAIR_A if s in PAIR_A else (3, 4)
                following = [tn for tn, k in fired if k in pair and tn > tc]
                if len(ready) and following:
                    loop.append(following[0] - ready[0])
        else:
            chosen = [s for s in range(1, 5) if high(f"ts{s}", start)]
            if len(chosen) != 1:
                errors.append(f"{label}: test mode needs exactly one selected slice")
                continue
            s = chosen[0]
            stop = stop_a if s in PAIR_A else stop_b
            own = [tc for tc, k in fired if k == s]
            for tc, k in fired:
                if k != s:
                    errors.append(f"{label}: ck{k} fired in test mode on slice {s}")
            if not own:
                errors.append(f"{label}: slice {s} never fired")
                continue
            start_delay.append(own[0] - start)
            for tc in own:
                if tc > stop + STOP_RACE:
                    errors.append(f"{label}: ck{s} fired after stop")
            for previous, tc in zip(own, own[1:]):
                released = rdy_fall[s][(rdy_fall[s] > previous) & (rdy_fall[s] < tc)]
                if len(released) != 1:
                    errors.append(f"{label}: ck{s} refired without one RDY cycle")
                    continue
                settle.append(tc - released[0])
            released = rdy_fall[s][rdy_fall[s] > own[-1]]
            if len(released) and released[0] + LATE < min(stop, end):
                errors.append(f"{label}: ck{s} did not refire")
            if len(own) < 3:
                errors.append(f"{label}: ck{s} fired only {len(own)} times")

    for line in errors:
        print("error:", line)

    def show(name, values, pick):
        if values:
            print(f"{name} = {pick(values) * 1e12:.1f}")
        else:
            print(f"error: no value for {name}")
            errors.append(name)

    show("selector_ps", selector, min)
    show("selector_max_ps", selector, max)
    show("start_delay_ps", start_delay, min)
    show("digital_loop_ps", loop, min)
    show("settle_delay_ps", settle, min)
    print(f"selector_errors = {len(errors)}")


if __name__ == "__main__":
    main()
