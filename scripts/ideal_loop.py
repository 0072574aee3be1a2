"""Behavioural estimate of the ideal loop: lossy parallel tank, ideal comparator, shaped DAC pulse.

Reads the replica row's measure (loop_post.replica_ratio_db) over records of 256 decisions. It is a
planning aid for the loop delay and pulse shape, not the project's model.

    python3 scripts/ideal_loop.py --delay 0.8 0.83 0.93 --dbfs -6 --records 16 --seeds 1 2 3
"""

import argparse
import math

import numpy

import loop_post

FS = loop_post.FS
T = loop_post.PERIOD
FC = 2.442e9
STEPS = 64
SUBSTEPS = 4


def pulse(kind, steps=STEPS):
    """One period of the DAC pulse per peak, from the switching instant; kind may be a file of one measured period."""
    if kind not in ("flat", "cosine", "nrz"):
        measured = numpy.loadtxt(kind, ndmin=1)
        if measured.ndim != 1 or len(measured) < 8 or not numpy.all(numpy.isfinite(measured)):
            raise ValueError(f"{kind} does not hold one period of a pulse")
        return numpy.interp(numpy.arange(steps) / steps, numpy.arange(len(measured)) / len(measured), measured)
    phase = 2 * numpy.pi * numpy.arange(steps) / steps
    if kind == "flat":
        return numpy.minimum(1.0, 1.0 - numpy.cos(phase))
    if kind == "cosine":
        return (1.0 - numpy.cos(phase)) / 2
    if kind == "nrz":
        return numpy.ones(steps)
    raise ValueError(kind)


def fundamental_per_peak(shape):
    time = numpy.arange(len(shape)) * T / len(shape)
    return abs(numpy.sum(shape * numpy.exp(-2j * numpy.pi * FC * time)) * T / len(shape)) / T


def run(q=50.0, dbfs=-6.0, delay=0.8, kind="flat", records=16, seed=1, tone_hz=2.450e9, settle=400):
    """Replica figures (mean, worst) over the records; delay is tank sampling to switching, in periods."""
    rng = numpy.random.default_rng(seed)
    omega = 2 * numpy.pi * FC
    capacitance = 2.12e-12
    inductance = 1 / (omega ** 2 * capacitance)
    resistance = q * omega * inductance
    ipk = 100e-6
    amplitude = 10 ** (dbfs / 20) * ipk
    shape = pulse(kind) * ipk
    step = T / STEPS
    lag = int(round(delay * STEPS))
    phase = rng.uniform(0, 2 * numpy.pi)
    voltage = current = 0.0
    decision, switched_at, pending = 0, 0, {}
    bits = []
    for n in range((settle + records * 256) * STEPS):
        if n % STEPS == 0:
            bits.append(1 if voltage > 0 else -1)
            pending[n + lag] = bits[-1]
        if n in pending:
            decision, switched_at = pending.pop(n), n
        feedback = decision * shape[(n - switched_at) % STEPS]
        drive = amplitude * math.cos(2 * math.pi * tone_hz * n * step + phase)
        for _ in range(SUBSTEPS):
            voltage += (drive - feedback - voltage / resistance - current) / capacitance * step / SUBSTEPS
            current += voltage / inductance * step / SUBSTEPS
    stream = numpy.array(bits[settle:], dtype=float)
    figures = [loop_post.replica_ratio_db(stream[k * 256:(k + 1) * 256]) for k in range(records)]
    return float(numpy.mean(figures)), float(numpy.min(figures))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--delay", type=float, nargs="+", default=[0.8])
    parser.add_argument("--q", type=float, nargs="+", default=[50.0])
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--kind", default="flat", help="flat, cosine, nrz, or a file of one measured period per peak")
    parser.add_argument("--records", type=int, default=16)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    arguments = parser.parse_args()
    print(f"fundamental per peak: {fundamental_per_peak(pulse(arguments.kind)):.3f}")
    for q in arguments.q:
        for delay in arguments.delay:
            results = [run(q, arguments.dbfs, delay, arguments.kind, arguments.records, seed) for seed in arguments.seeds]
            mean = numpy.mean([result[0] for result in results])
            worst = min(result[1] for result in results)
            print(f"q {q:g} delay {delay:.2f} T: replica {mean:.1f} dB mean, {worst:.1f} dB worst of {len(results) * arguments.records}")


if __name__ == "__main__":
    main()
