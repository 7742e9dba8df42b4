import os

STEP = 1e-7                                    # own sample spacing, whatever dt is asked
EXTRA = 50                                     # samples past tend
MODE = os.environ.get("BANK_STUB", "")

CORNER_SHIFT = {150: -0.0040, 100: 0.0, 80: 0.0122}     # by latency in ns
LOAD_SHIFT = {10e-6: -0.0001, 100e-6: -0.0003}


def entries(load, count):
    if load == 10e-6:
        if MODE == "few":
            return {99, 400, 850}
        return {99, *range(400, count, 450)}
    if load == 100e-6:
        return {40, 160, 290, 410, 540, 660, 790, 910}
    return {1000, 7000}


def voltage(step, base):
    if step < 150:
        return 0.5
    if step < 300:
        return base + (0.01 if step % 2 == 0 else -0.01)
    if step < 350:
        return 1.5
    return 0.81 if step == 699 else 0.8


def run(Iload, tend, off=0.0, lat=100e-9, M=16, Cf=2.88e-9, capfactor=1.0, **others):
    if MODE == "crash":
        raise RuntimeError("stand-in asked to fail")
    capacitance = Cf / M * capfactor
    count = 299 if MODE == "short" else round(tend / STEP) + EXTRA
    burst = 20e-12 if MODE == "burst" else 5e-12

    # SLICES
    # Six slices rest in phase 1. Slice 2 stays there and draws 5 uA from VIN.
    # Slice 0 enters phase 1 for 1 us at each entry while slice 1 leaves it.
    phase = [1, 0, 0, 0, 0, 0, 0] + [1] * (M - 7)
    vc = [0.8] * M
    load, schedule, base, trace = None, set(), 0.0, []
    for step in range(count):
        t = step / 1e7
        if step in schedule:
            phase[0], phase[1] = 0, 1
        if step - 10 in schedule:
            phase[0], phase[1] = 1, 0
        vc[2] += 5e-6 * STEP / capacitance
        if step == 1000:
            vc[2] += burst / capacitance
        if load is None:
            load = Iload(t)
            schedule = entries(load, count)
            base = 0.8 + off + CORNER_SHIFT[round(lat * 1e9)] + LOAD_SHIFT.get(load, 0.0)
        else:
            Iload(t)
        trace.append((t, voltage(step, base)))
    return trace
