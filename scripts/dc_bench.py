#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dc_bench.py   whole modulator at a DC input, recombined average
# ------------------------------------------------------------------------------
"""Usage: dc_bench.py pos|neg|overload|pd_exit

Runs under signoff: writes a deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, simulates the
modulator at a DC input and prints error_pct and power_mw, then the run's cost.
  pos, neg   +/- half scale for 120 cycles, averaged over cycles 21 to 120
  overload   1.5 x full scale for 5 us, then half scale for 140 cycles, averaged over the last 100
  pd_exit    + half scale for 120 cycles, the integrator preset to +0.3 V while PD is high"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recombine  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
CLOCK_START = 10e-9
CLOCK_EDGE = 200e-12
FIRST_EDGE = 110e-9
SAMPLE_AFTER = 40e-9
HALF_SCALE = 0.2
OVERLOAD = 0.6
OVERLOAD_CYCLES = 100
BITS = [f"therm{i}" for i in range(7)] + [f"code{i}" for i in range(8)]

# Breakpoint combs after the CLK edges: start, end and spacing, in seconds after the rise and after the fall.
# The RC tap of the delay line moves 3.2 to 5.5 ns after each CLK edge over the corners, and the phases, the
# DAC drivers, the bootstrap switches and the rails switch on it until about 9 ns at ss. Each breakpoint restarts
# the time step small, so no kit-cell edge there falls inside a long step: the OSDI models have no voltage
# limiting, so a long step across such an edge sends Newton away, and ngspice retries from the diverged iterate.
# After the rise the comb is twice as dense: phase 1 starts there (4.2 ns at ff, 5.3 at tt, 7.8 at ss), and every
# DAC driver and both bootstrap switches move at once. With a point every 0.5 ns, the last step before the next
# comb point grew to 0.15 to 0.2 ns over that edge, and that is where the runs stopped (design notes 5.20, 5.21).
COMB = {"rise": ((2.75e-9, 9.25e-9, 0.25e-9),), "fall": ((2.75e-9, 9.25e-9, 0.5e-9),)}

# A run that ngspice stops with 'timestep too small' is simulated again from the start, once, with trtol 7 in
# place of 14: a stop moves with any change of the step sequence (design notes 5.17, 5.20), and both runs count
# in the printed cost.
RETRY_XTRTOL = 7

# PD falls at WAKE; the header then raises the switched rail and every standard cell powers up at once, so the
# PD source carries a comb of its own over the first nanoseconds after it.
WAKE = 105e-9
WAKE_COMB = (0.0, 12e-9, 0.1e-9)


class Run:
    """Input, length and averaging window of one kind of run. Cycles count from 1 at the first clock after wake."""

    def __init__(self, mode):
        self.mode = mode
        self.vin = -HALF_SCALE if mode == "neg" else HALF_SCALE
        self.cycles = 120 + (OVERLOAD_CYCLES + 20 if mode == "overload" else 0)
        self.first = self.cycles - 99
        self.preset = mode == "pd_exit"

    def stop(self):
        """End of the run: one period after the first edge of the last cycle, past its sampling instant."""
        return FIRST_EDGE + (self.cycles + 1) * PERIOD

    def differential(self):
        """Differential input as a SPICE value or PWL, in volts."""
        if self.mode != "overload":
            return f"{self.vin}"
        switch = FIRST_EDGE + OVERLOAD_CYCLES * PERIOD
        return f"pwl(0 {OVERLOAD} {switch:.4e} {OVERLOAD} {switch + 1e-9:.4e} {self.vin})"


def source(name, node, level, side):
    """One input pin's source: common mode plus side (+1 or -1) times half the differential level."""
    if level.startswith("pwl"):
        points = level[4:-1].split()
        values = " ".join(f"{time} {{vdd/2{side * float(volts) / 2:+g}}}" for time, volts in zip(points[::2], points[1::2]))
        return f"{name} {node} 0 pwl({values})"
    return f"{name} {node} 0 {{vdd/2{side * float(level) / 2:+g}}}"


def clock_points(stop, comb=None):
    """CLK as (time, high) corners: 200 ps edges, 50 % duty, and comb points on the flat parts after each edge."""
    comb = COMB if comb is None else comb
    points = [(0.0, False)]
    edge = CLOCK_START
    high = False
    while edge < stop:
        points += [(edge, high), (edge + CLOCK_EDGE, not high)]
        high = not high
        for start, end, spacing in comb["rise" if high else "fall"]:
            count = int(round((end - start) / spacing))
            for step in range(count + 1):
                instant = edge + CLOCK_EDGE + start + step * spacing
                if instant > points[-1][0] + 1e-12 and instant < edge + PERIOD / 2:
                    points.append((instant, high))
        edge += PERIOD / 2
    return points


