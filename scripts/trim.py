"""Per-corner trim: varactor bias and Q code, then the dac_sin phase, with the measured Gm and Ipk.

Under signoff (command bench trim) it trims the corner in $SIGNOFF_CORNER through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and prints the trim as figures. `python3 scripts/trim.py --write FOLDER` reads those
figures from the command logs under FOLDER and writes trim/trim.spice (or the file given with --to).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

import loop_post
import trim_tank

ROOT = Path(__file__).resolve().parent.parent
TRIM = ROOT / "trim" / "trim.spice"
PERIOD = loop_post.PERIOD
SETTLE = 40e-9
WINDOW = 24
FIGURES = ["vtune_trim", "q_code", "dac_phase", "gm_measured", "ipk_measured"]
GATES = ("v(xcore.dp)", "v(xcore.dn)")
Q_TARGETS = (50.0, 44.0)


def q_target(environment=os.environ):
    """Loaded Q that the trim aims at: 50 unless the run sets q_target (signoff sim ... trim --at q_target=44)."""
    text = environment.get("SIGNOFF_Q_TARGET", "").strip()
    if not text:
        return Q_TARGETS[0]
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"q_target {text!r} is not a number") from None
    if value not in Q_TARGETS:
        raise TrimError(f"q_target {value:g} is neither of {', '.join(f'{q:g}' for q in Q_TARGETS)}")
    return value


class TrimError(Exception):
    pass


def phase_deck(phase, input_phase, vdd):
    """Clock shaper, core and dac_source with the loop run's sources and the macro's wire estimates; the switch
    drains on the tank as in the loop.

    The comparator input is a sine at fs/4, so the decisions run ++-- and half the periods follow a change, as
    near the loop's mix as a fixed pattern gets; the pulse's peak then reads between its two groups.
    """
    stop = SETTLE + WINDOW * PERIOD
    return f"""dac_sin phase trial
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/inductor.spice
.include {ROOT}/spice/kresa.spice
.param f_clock=3.256e9 clock_amplitude=0.4 dac_amplitude=0.3
vvdd vdd 0 {vdd}
ven en_drive 0 pulse(0 {vdd} 1n 200p 200p 1 2)
ren en_drive en 1k
vstop stop 0 0
vclock clock_drive 0 sin(0 {{clock_amplitude}} {{f_clock}} 0 0 0)
rclock clock_drive clk_sin 50
vdac dac_drive 0 sin(0 {{dac_amplitude}} {{f_clock}} 0 0 {phase:.3f})
rdac dac_drive dac_sin 50
vinp inp_drive 0 sin({vdd} 0.02 {{f_clock/4}} 0 0 {input_phase:.1f})
vinn inn_drive 0 sin({vdd} 0.02 {{f_clock/4}} 0 0 {input_phase + 180:.1f})
rinp inp_drive inp 1.5k
rinn inn_drive inn 1.5k
vtp tp_feed tp 0
vtn tn_feed tn 0
xinductor tp_feed tn_feed vdd inductor
xctank_p tp_feed 0 cap_cmim w=37u l=37u m=1
xctank_n tn_feed 0 cap_cmim w=37u l=37u m=1
xbias vdd 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xclock vdd 0 en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper
xcore vdd 0 en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk core
xsource vdd 0 en dac_sin ib_dac ib_ipk isrc dac_source
xwires 0 tp_feed tn_feed ck1p ck1n ck3p ck3n isrc kresa_wires
cdout dout 0 20f
cdclk dclk 0 20f
.control
set wr_singlescale
set wr_vecnames
save {GATES[0]} {GATES[1]} i(vtp) i(vtn)
tran 1p {stop:.4g} {SETTLE:.4g} 2p
let sink = i(vtp) + i(vtn)
wrdata phase.dat {GATES[0]} {GATES[1]} sink
.endc
.end
"""


def run_ngspice(text, name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small", result.stdout + result.stderr):
        raise TrimError(f"ngspice failed on {name}.sp; see {name}.log")
    return loop_post.read_wrdata(folder / "phase.dat")


def circular_mean(times, period=PERIOD):
    """Mean of event times modulo the period, as a time in [0, period)."""
    angles = 2 * numpy.pi * numpy.asarray(times) / period
    mean = math.atan2(numpy.mean(numpy.sin(angles)), numpy.mean(numpy.cos(angles)))
    return (mean / (2 * numpy.pi) % 1.0) * period


def switching_times(data):
    difference = data[GATES[0]] - data[GATES[1]]
    time = data["time"]
    return numpy.concatenate([loop_post.crossings(time, difference, 0.0), loop_post.crossings(time, difference, 0.0, rising=False)])


def minimum_times(time, sink, period=PERIOD):
    """Time of the sink current's minimum in each whole period of the record."""
    found = []
    start = time[0]
    while start + period <= time[-1]:
        inside = (time >= start) & (time < start + period)
        found.append(time[inside][numpy.argmin(sink[inside])])
        start += period
    return numpy.array(found)


