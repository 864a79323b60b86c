#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

FLAVOURS = ("lvt", "hvt", "svtup", "svtdn")
MIXED = ("mix30",)
MEASURES = ("tplh", "tphl", "tr_in", "tf_in")
SENTINEL = "sizing sweep complete"
MAIN_WN = 0.50
MIN_GATE = 0.42
GRID = 0.005
SESSIONS = 2

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
RUNS = ROOT / "build" / "sizing"
ENVAT = ROOT / "target" / "release" / "envat"
DEVICE = re.compile(r"sky130_fd_pr__([np]fet_01v8\w*)")

# hand check, with Idsat and gate capacitance per um of width at tt
VDD = 1.8
IDSAT_NFET = 477e-6
IDSAT_PFET_HVT = 134e-6
CGATE_NFET = 1.26e-15
CGATE_PFET_HVT = 1.00e-15
WIRE_R = 156.7
WIRE_C = 85.7e-15
FINGERS = 10
# a factor of 2 either way falls outside
HAND_LIMITS = (0.7, 1.4)

POINT = re.compile(r"^point wn=(\S+) wp=(\S+)")
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class SizingError(Exception):
    pass


def devices(flavour):
    found = DEVICE.findall((BENCH / f"{flavour}.sp").read_text())
    nfets = {name for name in found if name.startswith("n")}
    pfets = {name for name in found if name.startswith("p")}
    if len(nfets) != 1 or len(pfets) != 1:
        raise SizingError(f"{flavour}.sp: expected one nfet and one pfet model, found {sorted(found)}")
    return nfets.pop(), pfets.pop()


def parse_template(text):
    """Band heights from `envat template`, by pull-down and pull-up device."""
    bands = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "cell":
            continue
        if len(fields) != 4 or fields[0] != "band":
            raise SizingError(f"envat template: unreadable line: {line}")
        try:
            bands[fields[1], fields[2]] = float(fields[3])
        except ValueError:
            raise SizingError(f"envat template: unreadable line: {line}") from None
    if not bands:
        raise SizingError("envat template printed no band")
    return bands