def pwl_source(name, node, corners):
    """A PWL voltage source line from 'time value' corners, continued every eight corners."""
    rows = [" ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
    return f"{name:<9} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + " )"


def clock_source(stop, comb=None):
    """The CLK source line."""
    corners = [f"{time * 1e9:.3f}n {'{vdd}' if high else '0'}" for time, high in clock_points(stop, comb)]
    return pwl_source("vclk", "clk_source", corners)


def power_down_source():
    """The PD source line: high until WAKE, a 200 ps fall, then comb points on the low level."""
    start, end, spacing = WAKE_COMB
    corners = ["0 {vdd}", f"{WAKE * 1e9:.3f}n {{vdd}}", f"{(WAKE + CLOCK_EDGE) * 1e9:.3f}n 0"]
    count = int(round((end - start) / spacing))
    corners += [f"{(WAKE + CLOCK_EDGE + start + step * spacing) * 1e9:.3f}n 0" for step in range(1, count + 1)]
    return pwl_source("vpd", "pd", corners)


def deck(run, header, netlist, comb=None, xtrtol=14):
    window = f"from={FIRST_EDGE + (run.first - 1) * PERIOD:.4e} to={FIRST_EDGE + run.cycles * PERIOD:.4e}"
    preset = ".ic v(xdut.outp)={vdd/2+0.15} v(xdut.outn)={vdd/2-0.15}" if run.preset else ""
    return f"""* meadow_tally, {run.mode} run
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/meadow_tally.spice"
.include "{ROOT}/spice/digital_events.spice"

* supplies and references
vsupply   vdd_source 0 {{vdd}}
rsupply   vdd_source vdd 0.1
vvcm      vcm_source 0 {{vdd/2}}
rvcm      vcm_source vcm 20
cvcm      vcm 0 1n
vvrefp    vrefp_source 0 {{vdd/2+0.2}}
rvrefp    vrefp_source vrefp 20
cvrefp    vrefp 0 1n
vvrefn    vrefn_source 0 {{vdd/2-0.2}}
rvrefn    vrefn_source vrefn 20
cvrefn    vrefn 0 1n

* input, clock and power-down
{source("vinp", "inp_source", run.differential(), 1)}
rinp      inp_source inp 1k
{source("vinn", "inn_source", run.differential(), -1)}
rinn      inn_source inn 1k
{clock_source(run.stop(), comb)}
rclk      clk_source clk 100
{power_down_source()}

xdut vdd 0 inp inn vrefp vrefn vcm clk pd
+ {' '.join(BITS)} meadow_tally

* digital block inputs as load
{chr(10).join(f'xload{i} load{i} {bit} vdd 0 sg13g2_inv_1' for i, bit in enumerate(BITS))}
{preset}

* KLU for the large matrix. vntol of 0.1 mV lets the many nodes near a rail converge a Newton iteration sooner,
* and the largest step of 1 ns keeps each VCO phase edge inside a few steps.
.option klu reltol=1e-3 vntol=1e-4
.control
* ngspice sets trtol to 1 when a circuit holds any XSPICE instance, which doubled the time points, unless xtrtol
* says otherwise. 14 gave the same codes as a tight reference run of the whole modulator.
set xtrtol={xtrtol}
save {' '.join(BITS)} vdd vcm vrefp vrefn xdut.sump xdut.sumn xdut.vcmi i(vsupply) i(vvcm) i(vvrefp) i(vvrefn)
tran 1n {run.stop() * 1e9:.1f}n
let supply_power = -v(vdd)*i(vsupply)
let vcm_power = -v(vcm)*i(vvcm)
let vrefp_power = -v(vrefp)*i(vvrefp)
let vrefn_power = -v(vrefn)*i(vvrefn)
let summing_cm = (v(xdut.sump)+v(xdut.sumn))/2-v(xdut.vcmi)
meas tran pvdd avg supply_power {window}
meas tran pvcm avg vcm_power {window}
meas tran pvrefp avg vrefp_power {window}
meas tran pvrefn avg vrefn_power {window}
meas tran sumcm avg summing_cm {window}
wrdata bits.txt {' '.join(BITS)}
rusage all
quit
.endc
.end
"""


