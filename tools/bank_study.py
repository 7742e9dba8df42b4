#!/usr/bin/env python3
import argparse
import bisect
import importlib.machinery
import importlib.util
import itertools
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class StudyError(Exception):
    pass


# KIT MIM
# Area (fF/um2) and edge (fF/um) capacitance of the kit's MiM corners, taken
# for a 50 um flying-capacitor unit.
UNIT_SIDE = 50.0
MIM = {
    "typical": (2.000, 0.19),
    "low": (1.778, 0.03),
    "high": (2.231, 0.35),
}


def mim_factor(corner):
    def unit(name):
        area, edge = MIM[name]
        return area * UNIT_SIDE ** 2 + edge * 4 * UNIT_SIDE
    return unit(corner) / unit("typical")


# PLAN
BANK = dict(M=16, Cf=16 * 180e-12, Co=100e-12, Rcell=16 * 150.0, k1=2, k2=3, edges=2,
            VIN=1.8, VREF=0.8, vout0=0.8, internal=2e-6)
CORNERS = {
    "ss_cold": dict(mim="low", lat=150e-9, vlarge=0.030),
    "tt": dict(mim="typical", lat=100e-9, vlarge=0.035),
    "ff_hot": dict(mim="high", lat=80e-9, vlarge=0.060),
}
SETTLE = 10e-6                                 # load held before any window

# R10 RUNS
OFFSETS = (-0.020, -0.012, 0.0, 0.012, 0.020)
OFFSET_LOADS = {10e-6: "vout_10u", 100e-6: "vout_100u"}
OFFSET_RUN = dict(dt=0.25e-9, tend=30e-6)
MEAN_WINDOW = (15e-6, 30e-6)

# R13 RUNS
WINDOW_CORNER = "tt"
WINDOW_RUN = dict(dt=1e-9, off=0.0)
WINDOW_LOADS = {10e-6: 400e-6, 0.0: 1400e-6, 100e-6: 100e-6}
EFFICIENCY_LOAD = 10e-6
SHORT_WINDOW = 10e-6


def corner_settings(name):
    corner = CORNERS[name]
    return dict(capfactor=mim_factor(corner["mim"]), lat=corner["lat"], vlarge=corner["vlarge"])


def load_study(path):
    if not path.is_file():
        raise StudyError(f"no study module at {path}")
    loader = importlib.machinery.SourceFileLoader("bank_model", str(path))
    spec = importlib.util.spec_from_loader("bank_model", loader)
    module = importlib.util.module_from_spec(spec)
    try:
        loader.exec_module(module)
    except (Exception, SystemExit) as error:
        raise StudyError(f"{path} does not load: {error!r}") from None
    if not callable(getattr(module, "run", None)):
        raise StudyError(f"{path} has no run()")
    return module


def row_limits(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read limits from {path}: {error}") from None
    specs = table.get("spec")
    if not isinstance(specs, list):
        raise StudyError(f"{path} holds no [[spec]] rows")
    limits = {}
    for load, name in OFFSET_LOADS.items():
        found = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == name]
        if len(found) != 1:
            raise StudyError(f"{path} does not hold exactly one row {name}")
        low, high = found[0].get("min"), found[0].get("max")
        if not all(isinstance(value, (int, float)) for value in (low, high)) or low >= high:
            raise StudyError(f"row {name} in {path} has no usable min and max")
        limits[load] = (float(low), float(high))
    return limits


def simulate(study, load, **settings):
    try:
        trace = study.run(Iload=load, **settings)
        samples = [(float(t), float(v)) for t, v in trace]
    except StudyError:
        raise
    except (Exception, SystemExit) as error:
        raise StudyError(f"run() failed: {error!r}") from None
    if len(samples) < 2:
        raise StudyError("run() returned fewer than two samples")
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if not (math.isfinite(v0) and math.isfinite(v1) and t1 > t0):
            raise StudyError(f"run() returned an unusable sample near {t0 * 1e6:.3f} us")
    return samples


def mean_between(samples, start, end):
    step = samples[-1][0] - samples[-2][0]
    if samples[0][0] > start or samples[-1][0] < end - 1.5 * step:
        raise StudyError(f"the trace runs from {samples[0][0] * 1e6:.3f} to {samples[-1][0] * 1e6:.3f} us "
                         f"and does not cover {start * 1e6:g} to {end * 1e6:g} us")
    values = [v for t, v in samples if start <= t < end]
    if not values:
        raise StudyError(f"no samples between {start * 1e6:g} and {end * 1e6:g} us")
    return sum(values) / len(values)


def constant(load):
    return lambda t: load


def amps(value):
    return f"{value * 1e6:g} uA" if value else "no load"


def print_settings(path):
    bank = BANK
    print(f"study     {path}")
    print(f"bank      M {bank['M']}, Cs {bank['Cf'] / bank['M'] * 1e12:.0f} pF, Co {bank['Co'] * 1e12:.0f} pF, "
          f"bank path {bank['Rcell'] / bank['M']:.0f} ohm, k1 {bank['k1']}, k2 {bank['k2']}, "
          f"{bank['edges']} decisions per us")
    print(f"supply    VIN {bank['VIN']} V, VREF {bank['VREF']} V, internal load {bank['internal'] * 1e6:g} uA, "
          f"start at {bank['vout0']} V")