def phase_for(switching, minima, frequency=1 / PERIOD):
    """dac_sin phase (degrees) that moves the sink's minimum from its time at phase 0 onto the switching instant.

    A phase p advances the sine by p / (360 f), so the minimum moves from t0 to t0 - p / (360 f).
    """
    return ((circular_mean(minima) - circular_mean(switching)) * frequency * 360.0) % 360.0


def switched_fraction(data, ipk):
    """Largest sink current at a switching instant, over Ipk."""
    time, sink = data["time"], data["sink"]
    at = numpy.interp(switching_times(data), time, sink)
    return float(numpy.max(numpy.abs(at))) / ipk


def trim_phase(vdd):
    for input_phase in (45.0, 0.0):
        data = run_ngspice(phase_deck(0.0, input_phase, vdd), "phase0")
        switching = switching_times(data)
        if len(switching) >= WINDOW // 3:
            break
    else:
        raise TrimError("the switch gates crossed in fewer than a third of the periods")
    sink = data["sink"]
    ipk = loop_post.pulse_peak(data["time"], sink, data["time"][0], data["time"][-1])
    phase = phase_for(switching, minimum_times(data["time"], sink))
    trimmed = run_ngspice(phase_deck(phase, input_phase, vdd), "phase1")
    return phase, ipk, switched_fraction(trimmed, ipk)


def under_signoff():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    entry = next(c for c in trim_tank.CORNERS if c[0] == corner)
    target = q_target()
    print(f"q_target = {target:g}")
    vtune, code, figures = trim_tank.trim_corner(entry, os.environ["SIGNOFF_DIR"], target=target)
    phase, ipk, switched = trim_phase(vdd)
    print(f"vtune_trim = {vtune:.3f}")
    print(f"q_code = {code}")
    print(f"f0_mhz = {figures['f0_mhz']:.2f}")
    print(f"q = {figures['q']:.2f}")
    print(f"gm_measured = {figures['gm_ms'] * 1e-3:.5g}")
    print(f"ipk_measured = {ipk:.5g}")
    print(f"dac_phase = {phase:.2f}")
    print(f"switched_pct = {switched * 100:.2f}")


def read_figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", Path(log).read_text()):
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TrimError(f"{log} lacks {', '.join(missing)}")
    return found


def chain(values, name, form):
    text = form(values[len(values) - 1][name])
    for index in reversed(range(len(values) - 1)):
        text = f"corner_index == {index} ? {form(values[index][name])} : {text}"
    return f".param {name} = {{{text}}}"


def write(folder, target=TRIM):
    values = {}
    for name, index, *_ in trim_tank.CORNERS:
        logs = sorted(Path(folder).glob(f"{name}/spec/trim/*/command.log"))
        if not logs:
            raise TrimError(f"no trim run of {name} under {folder}")
        values[index] = read_figures(logs[0])
    lines = [
        "* generated by scripts/trim.py from the trim bench's runs (make trim), do not edit",
        "* per corner_index: varactor bias (V), Q code, dac_sin phase (degrees), measured Gm (S) and Ipk (A)",
        chain(values, "vtune_trim", lambda v: f"{v:.3f}"),
        chain(values, "q_code", lambda v: str(int(v))),
        chain(values, "dac_phase", lambda v: f"{v:.1f}"),
        chain(values, "gm_measured", lambda v: f"{v:.4g}"),
        chain(values, "ipk_measured", lambda v: f"{v:.4g}"),
    ]
    Path(target).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", metavar="FOLDER")
    parser.add_argument("--to", metavar="FILE", default=str(TRIM))
    arguments = parser.parse_args()
    if arguments.write:
        write(arguments.write, arguments.to)
    else:
        under_signoff()


if __name__ == "__main__":
    try:
        main()
    except (TrimError, loop_post.MeasureError, RuntimeError) as error:
        sys.exit(f"trim: {error}")