def cost(log, times, seconds, stop):
    """Points, rejections, Newton iterations and CPU time for each cycle simulated, from the ngspice log."""
    def figure(name):
        match = re.search(rf"(?m)^{name}\s*=\s*(\d+)", log)
        if not match:
            raise recombine.MeasureError(f"'{name}' is missing from the ngspice log")
        return int(match[1])

    reached = min(times[-1], stop) if len(times) else 0.0
    cycles = max(reached - CLOCK_START, PERIOD) / PERIOD
    return {
        "cycles_run": (reached - FIRST_EDGE) / PERIOD,
        "points_per_cycle": figure("Accepted timepoints") / cycles,
        "rejected_per_cycle": figure("Rejected timepoints") / cycles,
        # ngspice adds a stopped transient's iterations to "Transient iterations" twice, so the total is read
        "iterations_per_cycle": figure("Total iterations") / cycles,
        "cpu_s_per_cycle": seconds / cycles,
        "cpu_min": seconds / 60,
    }


def points_histogram(times, path):
    """Accepted points a cycle in each nanosecond after the CLK rise, for finding where the steps go."""
    phase = ((np.asarray(times) - CLOCK_START) % PERIOD) * 1e9
    settled = np.asarray(times) > FIRST_EDGE
    counts, _ = np.histogram(phase[settled], bins=50, range=(0, 50))
    cycles = max((times[-1] - FIRST_EDGE) / PERIOD, 1)
    with open(path, "w") as stream:
        stream.write("# ns after the CLK rise, accepted points a cycle\n")
        for start, count in enumerate(counts):
            stream.write(f"{start:2d} {count / cycles:6.2f}\n")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pos", "neg", "overload", "pd_exit"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"dc_bench: environment incomplete: {error}", file=sys.stderr)
        return 2
    run = Run(argv[1])
    logic = ROOT / "build" / "logic" / "digital_events.vvp"
    if not logic.is_file():
        print(f"dc_bench: {logic} is missing (make logic)", file=sys.stderr)
        return 2
    shutil.copy(logic, folder / logic.name)
    seconds = 0.0
    attempts = ((COMB, 14), (COMB, RETRY_XTRTOL))
    for attempt, (comb, xtrtol) in enumerate(attempts, start=1):
        path = folder / f"dc_{argv[1]}.sp"
        path.write_text(deck(run, header, netlist, comb, xtrtol))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / f"dc_{argv[1]}.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        log = (folder / f"dc_{argv[1]}.log").read_text(errors="replace")

        try:
            table = recombine.read_table(folder / "bits.txt", BITS)
            times = table[BITS[0]][0]
        except recombine.MeasureError as error_text:
            print(f"dc_bench: {error_text}", file=sys.stderr)
            return 1
        failures = re.findall(r"(?m)^(?:Error|ERROR)\b.*$|^.*[Tt]imestep too small.*$", log)
        stopped = done.returncode != 0 or failures or times[-1] < run.stop() * 0.999
        if not stopped or attempt == len(attempts):
            break
        print(f"dc_bench: attempt {attempt} stopped at {times[-1] * 1e9:.1f} ns: {failures[:1]}; run again with "
              f"shorter steps after each CLK rise", file=sys.stderr)
        shutil.copy(folder / f"dc_{argv[1]}.log", folder / f"dc_{argv[1]}_attempt{attempt}.log")

    try:
        points_histogram(times, folder / "points.txt")
        for name, value in cost(log, times, seconds, run.stop()).items():
            print(f"{name} = {value:.2f}")
        print(f"attempts = {attempt}")
    except recombine.MeasureError as error_text:
        print(f"dc_bench: {error_text}", file=sys.stderr)
        return 1

    if stopped:
        print(f"dc_bench: ngspice failed (exit {done.returncode}) at {times[-1] * 1e9:.1f} ns: {failures[:2]}",
              file=sys.stderr)
        return 1

    try:
        instants = [FIRST_EDGE + n * PERIOD + SAMPLE_AFTER for n in range(run.cycles + 1)]
        level, count = recombine.codes(table, vdd, instants)
        output = recombine.recombine(level, count)
        error = recombine.dc_error_pct(output, run.vin, run.first, run.cycles)
        power = [re.search(rf"(?m)^{name}\s*=\s*(\S+)", log) for name in ("pvdd", "pvcm", "pvrefp", "pvrefn")]
        if not all(power):
            raise recombine.MeasureError("a power measure is missing from the log")
        power_mw = sum(float(match[1]) for match in power) * 1e3
    except recombine.MeasureError as error_text:
        print(f"dc_bench: {error_text}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"mean_lsb = {output[run.first - 1:run.cycles].mean():.4f}")
    common = re.search(r"(?m)^sumcm\s*=\s*(\S+)", log)
    if common:
        print(f"sum_cm_mv = {float(common[1]) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