def template():
    if not ENVAT.exists():
        raise SizingError(f"{ENVAT} is not built; run make cells first")
    result = subprocess.run([str(ENVAT), "template"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(f"envat template exited with {result.returncode}: {result.stderr.strip()}")
    return parse_template(result.stdout)


def band_of(flavour, bands):
    pair = devices(flavour)
    if pair not in bands:
        raise SizingError(f"envat template has no band for {pair[0]} under {pair[1]}")
    return bands[pair]


def simulate(flavour):
    folder = RUNS / flavour
    folder.mkdir(parents=True, exist_ok=True)

    # the kit wants hsa compatibility before the deck is read, so it cannot go in the deck
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    log = folder / "ngspice.log"
    start = time.monotonic()
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", str(BENCH / f"{flavour}.sp")],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise SizingError(f"{flavour}: ngspice exited with {result.returncode}, see {log}")
    return parse(flavour, log.read_text(), log), elapsed


def parse(flavour, text, log):
    points = []
    complete = False
    for line in text.splitlines():
        line = line.strip()
        if line == SENTINEL:
            complete = True
            break
        match = POINT.match(line)
        if match:
            points.append({"wn": float(match[1]), "wp": float(match[2])})
            continue
        match = MEASURE.match(line)
        if match and match[1] in MEASURES and points:
            try:
                value = float(match[2])
            except ValueError:
                value = None
            points[-1][match[1]] = value

    if not complete:
        raise SizingError(f"{flavour}: the sweep stopped early, see {log}")
    if not points:
        raise SizingError(f"{flavour}: no sweep point ran, see {log}")
    for point in points:
        for name in MEASURES:
            value = point.get(name)
            if value is None or not value > 0:
                raise SizingError(f"{flavour}: {name} failed at wn={point['wn']} wp={point['wp']}, see {log}")
    return points


def interpolate(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def equal_edges(sweep):
    skews = [point["tplh"] - point["tphl"] for point in sweep]
    pairs = list(zip(sweep, sweep[1:], skews, skews[1:]))
    crossing = [pair for pair in pairs if pair[2] >= 0 > pair[3]]

    # outside the sweep, extend the nearest two points and say so
    if crossing:
        low, high, skew_low, skew_high = crossing[0]
        extrapolated = False
    else:
        low, high, skew_low, skew_high = pairs[0] if skews[0] < 0 else pairs[-1]
        extrapolated = True

    wp = low["wp"] + (high["wp"] - low["wp"]) * skew_low / (skew_low - skew_high)
    at = {name: interpolate(low["wp"], high["wp"], low[name], high[name], wp) for name in MEASURES}
    return dict(at, wp=wp, extrapolated=extrapolated)


def fastest(sweep):
    means = [(point["tplh"] + point["tphl"]) / 2 for point in sweep]
    best = means.index(min(means))
    if best == 0:
        return "below"
    if best == len(means) - 1:
        return "above"

    # vertex of the parabola through the least point and its neighbours
    (x0, x1, x2), (y0, y1, y2) = [point["wp"] for point in sweep[best - 1:best + 2]], means[best - 1:best + 2]
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    c = y1 - a * x1 ** 2 - b * x1
    wp = -b / (2 * a)
    return {"wp": wp, "mean": a * wp ** 2 + b * wp + c}


def skew(point):
    """|tplh - tphl| over their mean, in per cent."""
    return abs(point["tplh"] - point["tphl"]) / ((point["tplh"] + point["tphl"]) / 2) * 100


def gates(wp, band):
    """Band gates that hold the pull-up of ten fingers, or None where they would be too narrow."""
    drawn = round(FINGERS * wp / GRID) * GRID
    count = math.ceil(drawn / band - 1e-9)
    return count if drawn / count >= MIN_GATE else None


TT_DEVICES = {"vdd": VDD, "idsat_nfet": IDSAT_NFET, "idsat_pfet": IDSAT_PFET_HVT,
              "cgate_nfet": CGATE_NFET, "cgate_pfet": CGATE_PFET_HVT}


def hand_delays(wn, wp, devices=TT_DEVICES):
    """nfet_01v8 and pfet_01v8_hvt fingers, with the device figures of one corner."""
    vdd = devices["vdd"]
    pull_down = 0.8 * vdd / (FINGERS * wn * devices["idsat_nfet"])
    pull_up = 0.8 * vdd / (FINGERS * wp * devices["idsat_pfet"])
    gate = FINGERS * (wn * devices["cgate_nfet"] + wp * devices["cgate_pfet"])

    def step(drive):
        return 0.69 * drive * (gate + WIRE_C) + 0.69 * WIRE_R * gate + 0.38 * WIRE_R * WIRE_C

    # 10-90 at the far end of the hop is 2.2 times its Elmore constant
    def transition(drive):
        return 2.2 * (drive * (gate + WIRE_C) + WIRE_R * (gate + WIRE_C / 2))

    # a ramp of length T adds about T/4, the alpha-power slope term for a threshold near 0.4 vdd
    def ramp(drive):
        return transition(drive) / 0.8 / 4

    return {"pull_down": pull_down, "pull_up": pull_up, "gate": gate,
            "tplh": step(pull_up), "tphl": step(pull_down),
            "tplh_ramp": step(pull_up) + ramp(pull_down), "tphl_ramp": step(pull_down) + ramp(pull_up),
            "tf_in": transition(pull_down), "tr_in": transition(pull_up)}


def main():
    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set, and the decks read the kit's models through it", file=sys.stderr)
        return 1
    try:
        bands = {flavour: band_of(flavour, template()) for flavour in FLAVOURS}
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = {}
    elapsed = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        jobs = {pool.submit(simulate, flavour): flavour for flavour in FLAVOURS + MIXED}
        for job in concurrent.futures.as_completed(jobs):
            flavour = jobs[job]
            try:
                results[flavour], elapsed[flavour] = job.result()
            except SizingError as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    # main width first
    widths = sorted({point["wn"] for points in results.values() for point in points},
                    key=lambda wn: (wn != MAIN_WN, -wn))
    lowest = min(point["wp"] for points in results.values() for point in points)
    highest = max(point["wp"] for points in results.values() for point in points)
    sweeps = {}
    check = None
    for wn in widths:
        print(f"\nWn {wn:.2f} um per finger, Wp swept {lowest:.2f} to {highest:.2f} um\n")
        print("| flavour | equal-edge Wp (um) | Wp/Wn | tplh (ps) | tphl (ps) | least-mean Wp (um) | mean (ps) | "
              "band (um) | band gates, ten fingers |")
        print("|---|---|---|---|---|---|---|---|---|")
        for flavour in FLAVOURS:
            sweep = sorted((point for point in results[flavour] if point["wn"] == wn), key=lambda point: point["wp"])
            sweeps[flavour, wn] = sweep
            equal = equal_edges(sweep)
            least = fastest(sweep)
            mark = " (extrapolated)" if equal["extrapolated"] else ""
            row = [flavour, f"{equal['wp']:.2f}{mark}", f"{equal['wp'] / wn:.2f}",
                   f"{equal['tplh'] * 1e12:.1f}", f"{equal['tphl'] * 1e12:.1f}"]
            if isinstance(least, dict):
                row += [f"{least['wp']:.2f}", f"{least['mean'] * 1e12:.1f}"]
            else:
                row += [f"{least} sweep", "-"]
            count = gates(equal["wp"], bands[flavour])
            row += [f"{bands[flavour]:.3f}", "-" if count is None else str(count)]
            print("| " + " | ".join(row) + " |")
            if flavour == "hvt" and wn == MAIN_WN:
                check = equal

    print("\nMixed cells at the equal-edge widths of their flavours, Wn 0.50 um\n")
    print("| cell | tplh (ps) | tphl (ps) | skew (%) |")
    print("|---|---|---|---|")
    for name in MIXED:
        point = results[name][0]
        print(f"| rep_{name}_x8 | {point['tplh'] * 1e12:.1f} | {point['tphl'] * 1e12:.1f} | {skew(point):.1f} |")

    print("\nsession times: " + ", ".join(f"{name} {elapsed[name]:.0f} s" for name in FLAVOURS + MIXED))
    return hand_check(check, sweeps.get(("hvt", MAIN_WN)))


def hand_check(equal, sweep):
    if equal is None or equal["extrapolated"]:
        print(f"error: the hvt sweep at wn={MAIN_WN} has no equal-edge point for the hand check", file=sys.stderr)
        return 1

    hand = hand_delays(MAIN_WN, equal["wp"])
    ratio = equal["tphl"] / hand["tphl_ramp"]
    print(f"\nhand check, hvt at Wn {MAIN_WN:.2f} and Wp {equal['wp']:.2f} um: pull-down {hand['pull_down']:.0f} ohm, "
          f"pull-up {hand['pull_up']:.0f} ohm, receiver gates {hand['gate'] * 1e15:.1f} fF\n")
    print("| figure (ps) | hand | simulated |")
    print("|---|---|---|")
    print(f"| tphl, step input | {hand['tphl'] * 1e12:.1f} | |")
    print(f"| tplh, step input | {hand['tplh'] * 1e12:.1f} | |")
    print(f"| input 10-90, rising | {hand['tr_in'] * 1e12:.1f} | {equal['tr_in'] * 1e12:.1f} |")
    print(f"| input 10-90, falling | {hand['tf_in'] * 1e12:.1f} | {equal['tf_in'] * 1e12:.1f} |")
    print(f"| tphl with the input ramp | {hand['tphl_ramp'] * 1e12:.1f} | {equal['tphl'] * 1e12:.1f} |")
    print(f"| tplh with the input ramp | {hand['tplh_ramp'] * 1e12:.1f} | {equal['tplh'] * 1e12:.1f} |")
    simulated_ramp = hand["tphl"] + equal["tr_in"] / 0.8 / 4
    print(f"| tphl, step figure with the simulated input ramp | {simulated_ramp * 1e12:.1f} | {equal['tphl'] * 1e12:.1f} |")
    print(f"\nsimulated tphl over hand tphl {ratio:.2f}")

    # a swapped edge shows as a skew of the wrong sign where the step figures differ most
    for point in (sweep[0], sweep[-1]):
        hand = hand_delays(MAIN_WN, point["wp"])
        if (hand["tplh"] > hand["tphl"]) != (point["tplh"] > point["tphl"]):
            print(f"error: the skew at Wp {point['wp']:.2f} has the opposite sign to the hand figures", file=sys.stderr)
            return 1
        print(f"skew at Wp {point['wp']:.2f}: hand step {(hand['tplh'] - hand['tphl']) * 1e12:+.1f} ps, "
              f"simulated {(point['tplh'] - point['tphl']) * 1e12:+.1f} ps")

    if not HAND_LIMITS[0] <= ratio <= HAND_LIMITS[1]:
        print(f"error: simulated over hand tphl is {ratio:.2f}, outside {HAND_LIMITS[0]} to {HAND_LIMITS[1]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