def print_corner(name):
    settings = corner_settings(name)
    print(f"{name:8}  MiM x{settings['capfactor']:.4f}, latency {settings['lat'] * 1e9:.0f} ns, "
          f"VOP2 margin {settings['vlarge'] * 1e3:.0f} mV")


# OFFSET
def offset_study(study, path, limits, source):
    print_settings(path)
    start, end = MEAN_WINDOW
    print(f"run       dt {OFFSET_RUN['dt'] * 1e9:g} ns to {OFFSET_RUN['tend'] * 1e6:g} us, "
          f"mean VOUT over {start * 1e6:g} to {end * 1e6:g} us")
    print("row 1     " + ", ".join(f"{low:.3f} to {high:.3f} V at {amps(load)}" for load, (low, high) in limits.items())
          + f" ({source})")
    print()
    for name in CORNERS:
        print_corner(name)

    means = {}
    for offset, name, load in itertools.product(OFFSETS, CORNERS, OFFSET_LOADS):
        samples = simulate(study, constant(load), off=offset, **OFFSET_RUN, **BANK, **corner_settings(name))
        means[offset, name, load] = mean_between(samples, start, end)

    def margin(offset, name, load):
        low, high = limits[load]
        value = means[offset, name, load]
        return min(value - low, high - value)

    print()
    print("offset  corner   " + "".join(f"{amps(load):11}" for load in OFFSET_LOADS))
    for offset, name in itertools.product(OFFSETS, CORNERS):
        cells = [f"{means[offset, name, load]:.4f} V{'*' if margin(offset, name, load) < 0 else ' '}"
                 for load in OFFSET_LOADS]
        print(f"{offset * 1e3:+3.0f} mV  {name:8} " + "  ".join(cells))
    print("* outside row 1")

    print()
    print("worst case of each offset against row 1")
    for offset in OFFSETS:
        name, load = min(itertools.product(CORNERS, OFFSET_LOADS), key=lambda key: margin(offset, *key))
        room = margin(offset, name, load)
        verdict = f"inside by {room * 1e3:.1f} mV" if room >= 0 else f"outside by {-room * 1e3:.1f} mV"
        print(f"{offset * 1e3:+3.0f} mV  {means[offset, name, load]:.4f} V  {name:8} {amps(load):8} {verdict}")


# WINDOW
class Probe:
    # Stands in for the load current. run() calls it once per step, after the
    # toggles and plate updates of that step, so the phase and plate lists of
    # the caller can be read there without changing the study.
    def __init__(self, load, capacitance):
        self.load = load
        self.capacitance = capacitance
        self.phase = None
        self.entries = []                      # steps where slice 0 enters phase 1
        self.charge = []                       # VIN charge of each step
        self.phase1 = []                       # slices in phase 1 during each step

    def attach(self, scope):
        phase, plates = scope.get("phase"), scope.get("vc")
        if not (isinstance(phase, list) and isinstance(plates, list) and 0 < len(phase) == len(plates)):
            raise StudyError("run() keeps no slice phases (phase) and plate voltages (vc) to record")
        self.phase, self.plates, self.before, self.previous = phase, plates, list(plates), phase[0]
        self.start = [index for index, state in enumerate(phase) if state == 0]

    def __call__(self, t):
        if self.phase is None:
            self.attach(sys._getframe(1).f_locals)
        phase, plates, before = self.phase, self.plates, self.before
        if phase[0] == 0 and self.previous != 0:
            self.entries.append(len(self.charge))
        self.previous = phase[0]
        rise = sum(now - old for now, old, state in zip(plates, before, phase) if state == 0)
        self.charge.append(self.capacitance * rise)
        before[:] = plates
        self.phase1.append(phase.count(0))
        return self.load


def probe_run(study, load, tend, settings):
    probe = Probe(load, settings["Cf"] / settings["M"] * settings["capfactor"])
    samples = simulate(study, probe, tend=tend, **settings)
    if len(probe.charge) != len(samples):
        raise StudyError(f"run() called the load {len(probe.charge)} times for {len(samples)} samples")
    settled = [index for index in probe.entries if samples[index][0] >= SETTLE - 1e-12]
    if len(settled) < 2:
        raise StudyError(f"slice 0 entered phase 1 {len(settled)} times after {SETTLE * 1e6:g} us "
                         f"at {amps(load)} in {tend * 1e6:g} us, too few for an interval")
    return samples, probe, settled


class Efficiency:
    # Output energy over VIN energy between two steps. The VIN share of a VOUT
    # change dV is (Co + (n2 - n1) Cs) dV / 2, with n1 and n2 slices in phase 1
    # and 2, because a phase-1 slice hands back to VIN the charge that a phase-2
    # slice takes from VOUT. It is C_eff dV / 2 only when every slice rests in
    # phase 2.
    def __init__(self, samples, probe, load, settings):
        self.times = [t for t, v in samples]
        self.volts = [v for t, v in samples]
        self.energy = [0.0, *itertools.accumulate(self.volts)]
        self.charge = [0.0, *itertools.accumulate(probe.charge)]
        self.phase1 = probe.phase1
        self.load = load
        self.settings = settings

    def __call__(self, start, end, corrected=True):
        settings = self.settings
        cs = settings["Cf"] / settings["M"] * settings["capfactor"]
        co = settings["Co"] * settings["capfactor"]
        mean = (self.energy[end] - self.energy[start]) / (end - start)
        output = self.load * mean * (self.times[end] - self.times[start])
        charge = self.charge[end] - self.charge[start]
        if corrected:
            phase1 = self.phase1[start]
            change = self.volts[end - 1] - self.volts[start - 1]
            charge -= (co + (settings["M"] - 2 * phase1) * cs) * change / 2
        if charge <= 0:
            raise StudyError(f"VIN charge {charge * 1e12:.2f} pC from {self.times[start] * 1e6:.2f} us, "
                             f"no efficiency")
        return 100 * output / (settings["VIN"] * charge)


def window_study(study, path):
    print_settings(path)
    settings = dict(BANK, **WINDOW_RUN, **corner_settings(WINDOW_CORNER))
    print(f"run       dt {WINDOW_RUN['dt'] * 1e9:g} ns, offset {WINDOW_RUN['off'] * 1e3:g} mV, "
          f"slice phases as the study sets them")
    print()
    print_corner(WINDOW_CORNER)

    print()
    print(f"slice 0 entering phase 1, from {SETTLE * 1e6:g} us on")
    print("load     run to    entries  mean interval  intervals")
    runs = {}
    for load, tend in WINDOW_LOADS.items():
        samples, probe, settled = probe_run(study, load, tend, settings)
        runs[load] = samples, probe, settled
        times = [samples[index][0] for index in settled]
        intervals = [later - earlier for earlier, later in zip(times, times[1:])]
        mean = sum(intervals) / len(intervals)
        print(f"{amps(load):8} {tend * 1e6:5g} us  {len(settled):7}  {mean * 1e6:10.2f} us  "
              + " ".join(f"{interval * 1e6:.2f}" for interval in intervals))

    samples, probe, settled = runs[EFFICIENCY_LOAD]
    if len(settled) < 3:
        raise StudyError(f"two whole cycles need three entries of slice 0 at {amps(EFFICIENCY_LOAD)}, "
                         f"the run has {len(settled)}")
    efficiency = Efficiency(samples, probe, EFFICIENCY_LOAD, settings)
    times = efficiency.times
    first, last = settled[0], settled[2]
    whole = efficiency(first, last)

    spacing = 1e-6 / settings["edges"]
    begin = math.ceil(times[first] / spacing - 1e-6)
    finish = math.floor((times[last] - SHORT_WINDOW) / spacing + 1e-6)
    short, plain, phases = [], [], set()
    for count in range(begin, finish + 1):
        instant = count / (settings["edges"] * 1e6)
        start = bisect.bisect_left(times, instant - 1e-12)
        end = bisect.bisect_left(times, instant + SHORT_WINDOW - 1e-12)
        short.append(efficiency(start, end))
        plain.append(efficiency(start, end, corrected=False))
        phases.add(probe.phase1[start])
    if not short:
        raise StudyError("no short window fits inside the two whole cycles")
    largest = max((value - whole for value in short), key=abs)

    print()
    print(f"efficiency at {amps(EFFICIENCY_LOAD)}, VOUT times load over VIN charge, stored charge removed")
    print(f"two whole cycles  {times[first] * 1e6:.2f} to {times[last] * 1e6:.2f} us  {whole:.2f} %")
    print(f"{SHORT_WINDOW * 1e6:g} us windows    {len(short)} starting on decisions from "
          f"{begin * spacing * 1e6:.2f} to {finish * spacing * 1e6:.2f} us  "
          f"{min(short):.2f} to {max(short):.2f} %  largest difference {largest:+.2f} points")
    print(f"same windows, stored charge kept  {min(plain):.2f} to {max(plain):.2f} %")
    print("slices in phase 1 at the start  " + " ".join(str(index) for index in probe.start))
    print("slices in phase 1 at the window starts  " + " ".join(str(count) for count in sorted(phases)))


def main():
    parser = argparse.ArgumentParser(description="Power-stage study runs behind design review rows R10 and R13.")
    parser.add_argument("--study", type=Path, required=True, help="behavioural study module with run()")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "sc2to1.limits.toml",
                        help="limits file holding row 1 (offset only)")
    parser.add_argument("command", choices=("offset", "window"))
    arguments = parser.parse_args()

    # Keep the study's folder and tests/cases free of __pycache__
    sys.dont_write_bytecode = True
    try:
        study = load_study(arguments.study)
        if arguments.command == "offset":
            limits = arguments.limits.resolve()
            source = limits.relative_to(ROOT) if limits.is_relative_to(ROOT) else arguments.limits
            offset_study(study, arguments.study, row_limits(arguments.limits), source)
        else:
            window_study(study, arguments.study)
    except StudyError as error:
        print(f"bank_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
